import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import figures, kit, ngspice
from ..primitives import cap_array, hbt_array, mos_mirror, res_array
from ..request import CHECKERS, Request, RequestError
from ..figures import BAND_HZ, BAND_POINTS, STABILITY_HZ, wake
from ..spice import Instance, Subcircuit
from . import cascade, kit_models, lna_bias
from .lna_bias import _size, _um
from .kit_models import (ROOT, KitModelError, cmim_farads, corners, hbt_table, npn_overlaps, npn_resistances, npn_substrate,
                         pmos_table, rppd_ohms)

PARAMETERS = ROOT / "blocks" / "lna.toml"
MODULE = "python3 -m waitlessrf.blocks.lna"
GENERATOR = f"{MODULE} size"
CONFIGS = ("signoff/lna.limits.toml", "signoff/lna.toml")
CROSSINGS = "signoff/lna_crossings.toml"
PORTS = lna_bias.CORE_PORTS

TYPICAL_KELVIN = 300.15

# schematic targets of the plan's budget table
TARGET_S21_DB = 16.0
TARGET_S11_DB = -12.0
TARGET_NF_DB = 3.2
TARGET_SUPPLY_MA = 5.4
TARGET_MU = 1.1
MISMATCH_SHARE = 0.04

SUPPLY_CORNER = "fast_hot"

# the feedback and replica resistors are rppd segments of this width, the feedback in two parallel halves
RESISTOR_W_UM = 1.0
FEEDBACK_SEGMENTS = 2
# one load unit
LOAD_FINGER_W_UM = 2.75
LOAD_FINGERS = 2
SHUNT_W_UM = 2.0

# The port blocks and the coupling capacitor use large MIM units. The input block stays large for mu' at
# 0.1 GHz and is precharged at wake-up; the coupling capacitor and the output block are small, because
# the first stage and the second stage's load must charge them through the feedback resistors before
# the gain comes back (t_amp). The shunt capacitor keeps the output shunt resistive down to 0.1 GHz,
# where mu is least, and costs no wake-up time since both its plates sit at 0 V.
INPUT_BLOCK = {"w": "25u", "l": "25u", "rows": 4, "columns": 4}
COUPLING = {"w": "22.4u", "l": "22.4u", "rows": 1, "columns": 2}
OUTPUT_BLOCK = {"w": "22.4u", "l": "22.4u", "rows": 2, "columns": 2}
SHUNT_CAPACITOR = {"w": "25u", "l": "25u", "rows": 4, "columns": 3}

# The precharge PMOS pulls the first base up for the bias cell's pulse after en rises. Its width and the
# pulse balance slow_cold, where it must charge the input block, against fast transistors with slow
# passives, where it overshoots (doc/lna.rst, Wake-up of the core). At L = 0.2 um it leaks 0.13 uA in
# sleep at fast_hot, where 0.13 um would leak three times as much.
PRECHARGE = {"w": "10u", "l": "0.2u", "fingers": 4, "pulse_ns": 3.0}

WHOLE = ("units1", "units2", "load_fingers")

# The second stage's feedback resistor charges the coupling capacitor at wake-up, so it stays short of
# the values that a gain search alone would take.
LIMITS = {"load_fingers": (2, 16), "units1": (12, 22), "units2": (2, 8), "current1_ma": (1.0, 5.0), "current2_ma": (0.3, 2.0),
          "feedback1_ohms": (150, 2000), "feedback2_ohms": (150, 1500), "shunt_ohms": (60, 1000), "load_l_um": (0.13, 1.0)}


class DesignError(Exception):
    pass


