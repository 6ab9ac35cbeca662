import math
from pathlib import Path

import numpy as np

from . import EDGE_TOLERANCE_HZ, Z0, FigureError, db, read_vectors

TONE_HZ = 4e9
TONE_DBM = -60.0
TONE_EMF = 2 * math.sqrt(2 * Z0 * 1e-3 * 10 ** (TONE_DBM / 10))
EDGE_NS = 1.0
WINDOW_CYCLES = 4
WINDOW_NS = WINDOW_CYCLES / TONE_HZ * 1e9
STEP_NS = WINDOW_NS / 4
TOLERANCE_DB = 1.0
FEWEST_WINDOWS = 4
FEWEST_SAMPLES_PER_CYCLE = 20
# wrdata writes nine significant digits, which moves a 5 ps step by a few parts in a million
STEP_TOLERANCE = 1e-3


def reference_db(folder, name="t_amp_ac.txt"):
    """The small-signal gain at the tone, 2 v(rfout) from the ac source of 1 V behind 50 ohm."""
    path = Path(folder) / name
    sweep, (vout,) = read_vectors(path, 1, True)
    at_tone = np.abs(sweep - TONE_HZ) <= EDGE_TOLERANCE_HZ
    if not np.any(at_tone):
        raise FigureError(f"{path}: no point at {TONE_HZ / 1e9:g} GHz")
    return float(db(2 * vout[at_tone][0]))


def uniform_step(time, path):
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.abs(steps - step).max() > STEP_TOLERANCE * step:
        raise FigureError(f"{path}: the time step is not uniform, from {steps.min():.4g} to {steps.max():.4g} s")
    if step > 1 / (TONE_HZ * FEWEST_SAMPLES_PER_CYCLE) * (1 + STEP_TOLERANCE):
        raise FigureError(f"{path}: a time step of {step:.4g} s puts fewer than {FEWEST_SAMPLES_PER_CYCLE} points "
                          f"in a cycle of the tone")
    return step


def window_gains(time, voltage, path, edge_ns=EDGE_NS):
    """The end of each window after the edge, in ns from the edge, and the gain in dB of the tone in it."""
    step = uniform_step(time, path)
    edge = edge_ns * 1e-9
    samples = round(WINDOW_NS * 1e-9 / step)
    if time[-1] - edge < FEWEST_WINDOWS * WINDOW_NS * 1e-9:
        raise FigureError(f"{path}: the run ends {(time[-1] - edge) * 1e9:.4g} ns after the edge, "
                          f"short of {FEWEST_WINDOWS} windows of {WINDOW_NS:g} ns")
    count = math.floor(((time[-1] - edge) * 1e9 + STEP_TOLERANCE * step * 1e9) / STEP_NS)
    ends_ns = STEP_NS * np.arange(1, count + 1)
    last = np.rint((edge + ends_ns * 1e-9 - time[0]) / step).astype(int)
    if last[0] + 1 < samples:
        raise FigureError(f"{path}: the run starts at {time[0] * 1e9:.4g} ns, after the first window begins")

    # an offset and a ramp are fitted with the tone, since the wake-up step at rfout is tens of mV beside a
    # tone of a few mV, and its slope alone would leak into a plain four-cycle transform
    local = step * np.arange(samples)
    phase = 2 * math.pi * TONE_HZ * local
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(samples), local - local.mean()))
    windows = np.lib.stride_tricks.sliding_window_view(voltage, samples)[last - samples + 1]
    coefficients = windows @ np.linalg.pinv(basis).T
    amplitude = np.hypot(coefficients[:, 0], coefficients[:, 1])
    with np.errstate(divide="ignore"):
        gains = 20 * np.log10(2 * amplitude / TONE_EMF)
    return ends_ns, gains


def settled_after(ends_ns, errors, length_ns):
    """The end of the last window whose gain lies more than the tolerance from the reference, 0 where none
    does, or length_ns where the last window still does."""
    outside = np.flatnonzero(~(np.abs(errors) <= TOLERANCE_DB))
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(errors) - 1:
        return length_ns
    return float(ends_ns[outside[-1]])


def t_amp_figures(folder):
    """Time after the gate edge until the gain at the tone stays within 1 dB of the small-signal gain."""
    path = Path(folder) / "t_amp.txt"
    time, (voltage,) = read_vectors(path, 1, False)
    if len(time) < 2:
        raise FigureError(f"{path}: holds a single point")
    reference = reference_db(folder)
    ends_ns, gains = window_gains(time, voltage, path)
    errors = gains - reference
    t_amp = settled_after(ends_ns, errors, (time[-1] - EDGE_NS * 1e-9) * 1e9)
    return {"t_amp_ns": t_amp, "final_error_db": float(errors[-1])}
