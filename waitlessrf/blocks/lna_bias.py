import math
import re
from functools import lru_cache

from .. import ngspice
from ..spice import Instance, Subcircuit
from .kit_models import KitModelError, _folder, cmim_farads, corners, hbt_table, rppd_ohms

PORTS = ["en", "gate", "line", "shift", "precharge_n", "vdd", "vss"]
TOP_PORTS = ["rfin", "rfout", "en", "vdd", "vss"]
CORE_PORTS = ["rfin", "rfout", "gate", "line", "shift", "precharge_n", "vdd", "vss"]
CONFIGS = ("signoff/lna.limits.toml", "signoff/lna.toml")

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# The beta multiplier runs at a quarter of a load unit's current, and the output mirror's NMOS unit carries
# that current, so the reference sink is four units for each reference PMOS unit.
RATIO = 8
UNIT_TO_REFERENCE = 4
NMOS_UNIT = {"w": "20u", "l": "1u", "fingers": 4}
PMOS_UNIT = {"w": "20u", "l": "1u", "fingers": 4}
RREF_W_UM = 1.0
RREF_NOMINAL_UM = 15.0
RREF_SWITCH = {"w": "10u", "l": "0.13u", "fingers": 2}
STARTUP = {"switch": {"w": "1u", "l": "0.13u"}, "weak": {"w": "0.3u", "l": "4u"}, "inject": {"w": "1u", "l": "0.13u"}}
SLEEP = {"p": {"w": "16u", "l": "0.13u", "fingers": 2}, "n": {"w": "4u", "l": "0.13u"}}

# Two load units on the line halve the reference's threshold mismatch against one, for one more unit of
# supply. The shift device runs at a quarter more current density than the cascode, which holds the
# reference's drain within about 10 mV of the replica's collector at every corner and crossing.
REFERENCE_UNITS = 2
SINK_UNIT = {"w": "16u", "l": "2u", "fingers": 2}
SHIFT_SINK = {"w": "4u", "l": "2u", "fingers": 1}
SINK_SWITCH = {"w": "8u", "l": "0.13u", "fingers": 2}
CASCODE = {"w": "160u", "l": "0.3u", "fingers": 16}
SHIFT = {"w": "4u", "l": "0.3u", "fingers": 1}

# The start-up capacitor is at least this share of the gate line's capacitance (design review R6), and Rf
# puts the line's pole near 25 MHz, far below the band, so the reference's noise reaches the loads
# attenuated more than a hundred times.
CSTART_SHARE = 0.8
CSTART_UNIT = {"w": "25u", "l": "25u"}
POLE_HZ = 25e6
RF_W_UM = 1.0
BOOST = {"w": "2u", "l": "0.13u"}
BYPASS = {"n": {"w": "4u", "l": "0.13u"}, "p": {"w": "8u", "l": "0.13u"}}

# The timer's pulses at tt: boost about 4 ns, precharge about 3 ns after it, and the bypass of Rf about
# 40 ns, long enough for the loop to settle before the filter closes.
LOGIC = {"p": {"w": "1u", "l": "0.13u"}, "n": {"w": "0.5u", "l": "0.13u"}}
DRIVER = {"p": {"w": "4u", "l": "0.13u"}, "n": {"w": "4u", "l": "0.13u"}}
CLEAR = {"w": "16u", "l": "0.13u", "fingers": 2}
DELAY_RESISTOR = {"w": "0.5u", "l": "20u", "segments": 2}
DELAYS = {"boost": {"w": "12u", "l": "12u", "units": 1}, "precharge": {"w": "8.5u", "l": "8.5u", "units": 1},
          "bypass": {"w": "40u", "l": "40u", "units": 1}}


class BiasError(Exception):
    pass


def _um(text):
    return float(str(text).rstrip("u"))


def _size(value_um):
    """A length in um as request text on the 5 nm grid."""
    return f"{round(value_um * 200) / 200:g}u"


def _device(cell, name, nodes, model, fields):
    cell.instances.append(Instance(name, nodes, model, {"w": fields["w"], "l": fields["l"], "ng": fields.get("fingers", 1)}))


def _resistor(cell, name, first, last, fields, body="vss"):
    segments = fields["segments"]
    nodes = [first] + [f"{name.lower()}_{index}" for index in range(1, segments)] + [last]
    for index in range(segments):
        cell.instances.append(Instance(f"X{name}{index + 1}", [nodes[index], nodes[index + 1], body], "rppd",
                                       {"w": fields["w"], "l": fields["l"], "b": 0}))


