import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/requests"


def waitlessrf(*arguments):
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "waitlessrf", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("name, field", [
    ("mirror_missing_l", "l"),
    ("mirror_nokit", "device"),
    ("mirror_w_off_grid", "w"),
    ("mirror_w_under", "w"),
    ("mirror_w_over", "w"),
    ("mirror_l_under", "l"),
    ("mirror_l_over", "l"),
    ("mirror_fingers_odd", "fingers"),
    ("mirror_fingers_fraction", "fingers"),
    ("mirror_fingers_over", "fingers"),
    ("mirror_dummies_text", "dummies"),
    ("ring_inner_width_under", "inner_width"),
    ("ring_width_over", "width"),
    ("mirror_w_nan", "w"),
    ("mirror_w_narrow_odd", "w"),
    ("hbt_nokit", "device"),
    ("hbt_units_odd", "units"),
    ("hbt_emitters_over", "emitters"),
    ("hbt_units_over", "units"),
    ("mirror_units_over", "ratios"),
    ("hbt_unknown_field", "spacing"),
    ("unknown_type", "type"),
    ("abutment_misnamed", "cell"),
    ("mirror_beside_ring_misnamed", "cell"),
    ("mos_mirror_n114_ring", "ring_cell"),
    ("mos_mirror_n114_pair", "ring_cell"),
    ("pair_both_odd", "units"),
    ("pair_units_over", "units"),
    ("pair_three_sides", "units"),
    ("pair_units_zero", "units"),
    ("pair_ring_ntap", "ring"),
    ("spiral_width_under", "width"),
    ("spiral_width_over", "width"),
    ("spiral_spacing_under", "spacing"),
    ("spiral_turns_no_fit", "turns"),
    ("spiral_inner_small", "turns"),
    ("spiral_side_short", "turns"),
    ("spiral_tap_side_short", "turns"),
    ("spiral_tap_tight", "turns"),
    ("spiral_turns_quarter", "turns"),
    ("spiral_turns_text", "turns"),
    ("spiral_turns_over", "turns"),
    ("spiral_tap_half", "turns"),
    ("spiral_tap_rings_over", "turns"),
    ("spiral_tap_text", "centre_tap"),
    ("spiral_shape_circle", "shape"),
    ("spiral_diameter_odd", "outer_diameter"),
    ("not_toml", "file"),
    ("absent", "file"),
])
def test_rejected(tmp_path, name, field):
    path = f"{CASES}/{name}.toml"
    assert (ROOT / path).exists() == (name != "absent")
    build = tmp_path / "build"

    result = waitlessrf("build", path, "--build", str(build))

    assert result.returncode != 0
    assert f"{path}: field '{field}'" in result.stderr
    assert not build.exists() or not any(build.iterdir())


@pytest.mark.parametrize("name", ["mirror_low", "mirror_high", "mirror_w_narrow_even", "ring_low", "ring_high",
                                  "pair_units_high", "hbt_units_high", "spiral_low", "spiral_high",
                                  "spiral_tap_high", "spiral_inner_at_limit", "spiral_side_at_limit",
                                  "spiral_tap_side_at_limit"])
def test_accepted_at_limits(name):
    result = waitlessrf("check", f"{CASES}/{name}.toml")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name, kind", [
    ("requests/mos_mirror_p8.toml", "ntap"),
    ("requests/mos_mirror_p8_pair.toml", "ntap"),
    ("requests/hbt_pair_1to8_pair.toml", "ptap"),
    ("requests/guard_ring_ntap.toml", "ntap"),
])
def test_ring_kind(name, kind):
    result = waitlessrf("ring", name)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == kind


@pytest.mark.parametrize("name, words", [
    ("spiral_turns_no_fit", "6 tracks of 10 um at 2 um spacing do not fit in 100 um"),
    ("spiral_inner_small", "the inner diameter of 21.96 um is under 0.2 of the outer diameter (22 um)"),
    ("spiral_side_short", "the innermost track's side reaches 16.995 um from its middle, under the 17.000 um"),
])
def test_spiral_fit_messages(name, words):
    result = waitlessrf("check", f"{CASES}/{name}.toml")
    assert result.returncode != 0
    assert words in result.stderr


def test_ring_kind_of_a_missing_base_fails():
    path = f"{CASES}/missing_base_pair.toml"
    result = waitlessrf("ring", path)
    assert result.returncode != 0
    assert "missing_base.toml: field 'file'" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, words", [
    ("mos_mirror_p8_ring", "guard_ring_ptap has kind ptap, and the ring of mos_mirror_p8 has kind ntap"),
    ("hbt_array_12_ring", "mos_mirror_n114 is a mos_mirror, not a guard_ring"),
])
def test_ring_arrangement_refused(tmp_path, name, words):
    folder = tmp_path / "requests"
    folder.mkdir()
    for path in (ROOT / "requests").glob("*.toml"):
        (folder / path.name).write_text(path.read_text())
    (folder / f"{name}.toml").write_text((ROOT / CASES / f"{name}.toml").read_text())
    build = tmp_path / "build"

    result = waitlessrf("build", str(folder / f"{name}.toml"), "--build", str(build))

    assert result.returncode != 0
    assert f"{name}.toml: field 'ring_cell'" in result.stderr
    assert words in result.stderr
    assert not build.exists() or not any(build.iterdir())
