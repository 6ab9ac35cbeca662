import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit
from ..magic import Rect, MagicScript, TOPMETAL1
from ..models import inductor
from ..request import spiral_levels
from ..spice import Subcircuit
from .common import Built, Pin, draw_ring, pin_inside, round_up

GRID = kit.MANUFACTURING_GRID_NM
TOPMETAL2 = "metal7"

LAYERS = {
    "TopMetal2": (134, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopVia1": (125, 0),
    "Metal5": (67, 0),
    "IND": (27, 0),
    "IND_pin": (27, 2),
}
IND_TEXT = (27, 25)
TEXT = (63, 0)

# TopVia2 (TV2.a to TV2.d) and TopVia1 (TV1.a to TV1.d)
TOPVIA2 = {"size": 900, "space": 1060, "enclosure": 500}
TOPVIA1 = {"size": 420, "space": 420, "enclosure": 420}

# centre-tap lead on Metal5, under the TopMetal1 bridges of the crossings
TAP_WIDTH = (2000, 10000)

RING_WIDTH = 800
RING_GAP = 20000
PIN = 1000


def up(value, grid=GRID):
    return int(math.ceil(value / grid - 1e-9)) * grid


def down(value, grid=GRID):
    return int(math.floor(value / grid + 1e-9)) * grid


@dataclass
class Tracks:
    """Centre lines of the concentric tracks on the manufacturing grid: sides at +-side[k],
    octagon diagonals on |x| + |y| = diagonal[k]. The diagonal pitch is rounded up so that
    every diagonal keeps at least the drawn width and spacing."""
    width: int
    spacing: int
    side: list
    diagonal: list
    pitch: int
    diagonal_pitch: int
    diagonal_half: int
    octagon: bool


def tracks(request):
    data = request.data
    width, spacing = data["width_nm"], data["spacing_nm"]
    pitch = width + spacing
    levels = spiral_levels(data["turns"], data["centre_tap"])
    first = data["diameter_nm"] // 2 - width // 2
    side = [first - k * pitch for k in range(levels)]
    diagonal_half = up(width / math.sqrt(2))
    diagonal_pitch = up(2 * diagonal_half + spacing * math.sqrt(2), 2 * GRID)
    start = up(first * math.sqrt(2), 2 * GRID)
    diagonal = [start - k * diagonal_pitch for k in range(levels)]
    return Tracks(width, spacing, side, diagonal, pitch, diagonal_pitch, diagonal_half, data["shape"] == "octagon")


def spiral_path(request, t):
    """Centre line of a plain spiral from S to E, and E's side (+1 top, -1 bottom)."""
    turns = request["turns"]
    whole = turns == int(turns)
    start_x = up((t.width + t.spacing) / 2) if whole else 0
    loops = int(turns)
    points = [(start_x, -t.side[0])]
    for k in range(loops):
        a, c = t.side[k], t.diagonal[k]
        inner = t.side[k + 1]
        if t.octagon:
            points += [(c - a, -a), (a, a - c), (a, c - a), (c - a, a), (a - c, a), (-a, c - a)]
            transition = c - t.diagonal_pitch // 2
            points += [(-a, a - transition), (inner - transition, -inner)]
        else:
            points += [(a, -a), (a, a), (-a, a), (-a, -inner)]
    if whole:
        return points + [(-start_x, -t.side[loops])], -1
    k = loops
    a, c = t.side[k], t.diagonal[k]
    if t.octagon:
        points += [(c - a, -a), (a, a - c), (a, c - a), (c - a, a)]
    else:
        points += [(a, -a), (a, a)]
    return points + [(0, a)], 1


def line(p, q):
    """The line through centre-line points p and q as (kind, constant)."""
    dx, dy = q[0] - p[0], q[1] - p[1]
    if dy == 0 and dx != 0:
        return "h", p[1]
    if dx == 0 and dy != 0:
        return "v", p[0]
    if dx == -dy:
        return "d+", p[0] + p[1]
    if dx == dy:
        return "d-", p[0] - p[1]
    raise ValueError(f"segment {p} to {q} is neither orthogonal nor at 45 degrees")


GRADIENT = {"h": (0, 1), "v": (1, 0), "d+": (1, 1), "d-": (1, -1)}


def offset(t, p, q, side):
    """The line at half the width to the left (side +1) or right (side -1) of p to q."""
    kind, constant = line(p, q)
    dx, dy = q[0] - p[0], q[1] - p[1]
    gx, gy = GRADIENT[kind]
    sign = 1 if (-dy * gx + dx * gy) * side > 0 else -1
    half = t.width // 2 if kind in ("h", "v") else t.diagonal_half
    return kind, constant + sign * half


def cross(first, second):
    """The corner where two lines of the kinds in GRADIENT meet."""
    (k1, e1), (k2, e2) = first, second
    (a1, b1), (a2, b2) = GRADIENT[k1], GRADIENT[k2]
    det = a1 * b2 - a2 * b1
    if det == 0:
        raise ValueError(f"parallel lines {first} and {second} have no corner")
    x = (e1 * b2 - e2 * b1) / det
    y = (a1 * e2 - a2 * e1) / det
    if x != int(x) or y != int(y) or int(x) % GRID or int(y) % GRID:
        raise ValueError(f"corner ({x}, {y}) of {first} and {second} is off the grid")
    return int(x), int(y)


def cap(p, q, reach):
    """The line across the end q of segment p-q, moved `reach` beyond q."""
    kind, _ = line(p, q)
    if kind == "h":
        return "v", q[0] + reach * (1 if q[0] > p[0] else -1)
    if kind == "v":
        return "h", q[1] + reach * (1 if q[1] > p[1] else -1)
    raise ValueError(f"a wire ends on the diagonal {p} to {q}; its ends must be orthogonal")


def outline(t, points, reach_start=0, reach_end=0):
    """The polygon of a wire of the track width along centre-line points."""
    segments = list(zip(points, points[1:]))
    left = [offset(t, p, q, 1) for p, q in segments]
    right = [offset(t, p, q, -1) for p, q in segments]
    start = cap(points[1], points[0], reach_start)
    end = cap(points[-2], points[-1], reach_end)
    polygon = [cross(start, left[0])]
    polygon += [cross(left[i], left[i + 1]) for i in range(len(left) - 1)]
    polygon += [cross(left[-1], end), cross(end, right[-1])]
    polygon += [cross(right[i + 1], right[i]) for i in reversed(range(len(right) - 1))]
    polygon.append(cross(right[0], start))
    return polygon


def square(centre, size):
    half = size // 2
    return (centre[0] - half, centre[1] - half, centre[0] + half, centre[1] + half)


def via_array(box, via):
    """Cuts of one via kind filling box with its enclosure, centred."""
    x1, y1, x2, y2 = box
    size, space, enclosure = via["size"], via["space"], via["enclosure"]
    pitch = size + space
    columns = max(0, (x2 - x1 - 2 * enclosure + space) // pitch)
    rows = max(0, (y2 - y1 - 2 * enclosure + space) // pitch)
    if not columns or not rows:
        raise ValueError(f"no {size} nm via fits in {box}")
    x0 = down((x1 + x2 - (columns * pitch - space)) / 2)
    y0 = down((y1 + y2 - (rows * pitch - space)) / 2)
    return [(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for i in range(columns) for j in range(rows)]


class Drawing:
    def __init__(self):
        self.shapes = {name: [] for name in LAYERS}
        self.texts = []

    def polygon(self, layer, points):
        self.shapes[layer].append(db.Polygon([db.Point(x, y) for x, y in points]))

    def box(self, layer, box):
        self.shapes[layer].append(db.Box(*box))

    def wire(self, t, layer, points, reach_start=0, reach_end=0):
        self.polygon(layer, outline(t, points, reach_start, reach_end))

    def landing(self, centre, size, lower="TopMetal1"):
        """A TopMetal2 to TopMetal1 (or Metal5, through TopMetal1) via stack of one size."""
        box = square(centre, size)
        self.box("TopMetal2", box)
        self.box("TopMetal1", box)
        for cut in via_array(box, TOPVIA2):
            self.box("TopVia2", cut)
        if lower == "Metal5":
            self.box("Metal5", box)
            for cut in via_array(box, TOPVIA1):
                self.box("TopVia1", cut)

    def text(self, layer, string, point):
        self.texts.append((layer, string, point))

    def write(self, path, cell_name, moved):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        for name, shapes in self.shapes.items():
            layer = layout.layer(*LAYERS[name])
            region = db.Region()
            for shape in shapes:
                region.insert(shape)
            cell.shapes(layer).insert(region.merged().moved(*moved))
        for (number, datatype), string, (x, y) in self.texts:
            layer = layout.layer(number, datatype)
            cell.shapes(layer).insert(db.Text(string, x + moved[0], y + moved[1]))
        layout.write(str(path))


def draw_plain(request, t, drawing):
    """The spiral, its underpass and the landing of p2 outside the coil. Returns the lead
    points (p1, p2) on the coil's outer boundary and the side of p2."""
    points, side = spiral_path(request, t)
    half = t.width // 2
    edge = request["diameter_nm"] // 2
    outside = side * (edge + t.spacing + half)
    start, end = points[0], points[-1]
    drawing.wire(t, "TopMetal2", [(start[0], -edge)] + points, 0, half)
    drawing.wire(t, "TopMetal1", [end, (end[0], outside)], half, half)
    drawing.landing(end, t.width)
    drawing.landing((end[0], outside), t.width)
    return (start[0], -edge), (end[0], outside + side * half), side


def crossing(t, k, top):
    """Centre lines between ring k and ring k+1: the TopMetal2 diagonal, with a track width of
    overlap onto each ring, and the TopMetal1 bridge between its two landings."""
    sign = 1 if top else -1
    outer, inner = sign * t.side[k], sign * t.side[k + 1]
    left = down(t.pitch / 2)
    right = t.pitch - left
    reach = up(t.width / math.sqrt(2) + t.spacing * (1 / math.sqrt(2) + 0.5) + t.width / 2)
    diagonal = [(-left - t.width, outer), (-left, outer), (right, inner), (right + t.width, inner)]
    bridge = [(-reach, inner), (-left, inner), (right, outer), (reach, outer)]
    return diagonal, bridge


def ring_half(t, k, left, bottom, top):
    """Centre-line corners of one half of ring k from its bottom end at x = bottom to its top end at x = top."""
    a, c = t.side[k], t.diagonal[k]
    if t.octagon:
        corners = [(a - c, -a), (-a, a - c), (-a, c - a), (a - c, a)] if left else \
                  [(c - a, -a), (a, a - c), (a, c - a), (c - a, a)]
    else:
        corners = [(-a, -a), (-a, a)] if left else [(a, -a), (a, a)]
    return [(bottom, -a)] + corners + [(top, a)]


def draw_tapped(request, t, drawing):
    """Rings with crossings, the centre-tap stack and its Metal5 lead. Returns the lead
    points (p1, p2, ct) on the coil's outer boundary and the side of the tap."""
    rings = len(t.side)
    half = t.width // 2
    edge = request["diameter_nm"] // 2
    port = up((t.width + t.spacing) / 2)

    # where each half ring ends, and how far its end reaches past that point
    ends = {(k, left): {"bottom": (0, 0), "top": (0, 0)} for k in range(rings) for left in (True, False)}
    ends[(0, True)]["bottom"] = (-port, 0)
    ends[(0, False)]["bottom"] = (port, 0)
    for k in range(rings - 1):
        top = k % 2 == 0
        where = "top" if top else "bottom"
        diagonal, bridge = crossing(t, k, top)
        drawing.wire(t, "TopMetal2", diagonal)
        drawing.wire(t, "TopMetal1", bridge, half, half)
        drawing.landing(bridge[0], t.width)
        drawing.landing(bridge[-1], t.width)
        ends[(k, True)][where] = (diagonal[1][0], 0)
        ends[(k + 1, False)][where] = (diagonal[2][0], 0)
        ends[(k + 1, True)][where] = (bridge[0][0], half)
        ends[(k, False)][where] = (bridge[-1][0], half)
    for (k, left), cut in ends.items():
        (bottom, bottom_reach), (top, top_reach) = cut["bottom"], cut["top"]
        drawing.wire(t, "TopMetal2", ring_half(t, k, left, bottom, top), bottom_reach, top_reach)
    for x in (-port, port):
        drawing.wire(t, "TopMetal2", [(x, -edge), (x, -t.side[0])], 0, half)

    # centre tap on the innermost ring, on the side away from its crossing
    side = -1 if rings % 2 == 0 else 1
    tap = (0, side * t.side[-1])
    outside = side * (edge + t.spacing + half)
    drawing.landing(tap, t.width, lower="Metal5")
    tap_half = tap_width(t) // 2
    drawing.box("Metal5", (-tap_half, min(tap[1], outside), tap_half, max(tap[1], outside)))
    box = square((0, outside), t.width)
    drawing.box("Metal5", box)
    drawing.box("TopMetal1", box)
    for cut in via_array(box, TOPVIA1):
        drawing.box("TopVia1", cut)
    return (-port, -edge), (port, -edge), (0, outside + side * half), side


def tap_width(t):
    return min(max(t.width, TAP_WIDTH[0]), TAP_WIDTH[1])


def netlist(request, coil=None):
    """The kit's inductor2 or inductor3 device with the values of the project's model."""
    nodes, model, params = inductor.device(coil or inductor.build(request))
    subcircuit = Subcircuit(request.name, nodes)
    subcircuit.add("XL", nodes, model, **params)
    return subcircuit


def cores(request):
    return {}


def depends(request):
    return []


def build(request, root):
    data = request.data
    t = tracks(request)
    drawing = Drawing()
    if data["centre_tap"]:
        p1, p2, ct, side = draw_tapped(request, t, drawing)
        leads = {"p1": (p1, -1, "TopMetal2"), "p2": (p2, -1, "TopMetal2"), "ct": (ct, side, "TopMetal1")}
    else:
        p1, p2, side = draw_plain(request, t, drawing)
        leads = {"p1": (p1, -1, "TopMetal2"), "p2": (p2, side, "TopMetal2")}

    # the coil's extent with its outer landings, the inductor marker over it, and the ring around
    edge = data["diameter_nm"] // 2 + t.spacing + t.width
    margin = RING_GAP + RING_WIDTH
    size = round_up(2 * (edge + margin))
    centre = size // 2
    drawing.box("IND", (-edge, -edge, edge, edge))

    # the kit's LVS deck takes a coil under IND with IND pins where its leads cross the marker's edge
    for net, label in (("p1", "LA"), ("p2", "LB")):
        (x, y), direction, _ = leads[net]
        boundary = direction * edge
        drawing.box("IND_pin", (x - t.width // 2, boundary - GRID, x + t.width // 2, boundary + GRID))
        drawing.text(IND_TEXT, label, (x, boundary))
    drawing.text(TEXT, "inductor3" if data["centre_tap"] else "inductor2", (0, 0))
    outline_rect = Rect(0, 0, size, size)

    # leads from the coil to the cell edge
    half = t.width // 2
    pins = []
    for net, (point, direction, layer) in leads.items():
        x = point[0]
        far = direction * centre
        lead_half = half if layer == "TopMetal2" else tap_width(t) // 2
        box = (x - lead_half, min(point[1], far), x + lead_half, max(point[1], far))
        drawing.box(layer, box)
        end = Rect(box[0] + centre, (box[1] if direction < 0 else box[3] - PIN) + centre,
                   box[2] + centre, (box[1] + PIN if direction < 0 else box[3]) + centre)
        pins.append(Pin(net, "inout", TOPMETAL2 if layer == "TopMetal2" else TOPMETAL1, pin_inside(end, PIN)))

    # the model stands in for an extraction, which Magic can't make of a coil
    coil_model = inductor.build(request)
    cell_folder = Path(root) / request.name
    cell_folder.mkdir(parents=True, exist_ok=True)
    (cell_folder / f"{request.name}.extracted.spice").write_text(inductor.extracted(coil_model, request.name))

    folder = Path(root) / "devices" / request.name
    folder.mkdir(parents=True, exist_ok=True)
    coil = f"{request.name}_coil"
    drawing.write(folder / f"{coil}.gds", coil, (centre, centre))

    script = MagicScript(request.name)
    script.read_gds(f"../devices/{request.name}/{coil}.gds")
    script.open()
    script.place(coil, 0, 0)
    ring_pin = draw_ring(script, outline_rect, RING_WIDTH, data["ring"])
    pins.append(Pin("sub", "inout", "metal1", ring_pin))
    for pin in pins:
        script.paint(pin.layer, pin.rect)
        script.pin(pin.net, pin.layer, pin.rect)
    return Built(request.name, script, [netlist(request, coil_model)], pins, outline_rect, shared=["sub"])
