from pathlib import Path

from .. import kit
from ..magic import Rect, MagicScript
from ..spice import Subcircuit, si
from .common import Built, Pin, boxes, draw_ring, load_cores, pin_inside, round_up

RING_WIDTH = 800
RING_MARGIN = 1000
# SalBlock of neighbours must stay 0.42 um apart, and overlapping segments break the PCell's devices
SEGMENT_GAP = 600
PAD_REACH = 100
PIN_SIZE = 300

METAL1 = "8/0"

# sheet resistance in ohm/sq and head resistance in ohm m, from the kit's typical models
SHEET_OHMS = {"rppd": 260.0, "rsil": 7.0}
HEAD_OHM_M = {"rppd": 35e-6, "rsil": 4.5e-6}


def core_name(request):
    return f"{request['device']}_w{request['w_nm']}_l{request['l_nm']}"


def cores(request):
    params = {"w": si(request["w_nm"]), "l": si(request["l_nm"]), "b": 0, "NumberOfSegments": 1}
    return {core_name(request): {"pcell": kit.RES_DEVICES[request["device"]]["pcell"], "params": params}}


def depends(request):
    return []


def segment_resistance(request):
    """One segment from the typical sheet resistance over the drawn width, with a head at each end.

    The model's effective width is a few nm wider than drawn, which this leaves out."""
    device = request["device"]
    squares = request["l_nm"] / request["w_nm"]
    return SHEET_OHMS[device] * squares + 2 * HEAD_OHM_M[device] / (request["w_nm"] * 1e-9)


def resistance(request):
    segment = segment_resistance(request)
    if request["connection"] == "series":
        return segment * request["segments"]
    return segment / request["segments"]


def slots(request):
    dummies = ["dummy"] * request["dummies"]
    return dummies + list(range(request["segments"])) + dummies


def chain(request, index):
    """Nets at the two ends of active segment `index`, the one nearer p first."""
    if request["connection"] == "parallel":
        return "p", "n"
    last = request["segments"] - 1
    return "p" if index == 0 else f"mid{index}", "n" if index == last else f"mid{index + 1}"


def netlist(request):
    subcircuit = Subcircuit(request.name, ["p", "n", "sub"])
    subcircuit.comments.append(f"{request['segments']} {request['device']} segments in {request['connection']}, "
                               f"{resistance(request):.1f} ohm from the typical sheet and head resistance")
    size = {"w": si(request["w_nm"]), "l": si(request["l_nm"]), "b": 0}
    for index in range(request["segments"]):
        subcircuit.add("XR", [*chain(request, index), "sub"], request["device"], **size)
    for _ in range(2 * request["dummies"]):
        subcircuit.add("XR", ["sub", "sub", "sub"], request["device"], **size)
    return subcircuit


def build(request, root):
    name = core_name(request)
    core = load_cores(Path(root) / "devices" / request.name, [name])[name]
    bbox = Rect(*core["bbox"])
    bottom_pad, top_pad = sorted(boxes(core, METAL1), key=lambda box: box.y1)
    pitch = round_up(bbox.width + SEGMENT_GAP)

    row = slots(request)
    subcircuit = netlist(request)
    if len(row) != len(subcircuit.instances):
        raise ValueError(f"{request.name}: {len(row)} segments placed for {len(subcircuit.instances)} in the netlist")
    inset = RING_WIDTH + RING_MARGIN
    x0, y0 = round_up(inset) - bbox.x1, round_up(inset) - bbox.y1
    xs = [x0 + pitch * index for index in range(len(row))]
    outline = Rect(0, 0, round_up(xs[-1] + bbox.x2 + inset), round_up(y0 + bbox.y2 + inset))

    script = MagicScript(request.name)
    script.read_gds(f"../devices/{request.name}/{name}.gds")
    script.open()

    # pads reach outward so that the wiring and pins are wider than the PCell's heads
    pads = {}
    for x, slot in zip(xs, row):
        script.place(name, x, y0)
        if slot == "dummy":
            continue
        pads[slot, "bottom"] = Rect(x + bottom_pad.x1, y0 + bottom_pad.y1 - PAD_REACH, x + bottom_pad.x2, y0 + bottom_pad.y2)
        pads[slot, "top"] = Rect(x + top_pad.x1, y0 + top_pad.y1, x + top_pad.x2, y0 + top_pad.y2 + PAD_REACH)
        script.paint("metal1", pads[slot, "bottom"])
        script.paint("metal1", pads[slot, "top"])

    # dummies tied at both ends to the ring on each side
    dummies = request["dummies"]
    if dummies:
        left_edge, right_edge = RING_WIDTH - PAD_REACH, outline.x2 - RING_WIDTH + PAD_REACH
        for pad in (bottom_pad, top_pad):
            y1, y2 = y0 + pad.y1, y0 + pad.y2
            script.paint("metal1", Rect(left_edge, y1, xs[dummies - 1] + pad.x2, y2))
            script.paint("metal1", Rect(xs[-dummies] + pad.x1, y1, right_edge, y2))

    segments = request["segments"]
    first, last = pads[0, "top"], pads[segments - 1, "top"]
    if request["connection"] == "parallel":
        p_metal = Rect(first.x1, first.y1, last.x2, first.y2)
        first, last = pads[0, "bottom"], pads[segments - 1, "bottom"]
        n_metal = Rect(first.x1, first.y1, last.x2, first.y2)
        script.paint("metal1", p_metal)
        script.paint("metal1", n_metal)
    else:
        # the chain enters the first segment at its top and turns at alternate ends
        for index in range(segments - 1):
            end = "bottom" if index % 2 == 0 else "top"
            left, right = pads[index, end], pads[index + 1, end]
            script.paint("metal1", Rect(left.x1, left.y1, right.x2, left.y2))
        p_metal = pads[0, "top"]
        n_metal = pads[segments - 1, "bottom" if (segments - 1) % 2 == 0 else "top"]

    ring_pin = draw_ring(script, outline, RING_WIDTH, request["ring"])
    pins = [Pin("p", "inout", "metal1", pin_inside(p_metal, PIN_SIZE)),
            Pin("n", "inout", "metal1", pin_inside(n_metal, PIN_SIZE)),
            Pin("sub", "inout", "metal1", ring_pin)]
    for pin in pins:
        script.pin(pin.net, pin.layer, pin.rect)
    return Built(request.name, script, [subcircuit], pins, outline, shared=["sub"])
