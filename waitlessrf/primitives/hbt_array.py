from dataclasses import dataclass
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
TRACK_SLOTS = {"c": "c", "cr": "cr", "b": "b", "br": "br", "e": "e"}


def core_name(request):
    return f"npn13G2_nx{request['emitters']}"


def cores(request):
    return {core_name(request): {"pcell": kit.HBT_DEVICES[request["device"]]["pcell"], "params": {"Nx": request["emitters"]}}}


def netlist_params(request):
    return {"Nx": request["emitters"], "le": si(kit.NPN_EMITTER_LENGTH_NM), "we": si(kit.NPN_EMITTER_WIDTH_NM)}


def depends(request):
    return []


def grid(units):
    """Odd rows and columns, about square, with room for the units and the replica.

    The shape follows from the unit count alone, and the netlist counts its dummies from it."""
    rows = 1
    while (rows + 2) ** 2 <= units + 1:
        rows += 2
    columns = -(-(units + 1) // rows)
    return rows, columns + 1 - columns % 2


def units_netlist(request, ports, groups, rows, columns):
    """Each group's units with its nodes, then every other place of the grid and the dummy columns as a dummy."""
    data = request.data
    subcircuit = Subcircuit(request.name, ports)
    params = netlist_params(request)
    dummies = rows * (columns + 2 * data["dummies"]) - sum(count for _, count in groups)
    if dummies < 0:
        raise ValueError(f"{request.name}: {rows} by {columns} places hold fewer than the units")
    for nodes, count in groups + [(["e", "e"], dummies)]:
        for _ in range(count):
            subcircuit.add("XQ", [*nodes, "e", "sub"], data["device"], **params)
    return subcircuit


def netlist(request):
    rows, columns = grid(request["units"])
    return units_netlist(request, PORTS, [(["c", "b"], request["units"]), (["cr", "br"], 1)], rows, columns)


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
    rows, columns = grid(data["units"])
    core = read_core(request, root)
    centre, active = placement(data["units"], rows, columns, core.pitch_x, core.pitch_y)
    roles = {place: ("c", "b") for place in active}
    roles[centre] = ("cr", "br")
    replica = centre
    return draw(request, core, rows, columns, roles, TRACK_SLOTS, ["c", "b", "e"],
                [("c", "e", "b"), ("b", "e", "c")], netlist(request), replica=replica)


@dataclass
class Core:
    name: str
    shift: int
    bbox: Rect
    base_bar: Rect
    collector_bar: Rect
    emitter: Rect
    pitch_x: int
    pitch_y: int


def read_core(request, root):
    name = core_name(request)
    core = load_cores(Path(root) / "devices" / request.name, [name])[name]
    # core shapes about the middle of its width, where each column's grid line runs
    shift = snap(sum(core["bbox"][0::2]) // 2)
    bbox = Rect(*core["bbox"]).moved(-shift, 0)
    base_bar, collector_bar = (box.moved(-shift, 0) for box in sorted(boxes(core, METAL1_PIN), key=lambda box: box.y1))
    emitter = boxes(core, METAL2)[0].moved(-shift, 0)
    # rounded down so that the pSD rings of neighbours overlap; a gap under 0.31 um fails pSD.b
    pitch_x, pitch_y = (size - size % kit.PLACEMENT_GRID_NM for size in (bbox.width, bbox.height))
    return Core(name, shift, bbox, base_bar, collector_bar, emitter, pitch_x, pitch_y)


def draw(request, core, rows, columns, roles, slots, full_nets, trunk_sides, subcircuit, replica=None):
    """Units on a grid of rows and columns, dummy columns at both sides, tracks, trunks, ring and pins.

    roles maps a grid place to the collector and base nets of its unit; every other place is a
    dummy. slots maps each net to one of the track heights c, cr, b, br, e. Nets in full_nets run
    the whole row; the others only cross the replica's place, where their pins sit."""
    data = request.data
    bbox, emitter = core.bbox, core.emitter
    pitch_x, pitch_y = core.pitch_x, core.pitch_y

    # track heights over a unit's origin
    stub = core.collector_bar.centre[0]
    collector_y, base_y = core.collector_bar.centre[1], core.base_bar.centre[1]
    height = {"e": round_up(emitter.centre[1]), "c": round_up(core.collector_bar.y2 + TRACK_PITCH - TRACK // 2)}
    height["cr"] = height["c"] + TRACK_PITCH
    height["b"] = -round_up(TRACK_PITCH - TRACK // 2 - core.base_bar.y1)
    height["br"] = height["b"] - TRACK_PITCH
    track = {net: height[slot] for net, slot in slots.items()}

    dummies = data["dummies"]
    total = columns + 2 * dummies
    if rows * total != len(subcircuit.instances):
        raise ValueError(f"{request.name}: {rows * total} places for {len(subcircuit.instances)} devices in the netlist")
    inset = RING_WIDTH + RING_GAP
    x0, y0 = round_up(inset - bbox.x1), round_up(inset - bbox.y1)
    xs = [x0 + pitch_x * column for column in range(total)]
    ys = [y0 + pitch_y * row for row in range(rows)]
    outer = Rect(0, 0, round_up(xs[-1] + bbox.x2 + inset), round_up(ys[-1] + bbox.y2 + inset))

    script = MagicScript(request.name)
    script.read_gds(f"../devices/{request.name}/{core.name}.gds")
    script.open()
    half = VIA_TILE // 2
    count = (emitter.width - VIA_TILE) // EMITTER_VIA_PITCH + 1
    emitter_vias = [emitter.centre[0] + (2 * index - count + 1) * EMITTER_VIA_PITCH // 2 for index in range(count)]

    # units and dummies
    for row, y in enumerate(ys):
        for column, x in enumerate(xs):
            script.place(core.name, x - core.shift, y)
            collector, base = roles.get((row, column - dummies), ("e", "e"))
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
    left_nets, right_nets = trunk_sides
    trunks = [(xs[0] + offset, net) for offset, net in zip((-TRUNK_PITCH, 0, TRUNK_PITCH), left_nets)]
    trunks += [(xs[-1] + offset, net) for offset, net in zip((-TRUNK_PITCH, 0, TRUNK_PITCH), right_nets)]
    reach = max(TRUNK_PITCH + TRUNK, emitter.x2, -emitter.x1)
    left, right = xs[0] - reach, xs[-1] + reach
    for y in ys:
        for net in full_nets:
            width = EMITTER_TRACK if net == "e" else TRACK
            script.paint("metal3", Rect(left, y + track[net] - width // 2, right, y + track[net] + width // 2))
    bottom = ys[0] + min(track[net] for net in full_nets) - TRACK
    top = ys[-1] + max(track[net] for net in full_nets) + TRACK
    for x, net in trunks:
        width = EMITTER_TRACK if net == "e" else TRUNK
        script.paint("metal4", Rect(x - width // 2, bottom, x + width // 2, top))
        for y in ys:
            steps = [-EMITTER_VIA_OFFSET, EMITTER_VIA_OFFSET] if net == "e" else [0]
            for dx in steps:
                for dy in steps:
                    via(script, 3, x + dx, y + track[net] + dy)
    local_nets = [net for net in slots if net not in full_nets]
    if replica is not None:
        replica_x, replica_y = xs[replica[1] + dummies], ys[replica[0]]
        for net in local_nets:
            script.paint("metal3", Rect(replica_x - pitch_x // 2, replica_y + track[net] - TRACK // 2,
                                        replica_x + pitch_x // 2, replica_y + track[net] + TRACK // 2))

    # ring and pins
    ring_pin = draw_ring(script, outer, RING_WIDTH, data["ring"])
    pins = []
    for net in subcircuit.ports:
        if net == "sub":
            pins.append(Pin("sub", "inout", "metal1", ring_pin))
        elif net in local_nets:
            pins.append(Pin(net, "inout", "metal3", pin_rect(replica_x, replica_y + track[net], TRACK)))
        else:
            x = next(x for x, trunk_net in trunks if trunk_net == net)
            size = EMITTER_TRACK if net == "e" else TRACK
            pins.append(Pin(net, "inout", "metal4", pin_rect(x, ys[-1] + track[net], size)))
    for pin in pins:
        script.pin(pin.net, pin.layer, pin.rect)
    return Built(request.name, script, [subcircuit], pins, outer, shared=["sub"])
