# ==============================================================================
# test_envelope.py: envelope and settling time, known answers
# ==============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lnameas.envelope import envelope, period_means, settling_time
from lnameas.wake import available_amplitude, figures
from lnameas.wrdata import MeasureError
from tables import write_table

TONE = 4.5e9
PERIOD = 1 / TONE


def tone(amplitude_of_time, stop, offset=0.0, step=4e-12):
    time = np.arange(0, stop, step)
    return time, offset + amplitude_of_time(time) * np.sin(2 * np.pi * TONE * time + 0.3)


def test_envelope_reads_amplitude_not_offset():
    time, signal = tone(lambda t: 0.3 + 0 * t, 20e-9, offset=0.7)
    _, amplitude = envelope(time, signal, TONE)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_rising_envelope_settles_at_2_219_tau():
    # 1 - exp(-t / tau) reaches 10^(-1/20) at t = tau ln(1 / 0.1087)
    tau, start = 20e-9, 5e-9
    time, signal = tone(lambda t: np.where(t > start, 1 - np.exp(-(t - start) / tau), 0), 150e-9)
    middle, amplitude = envelope(time, signal, TONE)
    expected = tau * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert settling_time(middle, amplitude, 1.0, start) == pytest.approx(expected, abs=PERIOD)


def test_falling_envelope_settles_at_2_797_tau():
    # 1 + 2 exp(-t / tau) falls to 10^(1/20) at t = tau ln(2 / 0.1220)
    tau, start = 10e-9, 5e-9
    time, signal = tone(lambda t: np.where(t > start, 1 + 2 * np.exp(-(t - start) / tau), 0.2), 100e-9)
    middle, amplitude = envelope(time, signal, TONE)
    expected = tau * np.log(2 / (10 ** (1 / 20) - 1))
    assert settling_time(middle, amplitude, 1.0, start) == pytest.approx(expected, abs=PERIOD)


def test_late_dip_sets_the_settling_time():
    start = 5e-9
    time, signal = tone(lambda t: np.where((t > 60e-9) & (t < 70e-9), 0.5, 1.0), 120e-9)
    middle, amplitude = envelope(time, signal, TONE)
    assert settling_time(middle, amplitude, 1.0, start) == pytest.approx(65e-9, abs=PERIOD)


def test_record_ending_outside_the_band_fails():
    time, signal = tone(lambda t: 1 - np.exp(-t / 150e-9), 250e-9)
    middle, amplitude = envelope(time, signal, TONE)
    with pytest.raises(MeasureError, match="outside the band"):
        settling_time(middle, amplitude, 1.0, 5e-9)


def test_envelope_rejects_short_or_unequal_input():
    with pytest.raises(MeasureError):
        envelope([0, 1e-12], [0, 1], TONE)
    with pytest.raises(MeasureError):
        envelope(np.arange(100) * 1e-12, np.zeros(99), TONE)


def write_mode(folder, mode, settled_amplitude, tau):
    time, signal = tone(lambda t: settled_amplitude + 0 * t, 30e-9)
    write_table(folder / f"settled_{mode}.txt", "time", time, {"v(rfout)": signal})
    time, signal = tone(lambda t: np.where(t > 5e-9, settled_amplitude * (1 - np.exp(-(t - 5e-9) / tau)), 0),
                        250e-9)
    write_table(folder / f"wake_{mode}.txt", "time", time, {"v(rfout)": signal})


def write_switch(folder, mode, start_amplitude, settled_amplitude, tau):
    time, signal = tone(lambda t: np.where(t > 5e-9, settled_amplitude + (start_amplitude - settled_amplitude)
                                           * np.exp(-(t - 5e-9) / tau), start_amplitude), 150e-9)
    write_table(folder / f"switch_{mode}.txt", "time", time, {"v(rfout)": signal})


def write_switches(folder, high, low, tau_high=10e-9, tau_low=15e-9):
    write_switch(folder, "hg", low, high, tau_high)
    write_switch(folder, "lg", high, low, tau_low)


def test_wake_figures_keep_modes_apart(tmp_path):
    reference = available_amplitude(-40)
    assert reference == pytest.approx(3.1623e-3, rel=1e-4)
    write_mode(tmp_path, "hg", reference * 10 ** (16 / 20), 20e-9)
    write_mode(tmp_path, "lg", reference * 10 ** (6 / 20), 40e-9)
    write_switches(tmp_path, reference * 10 ** (16 / 20), reference * 10 ** (6 / 20))
    results = figures(tmp_path)
    assert results["gain_hg_db"] == pytest.approx(16, abs=0.05)
    assert results["gain_lg_db"] == pytest.approx(6, abs=0.05)
    assert results["settle_hg_ns"] == pytest.approx(44.38, abs=0.3)
    assert results["settle_lg_ns"] == pytest.approx(88.76, abs=0.3)
    # a 10 dB rise with 10 ns settles within 1 dB after 10 ns ln(0.684 / 0.1087),
    # a 10 dB fall with 15 ns after 15 ns ln(2.162 / 0.1220)
    assert results["switch_to_hg_ns"] == pytest.approx(18.39, abs=0.3)
    assert results["switch_to_lg_ns"] == pytest.approx(43.12, abs=0.3)


