import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import run_deck
from waitlessrf.blocks.kit_models import corners
from waitlessrf.figures import FigureError, read_vectors
from waitlessrf.figures.sp import ac_figures, sp_figures

ROOT = Path(__file__).resolve().parent.parent
BAND_HZ = (3.1e9, 4.85e9)
STEP_HZ = 25e6
SWEEPS = {"sp": 0.1e9 + STEP_HZ * np.arange(797), "ac": BAND_HZ[0] + STEP_HZ * np.arange(71)}
FILES = {"sp": "sp.txt", "ac": "ac.txt"}
READERS = {"sp": sp_figures, "ac": ac_figures}
GAIN = 10 ** (16 / 20)
Z0 = 50.0


def magnitude(decibels):
    return 10 ** (decibels / 20)


def decibels(values):
    return 20 * np.log10(np.abs(values))


def row(bench, frequency):
    return int(np.flatnonzero(np.abs(SWEEPS[bench] - frequency) < 1)[0])


def baseline(bench):
    """16 dB forward, -20 dB at both ports and -60 dB reverse, which puts mu and mu' near 9.3 everywhere."""
    count = len(SWEEPS[bench])
    parameters = {"s11": np.full(count, 0.1 + 0j), "s21": np.full(count, GAIN + 0j)}
    if bench == "sp":
        parameters.update(s12=np.full(count, 1e-3 + 0j), s22=np.full(count, 0.1 + 0j))
    return parameters


def table(bench, parameters, sweep=None):
    """The columns wrdata writes: for sp the sweep, real and imaginary part of S11, S21, S12 and S22, for ac
    those of v(rfin) and v(rfout) with a 1 V source behind 50 ohm into 50 ohm."""
    sweep = SWEEPS[bench] if sweep is None else sweep
    if bench == "sp":
        vectors = [parameters[name] for name in ("s11", "s21", "s12", "s22")]
    else:
        vectors = [(1 + parameters["s11"]) / 2, parameters["s21"] / 2]
    columns = []
    for vector in vectors:
        columns += [sweep, vector.real, vector.imag]
    return np.column_stack(columns)


def write(folder, bench, rows):
    np.savetxt(folder / FILES[bench], rows, fmt="%.17g")
    return folder


def read(folder, bench, parameters):
    return READERS[bench](write(folder, bench, table(bench, parameters)))


def loop(parameters, index, mu):
    """Both ports matched, so mu and mu' are both 1/|S12 S21|."""
    parameters["s11"][index] = parameters["s22"][index] = 0
    parameters["s12"][index] = 1 / (mu * parameters["s21"][index])


def unilateral(parameters, index, mu, mu_prime):
    """With S12 at zero, S22 - delta conj(S11) is S22 (1 - |S11|^2), so mu is 1/|S22| and mu' is 1/|S11|."""
    parameters["s12"][index] = 0
    parameters["s11"][index] = 1 / mu_prime
    parameters["s22"][index] = 1 / mu


def limit(name):
    specs = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["spec"]
    spec = next(spec for spec in specs if spec["name"] == name)
    return spec["figure"].split(".")[1], spec.get("min"), spec.get("max")


@pytest.mark.parametrize("bench, name", [("sp", "s21"), ("sp", "s11"), ("sp", "stability"), ("ac", "s21"), ("ac", "s11")])
@pytest.mark.parametrize("past", [True, False])
def test_limit(tmp_path, bench, name, past):
    figure, low, high = limit(name)
    step = (0.005 if figure == "mu_min" else 0.05) * (1 if past else -1)
    value = low - step if low is not None else high + step

    parameters = baseline(bench)
    if figure == "mu_min":
        loop(parameters, row(bench, 12e9), value)
    else:
        parameters[figure.split("_")[0]][row(bench, 4e9)] = magnitude(value)
    reading = read(tmp_path, bench, parameters)[figure]

    assert reading == pytest.approx(value, abs=1e-9)
    inside = (low is None or reading >= low) and (high is None or reading <= high)
    assert inside is not past


