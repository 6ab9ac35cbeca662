from pathlib import Path

import numpy as np

from . import BAND_HZ, BAND_POINTS, BOLTZMANN, REFERENCE_KELVIN, Z0, FigureError, read_vectors, within


def noise_figures(folder):
    """Noise figure from ngspice's input-referred noise in V/sqrt(Hz) with noiseless terminations, the 50 ohm
    source's own noise taken at 290 K whatever the circuit temperature."""
    path = Path(folder) / "noise.txt"
    sweep, (density,) = read_vectors(path, 1, False)
    if np.any(density <= 0):
        raise FigureError(f"{path}: an input noise density is not positive")
    band = within(sweep, *BAND_HZ, BAND_POINTS, path)
    factor = 1 + density[band] ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * Z0)
    return {"nf_max_db": float(10 * np.log10(factor.max()))}
