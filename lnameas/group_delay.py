# ==============================================================================
# group_delay.py: group delay of S21 in high gain, bench post script
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from .post import run
from .sparams import band, network_from_table
from .wrdata import MeasureError

BAND_HZ = (3.1e9, 5.8e9)


def group_delay(frequency, s21):
    """-d(phase)/d(omega) of S21 at each frequency, in seconds."""
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != s21.shape or len(frequency) < 3:
        raise MeasureError("group_delay: frequency and S21 must be equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s21))):
        raise MeasureError("group_delay: non-finite point")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("group_delay: frequency is not increasing")
    if np.any(np.abs(s21) == 0):
        raise MeasureError("group_delay: S21 is zero, so its phase is undefined")

    # a step near half a turn between points could unwrap either way
    if np.any(np.abs(np.angle(s21[1:] / s21[:-1])) > math.pi / 2):
        raise MeasureError("group_delay: phase turns by more than a quarter period between points")
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * math.pi * frequency, edge_order=2)


def figures(folder):
    network = band(network_from_table(Path(folder) / "sp_hg.txt"), *BAND_HZ)
    delay = group_delay(network.f, network.s[:, 1, 0]) * 1e12
    return {"gd_hg_min_ps": float(delay.min()),
            "gd_hg_max_ps": float(delay.max()),
            "gd_hg_spread_ps": float(delay.max() - delay.min())}


if __name__ == "__main__":
    run("group_delay", figures)