def _capacitor(cell, name, top, bottom, fields):
    for index in range(fields["units"]):
        cell.instances.append(Instance(f"X{name}{index + 1}", [top, bottom], "cap_cmim", {"w": fields["w"], "l": fields["l"]}))


def _inverter(cell, name, input_node, output, fields):
    _device(cell, f"X{name}p", [output, input_node, "vdd", "vdd"], PMOS, fields["p"])
    _device(cell, f"X{name}n", [output, input_node, "vss", "vss"], NMOS, fields["n"])


def _nand(cell, name, first, second, output, fields):
    stack = f"{name.lower()}_stack"
    _device(cell, f"X{name}p1", [output, first, "vdd", "vdd"], PMOS, fields["p"])
    _device(cell, f"X{name}p2", [output, second, "vdd", "vdd"], PMOS, fields["p"])
    _device(cell, f"X{name}n1", [output, first, stack, "vss"], NMOS, fields["n"])
    _device(cell, f"X{name}n2", [stack, second, "vss", "vss"], NMOS, fields["n"])


def _nor(cell, name, first, second, output, fields):
    stack = f"{name.lower()}_stack"
    _device(cell, f"X{name}p1", [stack, first, "vdd", "vdd"], PMOS, fields["p"])
    _device(cell, f"X{name}p2", [output, second, stack, "vdd"], PMOS, fields["p"])
    _device(cell, f"X{name}n1", [output, first, "vss", "vss"], NMOS, fields["n"])
    _device(cell, f"X{name}n2", [output, second, "vss", "vss"], NMOS, fields["n"])


def sections(rref_l_um=RREF_NOMINAL_UM, cstart_units=2, rf_l_um=10.0):
    """The bias cell's and the load loop's parts as blocks/lna.toml holds them."""
    return {
        "loop": {"reference_units": REFERENCE_UNITS, "cascode": dict(CASCODE), "shift": dict(SHIFT), "sink": dict(SINK_UNIT),
                 "sink_units": REFERENCE_UNITS * UNIT_TO_REFERENCE, "shift_sink": dict(SHIFT_SINK), "sink_switch": dict(SINK_SWITCH)},
        "bias": {"ratio": RATIO, "nmos": dict(NMOS_UNIT), "pmos": dict(PMOS_UNIT),
                 "rref": {"w": _size(RREF_W_UM), "l": _size(rref_l_um), "segments": 1}, "rref_switch": dict(RREF_SWITCH),
                 "startup": {key: dict(value) for key, value in STARTUP.items()}, "sleep": {key: dict(value) for key, value in SLEEP.items()}},
        "filter": {"rf": {"w": _size(RF_W_UM), "l": _size(rf_l_um), "segments": 1}, "cstart": {**CSTART_UNIT, "units": cstart_units},
                   "boost": dict(BOOST), "bypass": {key: dict(value) for key, value in BYPASS.items()}},
        "timer": {"logic": {key: dict(value) for key, value in LOGIC.items()}, "driver": {key: dict(value) for key, value in DRIVER.items()},
                  "clear": dict(CLEAR), **{name: {"resistor": dict(DELAY_RESISTOR), "capacitor": dict(capacitor)} for name, capacitor in DELAYS.items()}},
    }


