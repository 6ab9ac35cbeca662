import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def simulate(folder, bench, cell=None, gains=(), params=None, temperature=None):
    """Run the bench the way signoff does, with vdd and the cell placed after the title line."""
    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    lines = [title, ".param vdd=1.2"]
    if gains:
        lines.append(".param " + " ".join(f"gain{number}={gain}" for number, gain in enumerate(gains, 1)))
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    if temperature is not None:
        lines.append(f".temp {temperature}")
    if cell:
        lines.append(f".include {STAND_INS / cell}.spice")
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + rest)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.mark.parametrize("bench, cell, gains, expected", [
    ("mirror_n114", "mos_mirror_n114", (1.03, 4 * 0.99), {"out1_error_pct": 3, "out2_error_pct": -1, "ratio_error_pct": 3}),
    ("mirror_n114", "mos_mirror_n114", (1.01, 4 * 0.97), {"out1_error_pct": 1, "out2_error_pct": -3, "ratio_error_pct": 3}),
    ("mirror_p8", "mos_mirror_p8", (8 * 0.97,), {"out1_error_pct": -3, "ratio_error_pct": 3}),
])
def test_ratio_error(tmp_path, bench, cell, gains, expected):
    result, figures = simulate(tmp_path, bench, cell, gains)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == pytest.approx(expected, abs=1e-4)


def limit(bench):
    specs = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["figure"] == f"{bench}.ratio_error_pct")


@pytest.mark.parametrize("bench, cell, errors", [
    ("mirror_n114", "mos_mirror_n114", ("past", 1)),
    ("mirror_n114", "mos_mirror_n114", (1, "past")),
    ("mirror_p8", "mos_mirror_p8", ("past",)),
])
def test_past_limit(tmp_path, bench, cell, errors):
    errors = [limit(bench) + 0.05 if error == "past" else error for error in errors]
    ratios = (1, 4) if bench == "mirror_n114" else (8,)
    gains = [ratio * (1 + error / 100) for ratio, error in zip(ratios, errors)]
    result, figures = simulate(tmp_path, bench, cell, gains)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ratio_error_pct"] > limit(bench)


@pytest.mark.parametrize("bench", ["mirror_n114", "mirror_p8"])
def test_no_cell_fails(tmp_path, bench):
    result, figures = simulate(tmp_path, bench)
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "ratio_error_pct" not in figures


@pytest.mark.parametrize("units", [24, 12])
@pytest.mark.parametrize("error, rbase", [(3, "50k"), (-3, "50k"), (2, "1meg")])
def test_array_error(tmp_path, units, error, rbase):
    bench = f"hbt_array_{units}"
    result, figures = simulate(tmp_path, bench, bench, (units * (1 + error / 100),), {"rbase": rbase})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["array_error_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(abs(error), abs=1e-4)
    assert figures["replica_ua"] < 100


@pytest.mark.parametrize("units", [24, 12])
def test_array_past_limit(tmp_path, units):
    bench = f"hbt_array_{units}"
    gain = units * (1 + (limit(bench) + 0.05) / 100)
    result, figures = simulate(tmp_path, bench, bench, (gain,), {"rbase": "50k"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ratio_error_pct"] > limit(bench)


@pytest.mark.parametrize("units", [24, 12])
def test_array_no_cell_fails(tmp_path, units):
    result, figures = simulate(tmp_path, f"hbt_array_{units}")
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "ratio_error_pct" not in figures


def dvbe_limits():
    specs = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    spec = next(spec for spec in specs if spec["figure"] == "hbt_pair_1to8.dvbe_error_pct")
    return spec["min"], spec["max"]


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_pair_dvbe_ideal(tmp_path, temperature):
    result, figures = simulate(tmp_path, "hbt_pair_1to8", "hbt_pair_1to8", (8,), temperature=temperature)
    assert result.returncode == 0, result.stdout + result.stderr
    vt_mv = 1000 * 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    assert figures["ideal_mv"] == pytest.approx(vt_mv * math.log(8), rel=1e-5)
    assert figures["dvbe_mv"] == pytest.approx(figures["ideal_mv"], rel=1e-4)
    assert figures["dvbe_error_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("side", ["min", "max"])
def test_pair_dvbe_past_limit(tmp_path, side):
    low, high = dvbe_limits()
    bound = low - 0.05 if side == "min" else high + 0.05
    ratio = 8 ** (1 + bound / 100)
    result, figures = simulate(tmp_path, "hbt_pair_1to8", "hbt_pair_1to8", (ratio,))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["dvbe_error_pct"] == pytest.approx(bound, abs=0.01)
    assert not low <= figures["dvbe_error_pct"] <= high


def test_pair_sides_swapped(tmp_path):
    result, figures = simulate(tmp_path, "hbt_pair_1to8", "hbt_pair_1to8", (1 / 8,))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["dvbe_error_pct"] == pytest.approx(-200, abs=0.01)


def test_pair_no_cell_fails(tmp_path):
    result, figures = simulate(tmp_path, "hbt_pair_1to8")
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert "dvbe_error_pct" not in figures
