# ==============================================================================
# sparams.py: two-port S-parameters and the mu stability factor
# ==============================================================================

import numpy as np
import skrf

from .wrdata import MeasureError, read_table, require

PORT_NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def network_from_table(path, z0=50.0):
    """Two-port network from a wrdata table of s_1_1, s_1_2, s_2_1 and s_2_2."""
    frequency, vectors = read_table(path)
    s11, s12, s21, s22 = require(vectors, PORT_NAMES, path)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not increasing")
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def mu(network):
    """Edwards-Sinsky mu: the distance from the centre of the Smith chart to the
    nearest output-unstable load, above 1 for an unconditionally stable two-port."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def band(network, low_hz, high_hz):
    """The part of a network between two frequencies, both included."""
    frequency = network.f
    inside = (frequency >= low_hz * (1 - 1e-9)) & (frequency <= high_hz * (1 + 1e-9))
    if not np.any(inside):
        raise MeasureError(f"no point between {low_hz:g} and {high_hz:g} Hz")
    return network[inside]
