import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from waitlessrf.figures import FigureError, reader
from waitlessrf.figures.envelope import STEP_NS, TOLERANCE_DB, TONE_EMF, TONE_HZ
from waitlessrf.figures.envelope import WINDOW_NS as DEMODULATION_NS
from waitlessrf.figures.wake import (BENCHES, GATE_LEAD_NS, PACE_HZ, SLEEPS_NS, TRANSITION_NS, WINDOW_NS,
                                     edges_ns, judged_edges, schedule_text, sleep_label, stop_ns,
                                     wake_sleeps_figures)

ROOT = Path(__file__).resolve().parent.parent
SLEEP_LABELS = [sleep_label(sleep) for sleep in SLEEPS_NS]
REFERENCE_DB = 20.0
SETTLED = 10 ** (-TOLERANCE_DB / 20)
LIMIT_NS = 50.0
# linear interpolation over steps of 3 and 6 ps lowers the tone by about 0.01 dB
INTERPOLATION_DB = 0.02
FINE_STEPS_NS = (0.003, 0.006)
FREE_STEP_NS = 100.0


def rising(tau, level_db=0.0):
    """Relative gain against nanoseconds after the edge, off before it."""
    level = 10 ** (level_db / 20)
    return lambda after: np.where(after > 0, level * (1 - np.exp(-after / tau)), 0.0)


def late_step(delay, low_db):
    return lambda after: np.where(after > delay, 1.0, np.where(after > 0, 10 ** (low_db / 20), 0.0))


def ringing(tau, period):
    return lambda after: np.where(after > 0, 1 - np.exp(-after / tau) * np.cos(2 * np.pi * after / period), 0.0)


def every(bench, envelope, **by_label):
    return {label: by_label.get(label, envelope) for label in judged_edges(bench)}


def gate_start(edge):
    return max(edge - GATE_LEAD_NS, 0.0)


def timeline(bench, run_ns):
    """Time points in ns as a free-stepping transient takes them: 3 and 6 ps in turn while the pacer runs, in
    every window whether the tone is on or not, and up to 100 ns in the sleeps."""
    pieces = []
    previous = 0.0
    for edge in edges_ns(bench).values():
        end = edge + WINDOW_NS
        start = gate_start(edge)
        count = max(3, math.ceil((start - previous) / FREE_STEP_NS))
        pieces.append(np.linspace(previous, start, count + 1)[1:-1] if start > previous else [])
        pairs = math.ceil((end - start) / sum(FINE_STEPS_NS))
        fine = start + np.concatenate(([0.0], np.cumsum(np.tile(FINE_STEPS_NS, pairs))))
        pieces.append(np.append(fine[fine < end - 1e-6], end))
        previous = end
    time = np.concatenate(pieces)
    if time[0] > 0:
        time = np.insert(time, 0, 0.0)
    return time[time <= run_ns + 1e-6]


def write(folder, bench, envelopes, run_ns=None):
    """BENCH.txt and BENCH_ac.txt as wrdata writes them, the tone scaled by each judged edge's envelope around a
    gain of 20 dB while its gate is open, and zero elsewhere."""
    time = timeline(bench, stop_ns(bench) if run_ns is None else run_ns)
    voltage = np.zeros_like(time)
    amplitude = 10 ** (REFERENCE_DB / 20) * TONE_EMF / 2
    for label, edge in judged_edges(bench).items():
        gated = (time >= gate_start(edge)) & (time <= edge + WINDOW_NS)
        tone = np.sin(2 * np.pi * TONE_HZ * time[gated] * 1e-9 + 0.3)
        voltage[gated] = envelopes[label](time[gated] - edge) * amplitude * tone
    np.savetxt(folder / f"{bench}.txt", np.column_stack((time * 1e-9, voltage)), fmt="% .8e")
    gain = 10 ** (REFERENCE_DB / 20) / 2
    np.savetxt(folder / f"{bench}_ac.txt", [[TONE_HZ, gain * math.cos(0.7), -gain * math.sin(0.7)]], fmt="% .8e")
    return folder


