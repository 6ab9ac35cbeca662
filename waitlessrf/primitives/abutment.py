import json
from pathlib import Path

from ..magic import Rect, MagicScript
from ..request import RequestError, load
from ..spice import Subcircuit
from .common import Built, Pin


def cores(request):
    return {}


def depends(request):
    if request["arrangement"] == "ring":
        return [request["cell"], request["ring_cell"]]
    return [request["cell"]]


def _read_base(root, cell):
    folder = Path(root) / cell
    record = json.loads((folder / f"{cell}.pins.json").read_text())
    netlist = (folder / f"{cell}.spice").read_text()
    cdl = (folder / f"{cell}.cdl").read_text()
    return record, netlist, cdl


def _shared_net(record, cell):
    if len(record["shared"]) != 1:
        raise ValueError(f"{cell} shares {len(record['shared'])} nets with its neighbours, not one ring net")
    return record["shared"][0]


def build(request, root):
    if request["arrangement"] == "ring":
        return build_ring(request, root)
    return build_pair(request, root)


def build_pair(request, root):
    """Two copies of a primitive side by side, the second mirrored about its right edge or repeated.

    The nets in the base cell's shared list (its rings) touch at the joint and become one net."""
    base = request["cell"]
    record, base_netlist, base_cdl = _read_base(root, base)
    outline = Rect(*record["outline"])
    width = outline.width
    mirrored = request["arrangement"] == "mirrored"

    script = MagicScript(request.name)
    script.read_gds(f"../{base}/{base}.gds")
    script.open()
    script.place(base, -outline.x1, -outline.y1)
    if mirrored:
        script.place(base, 2 * width + outline.x1, -outline.y1, "FN")
    else:
        script.place(base, width - outline.x1, -outline.y1)

    shared = record["shared"]
    base_ports = [pin["net"] for pin in record["pins"]]
    pins = []
    for side, prefix in ((0, "a_"), (1, "b_")):
        for pin in record["pins"]:
            net = pin["net"]
            if net in shared and side == 1:
                continue
            rect = Rect(*pin["rect"]).moved(-outline.x1, -outline.y1)
            if side == 1:
                if mirrored:
                    rect = Rect(2 * width - rect.x2, rect.y1, 2 * width - rect.x1, rect.y2)
                else:
                    rect = rect.moved(width, 0)
            name = net if net in shared else prefix + net
            script.pin(name, pin["layer"], rect)
            pins.append(Pin(name, pin["direction"], pin["layer"], rect))

    subcircuit = Subcircuit(request.name, [pin.net for pin in pins])
    for prefix in ("a_", "b_"):
        nodes = [net if net in shared else prefix + net for net in base_ports]
        subcircuit.add("x", nodes, base)
    return Built(request.name, script, [subcircuit], pins, Rect(0, 0, 2 * width, outline.height),
                 shared=shared, base_netlist=base_netlist, base_cdl=base_cdl)


def check(request):
    """A ring arrangement needs a guard_ring cell of the primitive's own ring kind."""
    if request["arrangement"] != "ring":
        return
    base, ring = request["cell"], request["ring_cell"]
    folder = Path(request.path).parent
    requests = {cell: load(folder / f"{cell}.toml") for cell in (base, ring)}
    if requests[ring].type != "guard_ring":
        raise RequestError(request.path, "ring_cell", f"{ring} is a {requests[ring].type}, not a guard_ring")
    if "ring" not in requests[base].data:
        raise RequestError(request.path, "cell", f"{base} is a {requests[base].type} without a ring of its own")
    if requests[base]["ring"] != requests[ring]["ring"]:
        raise RequestError(request.path, "ring_cell", f"{ring} has kind {requests[ring]['ring']}, "
                           f"and the ring of {base} has kind {requests[base]['ring']}")


def build_ring(request, root):
    """A primitive with a guard ring cell of its own ring kind abutted at its right edge, bottoms aligned.

    The two rings touch along the joint and become the primitive's ring net."""
    base, ring = request["cell"], request["ring_cell"]
    record, base_netlist, base_cdl = _read_base(root, base)
    ring_record, ring_netlist, ring_cdl = _read_base(root, ring)
    outline, ring_outline = Rect(*record["outline"]), Rect(*ring_record["outline"])
    net = _shared_net(record, base)
    ring_net = _shared_net(ring_record, ring)

    script = MagicScript(request.name)
    script.read_gds(f"../{base}/{base}.gds")
    script.read_gds(f"../{ring}/{ring}.gds")
    script.open()
    script.place(base, -outline.x1, -outline.y1)
    script.place(ring, outline.width - ring_outline.x1, -ring_outline.y1)

    pins = []
    for pin in record["pins"]:
        rect = Rect(*pin["rect"]).moved(-outline.x1, -outline.y1)
        script.pin(pin["net"], pin["layer"], rect)
        pins.append(Pin(pin["net"], pin["direction"], pin["layer"], rect))

    subcircuit = Subcircuit(request.name, [pin.net for pin in pins])
    subcircuit.add("x", [pin["net"] for pin in record["pins"]], base)
    subcircuit.add("x", [net if port["net"] == ring_net else port["net"] for port in ring_record["pins"]], ring)
    size = Rect(0, 0, outline.width + ring_outline.width, max(outline.height, ring_outline.height))
    return Built(request.name, script, [subcircuit], pins, size, shared=[net],
                 base_netlist=base_netlist + ring_netlist, base_cdl=base_cdl + ring_cdl)
