# ==============================================================================
# wake.py: wake-up time and settled gain, bench post script
# ==============================================================================

from pathlib import Path

import numpy as np

from .envelope import envelope, settling_time
from .post import run
from .wrdata import MeasureError, read_table, require

TONE_HZ = 4.5e9
SOURCE_DBM = -40.0
ENABLE_S = 5e-9
SETTLED_WINDOW_S = 10e-9
MODES = ("hg", "lg")


def available_amplitude(dbm, impedance=50.0):
    """Peak voltage that a matched source of this power gives its load."""
    return np.sqrt(2 * impedance * 1e-3 * 10 ** (dbm / 10))


def read_output(path):
    time, vectors = read_table(path)
    (output,) = require(vectors, ["v(rfout)"], path)
    return time, output


def settled_amplitude(time, output):
    """Mean envelope over the last SETTLED_WINDOW_S of a run."""
    middle, amplitude = envelope(time, output, TONE_HZ)
    return float(np.mean(amplitude[middle >= middle[-1] - SETTLED_WINDOW_S]))


def settle_ns(time, output, settled):
    """Time from ENABLE_S until the envelope stays within 1 dB of settled."""
    middle, amplitude = envelope(time, output, TONE_HZ)
    return settling_time(middle, amplitude, settled, ENABLE_S) * 1e9


def figures(folder):
    folder = Path(folder)
    results = {}
    for mode in MODES:
        settled = settled_amplitude(*read_output(folder / f"settled_{mode}.txt"))
        wake = read_output(folder / f"wake_{mode}.txt")
        results[f"settle_{mode}_ns"] = settle_ns(*wake, settled)

        # gain at the end of the run that starts at the enable edge
        results[f"gain_{mode}_db"] = 20 * np.log10(settled_amplitude(*wake) / available_amplitude(SOURCE_DBM))

        # lowgain toggled at ENABLE_S from the other mode, judged against this one
        results[f"switch_to_{mode}_ns"] = settle_ns(*read_output(folder / f"switch_{mode}.txt"), settled)
    return results


if __name__ == "__main__":
    run("wake", figures)
