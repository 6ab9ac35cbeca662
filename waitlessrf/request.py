import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit


class RequestError(Exception):
    def __init__(self, path, field_name, message):
        self.path = str(path)
        self.field = field_name
        super().__init__(f"{path}: field '{field_name}': {message}")


@dataclass
class Request:
    path: Path
    name: str
    type: str
    data: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.data[key]

    def get(self, key, default=None):
        return self.data.get(key, default)


RING_KINDS = ("ptap", "ntap")


def _nm(path, name, value):
    """A size in um as a number or a string such as '2u', returned in nm on the 5 nm grid."""
    text = value
    if isinstance(value, str):
        text = value.strip()
        if text.endswith("um"):
            text = text[:-2]
        elif text.endswith("u"):
            text = text[:-1]
        try:
            text = float(text)
        except ValueError:
            raise RequestError(path, name, f"'{value}' is not a size in um") from None
    if isinstance(text, bool) or not isinstance(text, (int, float)) or not math.isfinite(text):
        raise RequestError(path, name, f"'{value}' is not a size in um")
    nm = text * 1000.0
    grid = kit.MANUFACTURING_GRID_NM
    shown = value if isinstance(value, str) else f"{value} um"
    if abs(nm / grid - round(nm / grid)) > 1e-6:
        raise RequestError(path, name, f"{shown} is off the {grid} nm manufacturing grid")
    return int(round(nm))


def _require(path, data, name, kind):
    if name not in data:
        raise RequestError(path, name, "missing")
    value = data[name]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise RequestError(path, name, f"'{value}' is not an integer")
    if kind is str and not isinstance(value, str):
        raise RequestError(path, name, f"'{value}' is not a string")
    if kind is list and not isinstance(value, list):
        raise RequestError(path, name, f"'{value}' is not a list")
    return value


def _in_range(path, name, value, low, high, unit="", source="the kit's range"):
    if not low <= value <= high:
        raise RequestError(path, name, f"{value}{unit} is outside {source} {low}{unit} to {high}{unit}")


def _device(path, data, devices, kind):
    device = _require(path, data, "device", str)
    if device not in devices:
        raise RequestError(path, "device", f"unknown device '{device}' for {kind}")
    return device


def _size(path, data, name, low, high, source="the kit's range"):
    """A size field in nm, within the range low to high."""
    value = _nm(path, name, _require(path, data, name, object))
    _in_range(path, name, value, low, high, unit=" nm", source=source)
    return value


def _count(path, data, name, low, high):
    value = _require(path, data, name, int)
    _in_range(path, name, value, low, high)
    return value