def bias_cell(parts):
    """The switchable bias cell: beta multiplier with start-up, output mirror, filter, wake-up timer and the
    switches that hold every node in sleep."""
    bias, loop, filter_, timer = parts["bias"], parts["loop"], parts["filter"], parts["timer"]
    cell = Subcircuit("lna_bias", PORTS)
    cell.comments.append("switchable bias of lna_core: beta multiplier, load loop sinks, gate filter and wake-up timer")

    # enable buffers
    _inverter(cell, "Ien", "en", "en_n", timer["logic"])
    _inverter(cell, "Ion", "en_n", "on", timer["driver"])
    _inverter(cell, "Iclear", "on", "clear", timer["driver"])

    # beta multiplier
    _device(cell, "XMpa", ["na", "pg", "vdd", "vdd"], PMOS, bias["pmos"])
    _device(cell, "XMpb", ["pg", "pg", "vdd", "vdd"], PMOS, bias["pmos"])
    _device(cell, "XMn1", ["na", "na", "vss", "vss"], NMOS, bias["nmos"])
    for index in range(bias["ratio"]):
        _device(cell, f"XMn2_{index + 1}", ["pg", "na", "rref", "vss"], NMOS, bias["nmos"])
    _resistor(cell, "Rref", "rref", "rref_low", bias["rref"])
    _device(cell, "XMrref_on", ["rref_low", "on", "vss", "vss"], NMOS, bias["rref_switch"])

    # start-up: the sense node is pulled up weakly while on, and low once the core conducts
    _device(cell, "XMsense_sleep", ["sense", "on", "vdd", "vdd"], PMOS, bias["startup"]["switch"])
    _device(cell, "XMsense_weak", ["sense", "en_n", "vdd", "vdd"], PMOS, bias["startup"]["weak"])
    _device(cell, "XMsense", ["sense", "na", "sense_low", "vss"], NMOS, bias["nmos"])
    _device(cell, "XMsense_on", ["sense_low", "on", "vss", "vss"], NMOS, bias["startup"]["switch"])
    _device(cell, "XMinject", ["pg", "sense", "inject", "vss"], NMOS, bias["startup"]["inject"])
    _device(cell, "XMinject_on", ["inject", "on", "vss", "vss"], NMOS, bias["startup"]["inject"])

    # output mirror
    _device(cell, "XMpo", ["nd", "pg", "vdd", "vdd"], PMOS, bias["pmos"])
    _device(cell, "XMnd", ["nd", "nd", "vss", "vss"], NMOS, loop["sink"])
    _device(cell, "XMsink_on", ["line", "on", "sink", "vss"], NMOS, loop["sink_switch"])
    for index in range(loop["sink_units"]):
        _device(cell, f"XMsink{index + 1}", ["sink", "nd", "vss", "vss"], NMOS, loop["sink"])
    _device(cell, "XMshift_on", ["shift", "on", "shift_sink", "vss"], NMOS, loop["sink_switch"])
    _device(cell, "XMshift_sink", ["shift_sink", "nd", "vss", "vss"], NMOS, loop["shift_sink"])

    # filter
    _resistor(cell, "Rf", "line", "gate", filter_["rf"])
    _capacitor(cell, "Cstart", "gate", "vdd", filter_["cstart"])

    # wake-up timer: the boost runs first, then the precharge, and the bypass of Rf from the boost's end.
    # Each delay node charges through its resistor and is cleared at once in sleep.
    starts = {"boost": "on", "precharge": "late_boost", "bypass": "late_boost"}
    for name, start in starts.items():
        delay = timer[name]
        _resistor(cell, f"Rdelay_{name}", start, f"delay_{name}", delay["resistor"])
        _capacitor(cell, f"Cdelay_{name}", f"delay_{name}", "vss", delay["capacitor"])
        _device(cell, f"XMclear_{name}", [f"delay_{name}", "clear", "vss", "vss"], NMOS, timer["clear"])
        _inverter(cell, f"Idelay_{name}", f"delay_{name}", f"early_{name}", timer["logic"])
    # late_boost falls with en itself, so that the precharge and the bypass stop before their delays clear
    _nor(cell, "Glate_boost", "en_n", "early_boost", "late_boost", timer["logic"])
    _nand(cell, "Gboost", "on", "early_boost", "boost_n", timer["logic"])
    _inverter(cell, "Iboost", "boost_n", "boost", timer["logic"])
    _nand(cell, "Gprecharge", "late_boost", "early_precharge", "precharge_n", timer["driver"])
    _nand(cell, "Gbypass", "late_boost", "early_bypass", "bypass_n", timer["logic"])
    _inverter(cell, "Ibypass", "bypass_n", "bypass", timer["logic"])

    # boost and bypass
    _device(cell, "XMboost", ["gate", "boost", "boost_stack", "vss"], NMOS, filter_["boost"])
    _device(cell, "XMboost_on", ["boost_stack", "on", "vss", "vss"], NMOS, filter_["boost"])
    _device(cell, "XMbypass_n", ["line", "bypass", "gate", "vss"], NMOS, filter_["bypass"]["n"])
    _device(cell, "XMbypass_p", ["line", "bypass_n", "gate", "vdd"], PMOS, filter_["bypass"]["p"])

    # sleep
    _device(cell, "XMsleep_gate", ["gate", "on", "vdd", "vdd"], PMOS, bias["sleep"]["p"])
    _device(cell, "XMsleep_line", ["line", "on", "vdd", "vdd"], PMOS, bias["sleep"]["p"])
    _device(cell, "XMsleep_pg", ["pg", "on", "vdd", "vdd"], PMOS, bias["sleep"]["p"])
    _device(cell, "XMsleep_na", ["na", "clear", "vss", "vss"], NMOS, bias["sleep"]["n"])
    _device(cell, "XMsleep_nd", ["nd", "clear", "vss", "vss"], NMOS, bias["sleep"]["n"])
    _device(cell, "XMsleep_shift", ["shift", "clear", "vss", "vss"], NMOS, bias["sleep"]["n"])
    return cell


