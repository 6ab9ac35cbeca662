from .. import kit
from ..magic import Rect, MagicScript, CONTACT_SIZE, VIA_PAD
from ..spice import Subcircuit, si
from .common import Built, Pin, boxes, draw_ring, load_cores, pin_inside, round_up

UNIT_GAP = 300
RAIL_GAP = 500
RAIL_WIDTH = 400
POLY_BAR_GAP = 180
POLY_BAR_HEIGHT = CONTACT_SIZE + 2 * 70
TRACK_WIDTH = 400
TRACK_PITCH = 800
RING_WIDTH = 800
RING_MARGIN = 1200


def core_name(request):
    data = request.data
    return f"{kit.MOS_DEVICES[data['device']]['pcell']}_w{data['w_nm'] * data['fingers']}_l{data['l_nm']}_ng{data['fingers']}"


def cores(request):
    data = request.data
    params = {"w": si(data["w_nm"] * data["fingers"]), "l": si(data["l_nm"]), "ng": str(data["fingers"])}
    return {core_name(request): {"pcell": kit.MOS_DEVICES[data["device"]]["pcell"], "params": params}}


def depends(request):
    return []


def drain_nets(ratios):
    return ["d_ref"] + [f"d_out{index}" for index in range(1, len(ratios))]


def netlist(request):
    """The intended devices: each net's units in ratio order, then the dummies with every terminal on s."""
    data = request.data
    nets = drain_nets(data["ratios"])
    subcircuit = Subcircuit(request.name, nets + ["g", "s", "b"])
    size = {"w": si(data["w_nm"] * data["fingers"]), "l": si(data["l_nm"]), "ng": data["fingers"]}
    for net, count in zip(nets, data["ratios"]):
        for _ in range(count):
            subcircuit.add("XM", [net, "g", "s", "b"], data["device"], **size)
    for _ in range(2 * data["dummies"]):
        subcircuit.add("XM", ["s", "s", "s", "b"], data["device"], **size)
    return subcircuit


