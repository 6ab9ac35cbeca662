from pathlib import Path

import numpy as np

from . import FigureError, read_vectors
from .envelope import STEP_NS, STEP_TOLERANCE, reference_db, settled_after, window_gains
from .envelope import WINDOW_NS as DEMODULATION_NS

BENCHES = ("wake", "wake_sleeps")
FIRST_EDGE_NS = 1.0
WINDOW_NS = 100.0
SLEEPS_NS = (10.0, 100.0, 1000.0, 10000.0)
TRANSITION_NS = 0.05
GATE_LEAD_NS = 2.0
# A sine of this frequency on an isolated RC, switched on in every window, holds ngspice's step under 9 ps in the
# windows through its truncation-error control and lets the sleeps take a free step. A breakpoint grid does
# the same at 1.6 times the points, since ngspice cuts the step to a tenth at every breakpoint. 22 GHz takes
# a fifth fewer points than 28 GHz and moved no settling by more than one reader step (LNA manual, CI time).
PACE_HZ = 22e9
SAMPLE_NS = 0.005
# linear interpolation over a 10 ps step lowers the 4 GHz tone by at most 0.05 dB
LARGEST_STEP_NS = 0.01
# the first demodulation window after an edge begins this long before it
LEAD_NS = DEMODULATION_NS - STEP_NS
CORNERS_PER_LINE = 8


def sleep_label(sleep_ns):
    if sleep_ns >= 1000:
        return f"sleep_{sleep_ns / 1000:g}us"
    return f"sleep_{sleep_ns:g}ns"


def edges_ns(bench):
    """Each rising edge of en in the bench, by label, in ns."""
    if bench not in BENCHES:
        raise FigureError(f"no wake bench {bench!r}: the wake benches are {', '.join(BENCHES)}")
    edges = {"first": FIRST_EDGE_NS}
    if bench == "wake":
        return edges
    edge = FIRST_EDGE_NS
    for sleep in SLEEPS_NS:
        edge += WINDOW_NS + sleep
        edges[sleep_label(sleep)] = edge
    return edges


def judged_edges(bench):
    """The edges whose windows carry the tone and are read. wake_sleeps wakes the amplifier once without the
    tone, so that its first sleep follows a window as long as the others, and reads only the edges after a
    sleep, since the wake bench reads the first."""
    edges = edges_ns(bench)
    if bench == "wake":
        return edges
    return {label: edge for label, edge in edges.items() if label != "first"}


def stop_ns(bench):
    return max(edges_ns(bench).values()) + WINDOW_NS


def gate_start_ns(edge):
    # the first edge comes sooner after the start than the lead, so its gate opens at 0
    return max(edge - GATE_LEAD_NS, 0.0)


def pwl(name, node, corners):
    pairs = [f"{round(time, 6):.10g}n {value}" for time, value in corners]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), CORNERS_PER_LINE):
        lines.append("+ " + " ".join(pairs[first:first + CORNERS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines)


def window_corners(edges, high, start_ns):
    """A source that rises to high at start_ns(edge) and falls at the end of each edge's window."""
    corners = []
    for edge in edges.values():
        start, end = start_ns(edge), edge + WINDOW_NS
        corners += [(start, 0), (start + TRANSITION_NS, high), (end, high), (end + TRANSITION_NS, 0)]
    return corners


def schedule_text(bench):
    """The include file of a wake bench: en's schedule, the tone's gate and the step pacer."""
    enable = window_corners(edges_ns(bench), "{vdd}", lambda edge: edge)
    gate = window_corners(judged_edges(bench), 1, gate_start_ns)

    # The pacer runs in every window, read or not. Without it the first window of wake_sleeps took a free step
    # through the wake-up and ngspice stopped on a time step too small at sf_hot_low and fs_hot_low.
    pacing = window_corners(edges_ns(bench), 1, gate_start_ns)

    # corners at 0 hold the off state through the operating point
    for corners in (enable, gate, pacing):
        if corners[0][0] > 0:
            corners.insert(0, (0.0, 0))

    return "\n".join([
        f"* en's schedule, the tone's gate and the step pacer of the {bench} bench, from waitlessrf.figures.wake",
        pwl("Vschedule", "schedule", enable),
        pwl("Vgate", "gate", gate),
        pwl("Vpacing", "pacing", pacing),
        f"Bpace pace 0 V = v(pacing) * sin(2 * pi * {PACE_HZ:g} * time)",
        "Rpace pace paced 100",
        "Cpace paced 0 1p",
        "",
    ])


def resample(time, voltage, label, edge, path):
    """The run from the lead before the edge to the end of its window on a uniform grid of SAMPLE_NS."""
    start = (edge - LEAD_NS) * 1e-9
    end = (edge + WINDOW_NS) * 1e-9
    slack = STEP_TOLERANCE * SAMPLE_NS * 1e-9
    where = f"the window after the {label} edge at {edge:g} ns"

    # run covers the window
    if time[-1] < end - slack:
        raise FigureError(f"{path}: the run ends at {time[-1] * 1e9:.6g} ns, before {where} ends at "
                          f"{end * 1e9:.6g} ns")
    if time[0] > start + slack:
        raise FigureError(f"{path}: the run starts at {time[0] * 1e9:.6g} ns, after {where} begins")
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise FigureError(f"{path}: no points in {where}")

    # the steps that reach into the window count, since the interpolation at its ends uses them
    first = max(np.searchsorted(time, start + slack, "right") - 1, 0)
    last = np.searchsorted(time, end - slack, "left")
    steps = np.diff(time[first:last + 1])
    if steps.max() > LARGEST_STEP_NS * 1e-9 * (1 + STEP_TOLERANCE):
        at = time[first + steps.argmax()]
        raise FigureError(f"{path}: a step of {steps.max() * 1e12:.4g} ps at {at * 1e9:.6g} ns in {where}, "
                          f"more than {LARGEST_STEP_NS * 1e3:g} ps")

    # uniform grid
    uniform = start + SAMPLE_NS * 1e-9 * np.arange(round((end - start) / (SAMPLE_NS * 1e-9)) + 1)
    return uniform, np.interp(uniform, time, voltage)


def edge_figures(folder, bench):
    """Time after each judged rising edge of en until the gain at the tone stays within 1 dB of the
    small-signal gain, and the gain of the last demodulation window against it, by edge."""
    path = Path(folder) / f"{bench}.txt"
    time, (voltage,) = read_vectors(path, 1, False)
    reference = reference_db(folder, f"{bench}_ac.txt")

    settle = {}
    final = {}
    for label, edge in judged_edges(bench).items():
        uniform, resampled = resample(time, voltage, label, edge, path)
        ends_ns, gains = window_gains(uniform, resampled, path, edge)
        errors = gains - reference
        settle[label] = settled_after(ends_ns, errors, WINDOW_NS)
        final[label] = float(errors[-1])
    return settle, final


def wake_figures(folder):
    """The first edge from the DC off point."""
    settle, final = edge_figures(folder, "wake")
    return {"settle_ns": settle["first"], "final_error_db": final["first"]}


def wake_sleeps_figures(folder):
    """Each edge after a sleep, and the longest settling and the final error of largest magnitude over them."""
    settle, final = edge_figures(folder, "wake_sleeps")
    figures = {f"settle_{label}_ns": value for label, value in settle.items()}
    figures.update({f"final_error_{label}_db": value for label, value in final.items()})
    figures["settle_ns"] = max(settle.values())
    figures["final_error_db"] = max(final.values(), key=abs)
    return figures
