from pathlib import Path

from .. import kit
from ..magic import Rect, MagicScript, VIA_TILE, snap
from ..spice import Subcircuit, si
from .common import Built, Pin, draw_ring, pin_rect, load_cores, boxes, round_up

RING_WIDTH = 800
RING_GAP = 600
TRACK = 400
TRACK_PITCH = 700
EMITTER_TRACK = 800
TRUNK = 600
TRUNK_PITCH = 1500
EMITTER_VIA_PITCH = 600
EMITTER_VIA_OFFSET = 250

METAL1_PIN = "8/2"
METAL2 = "10/0"

PORTS = ["c", "b", "cr", "br", "e", "sub"]


def core_name(request):
    return f"npn13G2_nx{request['emitters']}"


def cores(request):
    return {core_name(request): {"pcell": kit.HBT_DEVICES[request["device"]]["pcell"], "params": {"Nx": request["emitters"]}}}


def netlist_params(request):
    return {"Nx": request["emitters"], "le": si(kit.NPN_EMITTER_LENGTH_NM), "we": si(kit.NPN_EMITTER_WIDTH_NM)}


def depends(request):
    return []


def grid(units):
    """Odd rows and columns, about square, with room for the units and the replica."""
    rows = 1
    while (rows + 2) ** 2 <= units + 1:
        rows += 2
    columns = -(-(units + 1) // rows)
    return rows, columns + 1 - columns % 2


def placement(units, rows, columns, pitch_x, pitch_y):
    """The replica at the centre and the units in point-symmetric pairs about it, nearest first."""
    centre = (rows // 2, columns // 2)

    def distance(place):
        return ((place[0] - centre[0]) * pitch_y) ** 2 + ((place[1] - centre[1]) * pitch_x) ** 2, place

    # places before the centre in row order, whose mirror images are the places after it
    half = sorted(((row, column) for row in range(rows) for column in range(columns) if (row, column) < centre), key=distance)
    active = set()
    for row, column in half[:units // 2]:
        active |= {(row, column), (rows - 1 - row, columns - 1 - column)}
    return centre, active


def via(script, level, x, y):
    # MagicScript.via's wider pads on a collector or base bar would come within 0.21 um of
    # the emitter's Metal2, so the tile's own metals land the via
    script.via(x, y, level, level + 1, pads=False)


def build(request, root):
    data = request.data
    name = core_name(request)
    core = load_cores(Path(root) / "devices" / request.name, [name])[name]
    # core shapes about the middle of its width, where each column's grid line runs
    shift = snap(sum(core["bbox"][0::2]) // 2)
    bbox = Rect(*core["bbox"]).moved(-shift, 0)
    base_bar, collector_bar = (box.moved(-shift, 0) for box in sorted(boxes(core, METAL1_PIN), key=lambda box: box.y1))
    emitter = boxes(core, METAL2)[0].moved(-shift, 0)
    # rounded down so that the pSD rings of neighbours overlap; a gap under 0.31 um fails pSD.b
    pitch_x, pitch_y = (size - size % kit.PLACEMENT_GRID_NM for size in (bbox.width, bbox.height))

    # track heights over a unit's origin
    stub = collector_bar.centre[0]
    collector_y, base_y = collector_bar.centre[1], base_bar.centre[1]
    track = {"e": round_up(emitter.centre[1]), "c": round_up(collector_bar.y2 + TRACK_PITCH - TRACK // 2)}
    track["cr"] = track["c"] + TRACK_PITCH
    track["b"] = -round_up(TRACK_PITCH - TRACK // 2 - base_bar.y1)
    track["br"] = track["b"] - TRACK_PITCH

    rows, columns = grid(data["units"])
    dummies = data["dummies"]
    centre, active = placement(data["units"], rows, columns, pitch_x, pitch_y)
    total = columns + 2 * dummies
    inset = RING_WIDTH + RING_GAP
    x0, y0 = round_up(inset - bbox.x1), round_up(inset - bbox.y1)
    xs = [x0 + pitch_x * column for column in range(total)]
    ys = [y0 + pitch_y * row for row in range(rows)]
    outer = Rect(0, 0, round_up(xs[-1] + bbox.x2 + inset), round_up(ys[-1] + bbox.y2 + inset))

    script = MagicScript(request.name)
    script.read_gds(f"../devices/{request.name}/{name}.gds")
    script.open()
    subcircuit = Subcircuit(request.name, PORTS)
    params = netlist_params(request)
    half = VIA_TILE // 2
    count = (emitter.width - VIA_TILE) // EMITTER_VIA_PITCH + 1
    emitter_vias = [emitter.centre[0] + (2 * index - count + 1) * EMITTER_VIA_PITCH // 2 for index in range(count)]

    # units, replica and dummies
    for row, y in enumerate(ys):
        for column, x in enumerate(xs):
            script.place(name, x - shift, y)
            place = (row, column - dummies)
            if place == centre:
                collector, base = "cr", "br"
            elif place in active:
                collector, base = "c", "b"
            else:
                collector, base = "e", "e"
            subcircuit.add("XQ", [collector, base, "e", "sub"], data["device"], **params)
            if collector == "e":
                script.paint("metal2", Rect(x + stub - half, y + base_y - half, x + stub + half, y + collector_y + half))
            else:
                script.paint("metal2", Rect(x + stub - half, y + collector_y - half, x + stub + half, y + track[collector] + half))
                script.paint("metal2", Rect(x + stub - half, y + track[base] - half, x + stub + half, y + base_y + half))
                via(script, 2, x + stub, y + track[collector])
                via(script, 2, x + stub, y + track[base])
            via(script, 1, x + stub, y + collector_y)
            via(script, 1, x + stub, y + base_y)
            for dx in emitter_vias:
                via(script, 2, x + dx, y + track["e"])

    # row tracks on Metal3 and edge trunks on Metal4
    trunks = [(xs[0] - TRUNK_PITCH, "c"), (xs[0], "e"), (xs[0] + TRUNK_PITCH, "b"),
              (xs[-1] - TRUNK_PITCH, "b"), (xs[-1], "e"), (xs[-1] + TRUNK_PITCH, "c")]
    reach = max(TRUNK_PITCH + TRUNK, emitter.x2, -emitter.x1)
    left, right = xs[0] - reach, xs[-1] + reach
    widths = {"c": TRACK, "b": TRACK, "e": EMITTER_TRACK}
    for y in ys:
        for net, width in widths.items():
            script.paint("metal3", Rect(left, y + track[net] - width // 2, right, y + track[net] + width // 2))
    for x, net in trunks:
        width = EMITTER_TRACK if net == "e" else TRUNK
        script.paint("metal4", Rect(x - width // 2, ys[0] + track["b"] - TRACK, x + width // 2, ys[-1] + track["c"] + TRACK))
        for y in ys:
            steps = [-EMITTER_VIA_OFFSET, EMITTER_VIA_OFFSET] if net == "e" else [0]
            for dx in steps:
                for dy in steps:
                    via(script, 3, x + dx, y + track[net] + dy)
    replica_x, replica_y = xs[centre[1] + dummies], ys[centre[0]]
    for net in ("cr", "br"):
        script.paint("metal3", Rect(replica_x - pitch_x // 2, replica_y + track[net] - TRACK // 2,
                                    replica_x + pitch_x // 2, replica_y + track[net] + TRACK // 2))

    # ring and pins
    ring_pin = draw_ring(script, outer, RING_WIDTH, data["ring"])
    pins = [Pin("c", "inout", "metal4", pin_rect(trunks[0][0], ys[-1] + track["c"], TRACK)),
            Pin("b", "inout", "metal4", pin_rect(trunks[2][0], ys[-1] + track["b"], TRACK)),
            Pin("cr", "inout", "metal3", pin_rect(replica_x, replica_y + track["cr"], TRACK)),
            Pin("br", "inout", "metal3", pin_rect(replica_x, replica_y + track["br"], TRACK)),
            Pin("e", "inout", "metal4", pin_rect(trunks[1][0], ys[-1] + track["e"], EMITTER_TRACK)),
            Pin("sub", "inout", "metal1", ring_pin)]
    for pin in pins:
        script.pin(pin.net, pin.layer, pin.rect)
    return Built(request.name, script, [subcircuit], pins, outer, shared=["sub"])