def figures_of(bench, folder):
    return reader(bench)(folder)


def edge_settle(bench, figures, label):
    return figures["settle_ns"] if bench == "wake" else figures[f"settle_{label}_ns"]


def edge_final(bench, figures, label):
    return figures["final_error_db"] if bench == "wake" else figures[f"final_error_{label}_db"]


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


def read(folder, bench, envelopes, **options):
    return figures_of(bench, write(folder, bench, envelopes, **options))


def test_schedule_edges():
    assert edges_ns("wake") == judged_edges("wake") == {"first": 1}
    assert stop_ns("wake") == 101
    assert edges_ns("wake_sleeps") == {"first": 1, "sleep_10ns": 111, "sleep_100ns": 311, "sleep_1us": 1411,
                                       "sleep_10us": 11511}
    assert list(judged_edges("wake_sleeps")) == SLEEP_LABELS
    assert stop_ns("wake_sleeps") == 11611


def test_unknown_bench_fails():
    with pytest.raises(FigureError, match="no wake bench 'wake_twice'"):
        edges_ns("wake_twice")


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("tau", [1.0, 2.0, 5.0])
def test_exponential(tmp_path, bench, tau):
    crossing = exponential_crossing(tau)
    figures = read(tmp_path, bench, every(bench, rising(tau)))
    for label in judged_edges(bench):
        assert crossing - STEP_NS < edge_settle(bench, figures, label) <= crossing
        assert edge_final(bench, figures, label) == pytest.approx(0, abs=INTERPOLATION_DB)
    assert crossing - STEP_NS < figures["settle_ns"] <= crossing


@pytest.mark.parametrize("bench", BENCHES)
def test_ringing(tmp_path, bench):
    envelope = ringing(3.0, 4.0)
    ends, means = window_means(envelope)
    errors = 20 * np.log10(np.maximum(means, 1e-12))
    last = np.flatnonzero(np.abs(errors) > TOLERANCE_DB)[-1]
    assert errors[last] > TOLERANCE_DB

    figures = read(tmp_path, bench, every(bench, envelope))
    for label in judged_edges(bench):
        assert edge_settle(bench, figures, label) == pytest.approx(ends[last], abs=STEP_NS)
    assert figures["final_error_db"] == pytest.approx(0, abs=INTERPOLATION_DB)


@pytest.mark.parametrize("bench", BENCHES)
def test_never_settles(tmp_path, bench):
    envelope = rising(50.0)
    figures = read(tmp_path, bench, every(bench, envelope))
    final = 20 * math.log10(window_means(envelope)[1][-1])
    for label in judged_edges(bench):
        assert edge_settle(bench, figures, label) == WINDOW_NS
        assert edge_final(bench, figures, label) == pytest.approx(final, abs=INTERPOLATION_DB)
    assert figures["settle_ns"] == WINDOW_NS
    assert figures["final_error_db"] < -TOLERANCE_DB


@pytest.mark.parametrize("bench, label", [("wake", "first"), ("wake_sleeps", "sleep_1us")])
@pytest.mark.parametrize("crossing, past", [(LIMIT_NS + 0.35, True), (LIMIT_NS - 0.15, False)])
def test_limit(tmp_path, bench, label, crossing, past):
    delay = crossing - step_crossing(0, -3)
    figures = read(tmp_path, bench, every(bench, rising(1.0), **{label: late_step(delay, -3)}))
    assert crossing - STEP_NS < edge_settle(bench, figures, label) <= crossing
    assert figures["settle_ns"] == edge_settle(bench, figures, label)
    assert (figures["settle_ns"] > LIMIT_NS) is past