@dataclass
class Design:
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    @property
    def corners(self):
        return corners(*CONFIGS)

    def request(self, name, kind, fields):
        """A primitive request from a part of lna.toml, checked as a committed request would be."""
        where = f"{PARAMETERS.relative_to(ROOT)} [{name}]"
        try:
            data = CHECKERS[kind](where, {"type": kind, **fields})
        except RequestError as error:
            raise DesignError(str(error)) from None
        return Request(path=Path(where), name=f"lna_core_{name}", type=kind, data=data)

    def resistor(self, name, fields):
        return self.request(name, "res_array", {"device": "rppd", "dummies": 1, "ring": "ptap", **fields})

    def capacitor(self, name, fields):
        return self.request(name, "cap_array", {"device": "cap_cmim", "ring": "ptap", **fields})

    def mirror(self, name, fields, ratios):
        unit = {key: fields[key] for key in ("w", "l", "fingers")}
        return self.request(name, "mos_mirror", {"device": "sg13_lv_pmos", "ratios": ratios, "dummies": 1, "ring": "ntap", **unit})

    def parts(self):
        stage1 = self["stage1"]
        parts = {
            "q1": self.request("q1", "hbt_array", {"device": "npn13G2", "units": stage1["units"], "emitters": 1, "dummies": 1, "ring": "ptap"}),
            "rf1": self.resistor("rf1", stage1["feedback"]),
            "replica": self.resistor("replica", stage1["replica"]),
            "load1": self.mirror("load1", stage1["load"], [1, stage1["load"]["units"]]),
            "input": self.capacitor("input", self["input_block"]),
            "output": self.capacitor("output", self["output_block"]),
            "shunt_r": self.resistor("shunt_r", self["shunt"]["resistor"]),
            "shunt_c": self.capacitor("shunt_c", self["shunt"]["capacitor"]),
        }
        if "stage2" in self.data:
            stage2 = self["stage2"]
            parts["q2"] = self.request("q2", "hbt_array", {"device": "npn13G2", "units": stage2["units"], "emitters": 1, "dummies": 1, "ring": "ptap"})
            parts["rf2"] = self.resistor("rf2", stage2["feedback"])
            parts["load2"] = self.mirror("load2", stage2["load"], [1, stage2["load"]["units"] - 1])
            parts["coupling"] = self.capacitor("coupling", self["coupling"])
        return parts

    def active_units(self, stage):
        """Stage 1's replica unit is biased apart; stage 2's joins the amplifying units."""
        return self[f"stage{stage}"]["units"] + (stage == 2)

    def load_units(self, stage):
        return self[f"stage{stage}"]["load"]["units"]

    def current(self, stage, corner):
        """The stage's load current in A: PTAT over the rppd reference, as the bias cell will make it."""
        return self[f"stage{stage}"]["current_ma"] * 1e-3 * self.current_scale(corner)

    def current_scale(self, corner):
        """The bias cell's current at the corner against tt, from the simulated beta multiplier."""
        return lna_bias.reference_scale(corner)

    def unit_current(self, corner=None):
        """One load unit's current in A, at tt or at a corner."""
        scale = 1.0 if corner is None else self.current_scale(corner)
        return self["stage1"]["current_ma"] * 1e-3 / self.load_units(1) * scale

    def resistance(self, part, corner):
        request = self.parts()[part]
        segment = rppd_ohms(corner, request["w_nm"] / 1000, request["l_nm"] / 1000)
        return segment * request["segments"] if request["connection"] == "series" else segment / request["segments"]

    def capacitance(self, part, corner):
        request = self.parts()[part]
        return cmim_farads(corner, request["w_nm"] / 1000, request["l_nm"] / 1000) * request["rows"] * request["columns"]


def load(path=PARAMETERS):
    try:
        return Design(tomllib.loads(Path(path).read_text()))
    except OSError as error:
        raise DesignError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: is not valid TOML ({error})") from None


