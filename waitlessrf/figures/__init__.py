import argparse
import importlib
import io
import math
import os
import sys
from pathlib import Path

import numpy as np

BAND_HZ = (3.1e9, 4.85e9)
BAND_POINTS = 36
STABILITY_HZ = (0.1e9, 20e9)
# a sweep point counts as a band edge within this distance, since ngspice adds its steps in floating point
EDGE_TOLERANCE_HZ = 1.0
Z0 = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


class FigureError(Exception):
    pass


def read_vectors(path, count, complex_values):
    """The sweep and `count` vectors that ngspice's wrdata wrote: the sweep before each vector, then its value,
    or its real and imaginary parts."""
    path = Path(path)
    width = 3 if complex_values else 2
    try:
        text = path.read_text()
    except OSError as error:
        raise FigureError(f"{path}: can't be read ({error.strerror or error})") from None
    if not text.strip():
        raise FigureError(f"{path}: holds no points")
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path}: a line is not numbers ({error})") from None
    if data.shape[1] != width * count:
        raise FigureError(f"{path}: {data.shape[1]} columns, not the {width * count} of {count} vectors")
    sweep = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: a value is not finite")
    for index in range(1, count):
        if not np.allclose(data[:, width * index], sweep, rtol=0, atol=EDGE_TOLERANCE_HZ):
            raise FigureError(f"{path}: vector {index + 1} has another sweep")
    if np.any(np.diff(sweep) <= 0):
        raise FigureError(f"{path}: the sweep does not rise")
    if complex_values:
        vectors = [data[:, width * index + 1] + 1j * data[:, width * index + 2] for index in range(count)]
    else:
        vectors = [data[:, width * index + 1] for index in range(count)]
    return sweep, vectors


def within(sweep, low, high, points, path):
    """The points from low to high, which must include both edges and hold at least `points`."""
    chosen = (sweep >= low - EDGE_TOLERANCE_HZ) & (sweep <= high + EDGE_TOLERANCE_HZ)
    for edge in (low, high):
        if not np.any(np.abs(sweep - edge) <= EDGE_TOLERANCE_HZ):
            raise FigureError(f"{path}: no point at {edge / 1e9:g} GHz")
    if chosen.sum() < points:
        raise FigureError(f"{path}: {chosen.sum()} points from {low / 1e9:g} to {high / 1e9:g} GHz, fewer than {points}")
    return chosen


def db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise FigureError("a zero where a decibel figure is taken")
    return 20 * np.log10(magnitude)


def stability(s11, s21, s12, s22):
    """mu and mu' at each point (Edwards and Sinsky)."""
    delta = s11 * s22 - s12 * s21
    cross = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + cross)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + cross)
    return mu, mu_prime


# each bench's reader, by module and function
READERS = {"sp": ("sp", "sp_figures"), "ac": ("sp", "ac_figures"), "noise": ("noise", "noise_figures"),
           "t_amp": ("envelope", "t_amp_figures"), "wake": ("wake", "wake_figures"),
           "wake_sleeps": ("wake", "wake_sleeps_figures")}


def reader(bench):
    module, function = READERS[bench]
    return getattr(importlib.import_module(f"{__name__}.{module}"), function)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="waitlessrf.figures", description="print a bench's figures from what its deck wrote")
    parser.add_argument("bench", choices=sorted(READERS))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = reader(arguments.bench)(arguments.folder)
    except FigureError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"figures: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
