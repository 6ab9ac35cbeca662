import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)


def tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    if contact:
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append((CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)))
    return shapes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def well(x1, y1, x2, y2):
    return [(NWELL, (x1, y1, x2, y2))]


# lengths in um; the only tie of most cases is a 2 um square at the origin
ORIGIN_TIE = tie(0, 0, 2, 2)

CASES = {
    "strip_just_past": ORIGIN_TIE + n_plus(4, 0.5, 22.05, 1.5),
    "strip_just_inside": ORIGIN_TIE + n_plus(4, 0.5, 21.95, 1.5),
    "strip_at_limit": ORIGIN_TIE + n_plus(4, 0.5, 22, 1.5),
    "corner_at_limit": ORIGIN_TIE + n_plus(10, 14, 14, 18),
    "strip_touching_tie": ORIGIN_TIE + n_plus(2, 0.5, 40, 1.5),
    "strip_apart": ORIGIN_TIE + n_plus(25, 0.5, 30, 1.5),
    "two_areas_near_first": ORIGIN_TIE + n_plus(4, 0.5, 14, 1.5) + n_plus(0.5, 4, 1.5, 19),
    "two_areas_far_first": ORIGIN_TIE + n_plus(0.5, 4, 1.5, 19) + n_plus(4, 0.5, 14, 1.5),
    "two_areas_one_past": ORIGIN_TIE + n_plus(4, 0.5, 23, 1.5) + n_plus(0.5, 4, 1.5, 19),
    "two_areas_past_near_first": ORIGIN_TIE + n_plus(4, 0.5, 23, 1.5) + n_plus(0.5, 4, 1.5, 26),
    "two_areas_past_far_first": ORIGIN_TIE + n_plus(0.5, 4, 1.5, 26) + n_plus(4, 0.5, 23, 1.5),
    "corner_by_hand": ORIGIN_TIE + n_plus(10, 5, 14, 9),
    "middle_between_ties_inside": tie(0, 0, 2, 2) + tie(40, 0, 42, 2) + n_plus(4, 0.5, 38, 1.5),
    "middle_between_ties_past": tie(0, 0, 2, 2) + tie(44, 0, 46, 2) + n_plus(4, 0.5, 42, 1.5),
    "tie_in_well_ignored": ORIGIN_TIE + n_plus(4, 0.5, 30, 1.5) + tie(31, 0, 33, 2) + well(30.5, -1, 34, 3),
    "tie_without_contact_ignored": ORIGIN_TIE + n_plus(4, 0.5, 30, 1.5) + tie(31, 0, 33, 2, contact=False),
    "contact_outside_tie": ORIGIN_TIE + n_plus(4, 0.5, 40, 1.5) + tie(41, 0, 43, 2, contact=False)
    + [(CONT, (43, 0.92, 43.16, 1.08))],
    "n_plus_in_well": ORIGIN_TIE + n_plus(40, 0.5, 50, 1.5) + well(39, -1, 51, 3),
    "no_tie": n_plus(4, 0.5, 10, 1.5),
    "no_activ": [(METAL1, (0, 0, 10, 10))],
    "empty": [],
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(Path(folder) / f"{name}.gds"))


if __name__ == "__main__":
    for name, shapes in CASES.items():
        write(name, shapes, sys.argv[1])
