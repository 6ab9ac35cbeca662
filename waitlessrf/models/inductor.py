import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit, ngspice
from ..request import RequestError, load, spiral_levels

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
TAN = math.tan(math.pi / 8)

# a material constant that the kit does not state
SILICON_PERMITTIVITY = 11.9

# The target substrate resistivity (RSBLK) of the kit's process specification, section 2.13. It is
# typed here because the kit gives it only in a PDF.
SUBSTRATE_RESISTIVITY_OHM_CM = 50.0

# The kit gives no depth for the currents under a coil. This effective height is our choice: with
# 50 ohm cm it gives the dissertation's typical Gsub of 1e-7 S/um² and a Csub of 5.3e-3 fF/um².
SUBSTRATE_HEIGHT_UM = 20.0

# the skin-effect branch matches the closed-form resistance at these two frequencies
SKIN_FIT_HZ = (2.5e9, 10e9)

# Mohan, Hershenson, Boyd and Lee (1999), coefficients c1 to c4 of the current-sheet formula
CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.00, 0.19)}

REPORT_FREQUENCY = 2.5e9
LOWEST_FREQUENCY = 1e7
HIGHEST_FREQUENCY = 1e12


class ModelError(Exception):
    pass


def extraction_file():
    return kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def itf_file():
    return kit.pdk_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def drc_rules_file():
    return kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def _read(path, binary=False):
    try:
        return Path(path).read_bytes() if binary else Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: can't be read ({error.strerror})") from None


