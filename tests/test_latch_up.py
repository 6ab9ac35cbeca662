import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from waitlessrf.checks import latch_up
from waitlessrf.checks.latch_up import Area, judge, main, measure

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "latch_up" / "make_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_up")
    subprocess.run([sys.executable, str(SCRIPT), str(folder)], check=True)
    return folder


def run(path, capsys):
    code = main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def worst(path):
    areas, _ = measure(path)
    return areas[0]


@pytest.mark.parametrize("name, code, distance", [
    ("strip_just_past", 1, 20.05), ("strip_just_inside", 0, 19.95),
])
def test_strip_at_the_limit(cases, capsys, name, code, distance):
    assert worst(cases / f"{name}.gds").distance == pytest.approx(distance, abs=0.001)
    assert run(cases / f"{name}.gds", capsys)[0] == code


def test_strip_exactly_at_the_limit_passes(cases, capsys):
    assert run(cases / "strip_at_limit.gds", capsys)[0] == 0


@pytest.mark.xfail(strict=True, reason="listed miss: a corner exactly 20 um from a tie corner can't be told "
                                       "from the limit by an inscribed polygon, so it fails as undecided")
def test_corner_exactly_at_the_limit_passes(cases, capsys):
    # the farthest corner (14, 18) lies 12 and 16 um from the tie's corner (2, 2)
    assert run(cases / "corner_at_limit.gds", capsys)[0] == 0


def test_long_strip_touching_its_tie_fails(cases, capsys):
    # the kit's LU.b passes this strip, because part of it lies within 20 um of the tie
    code, text = run(cases / "strip_touching_tie.gds", capsys)
    assert code == 1
    assert "reaches 37.800 um" in text and "at (40, 1.5) um" in text


def test_strip_wholly_apart_fails(cases, capsys):
    code, text = run(cases / "strip_apart.gds", capsys)
    assert code == 1 and "reaches 28.000 um" in text


@pytest.mark.parametrize("name", ["two_areas_near_first", "two_areas_far_first"])
def test_worse_of_two_areas_is_named(cases, capsys, name):
    areas, summary = measure(cases / f"{name}.gds")
    assert summary == "has 2 N+ areas in the substrate"
    assert [round(area.distance, 3) for area in areas] == [17.0, 12.0]
    code, text = run(cases / f"{name}.gds", capsys)
    assert code == 0
    assert "worst: N+ area (0.5, 4, 1.5, 19) um reaches 17.000 um" in text


def test_only_the_area_past_the_limit_is_reported(cases, capsys):
    code, text = run(cases / "two_areas_one_past.gds", capsys)
    assert code == 1
    assert text.count("FAIL") == 1 and "(4, 0.5, 23, 1.5)" in text


@pytest.mark.parametrize("name", ["two_areas_past_near_first", "two_areas_past_far_first"])
def test_both_areas_past_the_limit_are_reported_worse_first(cases, capsys, name):
    code, text = run(cases / f"{name}.gds", capsys)
    lines = [line for line in text.splitlines() if "FAIL" in line]
    assert code == 1 and len(lines) == 2
    assert "(0.5, 4, 1.5, 26) um reaches 24.000 um" in lines[0]
    assert "(4, 0.5, 23, 1.5) um reaches 21.000 um" in lines[1]


def test_farthest_corner_by_hand(cases):
    area = worst(cases / "corner_by_hand.gds")

    # the tie is the square (0, 0) to (2, 2) um, the area (10, 5) to (14, 9) um
    hand = math.hypot(14 - 2, 9 - 2)
    assert area.distance == pytest.approx(hand, abs=0.001)
    assert (area.point.x, area.point.y) == pytest.approx((14, 9))


@pytest.mark.parametrize("name, code, distance", [
    ("middle_between_ties_inside", 0, 19.0), ("middle_between_ties_past", 1, 21.0),
])
def test_farthest_point_between_two_ties(cases, capsys, name, code, distance):
    area = worst(cases / f"{name}.gds")
    assert area.distance == pytest.approx(distance, abs=0.002)
    assert area.bound == pytest.approx(distance, abs=0.01)
    assert run(cases / f"{name}.gds", capsys)[0] == code


@pytest.mark.parametrize("name", ["tie_in_well_ignored", "tie_without_contact_ignored"])
def test_tie_that_does_not_count(cases, capsys, name):
    code, text = run(cases / f"{name}.gds", capsys)
    assert code == 1 and "reaches 28.000 um" in text


def test_contact_touching_a_tie_from_outside_does_not_count(cases, capsys):
    code, text = run(cases / "contact_outside_tie.gds", capsys)
    assert code == 1 and "reaches 38.000 um" in text


def test_empty_top_cell_fails(cases, capsys):
    code, text = run(cases / "empty.gds", capsys)
    assert code == 1 and "is empty" in text


def test_n_plus_inside_a_well_is_not_judged(cases, capsys):
    code, text = run(cases / "n_plus_in_well.gds", capsys)
    assert code == 0 and "has no N+ Activ in the substrate" in text


def test_layout_without_activ_passes_and_says_so(cases, capsys):
    code, text = run(cases / "no_activ.gds", capsys)
    assert code == 0 and "has no Activ shapes" in text


def test_n_plus_without_any_tie_fails(cases, capsys):
    code, text = run(cases / "no_tie.gds", capsys)
    assert code == 1 and "there is no substrate tie" in text


def test_missing_file_fails(tmp_path, capsys):
    code, text = run(tmp_path / "absent.gds", capsys)
    assert code == 1 and "can't be read" in text


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 40)
    code, text = run(path, capsys)
    assert code == 1 and "FAIL" in text


def test_undecided_figure_counts_as_failing():
    box, point = db.DBox(0, 0, 1, 1), db.DPoint(1, 1)
    inside = Area(box, point, 19.998, 19.999)
    undecided = Area(box, point, 19.998, 20.004)
    assert judge([inside]) == []
    assert judge([undecided]) == [undecided]


def test_polygon_lies_inside_the_circle():
    radius = 20_000
    polygon = latch_up._disc(radius)
    assert max(math.hypot(point.x, point.y) for point in polygon.each_point_hull()) <= radius
    nearest_edge = min(abs(edge.distance(db.Point(0, 0))) for edge in polygon.each_edge())
    assert nearest_edge >= radius * math.cos(math.pi / latch_up.SIDES) - 2


def test_undecided_area_is_reported(monkeypatch, cases, capsys):
    # a bound just over the limit with a figure under it stands for an area that the bracket can't decide
    def straddling(path):
        return [Area(db.DBox(0, 0, 1, 1), db.DPoint(1, 1), 19.998, 20.004)], "has 1 N+ area in the substrate"
    monkeypatch.setattr(latch_up, "measure", straddling)
    code, text = run(cases / "strip_just_inside.gds", capsys)
    assert code == 1 and "can't be told from 20 um" in text


def test_usage(capsys):
    assert main([]) == 2


def test_command_line(cases):
    result = subprocess.run([sys.executable, "-m", "waitlessrf.checks.latch_up", str(cases / "strip_just_past.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "FAIL" in result.stderr
