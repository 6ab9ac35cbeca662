import math

import numpy as np

from ..figures import BOLTZMANN, REFERENCE_KELVIN, Z0
from .kit_models import CHARGE


class Network:
    """A linear small-signal network of admittances, transconductances and noise current sources."""

    def __init__(self):
        self.index = {}
        self.branches = []
        self.sources = []
        self.noises = []

    def node(self, name):
        if name in ("0", "ground"):
            return None
        return self.index.setdefault(name, len(self.index))

    def conductance(self, a, b, siemens, kelvin=None):
        self.branches.append((self.node(a), self.node(b), siemens, 0.0))
        if kelvin is not None:
            self.noise(a, b, 4 * BOLTZMANN * kelvin * siemens)

    def capacitance(self, a, b, farads):
        self.branches.append((self.node(a), self.node(b), 0.0, farads))

    def transconductance(self, out_p, out_n, in_p, in_n, siemens):
        """A current siemens * v(in_p, in_n) that flows from out_p through the source to out_n."""
        self.sources.append((self.node(out_p), self.node(out_n), self.node(in_p), self.node(in_n), siemens))

    def noise(self, a, b, density):
        self.noises.append((self.node(a), self.node(b), density))

    def matrix(self, frequency):
        size = len(self.index)
        y = np.zeros((size, size), complex)
        omega = 2 * math.pi * frequency

        def stamp(row, column, value):
            if row is not None and column is not None:
                y[row, column] += value

        for a, b, g, c in self.branches:
            value = g + 1j * omega * c
            stamp(a, a, value)
            stamp(b, b, value)
            stamp(a, b, -value)
            stamp(b, a, -value)
        for out_p, out_n, in_p, in_n, g in self.sources:
            stamp(out_p, in_p, g)
            stamp(out_p, in_n, -g)
            stamp(out_n, in_p, -g)
            stamp(out_n, in_n, g)
        return y


def s_parameters(network, frequency, ports=("rfin", "rfout"), z0=Z0):
    y = network.matrix(frequency)
    chosen = [network.index[port] for port in ports]
    others = [index for index in range(len(network.index)) if index not in chosen]
    reduced = y[np.ix_(chosen, chosen)]
    if others:
        inner = y[np.ix_(others, others)]
        reduced = reduced - y[np.ix_(chosen, others)] @ np.linalg.solve(inner, y[np.ix_(others, chosen)])
    unit = np.eye(len(ports))
    return (unit - z0 * reduced) @ np.linalg.inv(unit + z0 * reduced)


def stability(s):
    """mu and mu' of a two-port, Edwards and Sinsky."""
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    cross = abs(s[0, 1] * s[1, 0])
    mu = (1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - delta * np.conj(s[0, 0])) + cross)
    mu_prime = (1 - abs(s[1, 1]) ** 2) / (abs(s[0, 0] - delta * np.conj(s[1, 1])) + cross)
    return mu, mu_prime


def noise_factor(network, frequency, source="rfin", load="rfout", z0=Z0):
    """Noise factor with noiseless terminations and the source's noise taken at 290 K."""
    y = network.matrix(frequency)
    entry, exit_ = network.index[source], network.index[load]
    y[entry, entry] += 1 / z0
    y[exit_, exit_] += 1 / z0
    impedance = np.linalg.inv(y)
    row = impedance[exit_]

    def gain(a, b):
        return (row[a] if a is not None else 0) - (row[b] if b is not None else 0)

    added = sum(abs(gain(a, b)) ** 2 * density for a, b, density in network.noises)
    reference = abs(row[entry]) ** 2 * 4 * BOLTZMANN * REFERENCE_KELVIN / z0
    return 1 + added / reference


def shot(current):
    return 2 * CHARGE * abs(current)