@pytest.mark.parametrize("bench, name, figure, values, expected", [
    ("sp", "s21", "s21_min_db", (13, 14), 13),
    ("sp", "s21", "s21_min_db", (14, 13), 13),
    ("sp", "s11", "s11_max_db", (-15, -12), -12),
    ("sp", "s11", "s11_max_db", (-12, -15), -12),
    ("sp", "s22", "s22_max_db", (-8, -5), -5),
    ("sp", "s22", "s22_max_db", (-5, -8), -5),
    ("ac", "s21", "s21_min_db", (13, 14), 13),
    ("ac", "s21", "s21_min_db", (14, 13), 13),
    ("ac", "s11", "s11_max_db", (-15, -12), -12),
    ("ac", "s11", "s11_max_db", (-12, -15), -12),
])
def test_worst_in_band(tmp_path, bench, name, figure, values, expected):
    parameters = baseline(bench)
    for frequency, value in zip((3.5e9, 4.2e9), values):
        parameters[name][row(bench, frequency)] = magnitude(value)
    assert read(tmp_path, bench, parameters)[figure] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [(1.25, 1.5), (1.5, 1.25)])
@pytest.mark.parametrize("worse", ["mu", "mu_prime"])
def test_least_mu(tmp_path, values, worse):
    parameters = baseline("sp")
    for frequency, value in zip((2e9, 10e9), values):
        if worse == "mu":
            unilateral(parameters, row("sp", frequency), value, 4.0)
        else:
            unilateral(parameters, row("sp", frequency), 4.0, value)
    assert read(tmp_path, "sp", parameters)["mu_min"] == pytest.approx(1.25, abs=1e-9)


@pytest.mark.parametrize("bench, frequency", [("sp", 3.1e9), ("sp", 4.85e9), ("ac", 3.1e9), ("ac", 4.85e9)])
def test_band_edges_counted(tmp_path, bench, frequency):
    parameters = baseline(bench)
    index = row(bench, frequency)
    parameters["s21"][index] = magnitude(13)
    parameters["s11"][index] = magnitude(-12)
    if bench == "sp":
        parameters["s22"][index] = magnitude(-5)
    figures = read(tmp_path, bench, parameters)
    assert figures["s21_min_db"] == pytest.approx(13, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-12, abs=1e-9)
    if bench == "sp":
        assert figures["s22_max_db"] == pytest.approx(-5, abs=1e-9)


@pytest.mark.parametrize("frequency", [0.1e9, 3.075e9, 4.875e9, 20e9])
def test_outside_band(tmp_path, frequency):
    parameters = baseline("sp")
    index = row("sp", frequency)
    parameters["s21"][index] = 1
    loop(parameters, index, 0.9)

    figures = read(tmp_path, "sp", parameters)
    assert figures["s21_min_db"] == pytest.approx(16, abs=1e-9)
    assert figures["mu_min"] == pytest.approx(0.9, abs=1e-9)


def attenuator():
    """A matched 6.02 dB attenuator. Delta is -S21^2 and both ports are matched, so mu = mu' = 1/|S21|^2."""
    s21 = 0.5
    return (0, s21, s21, 0), 1 / s21 ** 2


def unilateral_amplifier():
    """S11 0.5, S22 0.2, no reverse gain: mu = 1/|S22| = 5 and mu' = 1/|S11| = 2. Taking the numerator of one
    port over the denominator of the other gives 1.5625, and a factor of 2 gives 1 or 4."""
    s11, s22 = 0.5, 0.2
    return (s11, 3.0, 0, s22), min(1 / s22, 1 / s11)