def core_netlist(design):
    parts = design.parts()
    subcircuits = {
        "q1": hbt_array.netlist(parts["q1"]), "q2": hbt_array.netlist(parts["q2"]),
        "rf1": res_array.netlist(parts["rf1"]), "rf2": res_array.netlist(parts["rf2"]),
        "replica": res_array.netlist(parts["replica"]), "shunt_r": res_array.netlist(parts["shunt_r"]),
        "load1": mos_mirror.netlist(parts["load1"]), "load2": mos_mirror.netlist(parts["load2"]),
        "input": cap_array.netlist(parts["input"]), "coupling": cap_array.netlist(parts["coupling"]),
        "output": cap_array.netlist(parts["output"]), "shunt_c": cap_array.netlist(parts["shunt_c"]),
    }
    core = Subcircuit("lna_core", PORTS)
    core.comments.append("two shunt-feedback npn13G2 stages with PMOS loads, and the loop that sets the loads' gate line")

    instances = [
        ("q1", ["c1", "b1", "cr", "br", "vss", "vss"]),
        ("rf1", ["c1", "b1", "vss"]),
        ("replica", ["cr", "br", "vss"]),
        ("load1", ["cr", "c1", "gate", "vdd", "vdd"]),
        ("input", ["b1", "rfin", "vss"]),
        ("coupling", ["b2", "c1", "vss"]),
        ("q2", ["c2", "b2", "c2", "b2", "vss", "vss"]),
        ("rf2", ["c2", "b2", "vss"]),
        ("load2", ["c2", "c2", "gate", "vdd", "vdd"]),
        ("output", ["c2", "rfout", "vss"]),
        ("shunt_r", ["rfout", "shunt", "vss"]),
        ("shunt_c", ["shunt", "vss", "vss"]),
    ]
    for part, nodes in instances:
        core.instances.append(Instance(f"X{part}", nodes, subcircuits[part].name))
    # load loop: the bias cell sinks the reference current from the line, and the cascode holds the
    # reference's drain at the replica's collector through the shift device
    loop = design["loop"]
    load = design["stage1"]["load"]
    unit = {"w": _size(_um(load["w"]) * load["fingers"]), "l": load["l"], "ng": load["fingers"]}
    for index in range(loop["reference_units"]):
        core.instances.append(Instance(f"XMreference{index + 1}", ["x", "line", "vdd", "vdd"], "sg13_lv_pmos", dict(unit)))
    for name, nodes in (("cascode", ["line", "shift", "x", "vdd"]), ("shift", ["shift", "shift", "cr", "vdd"])):
        fields = loop[name]
        core.instances.append(Instance(f"XM{name}", nodes, "sg13_lv_pmos", {"w": fields["w"], "l": fields["l"], "ng": fields["fingers"]}))
    precharge = design["precharge"]
    core.instances.append(Instance("Xprecharge", ["b1", "precharge_n", "vdd", "vdd"], "sg13_lv_pmos",
                                   {"w": _size(_um(precharge["w"]) * precharge["fingers"]), "l": precharge["l"], "ng": precharge["fingers"]}))
    header = [f"* lna_core: generated by {MODULE} from blocks/lna.toml", ""]
    return "\n".join(header) + "\n".join(sub.text() for sub in subcircuits.values()) + core.text()


def stand_in(design):
    """The bench's stand-in for the bias cell: an ideal reference current over an rppd reference, sunk from
    the core's line and shift nodes as the bias cell's mirrors sink it, and the line filtered onto the
    gate output. The reference follows reference_scale where a run sets it, and is PTAT otherwise."""
    bias = design["bias"]
    rref = bias["rref"]
    typical = design.corners["tt"]
    ohms = rppd_ohms(typical, _um(rref["w"]), _um(rref["l"]), 27.0) * rref["segments"]
    reference_ma = bias["reference_ma"]
    loop = design["loop"]
    sink = loop["sink_units"]
    shift = _um(loop["shift_sink"]["w"]) / _um(loop["sink"]["w"])
    lines = [
        f"* lna_core_stand_in: generated by {MODULE} from blocks/lna.toml",
        "* It drives the core's load loop in benches of lna_core alone. Its ideal sources are bench parts.",
        f".param precharge_ns={design['precharge']['pulse_ns']}",
        ".param reference_scale=0",
        f".csparam load1_units={design.load_units(1)}",
        f".csparam load2_units={design.load_units(2)}",
        ".subckt lna_core_stand_in held line shift vdd vss",
        f"Bptat ptat vss V = reference_scale > 0 ? 0 : {reference_ma * 1e-3 * ohms:.6g} * (temper + 273.15) / {TYPICAL_KELVIN}",
        f"Bscaled vss sense I = {reference_ma * 1e-3:.6g} * reference_scale",
    ]
    nodes = ["ptat"] + [f"r{index}" for index in range(1, rref["segments"])] + ["sense"]
    for index in range(rref["segments"]):
        lines.append(f"Xrref{index + 1} {nodes[index]} {nodes[index + 1]} vss rppd w={rref['w']} l={rref['l']} b=0")
    lines += [
        "Vsense sense vss 0",
        f"Fsink line vss Vsense {sink}",
        f"Fshift shift vss Vsense {shift:.6g}",
        "Dhigh line vdd clamp",
        "Dlow vss line clamp",
        "Rfilter line held 1meg",
        "Cfilter held vdd 1u",
        ".model clamp d is=1e-15",
        ".ends lna_core_stand_in",
        "",
    ]
    return "\n".join(lines)