def top_cell():
    cell = Subcircuit("lna", TOP_PORTS)
    cell.comments.append("the LNA: lna_core with its switchable bias")
    cell.instances.append(Instance("Xcore", ["rfin", "rfout", "gate", "line", "shift", "precharge_n", "vdd", "vss"], "lna_core"))
    cell.instances.append(Instance("Xbias", ["en", "gate", "line", "shift", "precharge_n", "vdd", "vss"], "lna_bias"))
    return cell


@lru_cache(maxsize=None)
def reference_current(corner, rref_l_um=RREF_NOMINAL_UM):
    """The beta multiplier's current in A with en high, from the bias cell alone with its outputs held."""
    folder = _folder() / f"reference_{corner.name}_{rref_l_um:g}"
    ngspice.fresh_folder(folder)
    deck = f"""beta multiplier current
{corner.libraries()}
.temp {corner.temp}
{bias_cell(sections(rref_l_um)).text()}
Vdd vdd 0 {corner.vdd}
Ven en 0 {corner.vdd}
Vline line 0 {corner.vdd / 2}
Vshift shift 0 {corner.vdd / 4}
Xbias en gate line shift precharge_n vdd 0 lna_bias
.control
set num_threads=1
op
let reference = @n.xbias.xmn1.n{NMOS}[ids]
echo "reference = $&reference"
.endc
.end
"""
    try:
        current = ngspice.run(folder, "reference", deck, ["reference"])["reference"]
    except ngspice.SimulationError as error:
        raise KitModelError(f"beta multiplier at {corner.name}: {error}") from None
    if not current > 0:
        raise KitModelError(f"beta multiplier at {corner.name}: no current ({current:g} A); the start-up failed")
    return current


def reference_scale(corner):
    """The beta multiplier's current at a corner against tt, which every bias current follows."""
    return reference_current(corner) / reference_current(corners(*CONFIGS)["tt"])


def rref_length(target_a, low_um=2.0, high_um=60.0, steps=40):
    """The Rref length on the 5 nm grid that gives the target current at tt, by bisection on the simulated
    beta multiplier, whose current falls as Rref grows."""
    typical = corners(*CONFIGS)["tt"]
    if not reference_current(typical, high_um) <= target_a <= reference_current(typical, low_um):
        raise BiasError(f"{target_a * 1e6:.3g} uA is outside what Rref from {low_um:g} to {high_um:g} um gives at tt")
    for _ in range(steps):
        middle = round((low_um + high_um) * 100) / 200
        if middle in (low_um, high_um):
            break
        if reference_current(typical, middle) > target_a:
            low_um = middle
        else:
            high_um = middle
    return min((low_um, high_um), key=lambda length: abs(reference_current(typical, length) - target_a))


@lru_cache(maxsize=None)
def gate_unit_farads(w_um, l_um, fingers):
    """One load unit's gate capacitance at tt in its operating region: intrinsic and both overlaps."""
    typical = corners(*CONFIGS)["tt"]
    folder = _folder() / f"gate_{w_um:g}_{l_um:g}_{fingers}"
    ngspice.fresh_folder(folder)
    device = f"@n.xm1.n{PMOS}"
    deck = f"""load unit gate capacitance
{typical.libraries()}
Vs s 0 {typical.vdd}
Vg s g 0.7
Vd s d 0.4
XM1 d g s s {PMOS} w={w_um * fingers:g}u l={l_um:g}u ng={fingers}
.control
set num_threads=1
op
let gate = {device}[cgg] + {device}[cgsol] + {device}[cgdol]
echo "gate = $&gate"
.endc
.end
"""
    return ngspice.run(folder, "gate", deck, ["gate"])["gate"]


