import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waitlessrf.figures import FigureError
from waitlessrf.figures.envelope import STEP_NS, TOLERANCE_DB, TONE_EMF, TONE_HZ
from waitlessrf.figures.envelope import WINDOW_NS as DEMODULATION_NS
from waitlessrf.figures.wake import (GATE_LEAD_NS, PACE_HZ, TRANSITION_NS, WINDOW_NS, edges_ns,
                                     schedule_text, stop_ns, wake_figures)

ROOT = Path(__file__).resolve().parent.parent
EDGES = edges_ns()
LABELS = list(EDGES)
REFERENCE_DB = 20.0
SETTLED = 10 ** (-TOLERANCE_DB / 20)
LIMIT_NS = 50.0
# linear interpolation over steps of 3 and 6 ps lowers the tone by about 0.01 dB
INTERPOLATION_DB = 0.02
FINE_STEPS_NS = (0.003, 0.006)
SLEEP_STEP_NS = 100.0


def rising(tau, level_db=0.0):
    """Relative gain against nanoseconds after the edge, off before it."""
    level = 10 ** (level_db / 20)
    return lambda after: np.where(after > 0, level * (1 - np.exp(-after / tau)), 0.0)


def late_step(delay, low_db):
    return lambda after: np.where(after > delay, 1.0, np.where(after > 0, 10 ** (low_db / 20), 0.0))


def ringing(tau, period):
    return lambda after: np.where(after > 0, 1 - np.exp(-after / tau) * np.cos(2 * np.pi * after / period), 0.0)


def every(envelope, **by_label):
    return {label: by_label.get(label, envelope) for label in LABELS}


def gate_start(edge):
    return max(edge - GATE_LEAD_NS, 0.0)


def timeline(run_ns):
    """Time points in ns as a free-stepping transient takes them: 3 and 6 ps in turn while the tone is on, and
    up to 100 ns in the sleeps."""
    pieces = []
    previous = 0.0
    for edge in EDGES.values():
        start, end = gate_start(edge), edge + WINDOW_NS
        count = max(3, math.ceil((start - previous) / SLEEP_STEP_NS))
        pieces.append(np.linspace(previous, start, count + 1)[1:-1] if start > previous else [])
        pairs = math.ceil((end - start) / sum(FINE_STEPS_NS))
        fine = start + np.concatenate(([0.0], np.cumsum(np.tile(FINE_STEPS_NS, pairs))))
        pieces.append(np.append(fine[fine < end - 1e-6], end))
        previous = end
    time = np.concatenate(pieces)
    return time[time <= run_ns + 1e-6]


def write(folder, envelopes, run_ns=None):
    """wake.txt and wake_ac.txt as wrdata writes them, the tone scaled by each edge's envelope around a gain
    of 20 dB while its gate is open, and zero in the sleeps."""
    time = timeline(stop_ns() if run_ns is None else run_ns)
    voltage = np.zeros_like(time)
    amplitude = 10 ** (REFERENCE_DB / 20) * TONE_EMF / 2
    for label, edge in EDGES.items():
        gated = (time >= gate_start(edge)) & (time <= edge + WINDOW_NS)
        tone = np.sin(2 * np.pi * TONE_HZ * time[gated] * 1e-9 + 0.3)
        voltage[gated] = envelopes[label](time[gated] - edge) * amplitude * tone
    np.savetxt(folder / "wake.txt", np.column_stack((time * 1e-9, voltage)), fmt="% .8e")
    gain = 10 ** (REFERENCE_DB / 20) / 2
    np.savetxt(folder / "wake_ac.txt", [[TONE_HZ, gain * math.cos(0.7), -gain * math.sin(0.7)]], fmt="% .8e")
    return folder


def exponential_crossing(tau, level_db=0.0):
    """Where the mean of g (1 - exp(-t/tau)) over the window ending at t rises through the 1 dB bound, in ns
    after the edge. The mean is g (1 - (tau/W) exp(-t/tau) (exp(W/tau) - 1)) once the window is past the
    edge."""
    shortfall = 1 - SETTLED / 10 ** (level_db / 20)
    return -tau * math.log(shortfall * DEMODULATION_NS / (tau * (math.exp(DEMODULATION_NS / tau) - 1)))