def counts_text(design):
    """The unit counts that the diagnostic benches loop over."""
    loop = design["loop"]
    counts = {"load1_units": design.load_units(1), "load2_units": design.load_units(2), "reference_units": loop["reference_units"],
              "sink_units": loop["sink_units"], "ratio": design["bias"]["ratio"]}
    lines = [f"* unit counts of lna for the diagnostic benches: generated by {MODULE} from blocks/lna.toml"]
    lines += [f".csparam {name}={value}" for name, value in counts.items()]
    return "\n".join(lines) + "\n"


def write_netlists(design, build=ROOT / "build"):
    """lna_core and its bench stand-in, lna_bias and the top cell lna, each in its cell's folder."""
    build = Path(build)
    texts = {
        "lna_core/lna_core.spice": core_netlist(design),
        "lna_core/lna_core_stand_in.spice": stand_in(design),
        "lna_bias/lna_bias.spice": f"* lna_bias: generated by {MODULE} from blocks/lna.toml\n" + lna_bias.bias_cell(design.data).text(),
        "lna/lna.spice": f"* lna: generated by {MODULE} from blocks/lna.toml\n" + lna_bias.top_cell().text(),
        "lna/lna_counts.spice": counts_text(design),
        **{f"lna/{bench}_schedule.spice": wake.schedule_text(bench) for bench in wake.BENCHES},
    }
    # Each file is written beside its place and renamed over it, so that a bench running at the same time, as
    # under two pytest workers, reads the old file or the new one whole.
    for name, text in texts.items():
        path = build / name
        path.parent.mkdir(parents=True, exist_ok=True)
        written = path.with_name(f".{path.name}.{os.getpid()}")
        written.write_text(text)
        written.replace(path)
    return build


@dataclass
class StagePoint:
    current: float
    units: int
    unit: dict
    vc: float
    load: dict
    load_units: int
    rf: float
    re_unit: float
    rb_unit: float


def stage_numbers(design):
    return (1, 2) if "stage2" in design.data else (1,)


def operating_point(design, corner):
    """Each stage's collector current, collector voltage and device values at a corner, from the kit's tables."""
    points = []
    for stage in stage_numbers(design):
        total = design.current(stage, corner)
        units = design.active_units(stage)
        table = hbt_table(corner)
        unit = table.at(total / units)
        for _ in range(3):
            unit = table.at((total - unit["ib"] * units) / units)
        rf = design.resistance(f"rf{stage}", corner)
        vc = unit["vbe"] + unit["ib"] * units * rf
        load_fields = design[f"stage{stage}"]["load"]
        pmos = pmos_table(corner, _um(load_fields["w"]), _um(load_fields["l"]), load_fields["fingers"])
        load_units = design.load_units(stage)
        load = pmos.at(total / load_units, corner.vdd - vc)
        emitter, base = npn_resistances(corner)
        points.append(StagePoint(total, units, unit, vc, load, load_units, rf, emitter, base))
    return points


def network(design, corner, extra_feedback_farads=0.0):
    """The small-signal cascade: each HBT array as a hybrid-pi with the kit's re and rb, its substrate
    network and junction capacitances, the feedback resistor, the load's conductance, capacitance and
    noise, and the capacitors."""
    points = operating_point(design, corner)
    net = cascade.Network()
    kelvin = corner.kelvin
    cbeo, cbco = npn_overlaps()
    for number, point in enumerate(points, 1):
        b, bi, ei, c, s = (f"{name}{number}" for name in ("b", "bi", "ei", "c", "s"))
        n = point.units
        unit = point.unit
        net.conductance(b, bi, n / point.rb_unit, kelvin)
        net.conductance(bi, ei, n * unit["gpi"])
        net.capacitance(bi, ei, n * (unit["cbe"] + cbeo))
        net.noise(bi, ei, cascade.shot(n * unit["ib"]))
        net.conductance(ei, "0", n / point.re_unit, kelvin)
        net.transconductance(c, ei, bi, ei, n * unit["gm"])
        net.noise(c, ei, cascade.shot(point.current - n * unit["ib"]))
        net.capacitance(bi, c, n * (unit["cbc"] + cbco))
        net.capacitance(b, c, n * unit["cbep"] + extra_feedback_farads)
        net.capacitance(c, s, n * unit["cbcp"])
        substrate_ohms, substrate_farads = npn_substrate()
        net.conductance(s, "0", n / substrate_ohms)
        net.capacitance(s, "0", n * substrate_farads)
        net.conductance(c, b, 1 / point.rf, kelvin)
        load = point.load
        net.conductance(c, "0", point.load_units * load["gds"])
        net.capacitance(c, "0", point.load_units * load["cdd"])
        net.noise(c, "0", point.load_units * load["sid"])
    last = f"c{len(points)}"
    net.capacitance("b1", "rfin", design.capacitance("input", corner))
    if len(points) == 2:
        net.capacitance("b2", "c1", design.capacitance("coupling", corner))
    net.capacitance(last, "rfout", design.capacitance("output", corner))
    net.conductance("rfout", "shunt", 1 / design.resistance("shunt_r", corner), kelvin)
    net.capacitance("shunt", "0", design.capacitance("shunt_c", corner))
    precharge = design["precharge"]
    switch = pmos_table(corner, _um(precharge["w"]), _um(precharge["l"]), precharge["fingers"])
    # the switch is off; the table's lowest gate drive stands in for its drain capacitance
    column = np.argmin(np.abs(switch.vsd - (corner.vdd - points[0].unit["vbe"])))
    net.capacitance("b1", "0", float(switch.cdd[0, column]))
    return net, points