def _number(path, text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{path}: {where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{path}: {where}: '{text}' is not a positive number")
    return value


def _nominal_rules(path, text):
    """The lines of the first extraction style that hold for its nominal variant, ()."""
    styles = [match.start() for match in re.finditer(r"^[ \t]*style[ \t]", text, re.M)]
    if not styles:
        raise ModelError(f"{path}: no extraction style")
    first = text[styles[0]:styles[1] if len(styles) > 1 else len(text)]
    sections = re.split(r"^[ \t]*variants[ \t]+(\S+).*$", first, flags=re.M)
    kept = [sections[0]]
    for names, body in zip(sections[1::2], sections[2::2]):
        if names == "*" or "()" in names.split(","):
            kept.append(body)
    return "\n".join(kept)


def magic_rules(path=None):
    """Sheet resistance (ohm) and area (F/um²) and fringe (F/um) capacitance to substrate of
    TopMetal2 and TopMetal1, from the nominal variant of the first extraction style of the kit's
    Magic rules."""
    path = Path(path or extraction_file())
    nominal = _nominal_rules(path, _read(path))
    rules = {}
    for layer, types, plane in (("TopMetal2", "allm7", "metal7"), ("TopMetal1", "allm6", "metal6")):
        values = {}
        for key, label, scale in (("sheet", f"resist ({types})/{plane}", 1e-3),
                                  ("area", f"defaultareacap {types} {plane}", 1e-18),
                                  ("perimeter", f"defaultperimeter {types} {plane}", 1e-18)):
            pattern = r"[ \t]+".join(re.escape(word) for word in label.split())
            matches = list(re.finditer(rf"^[ \t]*{pattern}(?:[ \t]+(\S+))?.*$", nominal, re.M))
            if not matches:
                raise ModelError(f"{path}: no line '{label}' for the nominal variant of the first extraction style")
            if len(matches) > 1:
                raise ModelError(f"{path}: more than one line '{label}' for the nominal variant")
            match = matches[0]
            if match[1] is None:
                raise ModelError(f"{path}: '{match[0].strip()}' has no value")
            values[key] = _number(path, match[1], match[0].strip()) * scale
        rules[layer] = values
    return rules


@dataclass
class Stack:
    path: Path
    conductors: dict
    dielectrics: list
    vias: dict

    def conductor(self, name):
        if name not in self.conductors:
            raise ModelError(f"{self.path}: no CONDUCTOR {name} line")
        return self.conductors[name]

    def oxide(self, lower, upper):
        """Thickness (um) and relative permittivity of the dielectric between two conductors."""
        bottom = self.conductor(lower)["bottom"] + self.conductor(lower)["thickness"]
        top = self.conductor(upper)["bottom"]
        if top <= bottom:
            raise ModelError(f"{self.path}: {upper} does not lie above {lower}")
        weighted = 0.0
        for _, low, high, permittivity in self.dielectrics:
            overlap = min(high, top) - max(low, bottom)
            if overlap > 0:
                weighted += overlap / permittivity
        if weighted <= 0:
            raise ModelError(f"{self.path}: no dielectric between {lower} and {upper}")
        return top - bottom, (top - bottom) / weighted


def itf_stack(path=None):
    """The conductor and dielectric stack of the kit's ITF file, heights in um above the substrate."""
    path = Path(path or itf_file())
    entries = []
    for number, line in enumerate(_read(path).splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("DIELECTRIC", "CONDUCTOR", "VIA"):
            continue
        match = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}", line.strip())
        if not match:
            raise ModelError(f"{path}: line {number} is garbled: {line.strip()}")
        fields = {}
        for item in match[3].split():
            key, equals, value = item.partition("=")
            if not equals or not key or not value:
                raise ModelError(f"{path}: line {number} is garbled: {line.strip()}")
            fields[key] = value
        entries.append((match[1], match[2], fields, number))

    def field(fields, key, name, number):
        if key not in fields:
            raise ModelError(f"{path}: line {number} ({name}) has no {key}")
        return _number(path, fields[key], f"line {number} ({name}) {key}")

    # the file lists the stack from the top down; a conductor sits on the dielectric below it
    height = 0.0
    conductors, dielectrics, vias = {}, [], {}
    for kind, name, fields, number in reversed(entries):
        if kind == "DIELECTRIC":
            thickness = field(fields, "THICKNESS", name, number)
            dielectrics.append((name, height, height + thickness, field(fields, "ER", name, number)))
            height += thickness
        elif kind == "CONDUCTOR":
            conductors[name] = {"bottom": height, "thickness": field(fields, "THICKNESS", name, number)}
        else:
            vias[name] = {"from": fields.get("FROM"), "to": fields.get("TO"),
                          "ohm": field(fields, "RPV", name, number)}
    stack = Stack(path, conductors, dielectrics, vias)
    for name in ("TopMetal2", "TopMetal1"):
        stack.conductor(name)
    if "TopVia2" not in vias:
        raise ModelError(f"{path}: no VIA TopVia2 line")
    if (vias["TopVia2"]["from"], vias["TopVia2"]["to"]) != ("TopMetal1", "TopMetal2"):
        raise ModelError(f"{path}: TopVia2 does not join TopMetal1 to TopMetal2")
    return stack


def via_rules(path=None):
    """TopVia2 size, space and enclosures (um) from the kit's DRC rule values."""
    path = Path(path or drc_rules_file())
    try:
        rules = json.loads(_read(path))["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ModelError(f"{path}: not a DRC rule file with drc_rules") from None
    values = {}
    for key in ("TV2_a", "TV2_b", "TV2_c", "TV2_d"):
        if key not in rules:
            raise ModelError(f"{path}: no {key}")
        values[key] = _number(path, str(rules[key]), key)
    return {"size": values["TV2_a"], "space": values["TV2_b"], "enclosure": max(values["TV2_c"], values["TV2_d"])}


@dataclass(frozen=True)
class Metal:
    layer: str
    thickness: float
    centre: float
    sheet: float
    area: float
    perimeter: float


@dataclass
class KitValues:
    metals: dict
    via_ohm: float
    via: dict
    coupling: float
    resistivity: float
    gsub: float
    csub: float


def kit_values(extraction=None, itf=None, drc=None):
    rules = magic_rules(extraction)
    stack = itf_stack(itf)
    metals = {}
    for layer in ("TopMetal2", "TopMetal1"):
        conductor = stack.conductor(layer)
        metals[layer] = Metal(layer, conductor["thickness"], conductor["bottom"] + conductor["thickness"] / 2,
                              rules[layer]["sheet"], rules[layer]["area"], rules[layer]["perimeter"])
    gap, permittivity = stack.oxide("TopMetal1", "TopMetal2")
    resistivity = SUBSTRATE_RESISTIVITY_OHM_CM
    rho_ohm_um = resistivity * 1e4
    return KitValues(metals=metals, via_ohm=stack.vias["TopVia2"]["ohm"], via=via_rules(drc),
                     coupling=EPSILON0 * 1e-6 * permittivity / gap, resistivity=resistivity,
                     gsub=1 / (rho_ohm_um * SUBSTRATE_HEIGHT_UM),
                     csub=EPSILON0 * 1e-6 * SILICON_PERMITTIVITY / SUBSTRATE_HEIGHT_UM)


@lru_cache(maxsize=1)
def default_kit():
    return kit_values()


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    width: float
    thickness: float
    layer: str
    height: float

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def points(self):
        return (*self.start, self.height), (*self.end, self.height)


@dataclass
class Winding:
    name: str
    ends: tuple
    segments: list
    via_arrays: int


def _polyline(points, width, metal):
    return [Segment(a, b, width, metal.thickness, metal.layer, metal.centre)
            for a, b in zip(points, points[1:]) if math.dist(a, b) > 1e-9]


def _sizes(data):
    levels = spiral_levels(data["turns"], data["centre_tap"])
    diameter = data["diameter_nm"] / 1000
    width = data["width_nm"] / 1000
    pitch = (data["width_nm"] + data["spacing_nm"]) / 1000
    return diameter, width, pitch, [diameter / 2 - width / 2 - k * pitch for k in range(levels)]


def _spiral_points(data, apothems, pitch):
    half = data["turns"] != int(data["turns"])
    transitions = int(data["turns"])
    octagon = data["shape"] == "octagon"
    start = 0.0 if half else pitch / 2
    points = [(start, -apothems[0])]
    for k in range(transitions):
        a, b = apothems[k], apothems[k + 1]
        if octagon:
            crossing = (a + b) * (1 + TAN) / 2
            points += [(a * TAN, -a), (a, -a * TAN), (a, a * TAN), (a * TAN, a), (-a * TAN, a), (-a, a * TAN),
                       (-a, a - crossing), (b - crossing, -b)]
        else:
            points += [(a, -a), (a, a), (-a, a), (-a, -b)]
    a = apothems[transitions]
    if half:
        corners = [(a * TAN, -a), (a, -a * TAN), (a, a * TAN), (a * TAN, a)] if octagon else [(a, -a), (a, a)]
        points += corners + [(0.0, a)]
    else:
        points.append((-start, -a))
    return points


def _ring_half(a, side, bottom_gap, top_gap, octagon):
    """One half of a ring, left (side -1) or right (side +1), in the clockwise direction."""
    first, last = (bottom_gap, top_gap) if side < 0 else (top_gap, bottom_gap)
    if octagon:
        points = [(-first, -a), (-a * TAN, -a), (-a, -a * TAN), (-a, a * TAN), (-a * TAN, a), (-last, a)]
    else:
        points = [(-first, -a), (-a, -a), (-a, a), (-last, a)]

    # the right half is the left half turned half a turn about the centre
    if side < 0:
        return points
    return [(-x, -y) for x, y in points]


def windings(request, values=None):
    """The centre-line segments of a request's coil: one winding p1 to p2 for a spiral, two for a
    centre-tapped coil (p1 to CT and CT to p2), each in the direction of the current from p1."""
    data = request.data
    values = values or default_kit()
    diameter, width, pitch, apothems = _sizes(data)
    top, under = values.metals["TopMetal2"], values.metals["TopMetal1"]
    octagon = data["shape"] == "octagon"
    inner = apothems[-1]
    if (inner * TAN if octagon else inner) <= pitch:
        raise ModelError(f"{request.path}: the innermost track is too short to take its ends")

    if not data["centre_tap"]:
        points = _spiral_points(data, apothems, pitch)
        end = points[-1]
        outer = (end[0], math.copysign(diameter / 2, end[1]))
        segments = _polyline(points, width, top) + _polyline([end, outer], width, under)
        return [Winding("p1-p2", ("p1", "p2"), segments, 1)]

    rings = len(apothems)
    gap = pitch / 2

    def half(k, side):
        top_gap = 0.0 if k == rings - 1 and k % 2 == 0 else gap
        bottom_gap = 0.0 if k == rings - 1 and k % 2 == 1 else gap
        return _ring_half(apothems[k], side, bottom_gap, top_gap, octagon)

    def crossing(k, upward, layer):
        """The crossing between ring k and ring k+1, from the outer ring inward or back."""
        y = 1 if k % 2 == 0 else -1
        if upward:
            start, end = (-gap * y, y * apothems[k]), (gap * y, y * apothems[k + 1])
        else:
            start, end = (-gap * y, y * apothems[k + 1]), (gap * y, y * apothems[k])
        return _polyline([start, end], width, layer)

    first, second = [], []
    for k in range(rings):
        first += _polyline(half(k, -1 if k % 2 == 0 else 1), width, top)
        if k < rings - 1:
            first += crossing(k, True, top if k % 2 == 0 else under)
    for k in reversed(range(rings)):
        second += _polyline(half(k, 1 if k % 2 == 0 else -1), width, top)
        if k > 0:
            second += crossing(k - 1, False, under if (k - 1) % 2 == 0 else top)
    arrays = [2 * sum(1 for s in part if s.layer == under.layer) for part in (first, second)]
    return [Winding("p1-ct", ("p1", "ct"), first, arrays[0]), Winding("ct-p2", ("ct", "p2"), second, arrays[1])]


@lru_cache(maxsize=None)
def _gauss(order):
    """Gauss-Legendre nodes and weights on [0, 1]."""
    nodes = []
    for i in range(1, order + 1):
        x = math.cos(math.pi * (i - 0.25) / (order + 0.5))
        for _ in range(100):
            p0, p1 = 1.0, x
            for n in range(2, order + 1):
                p0, p1 = p1, ((2 * n - 1) * x * p1 - (n - 1) * p0) / n
            derivative = order * (x * p1 - p0) / (x * x - 1)
            step = p1 / derivative
            x -= step
            if abs(step) < 1e-15:
                break
        nodes.append(((1 - x) / 2, 1 / ((1 - x * x) * derivative * derivative)))
    return tuple(nodes)


def _sub(a, b):
    return tuple(x - y for x, y in zip(a, b))


def _dot(a, b):
    return sum(x * y for x, y in zip(a, b))


def _unit(a, b):
    length = math.dist(a, b)
    return tuple((y - x) / length for x, y in zip(a, b))


def _lerp(a, b, t):
    return tuple(x + (y - x) * t for x, y in zip(a, b))


def _segment_distance(p0, p1, q0, q1):
    """Least distance between two segments in space."""
    d1, d2, r = _sub(p1, p0), _sub(q1, q0), _sub(p0, q0)
    a, e, f = _dot(d1, d1), _dot(d2, d2), _dot(d2, r)
    c, b = _dot(d1, r), _dot(d1, d2)
    denominator = a * e - b * b
    s = min(max((b * f - c * e) / denominator, 0.0), 1.0) if denominator > 1e-12 * a * e else 0.0
    t = (b * s + f) / e
    if t < 0:
        t, s = 0.0, min(max(-c / a, 0.0), 1.0)
    elif t > 1:
        t, s = 1.0, min(max((b - c) / a, 0.0), 1.0)
    return math.dist(_lerp(p0, p1, s), _lerp(q0, q1, t))


def _pieces(p0, p1, q0, q1, depth=0):
    """The double integral of ds dt / r over two straight pieces, split until each pair of pieces
    is well apart from each other for the Gauss rule."""
    la, lb = math.dist(p0, p1), math.dist(q0, q1)
    size = max(la, lb)
    distance = _segment_distance(p0, p1, q0, q1)
    if distance < 0.6 * size and depth < 40:
        if la >= lb:
            middle = _lerp(p0, p1, 0.5)
            return _pieces(p0, middle, q0, q1, depth + 1) + _pieces(middle, p1, q0, q1, depth + 1)
        middle = _lerp(q0, q1, 0.5)
        return _pieces(p0, p1, q0, middle, depth + 1) + _pieces(p0, p1, middle, q1, depth + 1)
    rule = _gauss(8 if distance < 3 * size else 4)
    total = 0.0
    for s, ws in rule:
        a = _lerp(p0, p1, s)
        for t, wt in rule:
            total += ws * wt / math.dist(a, _lerp(q0, q1, t))
    return total * la * lb


def _graded(function, scale):
    """The integral of a smooth function over [0, 1] that changes over about `scale` near 0."""
    edges = [0.0]
    step = min(scale, 1.0) / 4
    while edges[-1] + step < 1.0:
        edges.append(edges[-1] + step)
        step *= 2
    edges.append(1.0)
    total = 0.0
    for low, high in zip(edges, edges[1:]):
        total += sum(w * function(low + (high - low) * x) for x, w in _gauss(16)) * (high - low)
    return total


def _touching(corner, a_end, b_end):
    """The double integral of ds dt / r over two pieces leaving one point. Over each of the two
    triangles of the parameter square the 1/r singularity at the corner cancels against the
    Jacobian (Duffy's substitution), leaving a smooth integral along one variable."""
    la, lb = math.dist(corner, a_end), math.dist(corner, b_end)
    cosine = _dot(_unit(corner, a_end), _unit(corner, b_end))
    ratio = lb / la

    def along_a(s):
        return 1 / math.sqrt(1 + (s * ratio) ** 2 - 2 * s * ratio * cosine)

    def along_b(s):
        return 1 / math.sqrt(1 + (s / ratio) ** 2 - 2 * s / ratio * cosine)

    return lb * _graded(along_a, 1 / ratio) + la * _graded(along_b, ratio)


def neumann(a, b):
    """Mutual inductance (H) of the centre lines of two straight segments, by the Neumann double integral."""
    p0, p1 = a.points
    q0, q1 = b.points
    dot = _dot(_unit(p0, p1), _unit(q0, q1))
    scale = max(a.length, b.length)
    for corner, a_end in ((p0, p1), (p1, p0)):
        for shared, b_end in ((q0, q1), (q1, q0)):
            if math.dist(corner, shared) < 1e-9 * scale:
                return MU0 / (4 * math.pi) * dot * _touching(corner, a_end, b_end) * 1e-6
    return MU0 / (4 * math.pi) * dot * _pieces(p0, p1, q0, q1) * 1e-6


def _log_potential(x, y):
    """A fourth antiderivative, twice in x and twice in y, of ln sqrt(x² + y²)."""
    x2, y2 = x * x, y * y
    value = -25 / 48 * x2 * y2
    if x2 + y2 > 0:
        value += (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * math.log(x2 + y2) / 2
    if x != 0 and y != 0:
        value += x ** 3 * y / 6 * math.atan(y / x) + x * y ** 3 / 6 * math.atan(x / y)
    return value


def geometric_mean_distance(dx, dy, width_a, thickness_a, width_b, thickness_b):
    """Geometric mean distance (um) between two rectangular cross-sections whose centres are dx
    apart across the width and dy apart across the thickness; exact, from the rectangles'
    logarithmic potential. Far apart it is the centre distance with its second-order term,
    where the exact sum would lose its digits to cancellation."""
    distance = math.hypot(dx, dy)
    size = max(width_a, thickness_a, width_b, thickness_b)
    if distance > 50 * size:
        spread = (width_a ** 2 + width_b ** 2 - thickness_a ** 2 - thickness_b ** 2) * (dx * dx - dy * dy) / distance ** 2
        return distance * math.exp(-spread / (24 * distance ** 2))
    xs = [(dx - (width_a + width_b) / 2, 1), (dx - (width_a - width_b) / 2, -1),
          (dx + (width_a - width_b) / 2, -1), (dx + (width_a + width_b) / 2, 1)]
    ys = [(dy - (thickness_a + thickness_b) / 2, 1), (dy - (thickness_a - thickness_b) / 2, -1),
          (dy + (thickness_a - thickness_b) / 2, -1), (dy + (thickness_a + thickness_b) / 2, 1)]
    total = sum(sx * sy * _log_potential(x, y) for x, sx in xs for y, sy in ys)
    return math.exp(total / (width_a * thickness_a * width_b * thickness_b))


def self_inductance(segment):
    """Greenhouse's partial self-inductance (H) of a rectangular bar: (mu0 l / 2 pi)
    (ln(2 l / GMD) - 1 + AMSD / l), with the exact GMD of the cross-section and AMSD = (w + t) / 3."""
    length, width, thickness = segment.length, segment.width, segment.thickness
    gmd = geometric_mean_distance(0.0, 0.0, width, thickness, width, thickness)
    amsd = (width + thickness) / 3
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / gmd) - 1 + amsd / length)


def parallel_filaments(a_start, a_end, b_start, b_end, distance):
    """Mutual inductance (H) of two parallel filaments, given by their positions (um) along the
    common direction and the distance between them: Grover's closed form."""
    def term(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)
    return MU0 / (4 * math.pi) * 1e-6 * (term(a_end - b_start) + term(a_start - b_end)
                                         - term(a_end - b_end) - term(a_start - b_start))


def parallel_mutual(a, b):
    """Mutual inductance (H) of two parallel bars: the filament closed form at the geometric mean
    distance of their cross-sections, negative for opposite currents."""
    p0, p1 = a.points
    q0, q1 = b.points
    axis = _unit(p0, p1)
    sign = 1.0 if _dot(axis, _unit(q0, q1)) > 0 else -1.0
    if sign < 0:
        q0, q1 = q1, q0
    offset = _sub(q0, p0)
    along = _dot(offset, axis)
    across = (-axis[1], axis[0], 0.0)
    gmd = geometric_mean_distance(_dot(offset, across), offset[2], a.width, a.thickness, b.width, b.thickness)
    return sign * parallel_filaments(0.0, a.length, along, along + b.length, gmd)


def partial_inductance(a, b):
    if a is b:
        return self_inductance(a)
    p0, p1 = a.points
    q0, q1 = b.points
    ua, ub = _unit(p0, p1), _unit(q0, q1)
    dot = _dot(ua, ub)
    if abs(dot) < 1e-9:
        return 0.0
    if 1 - abs(dot) < 1e-12:
        return parallel_mutual(a, b)
    return neumann(a, b)


def inductance_matrix(coil):
    """Inductance (H) of each winding on the diagonal and the mutual inductance of the pairs:
    sums of the partial inductances of every pair of segments."""
    segments = [(index, segment) for index, winding in enumerate(coil) for segment in winding.segments]
    matrix = [[0.0] * len(coil) for _ in coil]
    for i, (wa, a) in enumerate(segments):
        for wb, b in segments[i:]:
            value = partial_inductance(a, b)
            if a is b:
                matrix[wa][wa] += value
            elif wa == wb:
                matrix[wa][wa] += 2 * value
            else:
                matrix[wa][wb] += value
                matrix[wb][wa] += value
    return matrix


def current_sheet(data):
    """Mohan's current-sheet inductance (H) of the whole coil. The inner diameter is that of n
    turns, d_out - 2 (n w + (n - 1) s): a half turn has ceil(n) tracks on one half of the coil and
    floor(n) on the other, and a whole-turn spiral's last track holds only the stub to the underpass."""
    c1, c2, c3, c4 = CURRENT_SHEET[data["shape"]]
    turns = data["turns"]
    outer = data["diameter_nm"] / 1000
    inner = outer - 2 * (turns * data["width_nm"] + (turns - 1) * data["spacing_nm"]) / 1000
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def segment_resistance(segment, metal, frequency):
    """Series resistance (ohm) of a segment, l / (w sigma delta (1 - exp(-t / delta))), which is
    the sheet resistance times the squares at DC."""
    squares = segment.length / segment.width
    if frequency <= 0:
        return metal.sheet * squares
    thickness = metal.thickness * 1e-6
    conductivity = 1 / (metal.sheet * thickness)
    depth = 1 / math.sqrt(math.pi * frequency * MU0 * conductivity)
    return squares / (conductivity * depth * -math.expm1(-thickness / depth))


def vias_per_array(width, via):
    """TopVia2 cuts that fit in a width by width landing."""
    across = math.floor((width - 2 * via["enclosure"] + via["space"]) / (via["size"] + via["space"]) + 1e-9)
    return max(1, across) ** 2


def overlap_capacitance(coil, values):
    """Capacitance (F) of TopMetal1 pieces under TopMetal2 pieces that cross them, the ends at the vias left out."""
    segments = [segment for winding in coil for segment in winding.segments]
    lower = [s for s in segments if s.layer == "TopMetal1"]
    upper = [s for s in segments if s.layer == "TopMetal2"]
    area = 0.0
    for a in lower:
        da = _sub(a.end, a.start)
        for b in upper:
            db = _sub(b.end, b.start)
            cross = da[0] * db[1] - da[1] * db[0]
            if abs(cross) < 1e-12 * a.length * b.length:
                continue
            offset = _sub(b.start, a.start)
            s = (offset[0] * db[1] - offset[1] * db[0]) / cross
            t = (offset[0] * da[1] - offset[1] * da[0]) / cross
            if 1e-9 < s < 1 - 1e-9 and -1e-9 <= t <= 1 + 1e-9:
                area += a.width * b.width * a.length * b.length / abs(cross)
    return area * values.coupling


@dataclass
class InductorModel:
    name: str
    data: dict
    windings: list
    inductance: list
    values: KitValues
    cs: float

    @property
    def ports(self):
        return ["p1", "p2", "ct"] if self.data["centre_tap"] else ["p1", "p2"]

    def resistance(self, frequency):
        """Series resistance (ohm) of each winding at a frequency, vias included."""
        totals = []
        for winding in self.windings:
            total = sum(segment_resistance(s, self.values.metals[s.layer], frequency) for s in winding.segments)
            vias = vias_per_array(self.data["width_nm"] / 1000, self.values.via)
            totals.append(total + winding.via_arrays * self.values.via_ohm / vias)
        return totals

    def substrate(self):
        """Cox (F), Rsub (ohm) and Csub (F) at each port, each winding's share split between its ends."""
        oxide = dict.fromkeys(self.ports, 0.0)
        area = dict.fromkeys(self.ports, 0.0)
        for winding in self.windings:
            cox = sum(s.length * s.width * self.values.metals[s.layer].area
                      + 2 * s.length * self.values.metals[s.layer].perimeter for s in winding.segments)
            metal = sum(s.length * s.width for s in winding.segments)
            for port in winding.ends:
                oxide[port] += cox / 2
                area[port] += metal / 2
        return {port: (oxide[port], 1 / (self.values.gsub * area[port]), self.values.csub * area[port])
                for port in self.ports}

    def skin_branches(self):
        """Rdc, Rp and Lp of each winding: Rdc in series with Rp parallel to Lp, which has the
        closed-form resistance at both fit frequencies and rises smoothly between them."""
        low, high = SKIN_FIT_HZ
        branches = []
        for dc, first, second in zip(self.resistance(0), self.resistance(low), self.resistance(high)):
            rise_low, rise_high = first - dc, second - dc
            denominator = rise_low * high * high - rise_high * low * low
            if not (rise_high > rise_low > 0 and denominator > 0):
                raise ModelError(f"{self.name}: the resistance rises {rise_low:.3g} and {rise_high:.3g} ohm "
                                 f"at {low:g} and {high:g} Hz, which one parallel R and L can't follow")
            corner = low * low * high * high * (rise_high - rise_low) / denominator
            parallel = rise_low * (corner + low * low) / (low * low)
            branches.append((dc, parallel, parallel / (2 * math.pi * math.sqrt(corner))))
        return branches

    def main_inductance(self):
        """The inductance matrix less each skin branch's Lp on the diagonal, so that the winding keeps
        its Greenhouse inductance at low frequency and loses Lp of it as the skin effect sets in."""
        branches = self.skin_branches()
        return [[value - (branches[i][2] if i == j else 0.0) for j, value in enumerate(row)]
                for i, row in enumerate(self.inductance)]

    def series(self, frequency):
        """Impedance (ohm) of each winding's resistive branch at a frequency."""
        omega = 2 * math.pi * frequency
        return [dc + parallel * 1j * omega * inner / (parallel + 1j * omega * inner)
                for dc, parallel, inner in self.skin_branches()]

    @property
    def total_inductance(self):
        return sum(sum(row) for row in self.inductance)

    @property
    def coupling(self):
        if len(self.windings) < 2:
            raise ModelError(f"{self.name}: a coupling factor of a coil with one winding")
        return self.inductance[0][1] / math.sqrt(self.inductance[0][0] * self.inductance[1][1])


def build(request, values=None):
    if request.type != "spiral":
        raise ModelError(f"{request.path}: a {request.type} request, not a spiral")
    values = values or default_kit()
    coil = windings(request, values)
    return InductorModel(request.name, request.data, coil, inductance_matrix(coil), values,
                         overlap_capacitance(coil, values))


def model(path, values=None):
    return build(load(path), values)


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on complex numbers."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) == 0:
            raise ModelError("the model's network is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    result = [0j] * size
    for r in reversed(range(size)):
        result[r] = (rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))) / rows[r][r]
    return result


def impedance(coil, frequency, ground="p2"):
    """Input impedance (ohm) at p1 with `ground` and the substrate grounded, other ports open,
    with the skin-effect branches that the SPICE model holds."""
    if ground not in coil.ports or ground == "p1":
        raise ModelError(f"{coil.name}: can't ground '{ground}'")
    omega = 2 * math.pi * frequency
    resistance = coil.series(frequency)
    shunts = coil.substrate()
    nodes = [port for port in coil.ports if port != ground] + [f"s_{port}" for port in coil.ports]
    index = {node: i for i, node in enumerate(nodes)}
    matrix = [[0j] * len(nodes) for _ in nodes]

    def add(a, b, admittance):
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node]][index[node]] += admittance
                if other in index:
                    matrix[index[node]][index[other]] -= admittance

    size = len(coil.windings)
    inductance = coil.main_inductance()
    branches = [[(resistance[i] if i == j else 0) + 1j * omega * inductance[i][j] for j in range(size)]
                for i in range(size)]
    columns = [_solve(branches, [1.0 if r == c else 0.0 for r in range(size)]) for c in range(size)]
    for i, wa in enumerate(coil.windings):
        for j, wb in enumerate(coil.windings):
            admittance = columns[j][i]
            for node, sign in ((wa.ends[0], 1), (wa.ends[1], -1)):
                if node not in index:
                    continue
                for other, other_sign in ((wb.ends[0], 1), (wb.ends[1], -1)):
                    if other in index:
                        matrix[index[node]][index[other]] += sign * other_sign * admittance
    add("p1", "p2", 1j * omega * coil.cs)
    for port, (cox, rsub, csub) in shunts.items():
        add(port, f"s_{port}", 1j * omega * cox)
        add(f"s_{port}", "sub", 1 / rsub + 1j * omega * csub)
    current = [1.0 if node == "p1" else 0.0 for node in nodes]
    return _solve(matrix, current)[index["p1"]]