def placement(ratios):
    """Drain net of each unit position, common-centroid where the counts allow.

    Nets with an even count take symmetric pairs of positions. Odd leftovers go to the centre
    (the reference first) and then into mirrored pairs next to it."""
    nets = drain_nets(ratios)
    total = sum(ratios)
    pairs, odds = [], []
    for net, count in zip(nets, ratios):
        pairs += [(net, net)] * (count // 2)
        if count % 2:
            odds.append(net)
    slots = [None] * total
    if total % 2:
        slots[total // 2] = odds.pop(0)
    pairs += [(odds[index], odds[index + 1]) for index in range(0, len(odds), 2)]

    # interleave the even pairs of different nets, mixed pairs nearest the centre
    even = [pair for pair in pairs if pair[0] == pair[1]]
    mixed = [pair for pair in pairs if pair[0] != pair[1]]
    even.sort(key=lambda pair: nets.index(pair[0]))
    order = []
    groups = {}
    for pair in even:
        groups.setdefault(pair[0], []).append(pair)
    while any(groups.values()):
        for net in list(groups):
            if groups[net]:
                order.append(groups[net].pop())
    order += mixed
    for index, (left, right) in enumerate(order):
        slots[index] = left
        slots[total - 1 - index] = right
    return slots


def build(request, root):
    data = request.data
    name = core_name(request)
    core = load_cores(root / "devices" / request.name, [name])[name]
    metal = sorted(boxes(core, "8/0"), key=lambda rect: rect.x1)
    gates = sorted(boxes(core, "5/0"), key=lambda rect: rect.x1)
    # narrow fingers have contact landings taller than the channel, so take the whole Activ extent
    diffusion = boxes(core, "1/0")
    active = Rect(min(box.x1 for box in diffusion), min(box.y1 for box in diffusion),
                  max(box.x2 for box in diffusion), max(box.y2 for box in diffusion))
    sources = metal[0::2]
    drains = metal[1::2]
    pitch = active.width + UNIT_GAP

    nets = drain_nets(data["ratios"])
    dummy = ["dummy"] * data["dummies"]
    slots = dummy + placement(data["ratios"]) + dummy
    subcircuit = netlist(request)
    if len(slots) != len(subcircuit.instances):
        raise ValueError(f"{request.name}: {len(slots)} units placed for {len(subcircuit.instances)} devices in the netlist")

    # device row origin: Activ of the first unit at (x0, y0)
    inner_x = RING_WIDTH + RING_MARGIN
    y0 = round_up(RING_WIDTH + RING_MARGIN + RAIL_WIDTH + RAIL_GAP) - active.y1
    x0 = round_up(inner_x) - active.x1
    rail = Rect(x0 + active.x1, y0 + active.y1 - RAIL_GAP - RAIL_WIDTH,
                x0 + active.x1 + (len(slots) - 1) * pitch + active.width, y0 + active.y1 - RAIL_GAP)
    bar_y1 = y0 + max(active.y2 + POLY_BAR_GAP, max(gate.y2 for gate in gates))
    bar_y2 = bar_y1 + POLY_BAR_HEIGHT
    track_y = [round_up(bar_y2 + 50 + VIA_PAD + TRACK_PITCH * index) for index in range(len(nets))]

    script = MagicScript(request.name)
    script.read_gds(f"../devices/{request.name}/{name}.gds")
    script.open()
    script.paint("metal1", rail)
    gate_span = []
    drain_x = {net: [] for net in nets}
    for index, net in enumerate(slots):
        dx = x0 + index * pitch
        script.place(name, dx, y0)

        # sources down to the rail
        for source in sources:
            script.paint("metal1", Rect(source.x1 + dx, rail.y2 - 10, source.x2 + dx, source.y1 + y0 + 10))

        # gate bar and contacts
        bar = Rect(gates[0].x1 + dx, bar_y1, gates[-1].x2 + dx, bar_y2)
        for gate in gates:
            if gate.y2 + y0 < bar_y1:
                script.paint("poly", Rect(gate.x1 + dx, gate.y2 + y0 - 10, gate.x2 + dx, bar_y1 + 10))
        script.paint("poly", bar)
        script.contact("pc", bar.grown(-70))
        if net == "dummy":
            for drain in drains:
                script.paint("metal1", Rect(drain.x1 + dx, rail.y2 - 10, drain.x2 + dx, drain.y1 + y0 + 10))
                script.paint("metal1", Rect(drain.x1 + dx, drain.y2 + y0 - 10, drain.x2 + dx, bar.y1 + 70))
            continue
        gate_span.append(bar)
        for drain in drains:
            x = (drain.x1 + drain.x2) // 2 + dx
            drain_x[net].append(x)
            via_y = drain.y2 + y0 - VIA_PAD // 2
            track = track_y[nets.index(net)]
            script.via(x, via_y, 1, 2)
            script.paint("metal2", Rect(x - VIA_PAD // 2, via_y, x + VIA_PAD // 2, track))
            script.via(x, track, 2, 3)

    # gate line over the active units
    gate_line = Rect(gate_span[0].x1, bar_y1 + 20, gate_span[-1].x2, bar_y2 - 20)
    script.paint("metal1", gate_line)

    # drain tracks across the row
    track_rects = {}
    for net, y in zip(nets, track_y):
        x1 = min(drain_x[net]) - VIA_PAD // 2
        x2 = max(drain_x[net]) + VIA_PAD // 2
        track_rects[net] = Rect(x1, y - TRACK_WIDTH // 2, x2, y + TRACK_WIDTH // 2)
        script.paint("metal3", track_rects[net])

    right = round_up(rail.x2 + RING_MARGIN + RING_WIDTH)
    top = round_up(track_y[-1] + TRACK_WIDTH // 2 + RING_MARGIN + RING_WIDTH)
    outline = Rect(0, 0, right, top)
    ring_pin = draw_ring(script, outline, RING_WIDTH, data["ring"])

    pins = []
    for net in nets:
        pins.append(Pin(net, "inout", "metal3", pin_inside(track_rects[net], 300)))
    pins.append(Pin("g", "in", "metal1", pin_inside(gate_line, 200)))
    pins.append(Pin("s", "inout", "metal1", pin_inside(rail, 300)))
    pins.append(Pin("b", "inout", "metal1", ring_pin))
    for pin in pins:
        script.pin(pin.net, pin.layer, pin.rect)

    if [pin.net for pin in pins] != subcircuit.ports:
        raise ValueError(f"{request.name}: pins {[pin.net for pin in pins]} differ from the ports {subcircuit.ports}")
    return Built(request.name, script, [subcircuit], pins, outline, shared=["b"])
