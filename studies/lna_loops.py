import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waitlessrf import ngspice  # noqa: E402
from waitlessrf.blocks import kit_models, lna  # noqa: E402
from waitlessrf.figures import read_vectors  # noqa: E402

COMMAND = "python3 studies/lna_loops.py"
FOLDER = ROOT / "build" / "studies" / "lna_loops"
LOOP_CORNERS = ("tt", "slow_cold", "fast_hot")
START_CORNERS = ("slow_cold", "fast_hot")
RAMPS_NS = (10, 1000)
SETTLE_NS = 3000
STEP_A = 2e-6
STEP_NS = 300

# Each loop is cut at one node. The return side moves onto a new node, the probe's voltage source joins it
# back to the old one, and the probe's current source feeds the return side. Rf and the bypass switches stay
# on line with the reference gates, so that the loop through the loads, the replica and the shift device is
# cut as well.
CUTS = {
    "beta multiplier": {"node": "na", "probe": "xbias.", "return": {"XMn1": (0, 1), "XMpa": (0,), "XMsleep_na": (0,)}},
    "load loop": {"node": "line", "probe": "", "return": {"XMcascode": (0,), "XMsink_on": (0,), "XMsleep_line": (0,)}},
}


def rewire(texts, cut):
    """Every text with the cut's return-side terminals moved onto the node's _return twin."""
    node, moves, found = cut["node"], cut["return"], set()
    result = []
    for text in texts:
        lines = []
        for line in text.split("\n"):
            words = line.split()
            if words and words[0] in moves:
                for position in moves[words[0]]:
                    if words[position + 1] != node:
                        raise ValueError(f"{words[0]}: terminal {position} is {words[position + 1]}, not {node}")
                    words[position + 1] = f"{node}_return"
                line = " ".join(words)
                found.add(words[0])
            lines.append(line)
        result.append("\n".join(lines))
    if found != set(moves):
        raise ValueError(f"{', '.join(sorted(set(moves) - found))} not in the netlists")
    return result


def study_cells():
    """lna_core, lna_bias and lna with both loops cut and probed, the probes at 0 V and 0 A."""
    build = lna.write_netlists(lna.load(), FOLDER / "cells")
    core = (build / "lna_core" / "lna_core.spice").read_text()
    bias = (build / "lna_bias" / "lna_bias.spice").read_text()
    top = (build / "lna" / "lna.spice").read_text()
    for cut in CUTS.values():
        core, bias = rewire([core, bias], cut)
    core = core.replace(" precharge_n vdd vss\n", " precharge_n vdd vss line_return\n", 1)
    bias = bias.replace(" precharge_n vdd vss\n", " precharge_n vdd vss line_return\n", 1)
    bias = bias.replace(".ends lna_bias", "Vprobe na na_return dc 0 ac 0\nIprobe 0 na_return dc 0 ac 0\n.ends lna_bias")
    for cell in ("lna_core", "lna_bias"):
        top = top.replace(f" vdd vss {cell}", f" vdd vss line_return {cell}")
    # the load loop's probe current also carries the step of the transient check
    top = top.replace(".ends lna", "Vprobe line line_return dc 0 ac 0\n"
                      "Iprobe 0 line_return dc 0 ac 0 pwl(0 0 1n 0 1.1n {line_step})\n.ends lna")
    paths = []
    for name, text in (("lna_core", core), ("lna_bias", bias), ("lna", top)):
        paths.append(FOLDER / "cells" / f"{name}_loops.spice")
        paths[-1].write_text(text)
    return paths


def run(name, deck, cells, corner, params=None):
    path = FOLDER / "decks" / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    folder = FOLDER / "runs" / name
    result = ngspice.run_bench(folder, path, cells, corner, {"line_step": 0, **(params or {})}, timeout=1800)
    if result.returncode:
        raise ngspice.SimulationError(f"{folder}: ngspice exited {result.returncode}\n{result.stderr[-2000:]}")
    return folder, dict(ngspice.PRINTED.findall(result.stdout))


LOOP_DECK = """lna loop gains by Tian's method, en high
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout en vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50
.control
set num_threads=1
op
"""


def loop_deck():
    lines = [LOOP_DECK]
    for index, cut in enumerate(CUTS.values()):
        source = f"v.xdut.{cut['probe']}vprobe"
        current = f"i.xdut.{cut['probe']}iprobe"
        forward, back = f"xdut.{cut['probe']}{cut['node']}", f"xdut.{cut['probe']}{cut['node']}_return"
        lines += [f"alter @{source}[acmag] = 1", "ac dec 20 1 100g", f"wrdata voltage{index}.txt v({forward}) v({back})",
                  f"alter @{source}[acmag] = 0", f"alter @{current}[acmag] = 1", "ac dec 20 1 100g",
                  f"wrdata current{index}.txt i({source})", f"alter @{current}[acmag] = 0"]
    return "\n".join(lines) + "\n.endc\n.end\n"


