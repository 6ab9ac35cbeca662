import math

from . import hbt_array

PORTS = ["c1", "c2", "b1", "b2", "e", "sub"]
TRACK_SLOTS = {"c1": "c", "c2": "cr", "b1": "b", "b2": "br", "e": "e"}
TRUNK_SIDES = [("c1", "e", "b1"), ("b2", "e", "c2")]


def cores(request):
    return hbt_array.cores(request)


def depends(request):
    return []


def grid(units):
    """Rows and columns for both sides' units; odd by odd when one side must take the centre."""
    total = sum(units)
    centre = any(count % 2 for count in units)
    rows = 1 if total <= 4 else math.isqrt(total)
    if centre and rows % 2 == 0:
        rows -= 1
    columns = -(-total // rows)
    if centre and columns % 2 == 0:
        columns += 1
    return rows, columns


def placement(units, rows, columns, pitch_x, pitch_y):
    """Side (0 or 1) of each active place, common centroid about the grid's centre.

    An odd side takes the centre. The point-symmetric pairs of places, nearest the centre first,
    go to whichever side has the smaller share of its units placed so far, side 2 on a tie, so
    that a row of four reads 1 2 2 1."""
    centre_x, centre_y = (columns - 1) / 2, (rows - 1) / 2

    def distance(place):
        return ((place[0] - centre_y) * pitch_y) ** 2 + ((place[1] - centre_x) * pitch_x) ** 2, place

    sides = {}
    placed = [0, 0]
    if rows % 2 and columns % 2:
        middle = (rows // 2, columns // 2)
        for side, count in enumerate(units):
            if count % 2:
                sides[middle] = side
                placed[side] = 1
    half = sorted(((row, column) for row in range(rows) for column in range(columns)
                   if (row, column) < (rows - 1 - row, columns - 1 - column)), key=distance)
    for row, column in half:
        open_sides = [side for side in (1, 0) if placed[side] < units[side]]
        if not open_sides:
            break
        side = min(open_sides, key=lambda side: placed[side] / units[side])
        sides[(row, column)] = sides[(rows - 1 - row, columns - 1 - column)] = side
        placed[side] += 2
    if placed != list(units):
        raise ValueError(f"placed {placed} units of {list(units)} on a {rows} by {columns} grid")
    return sides


def netlist(request):
    rows, columns = grid(request["units"])
    first, second = request["units"]
    return hbt_array.units_netlist(request, PORTS, [(["c1", "b1"], first), (["c2", "b2"], second)], rows, columns)


def build(request, root):
    data = request.data
    rows, columns = grid(data["units"])
    core = hbt_array.read_core(request, root)
    sides = placement(data["units"], rows, columns, core.pitch_x, core.pitch_y)
    nets = [("c1", "b1"), ("c2", "b2")]
    roles = {place: nets[side] for place, side in sides.items()}
    return hbt_array.draw(request, core, rows, columns, roles, TRACK_SLOTS, list(TRACK_SLOTS),
                          TRUNK_SIDES, netlist(request))