def series_capacitor():
    """A 100 ohm series reactance between the ports. It is lossless and reciprocal, so mu = mu' = 1 exactly.
    Leaving out the conjugate in S22 - delta conj(S11) gives 1/3."""
    impedance = -100j
    s11 = impedance / (impedance + 2 * Z0)
    s21 = 2 * Z0 / (impedance + 2 * Z0)
    return (s11, s21, s21, s11), 1.0


@pytest.mark.parametrize("two_port", [attenuator, unilateral_amplifier, series_capacitor])
def test_mu_by_hand(tmp_path, two_port):
    (s11, s21, s12, s22), expected = two_port()
    parameters = baseline("sp")
    index = row("sp", 10e9)
    for name, value in zip(("s11", "s21", "s12", "s22"), (s11, s21, s12, s22)):
        parameters[name][index] = value
    assert read(tmp_path, "sp", parameters)["mu_min"] == pytest.approx(expected, rel=1e-9)


def drop(frequency):
    return lambda bench, rows: np.delete(rows, row(bench, frequency), axis=0)


def zero(name):
    def spoil(bench, rows):
        index = row(bench, 4e9)
        if bench == "ac" and name == "s11":
            rows[index, 1:3] = (0.5, 0)
        else:
            column = 1 + 3 * ("s11", "s21", "s12", "s22").index(name)
            rows[index, column:column + 2] = 0
        return rows
    return spoil


def sparse(bench, rows):
    band = np.linspace(*BAND_HZ, 35)
    sweep = np.concatenate(([0.1e9], band, [20e9])) if bench == "sp" else band
    return table(bench, {name: vector[:len(sweep)] for name, vector in baseline(bench).items()}, sweep)


def swap(bench, rows):
    index = row(bench, 4e9)
    rows[[index, index + 1]] = rows[[index + 1, index]]
    return rows


def repeat(bench, rows):
    index = row(bench, 4e9)
    return np.insert(rows, index, rows[index], axis=0)


def not_a_number(bench, rows):
    rows[row(bench, 4e9), 4] = np.nan
    return rows


def other_sweep(bench, rows):
    rows[row(bench, 4e9), 3] += 1e3
    return rows


def garble(lines, index):
    lines[index] = lines[index].replace(" ", " 0.1O", 1)


def shorten(lines, index):
    lines[index] = lines[index].rsplit(" ", 1)[0]


FAULTS = {
    "missing file": (None, "can't be read"),
    "empty file": ("empty", "no points"),
    "garbled line": (garble, "not numbers"),
    "one line short": (shorten, "not numbers"),
    "column short": (lambda bench, rows: rows[:, :-1], "columns"),
    "column extra": (lambda bench, rows: np.column_stack((rows, rows[:, -1])), "columns"),
    "no low band edge": (drop(BAND_HZ[0]), "no point at 3.1 GHz"),
    "no high band edge": (drop(BAND_HZ[1]), "no point at 4.85 GHz"),
    "35 band points": (sparse, "fewer than 36"),
    "falling": (swap, "does not rise"),
    "repeated": (repeat, "does not rise"),
    "other sweep": (other_sweep, "another sweep"),
    "nan": (not_a_number, "not finite"),
    "zero s21": (zero("s21"), "zero"),
    "zero s11": (zero("s11"), "zero"),
}
def undefined_mu(port):
    """A point with no reverse gain and a total reflection at one port, where mu or mu' is 0/0."""
    def spoil(bench, rows):
        index = row(bench, 12e9)
        rows[index, 7:9] = 0.0
        column = 1 if port == "s11" else 10
        rows[index, column:column + 2] = (1.0, 0.0)
        return rows
    return spoil


SP_FAULTS = {
    "mu 0/0": (undefined_mu("s11"), "stability"),
    "mu' 0/0": (undefined_mu("s22"), "stability"),
    "no 0.1 GHz": (drop(0.1e9), "no point at 0.1 GHz"),
    "no 20 GHz": (drop(20e9), "no point at 20 GHz"),
    "zero s22": (zero("s22"), "zero"),
}
CASES = [("sp", fault) for fault in {**FAULTS, **SP_FAULTS}] + [("ac", fault) for fault in FAULTS]


