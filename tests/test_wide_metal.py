import random
import subprocess
import sys

import klayout.db as db
import pytest

from waitlessrf.checks.wide_metal import RULES, WideMetalError, check, main

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)
LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": METAL5,
          "TopMetal2": TOPMETAL2}
RULE = {rule.name: rule for rule in RULES}


def write(path, shapes, dbu=0.001, child_shapes=()):
    """Shapes are (layer, box corners in nm), drawn in one top cell, or in a cell placed in it."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("wide")
    for layer, corners in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*(corner / 1000 for corner in corners)))
    if child_shapes:
        child = layout.create_cell("line")
        for layer, corners in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*(corner / 1000 for corner in corners)))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def pair(rule, width=None, space=None, run=None):
    """A wide line at x = 0 and a narrower line to its right, `space` away over a parallel run of `run`, in nm."""
    width = rule.width + 5 if width is None else width
    space = rule.space - 5 if space is None else space
    run = rule.run + 5 if run is None else run
    narrow = 2000 if rule.layer == "TopMetal2" else 200
    layer = LAYERS[rule.layer]
    wide = (layer, (0, 0, width, run + 2000))
    beside = (layer, (width + space, 1000, width + space + narrow, 1000 + run))
    return [wide, beside], (width / 1000, 1, (width + space) / 1000, (1000 + run) / 1000)


def box(violation):
    return tuple(round(value, 6) for value in (violation.box.left, violation.box.bottom,
                                               violation.box.right, violation.box.top))


@pytest.mark.parametrize("name", RULE)
def test_planted_pair_fails(tmp_path, name):
    rule = RULE[name]
    shapes, corners = pair(rule)
    violations = check(write(tmp_path / "pair.gds", shapes))
    assert [(item.layer, item.rule) for item in violations] == [(rule.layer, name)]
    assert violations[0].space == pytest.approx((rule.space - 5) / 1000, abs=1e-9)
    assert box(violations[0]) == pytest.approx(corners)


@pytest.mark.parametrize("name", RULE)
def test_width_at_limit_is_not_wide(tmp_path, name):
    rule = RULE[name]
    shapes, _ = pair(rule, width=rule.width)
    assert check(write(tmp_path / "pair.gds", shapes)) == []


@pytest.mark.parametrize("name", RULE)
def test_space_at_bar_passes(tmp_path, name):
    rule = RULE[name]
    shapes, _ = pair(rule, space=rule.space)
    assert check(write(tmp_path / "pair.gds", shapes)) == []


@pytest.mark.parametrize("name", RULE)
def test_run_at_limit_passes(tmp_path, name):
    rule = RULE[name]
    shapes, _ = pair(rule, run=rule.run)
    assert check(write(tmp_path / "pair.gds", shapes)) == []


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_line_on_either_side_fails(tmp_path, wide_first):
    wide = (0, 0, 305, 3000)
    narrow = (520, 0, 720, 3000) if wide_first else (-415, 0, -215, 3000)
    violations = check(write(tmp_path / "pair.gds", [(METAL1, wide), (METAL1, narrow)]))
    assert [(item.rule, item.space) for item in violations] == [("M1.e", pytest.approx(0.215))]


@pytest.mark.parametrize("left, right", [(215, 220), (220, 215)])
def test_neighbours_under_and_at_bar_in_both_orders(tmp_path, left, right):
    shapes = [(METAL1, (0, 0, 305, 3000)), (METAL1, (-200 - left, 0, -left, 3000)),
              (METAL1, (305 + right, 0, 505 + right, 3000))]
    violations = check(write(tmp_path / "pair.gds", shapes))
    assert len(violations) == 1
    assert violations[0].space == pytest.approx(0.215)
    expected = (-0.215, 0, 0, 3) if left == 215 else (0.305, 0, 0.52, 3)
    assert box(violations[0]) == pytest.approx(expected)


@pytest.mark.parametrize("left, right", [(200, 215), (215, 200)])
def test_two_neighbours_under_bar_each_reported(tmp_path, left, right):
    shapes = [(METAL1, (0, 0, 305, 3000)), (METAL1, (-200 - left, 0, -left, 3000)),
              (METAL1, (305 + right, 0, 505 + right, 3000))]
    violations = check(write(tmp_path / "pair.gds", shapes))
    spaces = {box(item)[0]: round(item.space, 6) for item in violations}
    assert spaces == {-left / 1000: left / 1000, 0.305: right / 1000}


@pytest.mark.parametrize("wide_length, narrow_length", [(1000, 5000), (5000, 1000)])
def test_shorter_line_sets_the_run_passes(tmp_path, wide_length, narrow_length):
    shapes = [(METAL2, (0, 0, 395, wide_length)), (METAL2, (630, 0, 830, narrow_length))]
    assert check(write(tmp_path / "pair.gds", shapes)) == []


@pytest.mark.parametrize("wide_length, narrow_length", [(1005, 5000), (5000, 1005)])
def test_shorter_line_sets_the_run_fails(tmp_path, wide_length, narrow_length):
    shapes = [(METAL2, (0, 0, 395, wide_length)), (METAL2, (630, 0, 830, narrow_length))]
    violations = check(write(tmp_path / "pair.gds", shapes))
    assert [(item.rule, box(item)) for item in violations] == [("M2.e", pytest.approx((0.395, 0, 0.63, 1.005)))]


@pytest.mark.parametrize("offset, failing", [(1000, False), (1005, True)])
def test_staggered_lines_run_is_their_overlap(tmp_path, offset, failing):
    shapes = [(METAL1, (0, 0, 305, 5000)), (METAL1, (520, 5000 - offset, 720, 10000 - offset))]
    assert bool(check(write(tmp_path / "pair.gds", shapes))) == failing


def test_two_wide_lines_report_once(tmp_path):
    shapes = [(METAL1, (0, 0, 305, 3000)), (METAL1, (520, 0, 825, 3000))]
    violations = check(write(tmp_path / "pair.gds", shapes))
    assert [(item.rule, box(item)) for item in violations] == [("M1.e", pytest.approx((0.305, 0, 0.52, 3)))]


def test_notch_beside_wide_part_of_one_polygon_fails(tmp_path):
    # a wide bar with a narrow arm folded back over it, 0.2 um away
    shapes = [(METAL1, (0, 0, 5000, 400)), (METAL1, (0, 400, 200, 800)), (METAL1, (0, 600, 3000, 800))]
    violations = check(write(tmp_path / "notch.gds", shapes))
    assert [(item.rule, item.space) for item in violations] == [("M1.e", pytest.approx(0.2))]


def test_narrow_part_of_a_wide_polygon_is_not_wide(tmp_path):
    # the neighbour runs beside a 0.2 um tail of the wide line, not beside its wide part
    shapes = [(METAL1, (0, 0, 305, 3000)), (METAL1, (0, 3000, 200, 8000)), (METAL1, (415, 3500, 615, 7500))]
    assert check(write(tmp_path / "tail.gds", shapes)) == []


def test_very_wide_line_breaks_both_rules(tmp_path):
    shapes = [(METAL1, (0, 0, 12000, 20000)), (METAL1, (12200, 0, 12400, 20000))]
    violations = check(write(tmp_path / "pair.gds", shapes))
    assert [(item.rule, item.space) for item in violations] == [("M1.e", pytest.approx(0.2)),
                                                                ("M1.f", pytest.approx(0.2))]


def test_other_metal_beside_is_not_checked(tmp_path):
    shapes = [(METAL1, (0, 0, 305, 3000)), (METAL2, (400, 0, 600, 3000))]
    assert check(write(tmp_path / "pair.gds", shapes)) == []


def test_pin_shapes_are_not_checked(tmp_path):
    shapes = [(METAL1, (0, 0, 305, 3000)), ((8, 2), (400, 0, 600, 3000)), (METAL1, (1000, 0, 1200, 3000))]
    assert check(write(tmp_path / "pair.gds", shapes)) == []


def test_line_in_a_subcell_is_checked(tmp_path):
    path = write(tmp_path / "pair.gds", [(METAL1, (520, 0, 720, 3000))], child_shapes=[(METAL1, (0, 0, 305, 3000))])
    assert [item.rule for item in check(path)] == ["M1.e"]


@pytest.mark.parametrize("marked, failing", [(False, True), (True, False)])
def test_topmetal2_inside_inductor_marker(tmp_path, marked, failing):
    shapes, _ = pair(RULE["TM2.bR"], width=6000, space=2000, run=60000)
    if marked:
        shapes.append((IND, (-1000, -1000, 20000, 70000)))
    violations = check(write(tmp_path / "spiral.gds", shapes))
    assert [item.rule for item in violations] == (["TM2.bR"] if failing else [])


def test_inductor_marker_leaves_metal5_checked(tmp_path):
    shapes, _ = pair(RULE["M5.e"])
    shapes.append((IND, (-1000, -1000, 5000, 8000)))
    assert [item.rule for item in check(write(tmp_path / "pair.gds", shapes))] == ["M5.e"]


@pytest.mark.parametrize("space, failing", [(239.5, True), (240, False)])
def test_half_nanometre_units(tmp_path, space, failing):
    shapes, _ = pair(RULE["M3.e"], space=space)
    assert bool(check(write(tmp_path / "pair.gds", shapes, dbu=0.0005))) == failing


def test_unit_that_cant_hold_half_a_width_fails(tmp_path):
    shapes, _ = pair(RULE["M1.e"], width=400, space=300)
    with pytest.raises(WideMetalError, match="can't express 0.195 um"):
        check(write(tmp_path / "pair.gds", shapes, dbu=0.01))


def test_cell_without_metal_fails(tmp_path):
    with pytest.raises(WideMetalError, match="no shapes on Metal1"):
        check(write(tmp_path / "empty.gds", [((1, 0), (0, 0, 1000, 1000))]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WideMetalError, match="can't be read"):
        check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(WideMetalError, match="not a GDS file"):
        check(path)


def test_truncated_file_fails(tmp_path):
    shapes, _ = pair(RULE["M1.e"])
    text = write(tmp_path / "pair.gds", shapes).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(text[:len(text) // 2])
    with pytest.raises(WideMetalError, match="can't be read"):
        check(path)


def test_oasis_file_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("wide")
    top.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 305, 3000))
    oasis = tmp_path / "wide.oas"
    layout.write(str(oasis))
    path = tmp_path / "wide.gds"
    path.write_bytes(oasis.read_bytes())
    with pytest.raises(WideMetalError, match="not a GDS file"):
        check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 305, 3000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(WideMetalError, match="2 top cells"):
        check(path)


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "none.gds"
    layout.write(str(path))
    with pytest.raises(WideMetalError, match="0 top cells"):
        check(path)


def test_main_clean(tmp_path, capsys):
    shapes, _ = pair(RULE["M1.e"], space=220)
    path = write(tmp_path / "pair.gds", shapes)
    assert main([str(path)]) == 0
    output = capsys.readouterr()
    assert output.out.splitlines() == [f"wide metal check {path}: no violations of 11 rules; wide lines: "
                                       "Metal1 1, Metal2 0, Metal3 0, Metal4 0, Metal5 0, TopMetal2 0"]
    assert output.err == ""


def test_main_prints_each_violation(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 305, 3000)), (METAL1, (-415, 0, -215, 3000)), (METAL1, (520, 0, 720, 3000))]
    path = write(tmp_path / "pair.gds", shapes)
    assert main([str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.splitlines() == [
        f"wide metal check {path}: FAIL: Metal1 M1.e: space 0.215 um, under 0.22 um beside a line wider than "
        f"0.3 um over a run of more than 1 um, at ({left}) um"
        for left in ("-0.215, 0, 0, 3", "0.305, 0, 0.52, 3")]


def test_main_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["one.gds", "two.gds"]])
def test_main_usage(argv, capsys):
    assert main(argv) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("space, code", [(220, 0), (215, 1)])
def test_command_line(tmp_path, space, code):
    shapes, _ = pair(RULE["M1.e"], space=space)
    path = write(tmp_path / "pair.gds", shapes)
    result = subprocess.run([sys.executable, "-m", "waitlessrf.checks.wide_metal", str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == code, result.stdout + result.stderr