def filter_sizes(load, gate_units):
    """Cstart's unit count and Rf's length for the gate line of `gate_units` load units."""
    typical = corners(*CONFIGS)["tt"]
    gates = gate_units * gate_unit_farads(_um(load["w"]), _um(load["l"]), load["fingers"])
    unit = cmim_farads(typical, _um(CSTART_UNIT["w"]), _um(CSTART_UNIT["l"]))
    units = max(1, math.ceil(CSTART_SHARE / (1 - CSTART_SHARE) * gates / unit))
    ohms = 1 / (2 * math.pi * POLE_HZ * (units * unit + gates))
    short, long = rppd_ohms(typical, RF_W_UM, 1.0, 27.0), rppd_ohms(typical, RF_W_UM, 11.0, 27.0)
    length = 1.0 + (ohms - short) / ((long - short) / 10.0)
    return units, round(length * 200) / 200, {"gates": gates, "cstart": units * unit, "rf": ohms}


def _cells(build):
    return [build / "lna_core" / "lna_core.spice", build / "lna_bias" / "lna_bias.spice", build / "lna" / "lna.spice"]


def _stage1_expression(units):
    return " + ".join(f"@n.xdut.xcore.xload1.xm{index}.n{PMOS}[ids]" for index in range(2, units + 2))


def mismatch_devices(design):
    """The devices whose threshold and current-factor mismatch move the first load's current, by mirror, each
    with its drawn width and length in um."""
    data = design.data
    load = data["stage1"]["load"]
    loop, bias = data["loop"], data["bias"]
    unit = (_um(load["w"]) * load["fingers"], _um(load["l"]))
    groups = {
        "load mirror": [(f"xcore.xmreference{index + 1}", PMOS, *unit) for index in range(loop["reference_units"])]
        + [(f"xcore.xload1.xm{index + 1}", PMOS, *unit) for index in range(data["stage1"]["load"]["units"] + 1)],
        "output mirror": [("xbias.xmnd", NMOS, _um(loop["sink"]["w"]), _um(loop["sink"]["l"]))]
        + [(f"xbias.xmsink{index + 1}", NMOS, _um(loop["sink"]["w"]), _um(loop["sink"]["l"])) for index in range(loop["sink_units"])],
        "beta multiplier": [("xbias.xmn1", NMOS, _um(bias["nmos"]["w"]), _um(bias["nmos"]["l"]))]
        + [(f"xbias.xmn2_{index + 1}", NMOS, _um(bias["nmos"]["w"]), _um(bias["nmos"]["l"])) for index in range(bias["ratio"])]
        + [(f"xbias.xm{name}", PMOS, _um(bias["pmos"]["w"]), _um(bias["pmos"]["l"])) for name in ("pa", "pb", "po")],
        "level shift": [("xcore.xmcascode", PMOS, _um(loop["cascode"]["w"]), _um(loop["cascode"]["l"])),
                        ("xcore.xmshift", PMOS, _um(loop["shift"]["w"]), _um(loop["shift"]["l"]))],
    }
    return groups


def kit_mismatch():
    """The kit's one-sigma threshold (V um) and current-factor (um) coefficients of both devices."""
    path = ngspice.models() / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitModelError(f"{path}: can't be read ({error.strerror})") from None
    values = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text, re.M)
            if not match:
                raise KitModelError(f"sg13g2_moslv_mismatch.lib: no sg13g2_lv_{kind}_{name}_mm")
            values[(f"sg13_lv_{kind}", name)] = float(match[1])
    return values


STEPS = {"delvto": 1e-3, "factuo": 0.01}
NOMINAL = {"delvto": 0.0, "factuo": 1.0}


# lna with en high and 50 ohm terminations, ahead of an operating point's control section
OPERATING_POINT = """Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout en vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50
"""