@pytest.mark.parametrize("bench", BENCHES)
def test_compression(tmp_path, bench):
    figures = read(tmp_path, bench, every(bench, rising(1.0, -2)))
    for label in judged_edges(bench):
        assert edge_settle(bench, figures, label) == WINDOW_NS
        assert edge_final(bench, figures, label) == pytest.approx(-2, abs=INTERPOLATION_DB)
    assert figures["settle_ns"] == WINDOW_NS
    assert figures["final_error_db"] == pytest.approx(-2, abs=INTERPOLATION_DB)


@pytest.mark.parametrize("quick, slow", [("sleep_10ns", "sleep_10us"), ("sleep_10us", "sleep_10ns")])
@pytest.mark.parametrize("offset_db", [0.6, -0.6])
def test_unequal_sleeps(tmp_path, quick, slow, offset_db):
    """The slow edge sets settle_ns, and the quick one, further from the reference at the end, sets
    final_error_db with its sign."""
    envelopes = every("wake_sleeps", rising(0.5), **{quick: rising(1.0, offset_db), slow: rising(4.0, -0.3)})
    figures = read(tmp_path, "wake_sleeps", envelopes)
    others = [figures[f"settle_{label}_ns"] for label in SLEEP_LABELS if label != slow]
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
    figures = read(tmp_path, "wake_sleeps", every("wake_sleeps", rising(0.5), sleep_10us=rising(4.0, -0.3)))
    assert crossing - STEP_NS < figures["settle_sleep_10us_ns"] <= crossing


def spec_rows():
    """The rows of signoff/lna.toml and its locked include, by name."""
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return {row["name"]: row for row in limits["spec"] + config["spec"]}


def holds(row, figures_by_bench):
    bench, name = row["figure"].split(".")
    value = figures_by_bench[bench][name]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


@pytest.mark.parametrize("label", SLEEP_LABELS)
def test_sleep_edge_misses_while_the_first_holds(tmp_path, label):
    """A sleep edge that settles at 60 ns fails wake_after_sleep while the first edge, from the DC off point,
    meets wake_up."""
    rows = spec_rows()
    assert rows["wake_up"]["figure"] == "wake.settle_ns"
    assert rows["wake_after_sleep"]["figure"] == "wake_sleeps.settle_ns"
    assert rows["wake_after_sleep"]["max"] == rows["wake_up"]["max"] == LIMIT_NS

    delay = 60.0 - step_crossing(0, -3)
    figures = {"wake": read(tmp_path, "wake", every("wake", rising(1.0))),
               "wake_sleeps": read(tmp_path, "wake_sleeps",
                                   every("wake_sleeps", rising(1.0), **{label: late_step(delay, -3)}))}
    assert holds(rows["wake_up"], figures)
    assert holds(rows["wake_final_error"], figures)
    assert not holds(rows["wake_after_sleep"], figures)
    assert holds(rows["wake_after_sleep_final_error"], figures)
    assert figures["wake_sleeps"]["settle_ns"] == figures["wake_sleeps"][f"settle_{label}_ns"]


def test_untoned_first_window_is_not_read(tmp_path):
    """wake_sleeps reads the edges after a sleep only, so a first window without the tone passes."""
    write(tmp_path, "wake_sleeps", every("wake_sleeps", rising(1.0)))
    rows = np.loadtxt(tmp_path / "wake_sleeps.txt")
    assert not np.any(rows[rows[:, 0] <= 101e-9, 1])
    assert set(wake_sleeps_figures(tmp_path)) == ({f"settle_{label}_ns" for label in SLEEP_LABELS}
                                                  | {f"final_error_{label}_db" for label in SLEEP_LABELS}
                                                  | {"settle_ns", "final_error_db"})


def drop_rows(path, low_ns, high_ns):
    rows = np.loadtxt(path)
    kept = (rows[:, 0] <= low_ns * 1e-9) | (rows[:, 0] >= high_ns * 1e-9)
    np.savetxt(path, rows[kept], fmt="% .8e")


