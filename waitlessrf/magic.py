from dataclasses import dataclass

from . import kit

# Magic orientations for getcell: none, mirrored about the y axis, mirrored about the x axis, turned
ORIENTATIONS = {"N": "", "FN": "h", "FS": "v", "S": "180"}

# contact tiles are written as the cut itself (squares-grid with no border), so the
# diffusion or poly around them and the metal over them are painted here
CONTACT_BASE = {"psc": ("psd", 100), "nsc": ("nsd", 100), "pc": ("poly", 70)}
CONTACT_SIZE = 160
METAL_ENCLOSURE = 50

VIA_LAYERS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIA_TYPES = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}
VIA_TILE = 290
VIA_PAD = 390

# Magic's tech file for this kit names TopMetal1 metal6
TOPMETAL1 = "metal6"


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"empty rectangle {self}")
        for value in (self.x1, self.y1, self.x2, self.y2):
            if value % kit.MANUFACTURING_GRID_NM:
                raise ValueError(f"{self} is off the manufacturing grid")

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return ((self.x1 + self.x2) // 2, (self.y1 + self.y2) // 2)


def um(value):
    return f"{value / 1000:.3f}um"


def snap(value, grid=kit.MANUFACTURING_GRID_NM):
    return int(round(value / grid)) * grid


class MagicScript:
    def __init__(self, cell):
        self.cell = cell
        self.lines = [
            "gds readonly true",
            "gds rescale false",
            "drc off",
            "snap internal",
        ]
        self.cores = []
        self.ports = []
        self.instances = 0
        self.loaded = False

    def read_gds(self, path):
        if self.loaded:
            raise RuntimeError("GDS files are read before the cell is opened")
        self.lines.append(f"gds read {path}")
        self.cores.append(path)

    def open(self):
        self.lines.append(f"load {self.cell} -silent")
        self.loaded = True

    def _box(self, rect):
        self.lines.append(f"box {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}")

    def place(self, core, x, y, orientation="N"):
        self.instances += 1
        name = f"x{self.instances}"
        flip = ORIENTATIONS[orientation]
        flip = f" {flip}" if flip else ""
        self.lines.append("box 0 0 0 0")
        self.lines.append(f"getcell {core}{flip} child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {name}")
        return name

    def paint(self, layer, rect):
        self._box(rect)
        self.lines.append(f"paint {layer}")

    def contact(self, kind, rect):
        """A row or array of contacts filling rect, with its diffusion or poly and Metal1 around it."""
        base, enclosure = CONTACT_BASE[kind]
        if rect.width < CONTACT_SIZE or rect.height < CONTACT_SIZE:
            raise ValueError(f"contact {rect} is smaller than one cut")
        self.paint(base, rect.grown(enclosure))
        self.paint("metal1", rect.grown(METAL_ENCLOSURE))
        self.paint(kind, rect)

    def via(self, x, y, bottom, top, pads=True):
        """A stack of single vias centred at (x, y) from metal `bottom` up to metal `top` (1 to 5).

        Without pads the via tile's own metal is the landing, for tight spots."""
        half_tile = VIA_TILE // 2
        half_pad = VIA_PAD // 2
        for level in range(bottom, top):
            tile = Rect(x - half_tile, y - half_tile, x + half_tile, y + half_tile)
            pad = Rect(x - half_pad, y - half_pad, x + half_pad, y + half_pad)
            if pads:
                self.paint(VIA_LAYERS[level - 1], pad)
                self.paint(VIA_LAYERS[level], pad)
            self.paint(VIA_TYPES[level], tile)

    def pin(self, net, layer, rect):
        """A port label on metal; the port index follows the order of the calls."""
        self.ports.append(net)
        self._box(rect)
        self.lines.append(f"label {net} FreeSans 0.1 0 0 0 c {layer}")
        self.lines.append(f"port make {len(self.ports)}")

    def text(self):
        # a failing command stops the script with a message instead of leaving a partial GDS
        body = list(self.lines)
        body.append(f"save {self.cell}")
        body.append(f"gds write {self.cell}.gds")
        lines = ["if {[catch {"]
        lines += ["    " + line for line in body]
        lines += ["} message]} {", "    puts stderr \"waitlessrf error: $message\"", "    exit 1", "}", "quit -noprompt"]
        return "\n".join(lines) + "\n"