def mismatch_shares(design, corner, build):
    """Each mirror's share of the first load current's relative sigma, from the sensitivity of the current to
    each device's threshold and current factor on the schematic and the kit's mismatch coefficients."""
    groups = mismatch_devices(design)
    devices = [device for members in groups.values() for device in members]
    stage1 = _stage1_expression(design.load_units(1))
    lines = []
    for index, (name, model, _, _) in enumerate(devices):
        for parameter, step in STEPS.items():
            probe = f"@n.xdut.{name}.n{model}[{parameter}]"
            lines += [f"alter {probe} = {NOMINAL[parameter] + step}", "op", f"let s = (({stage1}) / $base - 1) / {step}",
                      f'echo "s_{index}_{parameter} = $&s"', f"alter {probe} = {NOMINAL[parameter]}"]
    deck = build / "lna" / "mismatch_sensitivity.sp"
    deck.write_text(f"""lna first load current against each device's mismatch parameters
{OPERATING_POINT}.control
set num_threads=1
op
let nominal = {stage1}
set base = "$&nominal"
{chr(10).join(lines)}
.endc
.end
""")
    result = ngspice.run_bench(_folder() / f"mismatch_{corner.name}", deck, _cells(build), corner, timeout=1800)
    printed = dict(ngspice.PRINTED.findall(result.stdout))
    kit = kit_mismatch()
    shares = {}
    start = 0
    for group, members in groups.items():
        total = 0.0
        for index, (name, model, w_um, l_um) in enumerate(members, start):
            for parameter in STEPS:
                key = f"s_{index}_{parameter}"
                if key not in printed:
                    raise BiasError(f"mismatch run at {corner.name}: {key} not printed")
                total += (float(printed[key]) * kit[(model, parameter)] / math.sqrt(w_um * l_um)) ** 2
        shares[group] = math.sqrt(total)
        start += len(members)
    shares["total"] = math.sqrt(sum(value ** 2 for value in shares.values()))
    return shares


def _gate_sum(devices):
    return " + ".join(f"@n.xdut.{name}.n{model}[cgg] + @n.xdut.{name}.n{model}[cgsol] + @n.xdut.{name}.n{model}[cgdol]"
                      for name, model in devices)


def _full_drive(corner, model, fields, vsd):
    """A device's current in A with its gate fully on and the given drain voltage."""
    folder = _folder() / f"drive_{corner.name}_{model}_{fields['w']}_{fields['l']}_{vsd:.3f}"
    ngspice.fresh_folder(folder)
    if model == PMOS:
        device = f"XM1 d 0 vdd vdd {model} w={fields['w']} l={fields['l']} ng={fields.get('fingers', 1)}"
        drain = f"Vd d 0 {corner.vdd - vsd}"
    else:
        device = f"XM1 d vdd 0 0 {model} w={fields['w']} l={fields['l']} ng={fields.get('fingers', 1)}"
        drain = f"Vd d 0 {vsd}"
    deck = f"""full drive
{corner.libraries()}
.temp {corner.temp}
Vdd vdd 0 {corner.vdd}
{drain}
{device}
.control
set num_threads=1
op
let drive = abs(@n.xm1.n{model}[ids])
echo "drive = $&drive"
.endc
.end
"""
    return ngspice.run(folder, "drive", deck, ["drive"])["drive"]