def drop_points(path, after_ns, count):
    """Take out `count` points after the first one at or after `after_ns`, which joins steps of 3 and 6 ps
    into one of 9 ps for a single point and of 12 or 15 ps for two."""
    rows = np.loadtxt(path)
    first = np.searchsorted(rows[:, 0], after_ns * 1e-9) + 1
    np.savetxt(path, np.delete(rows, range(first, first + count), axis=0), fmt="% .8e")


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def not_a_number(path):
    rows = np.loadtxt(path)
    rows[len(rows) // 2, 1] = np.nan
    np.savetxt(path, rows, fmt="% .8e")


def falling_time(path):
    rows = np.loadtxt(path)
    middle = len(rows) // 2
    rows[[middle, middle + 1]] = rows[[middle + 1, middle]]
    np.savetxt(path, rows, fmt="% .8e")


def other_frequency(path):
    np.savetxt(path, [[3.9e9, 5.0, 0.0]], fmt="% .8e")


# each fault by its spoiler of the run or of the reference, the options of the writer and the message
FAULTS = {
    "missing run": ("run", lambda path: path.unlink(), {}, "{run}: can't be read"),
    "empty run": ("run", lambda path: path.write_text(""), {}, "{run}: holds no points"),
    "garbled run": ("run", garble, {}, "{run}: a line is not numbers"),
    "not a number": ("run", not_a_number, {}, "{run}: a value is not finite"),
    "falling time": ("run", falling_time, {}, "{run}: the sweep does not rise"),
    "missing reference": ("reference", lambda path: path.unlink(), {}, "{reference}: can't be read"),
    "empty reference": ("reference", lambda path: path.write_text(""), {}, "{reference}: holds no points"),
    "garbled reference": ("reference", garble, {}, "{reference}: a line is not numbers"),
    "reference elsewhere": ("reference", other_frequency, {}, "{reference}: no point at 4 GHz"),
}
FIRST = edges_ns("wake")["first"]
SLEEP_100NS = edges_ns("wake_sleeps")["sleep_100ns"]
SLEEP_1US = edges_ns("wake_sleeps")["sleep_1us"]
WINDOW_FAULTS = {
    ("wake", "coarse step"): ("run", lambda path: drop_points(path, FIRST + 40, 2), {},
                              r"a step of 1[25] ps at 41(\.\d+)? ns in the window after the first edge"),
    ("wake", "short run"): (None, None, {"run_ns": stop_ns("wake") - 40},
                            r"the run ends at 6\d(\.\d+)? ns, before the window after the first edge at 1 ns ends "
                            "at 101 ns"),
    ("wake_sleeps", "coarse step"): ("run", lambda path: drop_points(path, SLEEP_100NS + 40, 2), {},
                                     r"a step of 1[25] ps at 351(\.\d+)? ns in the window after the sleep_100ns edge"),
    ("wake_sleeps", "short run"): (None, None, {"run_ns": stop_ns("wake_sleeps") - 40},
                                   r"the run ends at 1157\d(\.\d+)? ns, before the window after the sleep_10us edge "
                                   "at 11511 ns ends at 11611 ns"),
    ("wake_sleeps", "empty window"): ("run", lambda path: drop_rows(path, SLEEP_1US - 2.5, SLEEP_1US + 100.5), {},
                                      "no points in the window after the sleep_1us edge"),
}
CASES = [(bench, fault) for bench in BENCHES for fault in FAULTS] + list(WINDOW_FAULTS)


@pytest.mark.parametrize("bench, fault", CASES)
def test_fault(tmp_path, bench, fault):
    which, spoil, options, message = FAULTS[fault] if fault in FAULTS else WINDOW_FAULTS[bench, fault]
    names = {"run": f"{bench}.txt", "reference": f"{bench}_ac.txt"}
    write(tmp_path, bench, every(bench, rising(2.0)), **options)
    if spoil:
        spoil(tmp_path / names[which])

    with pytest.raises(FigureError, match=message.format(**{key: re.escape(name) for key, name in names.items()})):
        figures_of(bench, tmp_path)


@pytest.mark.parametrize("bench, after", [("wake", FIRST + 40), ("wake_sleeps", SLEEP_100NS + 40)])
def test_step_under_limit(tmp_path, bench, after):
    write(tmp_path, bench, every(bench, rising(2.0)))
    drop_points(tmp_path / f"{bench}.txt", after, 1)
    figures = figures_of(bench, tmp_path)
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


def windows(text, name, high, starts, edges):
    """A pwl source that starts low, rises at each start and falls at the end of each edge's window, each
    transition taking TRANSITION_NS."""
    corners = pwl_corners(text, name)
    assert corners[0] == (0, "0")
    rises, falls = transitions(corners, "0", high)
    assert [start for start, _ in rises] == pytest.approx(starts, abs=1e-9)
    assert [start for start, _ in falls] == pytest.approx([edge + WINDOW_NS for edge in edges], abs=1e-9)
    assert [duration for _, duration in rises + falls] == pytest.approx([TRANSITION_NS] * 2 * len(edges), abs=1e-9)


@pytest.mark.parametrize("bench", BENCHES)
def test_schedule_text(bench):
    text = schedule_text(bench)
    edges = list(edges_ns(bench).values())
    judged = list(judged_edges(bench).values())

    windows(text, "Vschedule", "{vdd}", edges, edges)
    assert all(value in ("0", "{vdd}") for _, value in pwl_corners(text, "Vschedule"))

    # the tone only around the windows that are read
    expected = {"wake": [0], "wake_sleeps": [109, 309, 1409, 11509]}[bench]
    windows(text, "Vgate", "1", expected, judged)

    # the pacer in every window
    expected = {"wake": [0], "wake_sleeps": [0, 109, 309, 1409, 11509]}[bench]
    windows(text, "Vpacing", "1", expected, edges)
    assert f"\nBpace pace 0 V = v(pacing) * sin(2 * pi * {PACE_HZ:g} * time)\n" in text
    assert "\nRpace pace paced 100\nCpace paced 0 1p\n" in text


def run_command(bench, folder):
    return subprocess.run([sys.executable, "-m", "waitlessrf.figures", bench, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def printed_figures(command):
    return {name: float(value) for name, value in (line.split(" = ") for line in command.stdout.splitlines())}


def test_command_wake(tmp_path):
    write(tmp_path, "wake", every("wake", rising(5.0)))
    command = run_command("wake", tmp_path)
    assert command.returncode == 0, command.stderr
    printed = printed_figures(command)
    assert list(printed) == ["settle_ns", "final_error_db"]
    assert exponential_crossing(5.0) - STEP_NS < printed["settle_ns"] <= exponential_crossing(5.0)


def test_command_wake_sleeps(tmp_path):
    write(tmp_path, "wake_sleeps", every("wake_sleeps", rising(2.0), sleep_10us=rising(5.0)))
    command = run_command("wake_sleeps", tmp_path)
    assert command.returncode == 0, command.stderr
    printed = printed_figures(command)
    expected = ([f"settle_{label}_ns" for label in SLEEP_LABELS] + [f"final_error_{label}_db" for label in SLEEP_LABELS]
                + ["settle_ns", "final_error_db"])
    assert list(printed) == expected
    assert all(name.isidentifier() for name in printed)
    assert printed["settle_ns"] == pytest.approx(printed["settle_sleep_10us_ns"])
    assert exponential_crossing(5.0) - STEP_NS < printed["settle_ns"] <= exponential_crossing(5.0)


@pytest.mark.parametrize("bench", BENCHES)
def test_command_fault(tmp_path, bench):
    write(tmp_path, bench, every(bench, rising(2.0)))
    (tmp_path / f"{bench}.txt").unlink()
    command = run_command(bench, tmp_path)
    assert command.returncode == 1
    assert command.stdout == ""
    assert re.search(rf"figures: error: .*{bench}\.txt: can't be read", command.stderr)
