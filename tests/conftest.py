import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run_deck(folder, deck, cells, corner, params=None):
    """Run a bench deck as signoff composes it: models and temperature of the corner, the cells, the deck
    with the project's includes made absolute, then vdd and any other parameters."""
    from waitlessrf import ngspice

    folder = Path(folder)
    ngspice.fresh_folder(folder)
    title, rest = Path(deck).read_text().split("\n", 1)
    rest = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match[1]}", rest)
    rest = re.sub(r"(?mi)^\.end\s*$", "", rest)
    lines = [title, corner.libraries(), f".temp {corner.temp}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += [rest, f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.fixture(scope="session")
def lna_netlists():
    """The lna_core netlist and the bench stand-in, written from blocks/lna.toml into build/lna_core."""
    from waitlessrf.blocks import lna

    folder = lna.write_netlists(lna.load())
    return folder / "lna_core.spice"