def band_frequencies():
    return np.linspace(*BAND_HZ, 2 * BAND_POINTS - 1)


def stability_frequencies():
    return np.concatenate([np.linspace(STABILITY_HZ[0], 1e9, 19), np.linspace(1.25e9, STABILITY_HZ[1], 80)])


def predict(design, corner, extra_feedback_farads=0.0):
    net, points = network(design, corner, extra_feedback_farads)
    band = [cascade.s_parameters(net, frequency) for frequency in band_frequencies()]
    mus = [min(cascade.stability(cascade.s_parameters(net, frequency))) for frequency in stability_frequencies()]
    factors = [cascade.noise_factor(net, frequency) for frequency in band_frequencies()]
    figures = {
        "s21_min_db": min(20 * math.log10(abs(s[1, 0])) for s in band),
        "s11_max_db": max(20 * math.log10(abs(s[0, 0])) for s in band),
        "s22_max_db": max(20 * math.log10(abs(s[1, 1])) for s in band),
        "nf_max_db": 10 * math.log10(max(factors)),
        "mu_min": float(min(mus)),
    }
    for number, point in enumerate(points, 1):
        figures[f"stage{number}_ma"] = point.current * 1e3
        figures[f"vc{number}_v"] = point.vc
        figures[f"headroom{number}_v"] = corner.vdd - point.vc
    return figures


def supply_ma(design, corner):
    """Every branch that the lna draws from vdd with en high, at a corner (design review R12)."""
    unit = design.unit_current(corner) * 1e3
    reference = unit / lna_bias.UNIT_TO_REFERENCE
    branches = {f"load{stage}": design.current(stage, corner) * 1e3 for stage in stage_numbers(design)}
    branches["reference_copy"] = unit * lna_bias.REFERENCE_UNITS
    branches["replica_feed"] = unit
    branches["beta_multiplier"] = 2 * reference
    branches["output_mirror"] = reference
    branches["shift_sink"] = reference * _um(lna_bias.SHIFT_SINK["w"]) / _um(lna_bias.SINK_UNIT["w"])
    total = sum(branches.values())
    branches["total"] = total
    branches["with_mismatch"] = total * (1 + MISMATCH_SHARE)
    return branches


def checked_corners(design):
    """The locked corners, slow_hot and the crossings: the sizing holds its margins at all of them."""
    return list(corners(*CONFIGS, CROSSINGS).values())


def margins(design):
    """Each target's worst margin over the checked corners, in units of the step that the sizing values
    alike: 1.5 dB of S21, 3 dB of S11, 0.5 dB of NF, 0.15 of mu and 0.3 mA of supply."""
    found = {"s21": math.inf, "s11": math.inf, "nf": math.inf, "mu": math.inf}
    for corner in checked_corners(design):
        figures = predict(design, corner)
        found["s21"] = min(found["s21"], (figures["s21_min_db"] - TARGET_S21_DB) / 1.5)
        found["s11"] = min(found["s11"], (TARGET_S11_DB - figures["s11_max_db"]) / 3.0)
        found["nf"] = min(found["nf"], (TARGET_NF_DB - figures["nf_max_db"]) / 0.5)
        found["mu"] = min(found["mu"], (figures["mu_min"] - TARGET_MU) / 0.15)
    found["supply"] = (TARGET_SUPPLY_MA - supply_ma(design, design.corners[SUPPLY_CORNER])["with_mismatch"]) / 0.3
    return found