def step_crossing(delay, low_db):
    """A window that ends x ns after the delay holds x/W of the full gain, so its mean reaches the bound at
    x = W (SETTLED - low) / (1 - low)."""
    low = 10 ** (low_db / 20)
    return delay + DEMODULATION_NS * (SETTLED - low) / (1 - low)


def window_means(envelope):
    """The mean envelope over each window, from the envelope itself rather than a demodulated tone."""
    ends = STEP_NS * np.arange(1, round(WINDOW_NS / STEP_NS) + 1)
    means = np.array([envelope(np.linspace(end - DEMODULATION_NS, end, 4001)).mean() for end in ends])
    return ends, means


def read(folder, envelopes, **options):
    return wake_figures(write(folder, envelopes, **options))


def test_schedule_edges():
    assert EDGES == {"first": 1, "sleep_10ns": 111, "sleep_100ns": 311, "sleep_1us": 1411, "sleep_10us": 11511}
    assert stop_ns() == 11611


@pytest.mark.parametrize("tau", [1.0, 2.0, 5.0])
def test_exponential(tmp_path, tau):
    crossing = exponential_crossing(tau)
    figures = read(tmp_path, every(rising(tau)))
    for label in LABELS:
        assert crossing - STEP_NS < figures[f"settle_{label}_ns"] <= crossing
        assert figures[f"final_error_{label}_db"] == pytest.approx(0, abs=INTERPOLATION_DB)
    assert crossing - STEP_NS < figures["settle_ns"] <= crossing


def test_ringing(tmp_path):
    envelope = ringing(3.0, 4.0)
    ends, means = window_means(envelope)
    errors = 20 * np.log10(np.maximum(means, 1e-12))
    last = np.flatnonzero(np.abs(errors) > TOLERANCE_DB)[-1]
    assert errors[last] > TOLERANCE_DB

    figures = read(tmp_path, every(envelope))
    for label in LABELS:
        assert figures[f"settle_{label}_ns"] == pytest.approx(ends[last], abs=STEP_NS)
    assert figures["final_error_db"] == pytest.approx(0, abs=INTERPOLATION_DB)


def test_never_settles(tmp_path):
    envelope = rising(50.0)
    figures = read(tmp_path, every(envelope))
    final = 20 * math.log10(window_means(envelope)[1][-1])
    for label in LABELS:
        assert figures[f"settle_{label}_ns"] == WINDOW_NS
        assert figures[f"final_error_{label}_db"] == pytest.approx(final, abs=INTERPOLATION_DB)
    assert figures["settle_ns"] == WINDOW_NS
    assert figures["final_error_db"] < -TOLERANCE_DB


@pytest.mark.parametrize("crossing, past", [(LIMIT_NS + 0.35, True), (LIMIT_NS - 0.15, False)])
def test_limit(tmp_path, crossing, past):
    delay = crossing - step_crossing(0, -3)
    figures = read(tmp_path, every(rising(1.0), sleep_1us=late_step(delay, -3)))
    assert crossing - STEP_NS < figures["settle_sleep_1us_ns"] <= crossing
    assert figures["settle_ns"] == figures["settle_sleep_1us_ns"]
    assert (figures["settle_ns"] > LIMIT_NS) is past


def test_compression(tmp_path):
    figures = read(tmp_path, every(rising(1.0, -2)))
    for label in LABELS:
        assert figures[f"settle_{label}_ns"] == WINDOW_NS
        assert figures[f"final_error_{label}_db"] == pytest.approx(-2, abs=INTERPOLATION_DB)
    assert figures["settle_ns"] == WINDOW_NS
    assert figures["final_error_db"] == pytest.approx(-2, abs=INTERPOLATION_DB)


