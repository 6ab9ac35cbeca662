import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest
from conftest import FIGURE, ROOT, run_deck

from waitlessrf.blocks.kit_models import KELVIN, Corner
from waitlessrf.figures import BAND_HZ, BAND_POINTS, BOLTZMANN, REFERENCE_KELVIN, Z0, FigureError, read_vectors, within
from waitlessrf.figures.noise import noise_figures
from waitlessrf.figures.sp import sp_figures

PAD = ROOT / "tests" / "cases" / "benches" / "pad_3db.spice"
PAD_LOSS_DB = 3.0


def corner(celsius):
    return Corner(f"tt_{celsius}", "tt", "typ", "typ", "typ", float(celsius), 1.2)


def post(folder=None, signoff_dir=None):
    """The noise bench's post command, with the folder given or taken from SIGNOFF_DIR as signoff does."""
    env = dict(os.environ, PYTHONPATH=str(ROOT), PDK="ihp-sg13g2")
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "waitlessrf.figures", "noise"] + ([str(folder)] if folder is not None else [])
    result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def pad_noise_db(celsius):
    """F = 1 + (L - 1) T / T0 of a matched pad at T, its source's noise at T0."""
    loss = 10 ** (PAD_LOSS_DB / 10)
    return 10 * math.log10(1 + (loss - 1) * (celsius + KELVIN) / REFERENCE_KELVIN)


def nf_limit():
    specs = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["figure"] == "noise.nf_max_db")


def write_spectrum(folder, figures_db, frequencies=None):
    """A noise.txt as wrdata writes it, with the input-referred density that gives each noise figure."""
    if frequencies is None:
        frequencies = np.linspace(*BAND_HZ, 71)
    factors = 10 ** (np.broadcast_to(figures_db, np.shape(frequencies)) / 10)
    densities = np.sqrt((factors - 1) * 4 * BOLTZMANN * REFERENCE_KELVIN * Z0)
    lines = [f" {frequency:.8e}  {density:.8e} " for frequency, density in zip(frequencies, densities)]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    return folder / "noise.txt"


@pytest.mark.parametrize("celsius, nf_db", [(-40, 2.55), (17, 3.01), (125, 3.75)])
def test_pad_noise_figure(tmp_path, celsius, nf_db):
    result, _ = run_deck(tmp_path, ROOT / "benches" / "noise.sp", [PAD], corner(celsius))
    assert result.returncode == 0, result.stdout + result.stderr
    printed, figures = post(signoff_dir=tmp_path)
    assert printed.returncode == 0, printed.stderr
    assert figures["nf_max_db"] == pytest.approx(pad_noise_db(celsius), abs=0.05)
    assert figures["nf_max_db"] == pytest.approx(nf_db, abs=0.05)


# ngspice's .sp takes the port's noise at the circuit temperature, so its NF of a matched pad is the loss at any
# temperature. The 1 after the sweep is its donoise flag.
def test_sp_noise_figure_takes_source_at_circuit_temperature(tmp_path):
    text = (ROOT / "benches" / "sp.sp").read_text()
    sweep = re.search(r"(?m)^sp lin .*$", text)[0]
    deck = tmp_path / "sp_noise.sp"
    deck.write_text(text.replace(sweep, f"{sweep} 1\nwrdata nf.txt NF", 1))

    folder = tmp_path / "run"
    result, _ = run_deck(folder, deck, [PAD], corner(125))
    assert result.returncode == 0, result.stdout + result.stderr
    assert sp_figures(folder)["s21_min_db"] == pytest.approx(-PAD_LOSS_DB, abs=0.01)

    frequencies, (nf_db,) = read_vectors(folder / "nf.txt", 1, True)
    band = within(frequencies, *BAND_HZ, BAND_POINTS, folder / "nf.txt")
    assert nf_db[band].real.max() == pytest.approx(PAD_LOSS_DB, abs=0.01)
    assert nf_db[band].real.max() == pytest.approx(3.01, abs=0.05)
    assert nf_db[band].real.max() < pad_noise_db(125) - 0.5


@pytest.mark.parametrize("offset_db", [0.01, -0.01])
def test_limit(tmp_path, offset_db):
    write_spectrum(tmp_path, nf_limit() + offset_db)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (figures["nf_max_db"] > nf_limit()) == (offset_db > 0)
    assert figures["nf_max_db"] == pytest.approx(nf_limit() + offset_db, abs=1e-4)


@pytest.mark.parametrize("first_db, second_db", [(3.2, 3.6), (3.6, 3.2)])
def test_greatest_in_band(tmp_path, first_db, second_db):
    figures_db = np.full(71, 2.0)
    figures_db[10], figures_db[50] = first_db, second_db
    write_spectrum(tmp_path, figures_db)
    assert noise_figures(tmp_path)["nf_max_db"] == pytest.approx(3.6, abs=1e-4)


def garble(path):
    lines = path.read_text().splitlines()
    lines[20] = " 3.60000000e+09  8.9O000000e-10 "
    path.write_text("\n".join(lines) + "\n")


def set_density(value):
    def change(path):
        lines = path.read_text().splitlines()
        lines[30] = f"{lines[30].split()[0]}  {value:.8e}"
        path.write_text("\n".join(lines) + "\n")
    return change


def drop_upper_edge(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


@pytest.mark.parametrize("spoil, frequencies", [
    ("missing", None),
    (garble, None),
    (drop_upper_edge, None),
    (None, np.linspace(*BAND_HZ, BAND_POINTS - 1)),
    (set_density(0.0), None),
    (set_density(-8.9e-10), None),
    (set_density(float("nan")), None),
])
def test_broken_spectrum(tmp_path, spoil, frequencies):
    path = write_spectrum(tmp_path, 3.0, frequencies)
    if spoil == "missing":
        path.unlink()
    elif spoil is not None:
        spoil(path)
    with pytest.raises(FigureError):
        noise_figures(tmp_path)
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "figures: error" in result.stderr
    assert not figures