def score(design):
    """The least of the margins, which the search raises: gain is spent on margin everywhere else."""
    try:
        return min(margins(design).values())
    except KitModelError:
        return -math.inf


@dataclass(frozen=True)
class Choice:
    """The free sizes that the search moves; everything else follows from them and the rules above."""
    units1: int
    current1_ma: float
    feedback1_ohms: float
    load_l_um: float
    shunt_ohms: float
    units2: int = 0
    current2_ma: float = 0.0
    feedback2_ohms: float = 0.0
    load_fingers: int = LOAD_FINGERS

    @property
    def stages(self):
        return 2 if self.units2 else 1


def segment_length(ohms, width_um):
    """The length of one rppd segment of this width that gives `ohms` at tt and 27 C, on the 5 nm grid."""
    typical = corners(*CONFIGS)["tt"]
    short, long = rppd_ohms(typical, width_um, 1.0, 27.0), rppd_ohms(typical, width_um, 11.0, 27.0)
    length = 1.0 + (ohms - short) / ((long - short) / 10.0)
    if length < kit.RES_LENGTH_NM[0] / 1000:
        raise DesignError(f"{ohms:.0f} ohm needs an rppd segment shorter than the kit's {kit.RES_LENGTH_NM[0] / 1000} um")
    return round(length * 200) / 200


def feedback_length(ohms):
    """Each of the feedback resistor's parallel segments."""
    return segment_length(ohms * FEEDBACK_SEGMENTS, RESISTOR_W_UM)


def design_from(choice):
    """The whole parameter set of a choice, as blocks/lna.toml holds it."""
    unit_ma = choice.current1_ma / choice.units1
    feedback1 = feedback_length(choice.feedback1_ohms)
    load = {"w": _size(LOAD_FINGER_W_UM), "l": _size(choice.load_l_um), "fingers": choice.load_fingers}
    data = {
        "stage1": {
            "units": choice.units1,
            "current_ma": round(choice.current1_ma, 4),
            "feedback": {"w": _size(RESISTOR_W_UM), "l": f"{feedback1:g}u", "segments": FEEDBACK_SEGMENTS, "connection": "parallel"},
            # the replica is fed with I1/M at the array's current density, so M equals the unit count and
            # the replica's resistor is M times RF1, made of RF1's segments in series
            "replica": {"w": _size(RESISTOR_W_UM), "l": f"{feedback1:g}u", "segments": choice.units1 // FEEDBACK_SEGMENTS, "connection": "series"},
            "load": {**load, "units": choice.units1},
        },
        "input_block": dict(INPUT_BLOCK),
        "output_block": dict(OUTPUT_BLOCK),
        "shunt": {
            "resistor": {"w": _size(SHUNT_W_UM), "l": f"{segment_length(choice.shunt_ohms, SHUNT_W_UM):g}u", "segments": 1, "connection": "series"},
            "capacitor": dict(SHUNT_CAPACITOR),
        },
        "precharge": dict(PRECHARGE),
    }
    if choice.stages == 2:
        load_units = max(2, round(choice.current2_ma / unit_ma))
        data["stage2"] = {
            "units": choice.units2,
            "current_ma": round(load_units * unit_ma, 4),
            "feedback": {"w": _size(RESISTOR_W_UM), "l": f"{feedback_length(choice.feedback2_ohms):g}u",
                         "segments": FEEDBACK_SEGMENTS, "connection": "parallel"},
            "load": {**load, "units": load_units},
        }
        data["coupling"] = dict(COUPLING)
    return Design(data)


def with_bias(design):
    """The design with its bias cell and load loop: Rref for a quarter of the unit current at tt, and the
    filter for the gate line of both loads."""
    data = {key: value for key, value in design.data.items() if key not in ("loop", "bias", "filter", "timer")}
    core = Design(data)
    reference = core.unit_current() / lna_bias.UNIT_TO_REFERENCE
    try:
        rref = lna_bias.rref_length(reference)
    except lna_bias.BiasError as error:
        raise DesignError(str(error)) from None
    gate_units = core.load_units(1) + 1 + core.load_units(2)
    units, rf_length, _ = lna_bias.filter_sizes(core["stage1"]["load"], gate_units)
    parts = lna_bias.sections(rref, units, rf_length)
    parts["bias"] = {"reference_ma": round(reference * 1e3, 5), **parts["bias"]}
    return Design({**data, **parts})


def neighbours(choice, steps):
    for name, step in steps.items():
        for sign in (-1, 1):
            value = getattr(choice, name) + sign * step
            if not LIMITS[name][0] <= value <= LIMITS[name][1]:
                continue
            yield replace(choice, **{name: round(value, 4)})


def search(start, steps, rounds=4):
    """Coordinate search from `start`: take the best neighbour while it scores higher, then halve the steps
    of the continuous sizes. Deterministic, so the same targets give the same lna.toml."""
    best, best_score = start, score(design_from(start))
    for _ in range(rounds):
        improved = True
        while improved:
            improved = False
            for candidate in neighbours(best, steps):
                try:
                    value = score(design_from(candidate))
                except DesignError:
                    continue
                if value > best_score + 1e-6:
                    best, best_score, improved = candidate, value, True
        steps = {name: step if name in WHOLE else step / 2 for name, step in steps.items()}
    return best, best_score


def size(single=False):
    if single:
        start = Choice(units1=16, current1_ma=4.0, feedback1_ohms=370, load_l_um=0.3, shunt_ohms=300, load_fingers=8)
        steps = {"units1": 2, "current1_ma": 0.2, "feedback1_ohms": 40, "shunt_ohms": 40, "load_l_um": 0.1, "load_fingers": 2}
    else:
        start = Choice(units1=22, current1_ma=2.5, feedback1_ohms=870, load_l_um=0.3, shunt_ohms=200,
                       units2=2, current2_ma=0.8, feedback2_ohms=960)
        steps = {"units1": 2, "current1_ma": 0.2, "feedback1_ohms": 40, "shunt_ohms": 40, "load_l_um": 0.1,
                 "units2": 2, "current2_ma": 0.1, "feedback2_ohms": 80}
    return search(start, steps)


def toml_text(design):
    def value(item):
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, dict):
            return "{ " + ", ".join(f"{key} = {value(inner)}" for key, inner in item.items()) + " }"
        return f"{item:g}" if isinstance(item, float) else str(item)

    lines = [f"# generated by {GENERATOR}; change the sizing code, not this file"]
    order = ["stage1", "stage2", "input_block", "coupling", "output_block", "shunt", "precharge", "loop", "bias", "filter", "timer"]
    for section, fields in sorted(design.data.items(), key=lambda item: order.index(item[0])):
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {value(item)}" for key, item in fields.items()]
    return "\n".join(lines) + "\n"


