import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from waitlessrf.build import build
from waitlessrf.checks.spiral import SpiralError, check, expected_tracks
from waitlessrf.request import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "requests"
TOPMETAL2 = (134, 0)
TOPVIA2 = (133, 0)
TOPMETAL2_LABEL = (134, 25)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    root = tmp_path_factory.mktemp("build")
    cells = {}
    for name in ("spiral_half", "spiral_square_whole", "spiral_tapped"):
        build(CASES / f"{name}.toml", root)
        cells[name] = root / name / f"{name}.gds"
    return cells


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    layout.top_cell().flatten(True)
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def centre(layout, cell):
    box = db.Region(cell.begin_shapes_rec(layout.layer(27, 0))).bbox()
    return box.center().x, box.center().y


@pytest.mark.parametrize("turns, tap, tracks", [
    (2.5, False, (3, 2)), (2, False, (2, 2)), (1, False, (1, 1)), (1.5, False, (2, 1)), (4, True, (4, 4)),
])
def test_expected_tracks(tmp_path, turns, tap, tracks):
    path = tmp_path / "coil.toml"
    path.write_text(f'type = "spiral"\nshape = "octagon"\nouter_diameter = "400u"\nwidth = "5u"\n'
                    f'spacing = "2u"\nturns = {turns}\ncentre_tap = {str(tap).lower()}\nring = "ptap"\n')
    assert expected_tracks(load(path)) == tracks


@pytest.mark.parametrize("name", ["spiral_half", "spiral_square_whole", "spiral_tapped"])
def test_drawn_coils_pass(built, name):
    result = check(built[name], CASES / f"{name}.toml")
    assert "on one conductor" in result


def test_half_coil_against_a_request_with_one_more_turn(built, tmp_path):
    request = tmp_path / "spiral_half.toml"
    request.write_text((CASES / "spiral_half.toml").read_text().replace("turns = 2.5", "turns = 3.5"))
    with pytest.raises(SpiralError, match="tracks cross the right side, expected 4"):
        check(built["spiral_half"], request)


def test_request_with_other_width_fails(built, tmp_path):
    request = tmp_path / "spiral_half.toml"
    request.write_text((CASES / "spiral_half.toml").read_text().replace('width = "5u"', 'width = "5.01u"'))
    with pytest.raises(SpiralError, match="track 0 on the right side"):
        check(built["spiral_half"], request)


@pytest.mark.parametrize("shift, passes", [(5, True), (10, False), (-10, False)])
def test_coil_moved_against_its_marker(built, tmp_path, shift, passes):
    def move(layout, cell):
        index = layout.layer(*TOPMETAL2)
        region = db.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.moved(shift, 0))

    gds = edited(built["spiral_square_whole"], tmp_path / "moved.gds", move)
    request = CASES / "spiral_square_whole.toml"
    if passes:
        check(gds, request)
    else:
        with pytest.raises(SpiralError, match="spans"):
            check(gds, request)


@pytest.mark.parametrize("side", [1, -1])
def test_shorted_turns_fail_on_either_side(built, tmp_path, side):
    def short(layout, cell):
        x, y = centre(layout, cell)
        outer = 60000
        cell.shapes(layout.layer(*TOPMETAL2)).insert(db.Box(min(x, x + side * outer), y - 4000,
                                                              max(x + side * 45000, x + side * outer), y + 4000))

    gds = edited(built["spiral_half"], tmp_path / "short.gds", short)
    with pytest.raises(SpiralError, match="tracks cross the (right|left) side"):
        check(gds, CASES / "spiral_half.toml")


def test_missing_vias_part_the_ports(built, tmp_path):
    gds = edited(built["spiral_half"], tmp_path / "open.gds",
                 lambda layout, cell: cell.shapes(layout.layer(*TOPVIA2)).clear())
    with pytest.raises(SpiralError, match="separate conductors"):
        check(gds, CASES / "spiral_half.toml")


def test_missing_centre_tap_label_fails(built, tmp_path):
    def drop(layout, cell):
        shapes = cell.shapes(layout.layer(126, 25))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == "ct":
                shapes.erase(shape)

    gds = edited(built["spiral_tapped"], tmp_path / "no_ct.gds", drop)
    with pytest.raises(SpiralError, match="port ct has 0 labels"):
        check(gds, CASES / "spiral_tapped.toml")


def test_loose_metal_fails(built, tmp_path):
    def add(layout, cell):
        x, y = centre(layout, cell)
        cell.shapes(layout.layer(*TOPMETAL2)).insert(db.Box(x - 2000, y - 22000, x + 2000, y - 18000))

    gds = edited(built["spiral_half"], tmp_path / "loose.gds", add)
    with pytest.raises(SpiralError, match="not joined to the ports"):
        check(gds, CASES / "spiral_half.toml")


def test_request_of_another_type_fails(built):
    with pytest.raises(SpiralError, match="not a spiral"):
        check(built["spiral_half"], ROOT / "requests" / "cap_array_1p.toml")


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(SpiralError, match="can't be read"):
        check(tmp_path / "absent.gds", CASES / "spiral_half.toml")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02" + bytes(range(200)))
    with pytest.raises(SpiralError, match="can't be read"):
        check(garbled, CASES / "spiral_half.toml")


def test_command_exit_codes(built):
    env = dict(os.environ, PDK="ihp-sg13g2")
    command = [sys.executable, "-m", "waitlessrf.checks.spiral"]
    passed = subprocess.run(command + [str(built["spiral_tapped"]), str(CASES / "spiral_tapped.toml")],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    assert passed.returncode == 0, passed.stderr
    failed = subprocess.run(command + [str(built["spiral_tapped"]), str(CASES / "spiral_half.toml")],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    assert failed.returncode == 1
    assert "FAIL" in failed.stderr
    usage = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    assert usage.returncode == 2