def _positive_integers(path, name, values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RequestError(path, name, f"'{value}' is not a positive integer")


def _ring(path, data, allowed):
    ring = _require(path, data, "ring", str)
    if ring not in allowed:
        raise RequestError(path, "ring", f"'{ring}' is not one of {', '.join(allowed)}")
    return ring


def _dummies(path, data):
    return _count(path, data, "dummies", 0, 4)


def _check_mos_mirror(path, data):
    out = {"device": _device(path, data, kit.MOS_DEVICES, "a mos_mirror")}
    out["w_nm"] = _size(path, data, "w", *kit.MOS_FINGER_WIDTH_NM)

    # the kit's PCell draws a finger under 0.3 um without contacts unless it is a multiple of 10 nm
    if out["w_nm"] < 300 and out["w_nm"] % 10:
        raise RequestError(path, "w", f"a finger of {out['w_nm']} nm, under 300 nm, must be a multiple of 10 nm")
    out["l_nm"] = _size(path, data, "l", *kit.MOS_LENGTH_NM)
    fingers = _count(path, data, "fingers", *kit.MOS_FINGERS)
    if fingers % 2:
        raise RequestError(path, "fingers", f"{fingers} is odd; a mirror unit needs source diffusion at both ends")
    out["fingers"] = fingers
    ratios = _require(path, data, "ratios", list)
    if len(ratios) < 2:
        raise RequestError(path, "ratios", "needs the reference and at least one output")
    _positive_integers(path, "ratios", ratios)
    if sum(ratios) > 24:
        raise RequestError(path, "ratios", f"{sum(ratios)} units in all, more than 24 in one row")
    out["ratios"] = ratios
    out["dummies"] = _dummies(path, data)
    expected = "ntap" if kit.MOS_DEVICES[out["device"]]["well"] == "nwell" else "ptap"
    out["ring"] = _ring(path, data, (expected,))
    return out


def _check_hbt_array(path, data):
    out = {"device": _device(path, data, kit.HBT_DEVICES, "an hbt_array")}
    units = _count(path, data, "units", 2, 48)
    if units % 2:
        raise RequestError(path, "units", f"{units} is odd; units are placed in pairs about the replica")
    out["units"] = units
    out["emitters"] = _count(path, data, "emitters", *kit.NPN_EMITTERS)
    out["dummies"] = _dummies(path, data)
    out["ring"] = _ring(path, data, ("ptap",))
    return out


def _check_hbt_pair(path, data):
    out = {"device": _device(path, data, kit.HBT_DEVICES, "an hbt_pair")}
    units = _require(path, data, "units", list)
    if len(units) != 2:
        raise RequestError(path, "units", f"needs the units of side 1 and side 2, not {len(units)} numbers")
    _positive_integers(path, "units", units)
    if units[0] % 2 and units[1] % 2:
        raise RequestError(path, "units", f"{units[0]} and {units[1]} are both odd; only one side can take the centre")
    if sum(units) > 48:
        raise RequestError(path, "units", f"{sum(units)} units in all, more than 48")
    out["units"] = units
    out["emitters"] = _count(path, data, "emitters", *kit.NPN_EMITTERS)
    out["dummies"] = _dummies(path, data)
    out["ring"] = _ring(path, data, ("ptap",))
    return out


def _check_res_array(path, data):
    out = {"device": _device(path, data, kit.RES_DEVICES, "a res_array")}
    out["w_nm"] = _size(path, data, "w", *kit.RES_WIDTH_NM)
    out["l_nm"] = _size(path, data, "l", *kit.RES_LENGTH_NM)
    out["segments"] = _count(path, data, "segments", 1, 32)
    connection = _require(path, data, "connection", str)
    if connection not in ("series", "parallel"):
        raise RequestError(path, "connection", f"'{connection}' is not series or parallel")
    out["connection"] = connection
    out["dummies"] = _dummies(path, data)
    out["ring"] = _ring(path, data, ("ptap",))
    return out


def _check_cap_array(path, data):
    out = {"device": _device(path, data, kit.CAP_DEVICES, "a cap_array")}
    out["w_nm"] = _size(path, data, "w", *kit.MIM_SIDE_NM)
    out["l_nm"] = _size(path, data, "l", *kit.MIM_SIDE_NM)
    for key in ("w", "l"):
        side = out[f"{key}_nm"]
        if side < kit.MIM_SMALLEST_DRAWN_SIDE_NM:
            raise RequestError(path, key, f"{side / 1000:g} um is under {kit.MIM_SMALLEST_DRAWN_SIDE_NM / 1000:g} um, "
                               "where the cmim PCell draws its TopMetal1 under the 1.64 um of TM1.a")
    for key in ("rows", "columns"):
        out[key] = _count(path, data, key, 1, 16)
    out["ring"] = _ring(path, data, ("ptap",))
    return out


def spiral_levels(turns, centre_tap):
    """The number of concentric tracks: a ring each for a centre-tapped coil; for a spiral,
    one for each started turn and one more for the inner end of a whole number of turns."""
    if centre_tap:
        return int(turns)
    return int(turns) + 1


def _check_spiral(path, data):
    out = {}
    shape = _require(path, data, "shape", str)
    if shape not in kit.SPIRAL_SHAPES:
        raise RequestError(path, "shape", f"'{shape}' is not one of {', '.join(kit.SPIRAL_SHAPES)}")
    out["shape"] = shape
    out["diameter_nm"] = _size(path, data, "outer_diameter", *kit.SPIRAL_DIAMETER_NM, source="the generator's range")
    out["width_nm"] = _size(path, data, "width", *kit.SPIRAL_WIDTH_NM)
    out["spacing_nm"] = _size(path, data, "spacing", *kit.SPIRAL_SPACING_NM)
    for key, name in (("diameter_nm", "outer_diameter"), ("width_nm", "width")):
        if out[key] % (2 * kit.MANUFACTURING_GRID_NM):
            raise RequestError(path, name, f"{out[key]} nm is not a multiple of 10 nm, so its half is off the grid")
    centre_tap = data.get("centre_tap", False)
    if not isinstance(centre_tap, bool):
        raise RequestError(path, "centre_tap", f"'{centre_tap}' is not true or false")
    out["centre_tap"] = centre_tap
    turns = _require(path, data, "turns", object)
    if isinstance(turns, bool) or not isinstance(turns, (int, float)) or not math.isfinite(turns):
        raise RequestError(path, "turns", f"'{turns}' is not a number")
    if centre_tap:
        if turns != int(turns):
            raise RequestError(path, "turns", f"{turns} is not a whole number; a centre-tapped coil has whole rings")
        _in_range(path, "turns", int(turns), *kit.SPIRAL_RINGS, source="the generator's range")
    else:
        if turns * 2 != int(turns * 2):
            raise RequestError(path, "turns", f"{turns} is not a whole or half number of turns")
        _in_range(path, "turns", turns, *kit.SPIRAL_TURNS, source="the generator's range")
    out["turns"] = int(turns) if turns == int(turns) else float(turns)

    # inner diameter across the flats of the innermost track
    levels = spiral_levels(out["turns"], centre_tap)
    inner = out["diameter_nm"] - 2 * (levels * out["width_nm"] + (levels - 1) * out["spacing_nm"])
    if inner <= 0:
        raise RequestError(path, "turns", f"{levels} tracks of {out['width_nm'] / 1000:g} um at "
                           f"{out['spacing_nm'] / 1000:g} um spacing do not fit in {out['diameter_nm'] / 1000:g} um")
    least = kit.SPIRAL_INNER_FRACTION * out["diameter_nm"]
    if inner < least:
        raise RequestError(path, "turns", f"the inner diameter of {inner / 1000:g} um is under "
                           f"{kit.SPIRAL_INNER_FRACTION:g} of the outer diameter ({least / 1000:g} um)")
    out["inner_diameter_nm"] = inner

    # The innermost track's straight side takes the underpass landing, or the crossing with its
    # bridge landings, which reach about 1.7 widths and 1.2 spacings from the middle.
    width, pitch = out["width_nm"], out["width_nm"] + out["spacing_nm"]
    apothem = inner / 2 + width / 2
    half_side = apothem * math.tan(math.pi / 8) if shape == "octagon" else apothem
    needed = 2.5 * width + 2 * out["spacing_nm"] if centre_tap else pitch + width / 2
    if half_side < needed:
        raise RequestError(path, "turns", f"the innermost track's side reaches {half_side / 1000:.3f} um from its middle, "
                           f"under the {needed / 1000:.3f} um that its ends take")
    out["ring"] = _ring(path, data, ("ptap",))
    return out


def _check_guard_ring(path, data):
    out = {}
    out["ring"] = _ring(path, data, RING_KINDS)
    out["inner_width_nm"] = _size(path, data, "inner_width", 1000, 500000)
    out["inner_height_nm"] = _size(path, data, "inner_height", 1000, 500000)
    out["width_nm"] = _size(path, data, "width", 500, 5000)
    for key in ("inner_width_nm", "inner_height_nm", "width_nm"):
        if out[key] % kit.PLACEMENT_GRID_NM:
            raise RequestError(path, key[:-3], f"{out[key]} nm is off the {kit.PLACEMENT_GRID_NM} nm placement grid")
    return out


def _check_abutment(path, data):
    out = {}
    out["cell"] = _require(path, data, "cell", str)
    arrangement = _require(path, data, "arrangement", str)
    if arrangement not in ("mirrored", "repeated", "ring"):
        raise RequestError(path, "arrangement", f"'{arrangement}' is not mirrored, repeated or ring")
    out["arrangement"] = arrangement
    suffix = "ring" if arrangement == "ring" else "pair"
    if Path(path).stem != f"{out['cell']}_{suffix}":
        raise RequestError(path, "cell", f"an abutment request of {out['cell']} arranged {arrangement} "
                           f"is named {out['cell']}_{suffix}.toml")
    if arrangement == "ring":
        out["ring_cell"] = _require(path, data, "ring_cell", str)
    elif "ring_cell" in data:
        raise RequestError(path, "ring_cell", "is a field of the ring arrangement only")
    return out


CHECKERS = {
    "mos_mirror": _check_mos_mirror,
    "hbt_array": _check_hbt_array,
    "hbt_pair": _check_hbt_pair,
    "res_array": _check_res_array,
    "cap_array": _check_cap_array,
    "spiral": _check_spiral,
    "guard_ring": _check_guard_ring,
    "abutment": _check_abutment,
}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RequestError(path, "file", f"can't be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RequestError(path, "file", f"is not valid TOML ({error})") from None
    kind = _require(path, data, "type", str)
    if kind not in CHECKERS:
        raise RequestError(path, "type", f"unknown primitive type '{kind}'")
    known = {
        "mos_mirror": {"type", "device", "w", "l", "fingers", "ratios", "dummies", "ring"},
        "hbt_array": {"type", "device", "units", "emitters", "dummies", "ring"},
        "hbt_pair": {"type", "device", "units", "emitters", "dummies", "ring"},
        "res_array": {"type", "device", "w", "l", "segments", "connection", "dummies", "ring"},
        "cap_array": {"type", "device", "w", "l", "rows", "columns", "ring"},
        "spiral": {"type", "shape", "outer_diameter", "width", "spacing", "turns", "centre_tap", "ring"},
        "guard_ring": {"type", "ring", "inner_width", "inner_height", "width"},
        "abutment": {"type", "cell", "arrangement", "ring_cell"},
    }[kind]
    for key in data:
        if key not in known:
            raise RequestError(path, key, f"is not a field of a {kind} request")
    return Request(path=path, name=path.stem, type=kind, data=CHECKERS[kind](path, data))


def ring_kind(path):
    """The tap ring of a request's cell; an abutment pair carries its base cell's."""
    request = load(path)
    if request.type == "abutment":
        base = Path(path).with_name(f"{request['cell']}.toml")
        request = load(base)
        if request.type == "abutment":
            raise RequestError(base, "type", "an abutment pair of an abutment pair")
    return request["ring"]
