import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import ngspice
from ..figures import BOLTZMANN

ROOT = Path(__file__).resolve().parents[2]
KELVIN = 273.15
CHARGE = 1.602176634e-19

# the kit's model libraries take their corners as these sections
SECTIONS = {"process": ("cornerMOSlv.lib", "mos_{}"), "res": ("cornerRES.lib", "res_{}"),
            "cap": ("cornerCAP.lib", "cap_{}"), "hbt": ("cornerHBT.lib", "hbt_{}")}


class KitModelError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    temp: float
    vdd: float

    @property
    def kelvin(self):
        return self.temp + KELVIN

    def libraries(self):
        return "\n".join(f".lib {SECTIONS[key][0]} {SECTIONS[key][1].format(getattr(self, key))}" for key in SECTIONS)


@lru_cache(maxsize=None)
def corners(*paths):
    """The [[corner]] entries of signoff configurations, in order, each name once."""
    found = {}
    for path in paths:
        path = ROOT / path
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise KitModelError(f"{path}: can't be read as TOML ({error})") from None
        for entry in data.get("corner", []):
            try:
                found[entry["name"]] = Corner(entry["name"], entry["process"], entry["res"], entry["cap"], entry["hbt"],
                                              float(entry["temp"]), float(entry["vdd"]))
            except KeyError as error:
                raise KitModelError(f"{path}: corner {entry.get('name', '?')} has no {error}") from None
    return found


def models_folder():
    return ngspice.models()


def _text(name):
    path = models_folder() / name
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise KitModelError(f"{path}: can't be read ({error.strerror})") from None


def _section(text, name):
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text)
    if not match:
        raise KitModelError(f"the kit's corner library has no section {name}")
    return match[1]


def _param(text, name, where):
    match = re.search(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE*]+)\s*$", text)
    if not match:
        raise KitModelError(f"{where}: no .param {name}")
    value = 1.0
    for factor in match[1].split("*"):
        value *= float(factor)
    return value


def _model_value(text, name, where):
    match = re.search(rf"(?im)^\+\s*{re.escape(name)}\s*=\s*'?([^'\n]+?)'?\s*$", text)
    if not match:
        raise KitModelError(f"{where}: no model parameter {name}")
    return match[1]


@lru_cache(maxsize=None)
def _card(library, name, ports):
    match = re.search(rf"(?ims)^\.subckt {name} {ports}\s*$(.*?)^\.ends {name}", _text(library))
    if not match:
        raise KitModelError(f"{library}: no {name} subcircuit")
    return match[1]


def npn_card():
    return _card("sg13g2_hbt_mod.lib", "npn13G2", "c b e bn")


def _leading(expression, where):
    """The constant in front of a kit expression such as '7.13E+00*(4/Nx)**1*vbic_re'."""
    match = re.match(r"\s*([-+0-9.eE]+)\s*\*\s*\(4/Nx\)\*\*([0-9.]+)", expression)
    if not match:
        raise KitModelError(f"{where}: '{expression}' is not of the form value*(4/Nx)**power")
    return float(match[1]), float(match[2])


def npn_resistances(corner, emitters=1):
    """Emitter and base resistance of one npn13G2 unit, in ohm, at the corner's hbt section and temperature.

    The kit scales each with (4/Nx)**power, a corner factor and (T/Tnom)**x, where Tnom is 27 C."""
    card = npn_card()
    section = _section(_text("cornerHBT.lib"), f"hbt_{corner.hbt}")
    where = "npn13G2"
    tnom = float(_model_value(card, "tnom", where)) + KELVIN
    ratio = corner.kelvin / tnom
    re_value, re_power = _leading(_model_value(card, "re", where), where)
    rbx, rbx_power = _leading(_model_value(card, "rbx", where), where)
    rbi, rbi_power = _leading(_model_value(card, "rbi", where), where)
    re_factor = _param(section, "vbic_re", f"hbt_{corner.hbt}")
    rb_factor = _param(section, "vbic_rbx", f"hbt_{corner.hbt}")
    xre = float(_model_value(card, "xre", where))
    xrb = float(_model_value(card, "xrb", where))
    scale = 4 / emitters
    emitter = re_value * scale ** re_power * re_factor * ratio ** xre
    base = (rbx * scale ** rbx_power + rbi * scale ** rbi_power) * rb_factor * ratio ** xrb
    return emitter, base


