import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waitlessrf.blocks.kit_models import corners
from waitlessrf.figures import FigureError, read_vectors
from waitlessrf.figures.envelope import (EDGE_NS, STEP_NS, TOLERANCE_DB, TONE_EMF, TONE_HZ, WINDOW_NS,
                                         t_amp_figures)

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_S = 5e-12
RUN_NS = 60.0
REFERENCE_DB = 20.0
SETTLED = 10 ** (-TOLERANCE_DB / 20)
LIMIT_NS = 15.0


def rising(tau):
    """Relative gain against nanoseconds after the edge, off before it."""
    return lambda after: np.where(after > 0, 1 - np.exp(-after / tau), 0.0)


def late_step(delay, low_db):
    return lambda after: np.where(after > delay, 1.0, np.where(after > 0, 10 ** (low_db / 20), 0.0))


def ringing(tau, period):
    return lambda after: np.where(after > 0, 1 - np.exp(-after / tau) * np.cos(2 * np.pi * after / period), 0.0)


def write(folder, envelope, edge_ns=EDGE_NS, offset=None, sample=SAMPLE_S, run_ns=RUN_NS, start_ns=0.0):
    """t_amp.txt and t_amp_ac.txt as wrdata writes them, the tone scaled by the envelope around a gain of
    20 dB, plus an optional slow offset such as the wake-up step at rfout."""
    time = start_ns * 1e-9 + sample * np.arange(round((run_ns - start_ns) * 1e-9 / sample) + 1)
    after = time * 1e9 - edge_ns
    amplitude = envelope(after) * 10 ** (REFERENCE_DB / 20) * TONE_EMF / 2
    voltage = amplitude * np.sin(2 * np.pi * TONE_HZ * time + 0.3)
    if offset is not None:
        voltage = voltage + offset(after)
    np.savetxt(folder / "t_amp.txt", np.column_stack((time, voltage)), fmt="% .8e")
    gain = 10 ** (REFERENCE_DB / 20) / 2
    np.savetxt(folder / "t_amp_ac.txt", [[TONE_HZ, gain * math.cos(0.7), -gain * math.sin(0.7)]], fmt="% .8e")
    return folder


def exponential_crossing(tau):
    """Where the mean of 1 - exp(-t/tau) over the window ending at t rises through the 1 dB bound, in ns
    after the edge. The mean is 1 - (tau/W) exp(-t/tau) (exp(W/tau) - 1) once the window is past the edge."""
    return -tau * math.log((1 - SETTLED) * WINDOW_NS / (tau * (math.exp(WINDOW_NS / tau) - 1)))


def step_crossing(delay, low_db):
    """A window that ends x ns after the delay holds x/W of the full gain, so its mean reaches the bound at
    x = W (SETTLED - low) / (1 - low)."""
    low = 10 ** (low_db / 20)
    return delay + WINDOW_NS * (SETTLED - low) / (1 - low)


def window_means(envelope):
    """The mean envelope over each window, from the envelope itself rather than a demodulated tone."""
    ends = STEP_NS * np.arange(1, round((RUN_NS - EDGE_NS) / STEP_NS) + 1)
    means = np.array([envelope(np.linspace(end - WINDOW_NS, end, 4001)).mean() for end in ends])
    return ends, means


def read(folder, envelope, **options):
    return t_amp_figures(write(folder, envelope, **options))


@pytest.mark.parametrize("tau", [1.0, 2.0, 5.0])
def test_exponential(tmp_path, tau):
    crossing = exponential_crossing(tau)
    figures = read(tmp_path, rising(tau))
    assert crossing - STEP_NS < figures["t_amp_ns"] <= crossing
    assert figures["final_error_db"] == pytest.approx(0, abs=1e-3)


def test_ringing(tmp_path):
    envelope = ringing(3.0, 4.0)
    ends, means = window_means(envelope)
    errors = 20 * np.log10(np.maximum(means, 1e-12))
    last = np.flatnonzero(np.abs(errors) > TOLERANCE_DB)[-1]
    assert errors[last] > TOLERANCE_DB

    figures = read(tmp_path, envelope)
    assert figures["t_amp_ns"] == pytest.approx(ends[last], abs=STEP_NS)
    assert figures["final_error_db"] == pytest.approx(0, abs=1e-3)


def test_never_settles(tmp_path):
    envelope = rising(50.0)
    figures = read(tmp_path, envelope)
    assert figures["t_amp_ns"] == pytest.approx(RUN_NS - EDGE_NS, abs=1e-6)
    final = 20 * math.log10(window_means(envelope)[1][-1])
    assert figures["final_error_db"] == pytest.approx(final, abs=0.01)
    assert figures["final_error_db"] < -TOLERANCE_DB


@pytest.mark.parametrize("crossing, past", [(LIMIT_NS + 0.35, True), (LIMIT_NS - 0.15, False)])
def test_limit(tmp_path, crossing, past):
    delay = crossing - step_crossing(0, -3)
    figures = read(tmp_path, late_step(delay, -3))
    assert crossing - STEP_NS < figures["t_amp_ns"] <= crossing
    assert (figures["t_amp_ns"] > LIMIT_NS) is past


