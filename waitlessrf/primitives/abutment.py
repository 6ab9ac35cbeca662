import json
from pathlib import Path

from ..magic import Rect, MagicScript
from ..spice import Subcircuit
from .common import Built, Pin


def cores(request):
    return {}


def depends(request):
    return [request["cell"]]


def _read_base(root, cell):
    folder = Path(root) / cell
    record = json.loads((folder / f"{cell}.pins.json").read_text())
    netlist = (folder / f"{cell}.spice").read_text()
    cdl = (folder / f"{cell}.cdl").read_text()
    return record, netlist, cdl


def build(request, root):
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
