# ==============================================================================
# envelope.py: tone envelope and settling time
# ==============================================================================

import numpy as np

from .wrdata import MeasureError

SAMPLES_PER_PERIOD = 32


def per_period(time, signal, frequency, samples=SAMPLES_PER_PERIOD, offset=0.0):
    """The signal resampled on a uniform grid of `samples` points per period,
    shifted by `offset` of a sample, one row per whole period."""
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods < 2:
        raise MeasureError("record shorter than two periods")
    grid = time[0] + period / samples * (np.arange(periods * samples) + offset)
    return np.interp(grid, time, signal).reshape(periods, samples)


def period_means(time, signal, frequency):
    """Mean of a piecewise-linear signal over each whole period, integrated
    exactly between the simulator's own time points.

    Resampling would alias a large tone-frequency current into the mean,
    which matters where a mean of microamperes rides on milliamperes of
    displacement current.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("period_means: time and signal must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("period_means: time is not increasing")
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods < 1:
        raise MeasureError("record shorter than one period")

    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    bounds = np.minimum(time[0] + period * np.arange(periods + 1), time[-1])
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, len(time) - 2)
    value = np.interp(bounds, time, signal)
    integral = area[index] + (bounds - time[index]) * (signal[index] + value) / 2
    return np.diff(integral) / period


def envelope(time, signal, frequency):
    """Amplitude of a tone, one value per whole period.

    The signal is resampled on a uniform grid and demodulated against cosine
    and sine over each period, so an offset or slow drift does not read as
    amplitude. Returns the mid-times of the periods and the amplitudes.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("envelope: time and signal must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("envelope: time is not increasing")
    samples = per_period(time, signal, frequency)
    phase = 2 * np.pi * np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    in_phase = samples @ np.cos(phase) * 2 / SAMPLES_PER_PERIOD
    quadrature = samples @ np.sin(phase) * 2 / SAMPLES_PER_PERIOD
    middle = time[0] + (np.arange(len(samples)) + 0.5) / frequency
    return middle, np.hypot(in_phase, quadrature)


def settling_time(middle, amplitude, settled, start, tolerance_db=1.0):
    """Time from start until the envelope stays within tolerance_db of settled.

    Works for an envelope that rises or falls into its final value. Raises when
    the record ends outside the band, since the settling time is then unknown.
    """
    middle = np.asarray(middle, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if settled <= 0 or not np.isfinite(settled):
        raise MeasureError("settling_time: settled amplitude must be positive")
    if middle.shape != amplitude.shape or len(middle) == 0:
        raise MeasureError("settling_time: envelope arrays do not match")

    after = middle >= start
    if not np.any(after):
        raise MeasureError("settling_time: no envelope after the start time")
    low = settled * 10 ** (-tolerance_db / 20)
    high = settled * 10 ** (tolerance_db / 20)
    outside = after & ((amplitude < low) | (amplitude > high))
    if outside[-1]:
        raise MeasureError("settling_time: envelope is outside the band at the end of the record")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(middle[last] - start)