@pytest.mark.parametrize("bench, fault", CASES)
def test_fault(tmp_path, bench, fault):
    spoil, message = {**FAULTS, **SP_FAULTS}[fault]
    path = tmp_path / FILES[bench]
    if spoil == "empty":
        path.write_text("")
    elif spoil in (garble, shorten):
        write(tmp_path, bench, table(bench, baseline(bench)))
        lines = path.read_text().splitlines()
        spoil(lines, row(bench, 4e9))
        path.write_text("\n".join(lines) + "\n")
    elif spoil is not None:
        write(tmp_path, bench, spoil(bench, table(bench, baseline(bench))))

    with pytest.raises(FigureError, match=message):
        READERS[bench](tmp_path)

    command = subprocess.run([sys.executable, "-m", "waitlessrf.figures", bench, str(tmp_path)], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    assert command.returncode != 0
    assert "figures: error" in command.stderr


@pytest.mark.parametrize("bench", ["sp", "ac"])
def test_command(tmp_path, bench):
    write(tmp_path, bench, table(bench, baseline(bench)))
    command = subprocess.run([sys.executable, "-m", "waitlessrf.figures", bench, str(tmp_path)], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    assert command.returncode == 0, command.stderr
    printed = dict(line.split(" = ") for line in command.stdout.splitlines())
    expected = {"s21_min_db": 16, "s11_max_db": -20}
    if bench == "sp":
        expected.update(s22_max_db=-20, mu_min=9.34487)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("bench", ["sp", "ac"])
def test_36_band_points(tmp_path, bench):
    band = np.linspace(*BAND_HZ, 36)
    sweep = np.concatenate(([0.1e9], band, [20e9])) if bench == "sp" else band
    parameters = {name: vector[:len(sweep)] for name, vector in baseline(bench).items()}
    write(tmp_path, bench, table(bench, parameters, sweep))
    assert READERS[bench](tmp_path)["s21_min_db"] == pytest.approx(16, abs=1e-9)


@pytest.mark.parametrize("corner", ["slow_cold", "fast_hot"])
def test_sp_against_ac(tmp_path, lna_netlists, corner):
    corner = corners("signoff/lna.limits.toml", "signoff/lna.toml")[corner]
    for bench in ("sp", "ac"):
        result, _ = run_deck(tmp_path / bench, ROOT / "benches" / f"{bench}.sp", lna_netlists, corner)
        assert result.returncode == 0, result.stdout + result.stderr

    sweep, (s11, s21, _, _) = read_vectors(tmp_path / "sp" / "sp.txt", 4, True)
    band = (sweep >= BAND_HZ[0] - 1) & (sweep <= BAND_HZ[1] + 1)
    ac_sweep, (rfin, rfout) = read_vectors(tmp_path / "ac" / "ac.txt", 2, True)
    assert band.sum() == 71 and len(ac_sweep) == 71
    assert np.abs(sweep[band] - ac_sweep).max() <= 1

    # with 1 V behind 50 ohm, a1 is fixed, so S21 = 2 v(rfout) and S11 = 2 v(rfin) - 1
    for name, sp_values, ac_values in (("S21", s21[band], 2 * rfout), ("S11", s11[band], 2 * rfin - 1)):
        difference = np.abs(decibels(sp_values) - decibels(ac_values))
        worst = int(np.argmax(difference))
        assert difference[worst] <= 0.1, f"{name} differs by {difference[worst]:.3f} dB at {ac_sweep[worst] / 1e9:g} GHz"

    sp_read, ac_read = sp_figures(tmp_path / "sp"), ac_figures(tmp_path / "ac")
    for figure in ("s21_min_db", "s11_max_db"):
        assert abs(sp_read[figure] - ac_read[figure]) <= 0.1