@pytest.mark.parametrize("quick, slow", [("sleep_10ns", "sleep_10us"), ("sleep_10us", "sleep_10ns")])
@pytest.mark.parametrize("offset_db", [0.6, -0.6])
def test_unequal_sleeps(tmp_path, quick, slow, offset_db):
    """The slow edge sets settle_ns, and the quick one, further from the reference at the end, sets
    final_error_db with its sign."""
    envelopes = every(rising(0.5), **{quick: rising(1.0, offset_db), slow: rising(4.0, -0.3)})
    figures = read(tmp_path, envelopes)
    others = [figures[f"settle_{label}_ns"] for label in LABELS if label != slow]
    assert max(others) < figures[f"settle_{slow}_ns"]
    assert figures["settle_ns"] == figures[f"settle_{slow}_ns"]
    assert figures[f"final_error_{slow}_db"] == pytest.approx(-0.3, abs=INTERPOLATION_DB)
    assert figures["final_error_db"] == figures[f"final_error_{quick}_db"]
    assert figures["final_error_db"] == pytest.approx(offset_db, abs=INTERPOLATION_DB)


@pytest.mark.xfail(strict=True, reason="the hand crossing leaves out the 0.012 dB that linear interpolation over "
                   "3 and 6 ps takes off the tone, which moves the crossing from 10.744 to 10.81 ns, past the "
                   "window that ends at 10.75 ns")
def test_offset_crossing(tmp_path):
    """The slow edge of test_unequal_sleeps against the hand formula, 0.3 dB under the reference."""
    crossing = exponential_crossing(4.0, -0.3)
    figures = read(tmp_path, every(rising(0.5), sleep_10us=rising(4.0, -0.3)))
    assert crossing - STEP_NS < figures["settle_sleep_10us_ns"] <= crossing


def drop_rows(folder, low_ns, high_ns):
    path = folder / "wake.txt"
    rows = np.loadtxt(path)
    kept = (rows[:, 0] <= low_ns * 1e-9) | (rows[:, 0] >= high_ns * 1e-9)
    np.savetxt(path, rows[kept], fmt="% .8e")


def drop_points(folder, after_ns, count):
    """Take out `count` points after the first one at or after `after_ns`, which joins steps of 3 and 6 ps
    into one of 9 ps for a single point and of 12 or 15 ps for two."""
    path = folder / "wake.txt"
    rows = np.loadtxt(path)
    first = np.searchsorted(rows[:, 0], after_ns * 1e-9) + 1
    np.savetxt(path, np.delete(rows, range(first, first + count), axis=0), fmt="% .8e")