def wake_budget(design, corner, build, t_amp_ns):
    """The wake-up budget in ns: t_core + t_loop + C dV/I + tau ln(dV_tail/dV_1dB) + t_amp (architecture, Bias cell)."""
    data = design.data
    bias, loop, filter_, timer = data["bias"], data["loop"], data["filter"], data["timer"]
    na = [("xbias.xmn1", NMOS), ("xbias.xmsense", NMOS)] + [(f"xbias.xmn2_{index + 1}", NMOS) for index in range(bias["ratio"])]
    nd = [("xbias.xmnd", NMOS), ("xbias.xmshift_sink", NMOS)] + [(f"xbias.xmsink{index + 1}", NMOS) for index in range(loop["sink_units"])]
    gates = ([(f"xcore.xload1.xm{index + 1}", PMOS) for index in range(design.load_units(1) + 1)]
             + [(f"xcore.xload2.xm{index + 1}", PMOS) for index in range(design.load_units(2))])
    references = [(f"xcore.xmreference{index + 1}", PMOS) for index in range(loop["reference_units"])]
    load_unit = "@n.xdut.xcore.xload1.xm2.nsg13_lv_pmos"
    deck = build / "lna" / "wake_budget.sp"
    deck.write_text(f"""lna operating values for the wake-up budget
{OPERATING_POINT}.control
set num_threads=1
op
let v_na = v(xdut.xbias.na)
let v_nd = v(xdut.xbias.nd)
let v_gate = v(xdut.gate)
let c_na = {_gate_sum(na)}
let c_nd = {_gate_sum(nd)}
let c_gates = {_gate_sum(gates)}
let gm_reference = {" + ".join(f"@n.xdut.{name}.n{model}[gm]" for name, model in references)}
let gm_id_load = {load_unit}[gm] / abs({load_unit}[ids])
echo "v_na = $&v_na"
echo "v_nd = $&v_nd"
echo "v_gate = $&v_gate"
echo "c_na = $&c_na"
echo "c_nd = $&c_nd"
echo "c_gates = $&c_gates"
echo "gm_reference = $&gm_reference"
echo "gm_id_load = $&gm_id_load"
.endc
.end
""")
    names = ["v_na", "v_nd", "v_gate", "c_na", "c_nd", "c_gates", "gm_reference", "gm_id_load"]
    result = ngspice.run_bench(_folder() / f"wake_budget_{corner.name}", deck, _cells(build), corner)
    printed = dict(ngspice.PRINTED.findall(result.stdout))
    try:
        op = {name: float(printed[name]) for name in names}
    except (KeyError, ValueError):
        raise BiasError(f"wake budget at {corner.name}: the operating point run printed no {', '.join(names)}\n{result.stdout[-1500:]}") from None

    # t_core: the start-up pulls pg low and the beta multiplier's PMOS devices charge na and nd at full drive
    drive = _full_drive(corner, PMOS, bias["pmos"], corner.vdd - op["v_na"])
    t_core = (op["c_na"] * op["v_na"] + op["c_nd"] * op["v_nd"]) / drive

    # t_loop: the replica settles through its resistor onto its base capacitance
    replica = design.resistance("replica", corner)
    unit = hbt_table(corner).at(design.unit_current(corner))
    t_loop = 3 * replica * (unit["cbe"] + unit["cbc"])

    # slewing: the boost pulls the gate line for its timed pulse
    gate_farads = op["c_gates"] + cmim_farads(corner, _um(filter_["cstart"]["w"]), _um(filter_["cstart"]["l"])) * filter_["cstart"]["units"]
    swing = corner.vdd - op["v_gate"]
    boost = _full_drive(corner, NMOS, filter_["boost"], corner.vdd / 2) / 2
    delay = timer["boost"]
    resistor = rppd_ohms(corner, _um(delay["resistor"]["w"]), _um(delay["resistor"]["l"])) * delay["resistor"]["segments"]
    pulse = math.log(2) * resistor * cmim_farads(corner, _um(delay["capacitor"]["w"]), _um(delay["capacitor"]["l"]))
    slew = min(gate_farads * swing / boost, pulse)
    tail_volts = max(abs(swing - boost * pulse / gate_farads), 1e-6)

    # tail: with Rf bypassed, the line settles as a diode of the reference units
    tau = gate_farads / op["gm_reference"]
    step = 0.9
    slower = type(design)({**data, "stage1": {**data["stage1"], "current_ma": data["stage1"]["current_ma"] * step},
                           "stage2": {**data["stage2"], "current_ma": data["stage2"]["current_ma"] * step}})
    db_per_fraction = (predict_s21(design, corner) - predict_s21(slower, corner)) / (1 - step)
    one_db_volts = 1 / db_per_fraction / op["gm_id_load"]
    tail = tau * math.log(tail_volts / one_db_volts) if tail_volts > one_db_volts else 0.0
    terms = {"t_core": t_core, "t_loop": t_loop, "slew": slew, "tail": tail, "t_amp": t_amp_ns * 1e-9}
    terms = {name: value * 1e9 for name, value in terms.items()}
    terms["total"] = sum(terms.values())
    details = {"gate_pf": gate_farads * 1e12, "cstart_share": 1 - op["c_gates"] / gate_farads, "swing_v": swing,
               "boost_ma": boost * 1e3, "boost_ns": pulse * 1e9, "tail_mv": tail_volts * 1e3, "one_db_mv": one_db_volts * 1e3,
               "tau_ns": tau * 1e9, "pole_mhz": 1 / (2 * math.pi * rf_ohms(design, corner) * gate_farads) / 1e6}
    return terms, details


def rf_ohms(design, corner):
    fields = design.data["filter"]["rf"]
    return rppd_ohms(corner, _um(fields["w"]), _um(fields["l"])) * fields["segments"]


def predict_s21(design, corner):
    from . import lna
    return lna.predict(design, corner)["s21_min_db"]