def test_compression(tmp_path):
    figures = read(tmp_path, lambda after: rising(1.0)(after) * 10 ** (-2 / 20))
    assert figures["final_error_db"] == pytest.approx(-2, abs=1e-3)
    assert figures["t_amp_ns"] == pytest.approx(RUN_NS - EDGE_NS, abs=1e-6)


def test_edge_elsewhere(tmp_path):
    tau, shift = 2.0, 2.0
    crossing = exponential_crossing(tau) + shift
    figures = read(tmp_path, rising(tau), edge_ns=EDGE_NS + shift)
    assert crossing - STEP_NS < figures["t_amp_ns"] <= crossing


def test_output_step(tmp_path):
    """A 200 mV step at rfout decaying in 2 ns beside a tone of 3 mV leaves the reading where it is."""
    settled_at = step_crossing(0, -300)
    figures = read(tmp_path, late_step(0, -300), offset=lambda after: np.where(after > 0, 0.2 * np.exp(-after / 2), 0))
    assert settled_at - STEP_NS < figures["t_amp_ns"] <= settled_at
    assert figures["final_error_db"] == pytest.approx(0, abs=1e-3)


def test_settled_before_edge(tmp_path):
    figures = read(tmp_path, lambda after: np.ones_like(after))
    assert figures["t_amp_ns"] == 0
    assert figures["final_error_db"] == pytest.approx(0, abs=1e-3)


def garble(folder):
    path = folder / "t_amp.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def uneven(folder):
    path = folder / "t_amp.txt"
    rows = np.loadtxt(path)
    rows[3000, 0] += 0.5 * SAMPLE_S
    np.savetxt(path, rows, fmt="% .8e")


def other_frequency(folder):
    np.savetxt(folder / "t_amp_ac.txt", [[3.9e9, 5.0, 0.0]], fmt="% .8e")


FAULTS = {
    "missing file": (lambda folder: (folder / "t_amp.txt").unlink(), {}, "can't be read"),
    "empty file": (lambda folder: (folder / "t_amp.txt").write_text(""), {}, "no points"),
    "garbled line": (garble, {}, "not numbers"),
    "no reference": (lambda folder: (folder / "t_amp_ac.txt").unlink(), {}, "can't be read"),
    "reference elsewhere": (other_frequency, {}, "no point at 4 GHz"),
    "uneven step": (uneven, {}, "not uniform"),
    "coarse step": (None, {"sample": 20e-12}, "fewer than 20 points"),
    "short run": (None, {"run_ns": EDGE_NS + 3.9}, "short of 4 windows"),
    "late start": (None, {"start_ns": 0.5}, "after the first window"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault(tmp_path, fault):
    spoil, options, message = FAULTS[fault]
    write(tmp_path, rising(2.0), **options)
    if spoil:
        spoil(tmp_path)

    with pytest.raises(FigureError, match=message):
        t_amp_figures(tmp_path)

    command = subprocess.run([sys.executable, "-m", "waitlessrf.figures", "t_amp", str(tmp_path)], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    assert command.returncode != 0
    assert "figures: error" in command.stderr


def test_command(tmp_path):
    write(tmp_path, rising(2.0))
    command = subprocess.run([sys.executable, "-m", "waitlessrf.figures", "t_amp", str(tmp_path)], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    assert command.returncode == 0, command.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in command.stdout.splitlines())}
    assert set(printed) == {"t_amp_ns", "final_error_db"}
    assert printed["t_amp_ns"] == pytest.approx(exponential_crossing(2.0), abs=STEP_NS)


@pytest.mark.parametrize("corner", [pytest.param("slow_cold", marks=pytest.mark.xdist_group("t_amp_slow_cold")), "fast_hot"])
def test_bench(bench_runs, core_netlist, corner):
    """The run starts with the amplifier off and ends at the gain of the ac analysis."""
    corner = corners("signoff/lna.limits.toml", "signoff/lna.toml")[corner]
    folder, result, _ = bench_runs("t_amp", [core_netlist], corner)
    assert result.returncode == 0, result.stdout + result.stderr

    time, (voltage,) = read_vectors(folder / "t_amp.txt", 1, False)
    frequency, (vout,) = read_vectors(folder / "t_amp_ac.txt", 1, True)
    assert frequency[0] == pytest.approx(TONE_HZ, abs=1)
    assert time[-1] == pytest.approx(RUN_NS * 1e-9, abs=1e-15)
    assert np.diff(time) == pytest.approx(SAMPLE_S, rel=1e-3)
    settled_amplitude = np.abs(vout[0]) * TONE_EMF
    assert np.abs(voltage[time < (EDGE_NS - 0.1) * 1e-9]).max() < 0.1 * settled_amplitude

    figures = t_amp_figures(folder)
    assert abs(figures["final_error_db"]) < 0.2