def quality(coil, frequency, ground="p2"):
    z = impedance(coil, frequency, ground)
    return z.imag / z.real


def self_resonance(coil, ground="p2"):
    """The lowest frequency (Hz) at which the input reactance turns from inductive to capacitive."""
    steps = 400
    ratio = (HIGHEST_FREQUENCY / LOWEST_FREQUENCY) ** (1 / steps)
    low = LOWEST_FREQUENCY
    if impedance(coil, low, ground).imag <= 0:
        raise ModelError(f"{coil.name}: not inductive at {low:g} Hz")
    for _ in range(steps):
        high = low * ratio
        if impedance(coil, high, ground).imag <= 0:
            for _ in range(60):
                middle = math.sqrt(low * high)
                if impedance(coil, middle, ground).imag > 0:
                    low = middle
                else:
                    high = middle
            return math.sqrt(low * high)
        low = high
    raise ModelError(f"{coil.name}: no self-resonance below {HIGHEST_FREQUENCY:g} Hz")


def peak_quality(coil, ground="p2"):
    """The greatest Q below the self-resonance and its frequency (Hz)."""
    top = self_resonance(coil, ground)
    steps = 200
    grid = [LOWEST_FREQUENCY * (top / LOWEST_FREQUENCY) ** (i / steps) for i in range(steps)]
    best = max(range(steps), key=lambda i: quality(coil, grid[i], ground))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, steps - 1)])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if quality(coil, math.exp(a), ground) > quality(coil, math.exp(b), ground):
            high = b
        else:
            low = a
    frequency = math.exp((low + high) / 2)
    return quality(coil, frequency, ground), frequency