def loop_gain(folder, index):
    """Middlebrook's combination of the voltage and the current return ratios: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    frequency, (forward, back) = read_vectors(folder / f"voltage{index}.txt", 2, True)
    _, (current,) = read_vectors(folder / f"current{index}.txt", 1, True)
    voltage_ratio = -back / forward
    current_ratio = -(1 + current) / current
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossing(frequency, gain):
    """Unity-gain frequency and phase margin, or None where |T| stays below one."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below):
        return None
    k = below[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    unity = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
    return unity, 180 + phase[k] + share * (phase[k + 1] - phase[k])


def currents(design):
    """Device probes of the beta multiplier's diode and the first load's units, and the sum of the load's."""
    beta = "@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]"
    units = [f"@n.xdut.xcore.xload1.xm{index}.nsg13_lv_pmos[ids]" for index in range(2, design.load_units(1) + 2)]
    return beta, units, " + ".join(units)


def reference_probes(design):
    units = [f"@n.xdut.xcore.xmreference{index}.nsg13_lv_pmos[ids]" for index in range(1, design["loop"]["reference_units"] + 1)]
    return units, " + ".join(units)


STEP_DECK = """lna load loop step response: a current step into the line from the operating point, en high
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xdut rfin rfout en vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50
.control
set num_threads=1
save {saves}
tran 10p {stop_ns}n 0 0.1n
let reference = {reference}
wrdata step.txt reference
.endc
.end
"""

START_DECK = """lna start-up from zero current as the supply ramps in {ramp_ns} ns, en tied to vdd
Vdd vdd 0 dc {{vdd}} pwl(0 0 {ramp_ns}n {{vdd}})
Xdut rfin rfout vdd vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50
.control
set num_threads=1
save {saves}
op
let beta = {beta}
let load = {load}
echo "beta_op = $&beta"
echo "load_op = $&load"
tran 10p {stop_ns}n 0 1n uic
let beta = {beta}
let load = {load}
wrdata start.txt beta load
.endc
.end
"""


def settled(time_s, value, target, after_s):
    """The time after `after_s` from which the value stays within 1 % of the target, or None."""
    outside = np.nonzero(np.abs(value / target - 1) > 0.01)[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(value) - 1:
        return None
    return max(time_s[outside[-1] + 1] - after_s, 0.0)


def main():
    start = time.monotonic()
    corners = kit_models.corners(*lna.CONFIGS)
    cells = study_cells()
    print(f"`{COMMAND}`\n")
    print("| loop | corner | DC loop gain | unity-gain frequency | phase margin | greatest abs T |")
    print("|---|---|---|---|---|---|")
    low = []
    for name in LOOP_CORNERS:
        folder, _ = run(f"loops_{name}", loop_deck(), cells, corners[name])
        for index, loop in enumerate(CUTS):
            frequency, gain = loop_gain(folder, index)
            dc = gain[0].real
            kind = "negative" if dc > 0 else "positive"
            found = crossing(frequency, gain)
            if found:
                unity, margin = found
                crossed = f"{unity / 1e6:.4g} MHz | {margin:.1f} deg"
                if margin < 45:
                    low.append(f"{loop} at {name}")
            else:
                crossed = "none, abs T < 1 | none"
            print(f"| {loop} | {name} | {dc:+.4g}, {kind} feedback | {crossed} | {np.abs(gain).max():.4g} |")
    print("\nT is the return ratio at the cut, positive at DC for negative feedback.")
    print(f"Phase margin under 45 deg: {', '.join(low) if low else 'none'}.")

    design = lna.load()
    units, reference = reference_probes(design)
    deck = STEP_DECK.format(saves=" ".join(units), reference=reference, stop_ns=STEP_NS)
    folder, _ = run("step_tt", deck, cells, corners["tt"], {"line_step": STEP_A})
    _, (current,) = read_vectors(folder / "step.txt", 1, False)
    change = current - current[0]
    share = -change[-1] / STEP_A
    overshoot = 100 * (np.max(-change) / -change[-1] - 1)
    _, gain = loop_gain(FOLDER / "runs" / "loops_tt", 1)
    print(f"\nLoad loop at tt, a {STEP_A * 1e6:g} uA step into the line: the reference takes {share:.4f} of it after "
          f"{STEP_NS} ns, which gives a DC loop gain of {share / (1 - share):.3g} against Tian's {gain[0].real:.3g}; "
          f"the reference current overshoots its final change by {overshoot:.2f} %.")

    beta, units, load = currents(design)
    print("\n| corner | vdd ramp | beta multiplier at the operating point | peak | settles after the ramp "
          "| first load at the operating point | peak | settles after the ramp |")
    print("|---|---|---|---|---|---|---|---|")
    for name in START_CORNERS:
        for ramp_ns in RAMPS_NS:
            deck = START_DECK.format(ramp_ns=ramp_ns, stop_ns=ramp_ns + SETTLE_NS, saves=" ".join([beta, *units]),
                                     beta=beta, load=load)
            folder, printed = run(f"start_{name}_{ramp_ns}ns", deck, cells, corners[name])
            time_s, values = read_vectors(folder / "start.txt", 2, False)
            row = []
            for value, key, unit, scale in zip(values, ("beta_op", "load_op"), ("uA", "mA"), (1e6, 1e3)):
                target = float(printed[key])
                after = settled(time_s, value, target, ramp_ns * 1e-9)
                row += [f"{target * scale:.4g} {unit}", f"{value.max() / target:.3f} of it",
                        "never, a failure" if after is None else f"{after * 1e9:.1f} ns"]
            print(f"| {name} | {ramp_ns} ns | {' | '.join(row)} |")
    print(f"\nrun time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
