import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from waitlessrf import kit
from waitlessrf.klayout_lvs import LvsError, options, run
from waitlessrf.primitives import res_array
from waitlessrf.request import load

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
SEGMENT_BY_SEGMENT = ["--no_series_res", "--no_parallel_res"]


def request(cell):
    return load(ROOT / "requests" / f"{cell}.toml")


def devices(cell, dialect="spice"):
    text = res_array.netlist(request(cell)).text(dialect)
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "R")]


@pytest.mark.parametrize("cell, model, size, active", [
    ("res_array_rf", "rppd", ["w=1u", "l=2.5u", "b=0"], [["p", "n"], ["p", "n"]]),
    ("res_array_rref", "rppd", ["w=1u", "l=3.5u", "b=0"],
     [["p", "mid1"], ["mid1", "mid2"], ["mid2", "mid3"], ["mid3", "mid4"], ["mid4", "n"]]),
    ("res_array_rsil", "rsil", ["w=1u", "l=5u", "b=0"], [["p", "mid1"], ["mid1", "mid2"], ["mid2", "mid3"], ["mid3", "n"]]),
])
def test_netlist(cell, model, size, active):
    lines = devices(cell)
    assert len(lines) == len(active) + 2
    assert [line[1:3] for line in lines] == active + [["sub", "sub"], ["sub", "sub"]]
    for line in lines:
        assert line[0].startswith("XR")
        assert line[3:] == ["sub", model] + size


def test_cdl_elements():
    lines = devices("res_array_rref", "cdl")
    assert lines[0] == ["R1", "p", "mid1", "sub", "rppd", "w=1u", "l=3.5u", "b=0"]
    assert all(line[0] == f"R{index}" for index, line in enumerate(lines, 1))


@pytest.mark.parametrize("cell, ohms", [("res_array_rf", 360.0), ("res_array_rref", 4900.0), ("res_array_rsil", 176.0)])
def test_hand_resistance(cell, ohms):
    assert res_array.resistance(request(cell)) == pytest.approx(ohms, rel=1e-9)


def bench(folder, cell, netlist=True):
    """The bench at tt as signoff runs it, on the request's own netlist and the kit's typical models."""
    title, rest = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n", 1)
    ngspice = kit.pdk_root() / "libs.tech" / "ngspice"
    lines = [title, ".param vdd=1.2", f".lib {ngspice / 'models' / 'cornerRES.lib'} res_typ"]

    # the kit's spiceinit loads the r3_cmc model
    shutil.copy(ngspice / ".spiceinit", folder / ".spiceinit")
    if netlist:
        (folder / f"{cell}.spice").write_text(res_array.netlist(request(cell)).text())
        lines.append(f".include {cell}.spice")
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + rest)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_bench_against_hand(tmp_path):
    result, figures = bench(tmp_path, "res_array_rf")
    assert result.returncode == 0, result.stdout + result.stderr

    # the model widens the body by 12 nm, 1.1 % below the hand figure at w = 1 um
    assert figures["r_ohm"] == pytest.approx(res_array.resistance(request("res_array_rf")), rel=0.02)
    assert figures["r_ohm"] < res_array.resistance(request("res_array_rf"))


def test_bench_without_cell_fails(tmp_path):
    result, figures = bench(tmp_path, "res_array_rf", netlist=False)
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "r_ohm" not in figures


@pytest.mark.parametrize("cell", ["res_array_rf", "res_array_rref_pair", "res_array_rsil_pair"])
def test_arrays_compared_segment_by_segment(cell):
    assert options(cell, ROOT / "requests") == SEGMENT_BY_SEGMENT


@pytest.mark.parametrize("cell", ["mos_mirror_n114", "hbt_array_24_pair"])
def test_other_cells_keep_merging(cell):
    assert options(cell, ROOT / "requests") == []


def test_missing_request_fails():
    with pytest.raises(LvsError, match="res_array_nokit"):
        options("res_array_nokit", ROOT / "requests")


def test_garbled_base_request_fails(tmp_path):
    (tmp_path / "res_array_rf_pair.toml").write_text((ROOT / "requests" / "res_array_rf_pair.toml").read_text())
    (tmp_path / "res_array_rf.toml").write_text('type = "res_array"\ndevice = "rppd"\n')
    with pytest.raises(LvsError, match="res_array_rf"):
        options("res_array_rf_pair", tmp_path)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("res_lvs")
    env = dict(os.environ, PDK="ihp-sg13g2")
    for cell in ("res_array_rf", "res_array_rref"):
        result = subprocess.run([sys.executable, "-m", "waitlessrf", "build", f"requests/{cell}.toml", "--build", str(root)],
                                cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
        assert result.returncode == 0, result.stderr
    return root


def altered(built, folder, cell, change):
    shutil.copytree(built / cell, folder / cell)
    netlist = folder / cell / f"{cell}.cdl"
    lines = netlist.read_text().splitlines()
    netlist.write_text("\n".join(change(lines)) + "\n")
    return folder


def one_fewer_in_series(lines):
    last = lines.index("R5 mid4 n sub rppd w=1u l=3.5u b=0")
    lines[last - 1] = "R4 mid3 n sub rppd w=1u l=3.5u b=0"
    del lines[last]
    return lines


def two_as_one_in_series(lines):
    last = lines.index("R5 mid4 n sub rppd w=1u l=3.5u b=0")
    lines[last - 1] = "R4 mid3 n sub rppd w=1u l=7u b=0"
    del lines[last]
    return lines


def long_in_series(lines):
    return [line.replace("l=3.5u", "l=3.675u") if line.startswith("R3 ") else line for line in lines]


def one_fewer_in_parallel(lines):
    return [line for line in lines if not line.startswith("R2 ")]


def one_of_two_in_parallel(lines):
    lines = one_fewer_in_parallel(lines)
    return [line + " m=2" if line.startswith("R1 ") else line for line in lines]


def short_in_parallel(lines):
    return [line.replace("l=2.5u", "l=2.375u") if line.startswith("R2 ") else line for line in lines]


@pytest.mark.parametrize("cell", ["res_array_rf", "res_array_rref"])
def test_built_array_passes(built, cell):
    assert "netlists match" in run(cell, built, requests=ROOT / "requests")


@pytest.mark.parametrize("cell, change", [
    ("res_array_rref", one_fewer_in_series),
    ("res_array_rref", two_as_one_in_series),
    ("res_array_rref", long_in_series),
    ("res_array_rf", one_fewer_in_parallel),
    ("res_array_rf", one_of_two_in_parallel),
    ("res_array_rf", short_in_parallel),
])
def test_altered_netlist_fails(built, tmp_path, cell, change):
    folder = altered(built, tmp_path, cell, change)
    with pytest.raises(LvsError, match="FAIL"):
        run(cell, folder, requests=ROOT / "requests")