def print_prediction(design, names=("tt", "slow_cold", "slow_hot", "fast_hot"), out=sys.stdout):
    print("| corner | supply | S21 least | S11 greatest | NF greatest | mu least | Vc1 | Vc2 |", file=out)
    print("|---|---|---|---|---|---|---|---|", file=out)
    for name in names:
        corner = design.corners[name]
        figures = predict(design, corner)
        supply = supply_ma(design, corner)["total"]
        second = f"{figures['vc2_v']:.3f} V" if "vc2_v" in figures else ""
        print(f"| {name} | {supply:.2f} mA | {figures['s21_min_db']:.2f} dB | {figures['s11_max_db']:.2f} dB | "
              f"{figures['nf_max_db']:.2f} dB | {figures['mu_min']:.3f} | {figures['vc1_v']:.3f} V | {second} |", file=out)


def print_supply(design, out=sys.stdout):
    corner = design.corners[SUPPLY_CORNER]
    branches = supply_ma(design, corner)
    print(f"| branch at {SUPPLY_CORNER} | current |", file=out)
    print("|---|---|", file=out)
    for name, value in branches.items():
        print(f"| {name} | {value:.3f} mA |", file=out)


BUDGET_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def print_budget(design, build=ROOT / "build", out=sys.stdout):
    """Per corner, the supply with every branch, the leakage of every off path, each mirror's mismatch share and
    the wake-up budget, from the schematic of build/ (architecture, Bias cell; design review R12 to R14)."""
    write_netlists(design, build)
    cells = [build / "lna_core" / "lna_core.spice", build / "lna_bias" / "lna_bias.spice", build / "lna" / "lna.spice"]
    folder = kit_models._folder()
    for name in BUDGET_CORNERS:
        corner = design.corners[name]
        counted = supply_ma(design, corner)
        result = ngspice.run_bench(folder / f"branches_{name}", ROOT / "benches" / "op_branches.sp", cells, corner)
        measured = {key: float(value) for key, value in ngspice.PRINTED.findall(result.stdout)}
        if "idd_ma" not in measured:
            raise DesignError(f"op_branches at {name} printed no idd_ma\n{result.stdout[-1500:]}")
        print(f"\nsupply at {name}: {counted['total']:.3f} mA counted, {measured['idd_ma']:.3f} mA simulated", file=out)
        print("| branch | counted | simulated |", file=out)
        print("|---|---|---|", file=out)
        simulated = {"load1": measured["stage1_ma"], "load2": measured["stage2_ma"], "reference_copy": measured["reference_ma"],
                     "replica_feed": measured["feed_ua"] / 1e3,
                     "beta_multiplier": (measured["beta_diode_ua"] + measured["beta_multiplied_ua"]) / 1e3,
                     "output_mirror": measured["output_ua"] / 1e3, "shift_sink": measured["shift_ua"] / 1e3}
        for branch, value in simulated.items():
            print(f"| {branch} | {counted[branch]:.3f} mA | {value:.3f} mA |", file=out)
        print(f"| start-up pull-up | | {abs(measured['startup_ua']) / 1e3:.4f} mA |", file=out)

        result = ngspice.run_bench(folder / f"off_{name}", ROOT / "benches" / "off_branches.sp", cells, corner)
        leakage = {key: float(value) for key, value in ngspice.PRINTED.findall(result.stdout)}
        if "idd_off_na" not in leakage:
            raise DesignError(f"off_branches at {name} printed no idd_off_na\n{result.stdout[-1500:]}")
        print(f"\nleakage with en low at {name}: " + ", ".join(f"{key.removesuffix('_na')} {value:.3g} nA" for key, value in leakage.items()),
              file=out)

        result = ngspice.run_bench(folder / f"t_amp_{name}", ROOT / "benches" / "t_amp.sp", cells[:1], corner)
        t_amp = figures.reader("t_amp")(folder / f"t_amp_{name}")["t_amp_ns"]
        terms, details = lna_bias.wake_budget(design, corner, build, t_amp)
        print(f"\nwake-up budget at {name}: " + ", ".join(f"{key} {value:.2f} ns" for key, value in terms.items()), file=out)
        print("  " + ", ".join(f"{key} {value:.3g}" for key, value in details.items()), file=out)
        if name in ("tt", "slow_cold"):
            shares = lna_bias.mismatch_shares(design, corner, build)
            print(f"\nmismatch at {name}, 3 sigma of the first load's current: "
                  + ", ".join(f"{key} {3 * value * 100:.2f} %" for key, value in shares.items())
                  + f" (budget {MISMATCH_SHARE * 100:g} %)", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="waitlessrf.blocks.lna")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="size the cascade and write blocks/lna.toml")
    commands.add_parser("single", help="size the best single stage and print its figures, writing nothing")
    predicted = commands.add_parser("predict", help="print the predicted figures of blocks/lna.toml")
    predicted.add_argument("--extra-feedback-ff", type=float, default=0.0)
    commands.add_parser("budget", help="print the supply, mismatch and wake-up budgets of blocks/lna.toml per corner")
    commands.add_parser("bias", help="size the bias cell and the load loop for the core of blocks/lna.toml, and write it back")
    commands.add_parser("netlist", help="write lna_core, its bench stand-in, lna_bias and lna into build/")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            choice, value = size()
            design = with_bias(design_from(choice))
            PARAMETERS.write_text(toml_text(design))
            print(f"{choice}\nscore {value:.3f}\n")
            print_prediction(design)
            print()
            print_supply(design)
        elif arguments.command == "single":
            choice, value = size(single=True)
            design = design_from(choice)
            print(f"{choice}\nscore {value:.3f}\n")
            print_prediction(design)
            print()
            print_supply(design)
        elif arguments.command == "predict":
            design = load()
            print_prediction(design)
            print()
            print_supply(design)
        elif arguments.command == "budget":
            print_budget(load())
        elif arguments.command == "bias":
            PARAMETERS.write_text(toml_text(with_bias(load())))
        else:
            write_netlists(load())
    except (DesignError, KitModelError, lna_bias.BiasError, ngspice.SimulationError) as error:
        print(f"lna: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