def _spice_number(value):
    return f"{value:.6e}"


def device_model_file():
    return Path(__file__).with_name("inductor.spice")


def device(coil):
    """Nodes, model and parameters of the kit's inductor2 or inductor3 device with the drawn
    geometry, as the kit's LVS deck names it, and the model's values, which
    waitlessrf/models/inductor.spice reads."""
    data = coil.data
    params = {"w": f"{data['width_nm'] / 1000:g}u", "s": f"{data['spacing_nm'] / 1000:g}u",
              "d": f"{data['inner_diameter_nm'] / 1000:g}u", "nr_r": f"{data['turns']:g}"}
    branches = coil.skin_branches()
    main = coil.main_inductance()
    if data["centre_tap"]:
        values = {"l_a": main[0][0], "l_b": main[1][1]}
        for suffix, (dc, parallel, inner) in zip(("a", "b"), branches):
            values.update({f"rdc_{suffix}": dc, f"rp_{suffix}": parallel, f"lp_{suffix}": inner})
        values["k"] = main[0][1] / math.sqrt(main[0][0] * main[1][1])
        nodes, model = ["p1", "p2", "ct", "sub"], "inductor3"
    else:
        dc, parallel, inner = branches[0]
        values = {"l": main[0][0], "rdc": dc, "rp": parallel, "lp": inner}
        nodes, model = ["p1", "p2", "sub"], "inductor2"
    params.update({key: _spice_number(value) for key, value in values.items()})
    return nodes, model, params