def garble(name):
    def spoil(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return spoil


def not_a_number(folder):
    path = folder / "wake.txt"
    rows = np.loadtxt(path)
    rows[len(rows) // 2, 1] = np.nan
    np.savetxt(path, rows, fmt="% .8e")


def falling_time(folder):
    path = folder / "wake.txt"
    rows = np.loadtxt(path)
    middle = len(rows) // 2
    rows[[middle, middle + 1]] = rows[[middle + 1, middle]]
    np.savetxt(path, rows, fmt="% .8e")


def other_frequency(folder):
    np.savetxt(folder / "wake_ac.txt", [[3.9e9, 5.0, 0.0]], fmt="% .8e")


SLEEP_100NS = EDGES["sleep_100ns"]
SLEEP_1US = EDGES["sleep_1us"]
FAULTS = {
    "coarse step": (lambda folder: drop_points(folder, SLEEP_100NS + 40, 2), {},
                    r"a step of 1[25] ps at 351(\.\d+)? ns in the window after the sleep_100ns edge"),
    "short run": (None, {"run_ns": stop_ns() - 40}, r"the run ends at 1157\d(\.\d+)? ns, before the window after "
                  "the sleep_10us edge at 11511 ns ends at 11611 ns"),
    "empty window": (lambda folder: drop_rows(folder, SLEEP_1US - 2.5, SLEEP_1US + 100.5), {},
                     "no points in the window after the sleep_1us edge"),
    "missing run": (lambda folder: (folder / "wake.txt").unlink(), {}, "wake.txt: can't be read"),
    "empty run": (lambda folder: (folder / "wake.txt").write_text(""), {}, "wake.txt: holds no points"),
    "garbled run": (garble("wake.txt"), {}, "wake.txt: a line is not numbers"),
    "not a number": (not_a_number, {}, "wake.txt: a value is not finite"),
    "falling time": (falling_time, {}, "wake.txt: the sweep does not rise"),
    "missing reference": (lambda folder: (folder / "wake_ac.txt").unlink(), {}, "wake_ac.txt: can't be read"),
    "empty reference": (lambda folder: (folder / "wake_ac.txt").write_text(""), {}, "wake_ac.txt: holds no points"),
    "garbled reference": (garble("wake_ac.txt"), {}, "wake_ac.txt: a line is not numbers"),
    "reference elsewhere": (other_frequency, {}, "wake_ac.txt: no point at 4 GHz"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault(tmp_path, fault):
    spoil, options, message = FAULTS[fault]
    write(tmp_path, every(rising(2.0)), **options)
    if spoil:
        spoil(tmp_path)

    with pytest.raises(FigureError, match=message):
        wake_figures(tmp_path)


def test_step_under_limit(tmp_path):
    write(tmp_path, every(rising(2.0)))
    drop_points(tmp_path, SLEEP_100NS + 40, 1)
    figures = wake_figures(tmp_path)
    crossing = exponential_crossing(2.0)
    assert crossing - STEP_NS < figures["settle_ns"] <= crossing


def pwl_corners(text, name):
    """The corners of a pwl source as (ns, value) pairs, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.split()[0] == name)
    inside = line[line.index("pwl(") + 4:line.rindex(")")].split()
    assert len(inside) % 2 == 0
    assert all(time.endswith("n") for time in inside[0::2])
    return [(float(time[:-1]), value) for time, value in zip(inside[0::2], inside[1::2])]


def transitions(corners, low, high):
    """The (start, duration) of each rise from low to high and each fall back."""
    rises, falls = [], []
    for (time, value), (after, next_value) in zip(corners, corners[1:]):
        if (value, next_value) == (low, high):
            rises.append((time, after - time))
        elif (value, next_value) == (high, low):
            falls.append((time, after - time))
    return rises, falls


def test_schedule_text():
    text = schedule_text()
    ends = [edge + WINDOW_NS for edge in EDGES.values()]

    enable = pwl_corners(text, "Vschedule")
    assert enable[0] == (0, "0")
    assert all(value in ("0", "{vdd}") for _, value in enable)
    rises, falls = transitions(enable, "0", "{vdd}")
    assert [start for start, _ in rises] == pytest.approx([1, 111, 311, 1411, 11511], abs=1e-9)
    assert [start for start, _ in falls] == pytest.approx(ends, abs=1e-9)
    assert [duration for _, duration in rises + falls] == pytest.approx([TRANSITION_NS] * 10, abs=1e-9)

    gate = pwl_corners(text, "Vgate")
    assert gate[0] == (0, "0")
    rises, falls = transitions(gate, "0", "1")
    assert [start for start, _ in rises] == pytest.approx([0, 109, 309, 1409, 11509], abs=1e-9)
    assert [start for start, _ in falls] == pytest.approx(ends, abs=1e-9)
    assert [duration for _, duration in rises + falls] == pytest.approx([TRANSITION_NS] * 10, abs=1e-9)

    # the pacer runs only while the tone's gate is open
    assert f"\nBpace pace 0 V = v(gate) * sin(2 * pi * {PACE_HZ:g} * time)\n" in text
    assert "\nRpace pace paced 100\nCpace paced 0 1p\n" in text


def run_command(folder):
    return subprocess.run([sys.executable, "-m", "waitlessrf.figures", "wake", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command(tmp_path):
    write(tmp_path, every(rising(2.0), sleep_10us=rising(5.0)))
    command = run_command(tmp_path)
    assert command.returncode == 0, command.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in command.stdout.splitlines())}
    expected = ([f"settle_{label}_ns" for label in LABELS] + [f"final_error_{label}_db" for label in LABELS]
                + ["settle_ns", "final_error_db"])
    assert list(printed) == expected
    assert all(name.isidentifier() for name in printed)
    assert printed["settle_ns"] == pytest.approx(printed["settle_sleep_10us_ns"])
    assert exponential_crossing(5.0) - STEP_NS < printed["settle_ns"] <= exponential_crossing(5.0)


def test_command_fault(tmp_path):
    write(tmp_path, every(rising(2.0)))
    (tmp_path / "wake.txt").unlink()
    command = run_command(tmp_path)
    assert command.returncode == 1
    assert command.stdout == ""
    assert re.search(r"figures: error: .*wake\.txt: can't be read", command.stderr)
