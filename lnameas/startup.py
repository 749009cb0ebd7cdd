# ==============================================================================
# startup.py: settled gain after the supply ramp, bench post script
# ==============================================================================

from pathlib import Path

import numpy as np

from .envelope import envelope
from .post import run
from .wake import SOURCE_DBM, TONE_HZ, available_amplitude, read_output
from .wrdata import MeasureError

TONE_START_S = 1.5e-6
LEAD_IN_S = 3e-9
WINDOW_S = 5e-9
STEPS_PER_PERIOD = 8


def settled_gain(time, output):
    """Gain in dB of the tone over the last WINDOW_S of the record, which must
    begin LEAD_IN_S after the tone starts and be finely stepped."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    start = time[-1] - WINDOW_S
    if start < TONE_START_S + LEAD_IN_S:
        raise MeasureError(f"record ends at {time[-1] * 1e9:.1f} ns, too soon after the tone starts")
    window = time >= start
    if np.max(np.diff(time[window])) > 1 / (TONE_HZ * STEPS_PER_PERIOD):
        raise MeasureError("time step under the tone is coarser than an eighth of its period")
    _, amplitude = envelope(time[window], output[window], TONE_HZ)
    return float(20 * np.log10(np.mean(amplitude) / available_amplitude(SOURCE_DBM)))


def figures(folder):
    time, output = read_output(Path(folder) / "startup.txt")
    return {"gain_hg_db": settled_gain(time, output)}


if __name__ == "__main__":
    run("startup", figures)