def device_line(coil, name="XL1"):
    nodes, model, params = device(coil)
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in params.items()])


def extracted(coil, cell):
    """The cell as signoff simulates it: the device and the model's capacitances and substrate
    network as wiring parasitics."""
    ports = coil.ports + ["sub"]
    lines = [f"* {cell}: lumped model written by waitlessrf.models.inductor from requests/{cell}.toml",
             f".subckt {cell} {' '.join(ports)}", device_line(coil),
             f"Cs p1 p2 {_spice_number(coil.cs)}"]
    for port, (cox, rsub, csub) in coil.substrate().items():
        lines.append(f"Cox_{port} {port} s_{port} {_spice_number(cox)}")
        lines.append(f"Rsub_{port} s_{port} sub {_spice_number(rsub)}")
        lines.append(f"Csub_{port} s_{port} sub {_spice_number(csub)}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def ngspice_impedance(coil, folder, frequency=REPORT_FREQUENCY, ground="p2"):
    """Input impedance (ohm) at p1 from an ngspice .ac run of the extracted netlist."""
    folder = ngspice.fresh_folder(folder)
    connections = {"p1": "drive", ground: "0", "sub": "0"}
    nodes = " ".join(connections.get(port, port) for port in coil.ports + ["sub"])
    deck = f"""{coil.name} input impedance at p1 with {ground} grounded
.include {device_model_file()}
{extracted(coil, "coil")}
I1 0 drive AC 1
X1 {nodes} coil
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let z_real = real(v(drive))
let z_imag = imag(v(drive))
echo "z_real = $&z_real"
echo "z_imag = $&z_imag"
.endc
.end
"""
    figures = ngspice.run(folder, coil.name, deck, ["z_real", "z_imag"])
    return complex(figures["z_real"], figures["z_imag"])


def agreement(coil):
    """Greenhouse inductance of the whole coil over the current-sheet value, minus one."""
    return coil.total_inductance / current_sheet(coil.data) - 1


def _row(label, text):
    return f"  {label:<28} {text}"


def report(coil):
    data = coil.data
    turns = f"{data['turns']} {'rings' if data['centre_tap'] else 'turns'}"
    lines = [f"{coil.name}: {data['shape']}, {turns}, outer diameter {data['diameter_nm'] / 1000:g} um, "
             f"width {data['width_nm'] / 1000:g} um, spacing {data['spacing_nm'] / 1000:g} um"]
    sheet = f"{current_sheet(data) * 1e9:.3f} nH, Greenhouse {agreement(coil):+.1%}"
    dc = coil.resistance(0)
    ac = coil.resistance(REPORT_FREQUENCY)
    if data["centre_tap"]:
        lines += [_row("Greenhouse L, p1 to CT", f"{coil.inductance[0][0] * 1e9:.3f} nH"),
                  _row("Greenhouse L, CT to p2", f"{coil.inductance[1][1] * 1e9:.3f} nH"),
                  _row("M between the halves", f"{coil.inductance[0][1] * 1e9:.3f} nH, k {coil.coupling:.3f}"),
                  _row("Greenhouse L, p1 to p2", f"{coil.total_inductance * 1e9:.3f} nH"),
                  _row("current-sheet L, p1 to p2", sheet + " (a rough reference only)"),
                  _row("Rdc, p1 to CT and CT to p2", f"{dc[0]:.3f} and {dc[1]:.3f} ohm, {sum(dc):.3f} ohm p1 to p2"),
                  _row("R at 2.5 GHz, the same", f"{ac[0]:.3f} and {ac[1]:.3f} ohm, {sum(ac):.3f} ohm p1 to p2")]
    else:
        lines += [_row("Greenhouse L", f"{coil.total_inductance * 1e9:.3f} nH"),
                  _row("current-sheet L", sheet),
                  _row("Rdc", f"{dc[0]:.3f} ohm"),
                  _row("R at 2.5 GHz", f"{ac[0]:.3f} ohm")]
    lines.append(_row("Cs", f"{coil.cs * 1e15:.2f} fF"))
    for port, (cox, rsub, csub) in coil.substrate().items():
        lines.append(_row(f"at {port}", f"Cox {cox * 1e15:.1f} fF, Rsub {rsub:.0f} ohm, Csub {csub * 1e15:.1f} fF"))
    grounds = [("p1 to CT, CT grounded", "ct"), ("p1 to p2, p2 grounded", "p2")] if data["centre_tap"] \
        else [("p1, p2 grounded", "p2")]
    for label, ground in grounds:
        peak, frequency = peak_quality(coil, ground)
        lines.append(_row(label, f"peak Q {peak:.2f} at {frequency / 1e9:.2f} GHz, "
                                 f"Q {quality(coil, REPORT_FREQUENCY, ground):.2f} at 2.5 GHz, "
                                 f"self-resonance {self_resonance(coil, ground) / 1e9:.2f} GHz"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waitlessrf.models.inductor",
                                     description="lumped model of spiral requests")
    parser.add_argument("requests", nargs="+")
    parser.add_argument("--ngspice", metavar="FOLDER",
                        help="also compare the impedance at 2.5 GHz with an ngspice run in FOLDER")
    arguments = parser.parse_args(argv)
    try:
        values = default_kit()
        print(f"kit: substrate {values.resistivity:g} ohm cm, so Gsub {values.gsub:.3g} S/um² and "
              f"Csub {values.csub * 1e15:.3g} fF/um² over {SUBSTRATE_HEIGHT_UM:g} um\n")
        for path in arguments.requests:
            coil = model(path, values)
            print(report(coil))
            if arguments.ngspice:
                ground = "ct" if coil.data["centre_tap"] else "p2"
                python = impedance(coil, REPORT_FREQUENCY, ground)
                simulated = ngspice_impedance(coil, Path(arguments.ngspice) / coil.name, REPORT_FREQUENCY, ground)
                print(f"  ngspice at 2.5 GHz, {ground} grounded: {simulated.real:.4f}{simulated.imag:+.4f}j ohm "
                      f"against {python.real:.4f}{python.imag:+.4f}j ohm, "
                      f"differing by {abs(simulated - python) / abs(python):.1e}")
            print()
    except (RequestError, ModelError, ngspice.SimulationError) as error:
        print(f"inductor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
