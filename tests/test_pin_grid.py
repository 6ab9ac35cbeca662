import random
import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from waitlessrf.checks.pin_grid import METALS, PinGridError, check, main

METAL1 = 8
METAL2 = 10
SIDE = 300


def units(nanometres, dbu):
    exact = Fraction(str(nanometres)) / (Fraction(str(dbu)) * 1000)
    assert exact.denominator == 1, f"{nanometres} nm is not a whole number of {dbu} um units"
    return int(exact)


def square(x, y, side=SIDE):
    """Corners in nm of a pin of the given side centred on (x, y) nm."""
    return (x - Fraction(side, 2), y - Fraction(side, 2), x + Fraction(side, 2), y + Fraction(side, 2))


def pin_gds(path, pins=(), labels=None, dbu=0.001, shapes=(), child_pins=()):
    """Pins are (layer, net, corners in nm), each labelled at its centre unless labels (layer, net, x, y) are given."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("pins")

    def box(corners):
        return db.Box(*(units(corner, dbu) for corner in corners))

    for layer, _, corners in pins:
        top.shapes(layout.layer(layer, 2)).insert(box(corners))
    if labels is None:
        labels = [(layer, net, (corners[0] + corners[2]) / 2, (corners[1] + corners[3]) / 2)
                  for layer, net, corners in pins]
    for layer, net, x, y in labels:
        top.shapes(layout.layer(layer, 25)).insert(db.Text(net, db.Trans(units(x, dbu), units(y, dbu))))
    for layer, datatype, shape in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(shape)

    if child_pins:
        child = layout.create_cell("device")
        for layer, net, corners in child_pins:
            child.shapes(layout.layer(layer, 2)).insert(box(corners))
            x, y = (corners[0] + corners[2]) / 2, (corners[1] + corners[3]) / 2
            child.shapes(layout.layer(layer, 25)).insert(db.Text(net, db.Trans(units(x, dbu), units(y, dbu))))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    layout.write(str(path))
    return path


def one_pin(path, x=1000, y=2000, side=SIDE, **options):
    return pin_gds(path, [(METAL1, "a", square(x, y, side))], **options)


def test_pin_on_grid_passes(tmp_path):
    assert "1 pin on" in check(one_pin(tmp_path / "pins.gds"))


def test_pin_on_every_metal_passes(tmp_path):
    pins = [(layer, name, square(1000 + 1000 * number, 2000)) for number, (name, layer) in enumerate(METALS.items())]
    result = check(pin_gds(tmp_path / "pins.gds", pins))
    assert "7 pins" in result
    assert all(name in result for name in METALS)


@pytest.mark.parametrize("dx, dy", [(50, 0), (0, 50), (-50, -50), (-2000, -4000)])
def test_pin_a_grid_step_away_passes(tmp_path, dx, dy):
    check(one_pin(tmp_path / "pins.gds", x=1000 + dx, y=2000 + dy))


@pytest.mark.parametrize("dx, dy, where", [
    (5, 0, "(1.005, 2) um"),
    (-5, 0, "(0.995, 2) um"),
    (0, 5, "(1, 2.005) um"),
    (0, -5, "(1, 1.995) um"),
    (-2005, -4000, "(-1.005, -2) um"),
    (-2000, -3995, "(-1, -1.995) um"),
])
def test_pin_off_placement_grid_fails(tmp_path, dx, dy, where):
    with pytest.raises(PinGridError, match="placement grid") as error:
        check(one_pin(tmp_path / "pins.gds", x=1000 + dx, y=2000 + dy))
    message = str(error.value)
    assert f"Metal1 pin a at {where}" in message
    assert "manufacturing grid" not in message


@pytest.mark.parametrize("edge, step", [(0, -1), (1, -1), (2, 1), (3, 1)])
def test_pin_edge_off_manufacturing_grid_fails(tmp_path, edge, step):
    corners = list(square(1000, 2000))
    corners[edge] += step
    path = pin_gds(tmp_path / "pins.gds", [(METAL1, "a", corners)], labels=[(METAL1, "a", 1000, 2000)])
    with pytest.raises(PinGridError, match="edge off the 0.005 um manufacturing grid"):
        check(path)


@pytest.mark.parametrize("dbu, side", [(0.001, 204), (0.001, 206), (0.0005, 205), (0.0005, 195)])
@pytest.mark.parametrize("vertical", [False, True])
def test_pin_centred_on_grid_with_edges_off_fails(tmp_path, dbu, side, vertical):
    # 0.204 um wide at dbu 0.001 puts the edges at 0.898 and 1.102 um; 0.205 um needs half nanometres
    width, height = (SIDE, side) if vertical else (side, SIDE)
    corners = (1000 - Fraction(width, 2), 2000 - Fraction(height, 2), 1000 + Fraction(width, 2), 2000 + Fraction(height, 2))
    path = pin_gds(tmp_path / "pins.gds", [(METAL1, "a", corners)], dbu=dbu)
    with pytest.raises(PinGridError, match="manufacturing grid") as error:
        check(path)
    assert "Metal1 pin a at (1, 2) um" in str(error.value)
    assert "placement grid" not in str(error.value)


@pytest.mark.parametrize("dbu", [0.0005, 0.0001, 0.01])
def test_other_database_units_pass(tmp_path, dbu):
    assert "1 pin on" in check(one_pin(tmp_path / "pins.gds", dbu=dbu))


@pytest.mark.parametrize("dbu, dx, message", [
    (0.0005, 2.5, "manufacturing grid"),
    (0.0001, 5, "placement grid"),
    (0.01, 10, "placement grid"),
])
def test_other_database_units_fail(tmp_path, dbu, dx, message):
    with pytest.raises(PinGridError, match=message):
        check(one_pin(tmp_path / "pins.gds", x=1000 + Fraction(str(dx)), dbu=dbu))


def test_database_unit_of_part_picometres_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0012345
    top = layout.create_cell("pins")
    top.shapes(layout.layer(METAL1, 2)).insert(db.Box(0, 0, 100, 100))
    top.shapes(layout.layer(METAL1, 25)).insert(db.Text("a", db.Trans(50, 50)))
    path = tmp_path / "pins.gds"
    layout.write(str(path))
    with pytest.raises(PinGridError, match="not a whole number of picometres"):
        check(path)


L_SHAPE = db.Polygon([db.Point(850, 1850), db.Point(1150, 1850), db.Point(1150, 2000),
                      db.Point(1000, 2000), db.Point(1000, 2150), db.Point(850, 2150)])
HOLED = db.Polygon(db.Box(850, 1850, 1150, 2150))
HOLED.insert_hole(db.Box(1050, 1950, 1100, 2100))
DIAMOND = db.Polygon([db.Point(1000, 1850), db.Point(1150, 2000), db.Point(1000, 2150), db.Point(850, 2000)])
PATH = db.Path([db.Point(850, 2000), db.Point(1150, 2000)], 300)


@pytest.mark.parametrize("shape, kind", [
    (L_SHAPE, "polygon"),
    (HOLED, "polygon"),
    (DIAMOND, "polygon"),
    (PATH, "path"),
    (db.Text("a", db.Trans(900, 2000)), "text"),
])
def test_pin_not_a_box_fails(tmp_path, shape, kind):
    path = pin_gds(tmp_path / "pins.gds", labels=[(METAL1, "a", 900, 2000)], shapes=[(METAL1, 2, shape)])
    with pytest.raises(PinGridError, match=f"Metal1 pin a near .* is a {kind}, not a box") as error:
        check(path)
    assert "on no Metal1 pin" not in str(error.value)


def test_rectangle_polygon_passes(tmp_path):
    path = pin_gds(tmp_path / "pins.gds", labels=[(METAL1, "a", 1000, 2000)],
                   shapes=[(METAL1, 2, db.Polygon(db.Box(850, 1850, 1150, 2150)))])
    check(path)


def test_pin_without_label_fails(tmp_path):
    with pytest.raises(PinGridError, match=r"Metal1 pin \(unlabelled\) at \(1, 2\) um has no label"):
        check(one_pin(tmp_path / "pins.gds", labels=[]))


def test_label_without_pin_fails(tmp_path):
    path = pin_gds(tmp_path / "pins.gds", [(METAL1, "a", square(1000, 2000))],
                   labels=[(METAL1, "a", 1000, 2000), (METAL1, "b", 3000, 2000)])
    with pytest.raises(PinGridError, match=r"Metal1 label b at \(3, 2\) um is on no Metal1 pin"):
        check(path)


def test_label_on_other_metal_fails(tmp_path):
    path = pin_gds(tmp_path / "pins.gds", [(METAL1, "a", square(1000, 2000))], labels=[(METAL2, "a", 1000, 2000)])
    with pytest.raises(PinGridError, match="has no label") as error:
        check(path)
    assert "Metal2 label a at (1, 2) um is on no Metal2 pin" in str(error.value)


@pytest.mark.parametrize("x, y", [(1150, 2000), (850, 2000), (1000, 2150), (1000, 1850)])
def test_label_on_pin_edge_passes(tmp_path, x, y):
    check(one_pin(tmp_path / "pins.gds", labels=[(METAL1, "a", x, y)]))


@pytest.mark.parametrize("x, y", [(1151, 2000), (849, 2000), (1000, 2151), (1000, 1849)])
def test_label_just_off_pin_fails(tmp_path, x, y):
    with pytest.raises(PinGridError, match="has no label"):
        check(one_pin(tmp_path / "pins.gds", labels=[(METAL1, "a", x, y)]))


def test_two_labels_on_one_pin_fail(tmp_path):
    path = one_pin(tmp_path / "pins.gds", labels=[(METAL1, "a", 1000, 2000), (METAL1, "b", 1050, 2050)])
    with pytest.raises(PinGridError, match=r"Metal1 pin a b at \(1, 2\) um carries 2 labels"):
        check(path)


@pytest.mark.parametrize("order", [0, 1])
def test_bad_pin_beside_good_pin_fails(tmp_path, order):
    pins = [(METAL1, "good", square(1000, 2000)), (METAL1, "bad", square(3005, 2000))]
    if order:
        pins.reverse()
    with pytest.raises(PinGridError, match=r"Metal1 pin bad at \(3.005, 2\) um is centred off") as error:
        check(pin_gds(tmp_path / "pins.gds", pins))
    assert "good" not in str(error.value)


def test_cell_without_pins_fails(tmp_path):
    path = pin_gds(tmp_path / "pins.gds", shapes=[(METAL1, 0, db.Box(0, 0, 1000, 1000))])
    with pytest.raises(PinGridError, match="has no pins"):
        check(path)


def test_pins_on_other_layers_are_not_pins(tmp_path):
    # GatPoly 5 and Activ 1 are not metals
    path = pin_gds(tmp_path / "pins.gds", [(5, "g", square(1000, 2000)), (1, "d", square(2000, 2000))])
    with pytest.raises(PinGridError, match="has no pins"):
        check(path)


def test_pins_of_subcells_are_not_pins(tmp_path):
    path = pin_gds(tmp_path / "pins.gds", child_pins=[(METAL1, "a", square(1000, 2000))])
    with pytest.raises(PinGridError, match="has no pins"):
        check(path)


def test_subcell_pins_off_grid_are_not_judged(tmp_path):
    path = pin_gds(tmp_path / "pins.gds", [(METAL1, "a", square(1000, 2000))],
                   child_pins=[(METAL1, "x", square(3003, 2000))])
    check(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PinGridError, match="can't be read"):
        check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(PinGridError):
        check(path)


def test_truncated_file_fails(tmp_path):
    text = one_pin(tmp_path / "pins.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(text[:len(text) // 2])
    with pytest.raises(PinGridError):
        check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(METAL1, 2)).insert(db.Box(850, 1850, 1150, 2150))
        cell.shapes(layout.layer(METAL1, 25)).insert(db.Text("a", db.Trans(1000, 2000)))
    path = tmp_path / "pins.gds"
    layout.write(str(path))
    with pytest.raises(PinGridError, match="2 top cells"):
        check(path)


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(PinGridError, match="0 top cells"):
        check(path)


@pytest.mark.parametrize("x, code", [(1000, 0), (1005, 1)])
def test_main(tmp_path, capsys, x, code):
    path = one_pin(tmp_path / "pins.gds", x=x)
    assert main([str(path)]) == code
    output = capsys.readouterr()
    assert f"pin grid check {path}: " in output.out + output.err
    assert ("FAIL" in output.err) == bool(code)


def test_main_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["one.gds", "two.gds"]])
def test_main_usage(argv, capsys):
    assert main(argv) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("x, code", [(1000, 0), (1005, 1)])
def test_command_line(tmp_path, x, code):
    path = one_pin(tmp_path / "pins.gds", x=x)
    result = subprocess.run([sys.executable, "-m", "waitlessrf.checks.pin_grid", str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == code, result.stdout + result.stderr
