from pathlib import Path

import numpy as np

from . import BAND_HZ, BAND_POINTS, STABILITY_HZ, FigureError, db, read_vectors, stability, within


def sp_figures(folder):
    path = Path(folder) / "sp.txt"
    sweep, (s11, s21, s12, s22) = read_vectors(path, 4, True)
    band = within(sweep, *BAND_HZ, BAND_POINTS, path)
    judged = within(sweep, *STABILITY_HZ, 2, path)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu, mu_prime = stability(s11[judged], s21[judged], s12[judged], s22[judged])
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(mu_prime))):
        raise FigureError(f"{path}: the stability factor is undefined at {sweep[judged][~(np.isfinite(mu) & np.isfinite(mu_prime))][0] / 1e9:g} GHz")
    return {
        "s21_min_db": float(db(s21[band]).min()),
        "s11_max_db": float(db(s11[band]).max()),
        "s22_max_db": float(db(s22[band]).max()),
        "mu_min": float(min(mu.min(), mu_prime.min())),
    }


def ac_figures(folder):
    """S21 and S11 from the port voltages of a 1 V source behind 50 ohm, into a 50 ohm load."""
    path = Path(folder) / "ac.txt"
    sweep, (vin, vout) = read_vectors(path, 2, True)
    band = within(sweep, *BAND_HZ, BAND_POINTS, path)
    return {
        "s21_min_db": float(db(2 * vout[band]).min()),
        "s11_max_db": float(db(2 * vin[band] - 1).max()),
    }