def npn_overlaps(emitters=1):
    """The bias-free overlap capacitances cbeo and cbco of one unit, in F."""
    card = npn_card()
    values = []
    for name in ("cbeo", "cbco"):
        match = re.match(r"\s*([-+0-9.eE]+)\s*\*\s*\(Nx\*0\.25\)(?:\*\*([0-9.]+))?\s*$", _model_value(card, name, "npn13G2"))
        if not match:
            raise KitModelError(f"npn13G2: {name} is not of the form value*(Nx*0.25)**power")
        values.append(float(match[1]) * (emitters * 0.25) ** float(match[2] or 1))
    return tuple(values)


def npn_substrate(emitters=1):
    """The series resistance and shunt capacitance of the substrate network under one unit."""
    card = npn_card()
    ohms = re.search(r"Rsub s1 bn R = '([0-9.]+)\+([0-9.]+)\*Nx'", card)
    farads = re.search(r"Csub s1 bn C = '([0-9.eE+-]+)-\(([0-9.eE+-]+)\*Nx\)'", card)
    if not ohms or not farads:
        raise KitModelError("npn13G2: no Rsub or Csub of the expected form")
    return float(ohms[1]) + float(ohms[2]) * emitters, float(farads[1]) - float(farads[2]) * emitters


def rppd_card():
    return _card("resistors_mod.lib", "rppd", "1 2 bn")


def rppd_ohms(corner, w_um, l_um, temp=None):
    """One rppd segment drawn w by l (um, bar 0) at the corner's res section and a temperature in C.

    The kit's card widens w by 6 nm and its r3_cmc model by xw again, adds two heads of rzspec/w, and
    gives the sheet and the heads their own temperature terms about 27 C."""
    card = rppd_card()
    section = _section(_text("cornerRES.lib"), f"res_{corner.res}")
    sheet = _param(section, "rsh_rppd", f"res_{corner.res}")
    match = re.search(r"rzspec=([0-9.eE+-]+)", card)
    widen = re.search(r"weff=w\+([0-9.eE+-]+)", card)
    model_widen = re.search(r"(?m)^\+xw=([0-9.eE+-]+)", card)
    coefficients = {name: float(re.search(rf"(?m)^\+{name}=([-0-9.eE+]+)", card)[1]) for name in ("tc1", "tc2", "tc1rc")}
    if not match or not widen or not model_widen:
        raise KitModelError("rppd: no rzspec, weff or xw in the kit's card")
    head = float(match[1])
    rise = (corner.temp if temp is None else temp) - 27.0
    weff = w_um * 1e-6 + float(widen[1]) + float(model_widen[1]) * 1e-6
    body = sheet * l_um * 1e-6 / weff * (1 + coefficients["tc1"] * rise + coefficients["tc2"] * rise ** 2)
    return body + 2 * head / (w_um * 1e-6) * (1 + coefficients["tc1rc"] * rise)


def cmim_farads(corner, w_um, l_um):
    """One cap_cmim unit: the area term with the corner's factor and the perimeter term."""
    section = _section(_text("cornerCAP.lib"), f"cap_{corner.cap}")
    area = _param(section, "cap_carea", f"cap_{corner.cap}")
    match = re.search(r"CJSW=([0-9.eE+-]+)", _text("capacitors_mod.lib"))
    if not match:
        raise KitModelError("capacitors_mod.lib: no CJSW for cmim_core")
    return area * w_um * l_um + float(match[1]) * 2 * (w_um + l_um)


def thermal_voltage(corner):
    return BOLTZMANN * corner.kelvin / CHARGE


@dataclass
class HbtTable:
    """Small-signal values of one npn13G2 unit against its collector current, with the base tied to the collector."""
    ic: np.ndarray
    vbe: np.ndarray
    ib: np.ndarray
    gm: np.ndarray
    gpi: np.ndarray
    cbe: np.ndarray
    cbc: np.ndarray
    cbep: np.ndarray
    cbcp: np.ndarray

    def at(self, current):
        if not self.ic[0] <= current <= self.ic[-1]:
            raise KitModelError(f"{current * 1e3:.4g} mA a unit is outside the tabulated {self.ic[0] * 1e3:.3g} to {self.ic[-1] * 1e3:.3g} mA")
        return {name: float(np.interp(current, self.ic, getattr(self, name)))
                for name in ("vbe", "ib", "gm", "gpi", "cbe", "cbc", "cbep", "cbcp")}


