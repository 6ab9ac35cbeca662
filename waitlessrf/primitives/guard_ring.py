from ..magic import Rect, MagicScript
from ..spice import Subcircuit
from .common import Built, Pin, draw_ring


def cores(request):
    return {}


def depends(request):
    return []


def netlist(request):
    return Subcircuit(request.name, ["ring"])


def build(request, folder):
    data = request.data
    width = data["width_nm"]
    outer = Rect(0, 0, data["inner_width_nm"] + 2 * width, data["inner_height_nm"] + 2 * width)
    script = MagicScript(request.name)
    script.open()
    pin = draw_ring(script, outer, width, data["ring"])
    script.pin("ring", "metal1", pin)
    return Built(request.name, script, [netlist(request)], [Pin("ring", "inout", "metal1", pin)], outer, shared=["ring"])
