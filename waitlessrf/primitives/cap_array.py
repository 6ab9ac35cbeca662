from pathlib import Path

from .. import kit
from ..magic import Rect, MagicScript, TOPMETAL1, snap
from ..spice import Subcircuit, si
from .common import Built, Pin, boxes, draw_ring, load_cores, pin_inside, round_up

MIM_LAYER = "36/0"
TOP_PLATE_LAYER = "126/0"
BOTTOM_PLATE_LAYER = "67/0"
TOP_PLATE_METAL = TOPMETAL1
BOTTOM_PLATE_METAL = "metal5"

RING_WIDTH = 800
RING_GAP = 1000
PLATE_GAP = 1000
# keeps the TopMetal1 trunk 1.64 um (TM1.b) from the top plate of the smallest unit, which overhangs its MIM by 0.06 um
TRUNK_GAP = 1200
STRAP = 3000
TRUNK = 3000
PIN = 1000

PORTS = ["top", "bottom", "sub"]


def unit_name(request):
    return f"cmim_w{request['w_nm']}_l{request['l_nm']}"


def cores(request):
    params = {"w": si(request["w_nm"]), "l": si(request["l_nm"])}
    return {unit_name(request): {"pcell": kit.CAP_DEVICES[request["device"]]["pcell"], "params": params}}


def depends(request):
    return []


def netlist(request):
    data = request.data
    subcircuit = Subcircuit(request.name, PORTS)
    size = {"w": si(data["w_nm"]), "l": si(data["l_nm"])}
    for _ in range(data["rows"] * data["columns"]):
        subcircuit.add("XC", ["top", "bottom"], data["device"], **size)
    return subcircuit


def build(request, root):
    data = request.data
    name = unit_name(request)
    core = load_cores(Path(root) / "devices" / request.name, [name])[name]
    mim = boxes(core, MIM_LAYER)[0]
    top_plate = boxes(core, TOP_PLATE_LAYER)[0]
    bottom_plate = boxes(core, BOTTOM_PLATE_LAYER)[0]
    mim_x, mim_y = snap(mim.centre[0]), snap(mim.centre[1])

    # units on a grid, the top plate trunk at the left side and the bottom plate trunk below
    inset = RING_WIDTH + RING_GAP
    pitch_x = bottom_plate.width + PLATE_GAP
    pitch_y = bottom_plate.height + PLATE_GAP
    x0 = inset + TRUNK + TRUNK_GAP - bottom_plate.x1
    y0 = inset + TRUNK + TRUNK_GAP - bottom_plate.y1
    xs = [x0 + pitch_x * column for column in range(data["columns"])]
    ys = [y0 + pitch_y * row for row in range(data["rows"])]

    script = MagicScript(request.name)
    script.read_gds(f"../devices/{request.name}/{name}.gds")
    script.open()
    subcircuit = netlist(request)
    if len(xs) * len(ys) != len(subcircuit.instances):
        raise ValueError(f"{request.name}: {len(xs) * len(ys)} units placed for {len(subcircuit.instances)} in the netlist")
    for y in ys:
        for x in xs:
            script.place(name, x, y)

    # top plates: a TopMetal1 strap along each row, into the trunk
    half = min(STRAP, top_plate.height) // 2
    top_straps = [Rect(inset, y + mim_y - half, xs[-1] + top_plate.x2, y + mim_y + half) for y in ys]
    top_trunk = Rect(inset, top_straps[0].y1, inset + TRUNK, top_straps[-1].y2)
    for strap in top_straps + [top_trunk]:
        script.paint(TOP_PLATE_METAL, strap)

    # bottom plates: a Metal5 strap up each column, from the trunk
    half = STRAP // 2
    bottom_straps = [Rect(x + mim_x - half, inset, x + mim_x + half, ys[-1] + bottom_plate.y2) for x in xs]
    bottom_trunk = Rect(bottom_straps[0].x1, inset, bottom_straps[-1].x2, inset + TRUNK)
    for strap in bottom_straps + [bottom_trunk]:
        script.paint(BOTTOM_PLATE_METAL, strap)

    # ring and pins
    outline = Rect(0, 0, round_up(xs[-1] + bottom_plate.x2 + RING_GAP + RING_WIDTH),
                   round_up(ys[-1] + bottom_plate.y2 + RING_GAP + RING_WIDTH))
    ring_pin = draw_ring(script, outline, RING_WIDTH, data["ring"])
    pins = [Pin("top", "inout", TOP_PLATE_METAL, pin_inside(top_trunk, PIN)),
            Pin("bottom", "inout", BOTTOM_PLATE_METAL, pin_inside(bottom_trunk, PIN)),
            Pin("sub", "inout", "metal1", ring_pin)]
    for pin in pins:
        script.pin(pin.net, pin.layer, pin.rect)
    return Built(request.name, script, [subcircuit], pins, outline, shared=["sub"])
