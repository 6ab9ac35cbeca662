import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from waitlessrf.klayout_lvs import LvsError, run, verdict

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "tests" / "cases" / "lvs"
CELL = "mos_mirror_n114"


def test_pass_summary():
    assert verdict((LOGS / "pass.txt").read_text()) == "Comparison mode: PASS (netlists match)."


def test_fail_summary():
    with pytest.raises(LvsError, match="FAIL"):
        verdict((LOGS / "fail.txt").read_text())


def test_no_summary():
    log = (LOGS / "pass.txt").read_text().split("Important Summary")[0]
    with pytest.raises(LvsError, match="no summary"):
        verdict(log)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("lvs")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "waitlessrf", "build", f"requests/{CELL}.toml", "--build", str(root)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    return root


def test_built_cell_passes(built):
    assert "netlists match" in run(CELL, built)


def test_wider_output_device_fails(built, tmp_path):
    shutil.copytree(built / CELL, tmp_path / CELL)
    netlist = tmp_path / CELL / f"{CELL}.cdl"
    text = netlist.read_text()
    device = next(line for line in text.splitlines() if line.split()[1:2] == ["d_out1"])
    assert " w=2u " in device
    netlist.write_text(text.replace(device, device.replace(" w=2u ", " w=2.2u ")))

    with pytest.raises(LvsError, match="FAIL"):
        run(CELL, tmp_path)