@dataclass
class PmosTable:
    """Drain current and small-signal values of one PMOS unit on a grid of source-gate and source-drain voltages."""
    vsg: np.ndarray
    vsd: np.ndarray
    ids: np.ndarray
    gds: np.ndarray
    gm: np.ndarray
    cdd: np.ndarray
    sid: np.ndarray

    def at(self, current, vsd):
        """The unit's values where it carries `current` at `vsd`, interpolated along the table."""
        if not self.vsd[0] <= vsd <= self.vsd[-1]:
            raise KitModelError(f"source-drain voltage {vsd:.3f} V is outside the table's {self.vsd[0]:.2f} to {self.vsd[-1]:.2f} V")
        column = np.searchsorted(self.vsd, vsd)
        column = min(max(column, 1), len(self.vsd) - 1)
        share = (vsd - self.vsd[column - 1]) / (self.vsd[column] - self.vsd[column - 1])
        rows = {}
        for name in ("ids", "gds", "gm", "cdd", "sid"):
            table = getattr(self, name)
            rows[name] = table[:, column - 1] * (1 - share) + table[:, column] * share
        if not rows["ids"][0] <= current <= rows["ids"][-1]:
            raise KitModelError(f"{current * 1e6:.4g} uA is outside what the unit carries at {vsd:.3f} V")
        result = {"vsg": float(np.interp(current, rows["ids"], self.vsg))}
        for name in ("gds", "gm", "cdd", "sid"):
            result[name] = float(np.interp(current, rows["ids"], rows[name]))
        return result


def _folder():
    """A run folder of this process, so that two sizing runs never share one."""
    return ROOT / "build" / "blocks" / "kit_tables" / str(os.getpid())


@lru_cache(maxsize=None)
def hbt_table(corner):
    folder = _folder() / f"hbt_{corner.name}"
    ngspice.fresh_folder(folder)
    names = ["gm", "gpi", "cbe", "cbc", "cbep", "cbcp", "ib"]
    saves = " ".join(f"@q.xq1.qnpn13g2[{name}]" for name in names)
    deck = f"""npn13G2 unit table
{corner.libraries()}
.temp {corner.temp}
Ic 0 c 0.1m
Vsense c b 0
XQ1 c b 0 0 npn13G2 Nx=1
.control
set num_threads=1
save v(c) {saves}
dc Ic 10u 600u 5u
wrdata table.txt v(c) {saves}
echo "rows = 1"
.endc
.end
"""
    ngspice.run(folder, "table", deck, ["rows"])
    data = _read_table(folder / "table.txt", 1 + len(names))
    columns = dict(zip(["vbe", *names], data[1:]))
    return HbtTable(ic=data[0], vbe=columns["vbe"], ib=columns["ib"], gm=columns["gm"], gpi=columns["gpi"],
                    cbe=columns["cbe"], cbc=columns["cbc"], cbep=columns["cbep"], cbcp=columns["cbcp"])


@lru_cache(maxsize=None)
def pmos_table(corner, w_um, l_um, fingers):
    folder = _folder() / f"pmos_{corner.name}_{w_um:g}_{l_um:g}_{fingers}"
    ngspice.fresh_folder(folder)
    names = ["ids", "gds", "gm", "cdd", "cjd", "cgdol", "sid"]
    device = "@n.xm1.nsg13_lv_pmos"
    saves = " ".join(f"{device}[{name}]" for name in names)
    vsd = np.round(np.arange(0.10, 0.801, 0.02), 3)
    deck = f"""load PMOS unit table
{corner.libraries()}
.temp {corner.temp}
Vs s 0 {corner.vdd}
Vg s g 0.3
Vd s d 0.3
XM1 d g s s sg13_lv_pmos w={w_um * fingers:g}u l={l_um:g}u ng={fingers}
.control
set num_threads=1
save {saves}
dc Vg 0.2 1.0 0.005 Vd {vsd[0]} {vsd[-1]} 0.02
wrdata table.txt {saves}
echo "rows = 1"
.endc
.end
"""
    ngspice.run(folder, "table", deck, ["rows"])
    data = _read_table(folder / "table.txt", len(names), keep_x=False)
    vsg = np.round(np.arange(0.2, 1.0001, 0.005), 4)
    shape = (len(vsd), len(vsg))
    if data.shape[1] != shape[0] * shape[1]:
        raise KitModelError(f"{folder / 'table.txt'}: {data.shape[1]} rows, not {shape[0] * shape[1]}")
    grids = [row.reshape(shape).T for row in data]
    # the drain's capacitance to AC ground: intrinsic, junction and gate overlap
    drain = grids[3] + grids[4] + grids[5]
    return PmosTable(vsg=vsg, vsd=vsd, ids=np.abs(grids[0]), gds=grids[1], gm=grids[2], cdd=drain, sid=grids[6])


def _read_table(path, count, keep_x=True):
    """wrdata's columns: the sweep value before each vector, so 2 * count columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise KitModelError(f"{path}: can't be read ({error})") from None
    if data.shape[1] != 2 * count:
        raise KitModelError(f"{path}: {data.shape[1]} columns, not {2 * count}")
    values = data[:, 1::2].T
    return np.vstack([data[:, 0], values]) if keep_x else values
