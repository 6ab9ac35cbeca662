import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from waitlessrf import kit
from waitlessrf.primitives import cap_array
from waitlessrf.request import load

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/requests"
ARRAYS = ["cap_array_5p", "cap_array_1p"]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)

# cap_cmim in the kit's ngspice models: CJ = cap_carea (1.5 fF/um2 typical) and CJSW = 40 aF/um,
# over the drawn w and l
AREA_PF_PER_UM2 = 1.5e-3
PERIMETER_PF_PER_UM = 40e-6


def waitlessrf(*arguments):
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "waitlessrf", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def hand_capacitance_pf(request):
    w, l = request["w_nm"] / 1000, request["l_nm"] / 1000
    unit = AREA_PF_PER_UM2 * w * l + 2 * PERIMETER_PF_PER_UM * (w + l)
    return request["rows"] * request["columns"] * unit


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("cap_array")
    for cell in ARRAYS:
        result = waitlessrf("build", f"requests/{cell}.toml", "--build", str(root))
        assert result.returncode == 0, result.stderr
    return root


@pytest.mark.parametrize("cell", ARRAYS)
@pytest.mark.parametrize("dialect, pattern", [
    ("spice", r"XC\d+ top bottom cap_cmim w={w} l={l}"),
    ("cdl", r"C\d+ top bottom cap_cmim w={w} l={l}"),
])
def test_netlist_units(built, cell, dialect, pattern):
    request = load(ROOT / "requests" / f"{cell}.toml")
    text = (built / cell / f"{cell}.{dialect}").read_text()
    lines = text.splitlines()
    units = [line for line in lines if not line.startswith(("*", "."))]

    assert f".subckt {cell} top bottom sub" in lines
    assert len(units) == request["rows"] * request["columns"]
    size = re.escape(f"{request['w_nm'] / 1000:g}u"), re.escape(f"{request['l_nm'] / 1000:g}u")
    for line in units:
        assert re.fullmatch(pattern.format(w=size[0], l=size[1]), line), line


@pytest.mark.parametrize("cell, target_pf", [("cap_array_5p", 5.0), ("cap_array_1p", 1.0)])
def test_hand_capacitance(cell, target_pf):
    assert hand_capacitance_pf(load(ROOT / "requests" / f"{cell}.toml")) == pytest.approx(target_pf, rel=0.02)


def test_bench_on_netlist(built, tmp_path):
    """The bench on the intended devices with the kit's typical MIM model gives the hand value."""
    cell = "cap_array_5p"
    title, rest = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n", 1)
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    deck = [title, ".param vdd=1.2", f".lib {models} cap_typ", f".include {built / cell / cell}.spice"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n" + rest)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert figures["c_pf"] == pytest.approx(hand_capacitance_pf(load(ROOT / "requests" / f"{cell}.toml")), rel=1e-4)


@pytest.mark.parametrize("name, field, words", [
    ("cap_w_under", "w", "outside the kit's range"),
    ("cap_l_over", "l", "outside the kit's range"),
    ("cap_w_top_plate_narrow", "w", "TM1.a"),
    ("cap_l_top_plate_narrow", "l", "TM1.a"),
    ("cap_w_text", "w", "not a size"),
])
def test_rejected(tmp_path, name, field, words):
    path = f"{CASES}/{name}.toml"
    build = tmp_path / "build"

    result = waitlessrf("build", path, "--build", str(build))

    assert result.returncode != 0
    assert f"{path}: field '{field}'" in result.stderr
    assert words in result.stderr
    assert not build.exists() or not any(build.iterdir())


@pytest.mark.parametrize("name", ["cap_low", "cap_high"])
def test_accepted_at_limits(name):
    request = load(ROOT / CASES / f"{name}.toml")
    assert cap_array.cores(request)

