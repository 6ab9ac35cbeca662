import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run_deck(folder, deck, cells, corner, params=None):
    """Run a bench deck as signoff composes it, and read the figures that it prints."""
    from waitlessrf import ngspice

    result = ngspice.run_bench(folder, deck, cells, corner, params)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.fixture(scope="session")
def lna_netlists():
    """The lna_core netlist and the bench stand-in, written from blocks/lna.toml into build/lna_core."""
    from waitlessrf.blocks import lna

    folder = lna.write_netlists(lna.load())
    return folder / "lna_core.spice"