def test_wake_settled_value_comes_from_the_second_run(tmp_path):
    # A slow rise reads 0.811 of final at 250 ns: against its own end the
    # record would seem settled at 193 ns, against the settled run it never is.
    reference = available_amplitude(-40)
    write_mode(tmp_path, "hg", reference * 10, 150e-9)
    write_mode(tmp_path, "lg", reference, 20e-9)
    write_switches(tmp_path, reference * 10, reference)
    with pytest.raises(MeasureError, match="outside the band"):
        figures(tmp_path)


def test_wake_gain_comes_from_the_end_of_the_enable_run(tmp_path):
    # the enable run ends 0.5 dB below the settled run in high gain and
    # 0.5 dB above it in low gain, both within the 1 dB window at 250 ns
    reference = available_amplitude(-40)
    write_mode(tmp_path, "hg", reference * 10 ** (16 / 20), 20e-9)
    write_mode(tmp_path, "lg", reference * 10 ** (6 / 20), 20e-9)
    write_switches(tmp_path, reference * 10 ** (16 / 20), reference * 10 ** (6 / 20))
    for mode, gain, scale in (("hg", 16, 10 ** (-0.5 / 20)), ("lg", 6, 10 ** (0.5 / 20))):
        time, signal = tone(lambda t: np.where(t > 5e-9, reference * 10 ** (gain / 20) * scale
                                               * (1 - np.exp(-(t - 5e-9) / 20e-9)), 0), 250e-9)
        write_table(tmp_path / f"wake_{mode}.txt", "time", time, {"v(rfout)": signal})
    results = figures(tmp_path)
    assert results["gain_hg_db"] == pytest.approx(15.5, abs=0.05)
    assert results["gain_lg_db"] == pytest.approx(6.5, abs=0.05)


def test_wake_fails_without_a_mode_change_record(tmp_path):
    reference = available_amplitude(-40)
    write_mode(tmp_path, "hg", reference * 10, 20e-9)
    write_mode(tmp_path, "lg", reference, 20e-9)
    write_switches(tmp_path, reference * 10, reference)
    (tmp_path / "switch_lg.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path)


def test_wake_script_fails_on_missing_or_garbled_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lnameas.wake", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr
    reference = available_amplitude(-40)
    write_mode(tmp_path, "hg", reference, 20e-9)
    write_mode(tmp_path, "lg", reference, 20e-9)
    write_switches(tmp_path, reference, reference)
    (tmp_path / "wake_lg.txt").write_text("time v(rfout)\n0 0.1\n1e-12 x\n")
    result = subprocess.run([sys.executable, "-m", "lnameas.wake", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "unreadable" in result.stderr


def irregular_time(periods, per_period_points=40, seed=3):
    """Irregular time points, 40 a period, that fall on every period boundary."""
    rng = np.random.default_rng(seed)
    points = []
    for index in range(periods):
        inner = np.sort(rng.uniform(0, PERIOD, per_period_points - 1))
        points += [index * PERIOD, *(index * PERIOD + inner)]
    return np.array(points + [periods * PERIOD])


def test_period_means_of_a_ramp_are_exact():
    time = irregular_time(20)
    means = period_means(time, 3e-3 * time / PERIOD + 1e-6, TONE)
    expected = 3e-3 * (np.arange(20) + 0.5) + 1e-6
    assert means == pytest.approx(expected, rel=1e-9)


def test_period_means_cancel_trapezoidal_displacement_current():
    # current of a 1 pF capacitor swinging 0.2 V at the tone, as the
    # trapezoidal rule makes it, beside 2 uA of steady current
    time = irregular_time(30)
    charge = 1e-12 * 0.2 * np.sin(2 * np.pi * TONE * time + 0.4)
    current = np.empty(len(time))
    current[0] = 1e-12 * 0.2 * 2 * np.pi * TONE * np.cos(0.4)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        current[index] = 2 * (charge[index] - charge[index - 1]) / step - current[index - 1]
    means = period_means(time, current + 2e-6, TONE)
    assert np.abs(current).max() > 1e-3
    assert means == pytest.approx(np.full(30, 2e-6), abs=1e-12)


def test_period_means_reject_short_or_garbled_input():
    with pytest.raises(MeasureError, match="shorter"):
        period_means(np.linspace(0, 0.5 * PERIOD, 10), np.zeros(10), TONE)
    with pytest.raises(MeasureError, match="increasing"):
        period_means(np.array([0, 2e-10, 1e-10, 5e-10]), np.zeros(4), TONE)
    with pytest.raises(MeasureError, match="equal"):
        period_means(np.arange(100) * 1e-11, np.zeros(99), TONE)
