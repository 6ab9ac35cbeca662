import sys
from decimal import Decimal

import klayout.db as db

from .layout import picometres_per_unit, read_top, um

METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
PIN = 2
TEXT = 25

# grids in picometres, so that any database unit of whole picometres is judged exactly
PLACEMENT_GRID = 50_000
MANUFACTURING_GRID = 5_000


class PinGridError(Exception):
    pass


def _at(x, y):
    return f"({um(x)}, {um(y)}) um"


def _shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return list(cell.shapes(index).each())


def _box(shape):
    if shape.is_box():
        return shape.box
    if shape.is_polygon() and shape.polygon.is_box():
        return shape.polygon.bbox()
    return None


def check(path):
    """Every pin of the top cell is a labelled box centred on the placement grid with its edges on the manufacturing grid."""
    layout, top = read_top(path, PinGridError)
    scale = picometres_per_unit(layout, path, PinGridError)
    problems = []
    names = []
    pins = 0

    for metal, layer in METALS.items():
        labels = []
        for shape in _shapes(layout, top, layer, TEXT):
            if shape.is_text():
                labels.append((shape.text_string, db.Point(shape.text.x, shape.text.y)))

        boxes = []
        others = []
        for shape in _shapes(layout, top, layer, PIN):
            pins += 1
            box = _box(shape)
            if box is not None:
                boxes.append(box)
                continue
            kind = "text" if shape.is_text() else "path" if shape.is_path() else "polygon"
            polygon = shape.polygon if (shape.is_polygon() or shape.is_path()) else db.Polygon(shape.bbox())
            others.append(polygon)
            inside = [name for name, point in labels if polygon.inside(point)]
            centre = shape.bbox().center()
            problems.append(f"{metal} pin {' '.join(inside) or '(unlabelled)'} near "
                            f"{_at(centre.x * scale, centre.y * scale)} is a {kind}, not a box")

        for box in boxes:
            inside = [name for name, point in labels if box.contains(point)]
            # twice the centre, so a centre half a database unit off stays an integer
            x2 = (box.left + box.right) * scale
            y2 = (box.bottom + box.top) * scale
            where = f"{metal} pin {' '.join(inside) or '(unlabelled)'} at {_at(Decimal(x2) / 2, Decimal(y2) / 2)}"
            if not inside:
                problems.append(f"{where} has no label")
            elif len(inside) > 1:
                problems.append(f"{where} carries {len(inside)} labels")
            else:
                names.append(inside[0])
            if x2 % (2 * PLACEMENT_GRID) or y2 % (2 * PLACEMENT_GRID):
                problems.append(f"{where} is centred off the {um(PLACEMENT_GRID)} um placement grid")
            edges = (box.left, box.bottom, box.right, box.top)
            if any(edge * scale % MANUFACTURING_GRID for edge in edges):
                corners = " ".join(um(edge * scale) for edge in edges)
                problems.append(f"{where} has an edge off the {um(MANUFACTURING_GRID)} um manufacturing grid "
                                f"(box {corners} um)")

        for name, point in labels:
            if not any(box.contains(point) for box in boxes) and not any(polygon.inside(point) for polygon in others):
                problems.append(f"{metal} label {name} at {_at(point.x * scale, point.y * scale)} is on no {metal} pin")

    if pins == 0:
        problems.insert(0, f"top cell {top.name} has no pins")
    if problems:
        raise PinGridError("; ".join(problems))
    plural = "" if pins == 1 else "s"
    return f"{pins} pin{plural} on the {um(PLACEMENT_GRID)} um grid, each with one label: {' '.join(names)}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m waitlessrf.checks.pin_grid GDS", file=sys.stderr)
        return 2
    try:
        result = check(argv[0])
    except PinGridError as error:
        print(f"pin grid check {argv[0]}: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"pin grid check {argv[0]}: {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
