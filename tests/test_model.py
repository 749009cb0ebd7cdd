# ==============================================================================
# test_model.py: model fit, spectrum lines and intercept, known answers
# ==============================================================================

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from kit import TT_LIBRARIES, run_deck
from lnameas import model
from lnameas.model import (available_amplitude, compression_point, cubic_coefficient, cubic_ratio, fit_two_port,
                           intercept, spectrum_lines, two_tone_lines)
from lnameas.noiseparams import correlation
from lnameas.wrdata import MeasureError
from tables import two_port

TONES = (4.495e9, 4.505e9)


def dbm(power_w):
    return 10 * math.log10(power_w / 1e-3)


def sampled(duration, step=2e-12):
    return np.arange(0, duration + step / 2, step)


# ------------------------------------------------------------------------------
# Spectrum lines
# ------------------------------------------------------------------------------

def test_line_amplitude_and_phase():
    time = sampled(6e-9)
    signal = 0.3 * np.cos(2 * np.pi * 4.5e9 * time - 0.7) + 0.05 + 0.02 * np.cos(2 * np.pi * 9e9 * time)
    (line,) = spectrum_lines(time, signal, [4.5e9], 2e-9)
    assert abs(line) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(line) == pytest.approx(-0.7, abs=2e-3)


def test_two_tones_do_not_leak_into_their_products():
    time = sampled(205e-9)
    signal = np.cos(2 * np.pi * TONES[0] * time) + 0.5 * np.cos(2 * np.pi * TONES[1] * time)
    fundamental, products = two_tone_lines(time, signal, TONES, 200e-9)
    assert np.abs(fundamental) == pytest.approx([1.0, 0.5], rel=1e-3)
    assert np.all(np.abs(products) < 1e-4)


def test_window_must_hold_whole_periods():
    time = sampled(6e-9)
    with pytest.raises(MeasureError):
        spectrum_lines(time, np.cos(2 * np.pi * 4.5e9 * time), [4.5e9], 2.1e-9)


@pytest.mark.parametrize("mangle", ["nan", "short", "backwards"])
def test_garbled_transient_fails(mangle):
    time = sampled(6e-9)
    signal = np.cos(2 * np.pi * 4.5e9 * time)
    if mangle == "nan":
        signal[100] = np.nan
    elif mangle == "short":
        time, signal = time[:500], signal[:500]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        spectrum_lines(time, signal, [4.5e9], 2e-9)


# ------------------------------------------------------------------------------
# Cubic term and intercept
# ------------------------------------------------------------------------------

def cubic(x, a1=3.0, a3=-40.0):
    return a1 * x + a3 * x ** 3


def test_cubic_term_comes_back_from_a_single_tone_sweep():
    a1, a3 = 3.0, -40.0
    time = sampled(4e-9)
    amplitudes = np.array([0.005, 0.01, 0.02, 0.03, 0.04])
    responses = []
    for amplitude in amplitudes:
        output = cubic(amplitude * np.cos(2 * np.pi * 4.5e9 * time), a1, a3)
        (line,) = spectrum_lines(time, output, [4.5e9], 2e-9)
        responses.append(line / amplitude)
    kappa, small_signal = cubic_ratio(amplitudes, np.array(responses))
    assert small_signal.real == pytest.approx(a1, rel=1e-3)
    assert cubic_coefficient(a1, kappa) == pytest.approx(a3, rel=1e-2)


def test_intercept_of_a_known_cubic_within_a_tenth_of_a_db():
    # cubic behind a matched 50 ohm input: each tone reaches it at half the
    # source voltage, and IIP3 = (4/3 a1/|a3|) / (2 * 50 ohm)
    a1, a3 = 3.0, -40.0
    expected = dbm(4 / 3 * a1 / abs(a3) / (2 * 50))
    assert expected == pytest.approx(0.0, abs=1e-9)
    time = sampled(205e-9)
    level = -30.0
    amplitude = available_amplitude(level) / 2
    drive = amplitude * (np.cos(2 * np.pi * TONES[0] * time) + np.cos(2 * np.pi * TONES[1] * time))
    fundamental, products = two_tone_lines(time, cubic(drive, a1, a3), TONES, 200e-9)
    assert intercept(level, fundamental, products) == pytest.approx(expected, abs=0.1)


def test_tones_in_either_order_give_the_same_intercept():
    time = sampled(205e-9)
    amplitude = available_amplitude(-30.0) / 2
    # unequal tones, so the two sides differ
    drive = amplitude * np.cos(2 * np.pi * TONES[0] * time) + 0.7 * amplitude * np.cos(2 * np.pi * TONES[1] * time)
    output = cubic(drive)
    forward = intercept(-30.0, *two_tone_lines(time, output, TONES, 200e-9))
    backward = intercept(-30.0, *two_tone_lines(time, output, TONES[::-1], 200e-9))
    assert forward == pytest.approx(backward, abs=1e-6)


@pytest.mark.parametrize("fundamental, products", [
    ([1.0, 0.9], [0.01, 0.02]),
    ([0.9, 1.0], [0.02, 0.01]),
])
def test_intercept_takes_the_worse_side(fundamental, products):
    # sides at 40 dB and 33.06 dB: IIP3 = -30 + 33.06 / 2
    assert intercept(-30.0, fundamental, products) == pytest.approx(-30 + 20 * math.log10(0.9 / 0.02) / 2, abs=1e-6)


@pytest.mark.parametrize("fundamental, products", [
    ([1.0], [0.01]),
    ([1.0, 0.0], [0.01, 0.01]),
    ([1.0, np.nan], [0.01, 0.01]),
])
def test_garbled_lines_fail(fundamental, products):
    with pytest.raises(MeasureError):
        intercept(-30.0, fundamental, products)


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def test_compression_point_of_a_table():
    assert compression_point([-30, -20, -10, 0], [10, 9.9, 9.5, 8.5]) == pytest.approx(-5.0)


def test_compression_point_of_a_known_cubic():
    # 20 log(1 - 3/4 |a3/a1| A^2) = -1 dB at A^2 = 0.10875 / (3/4 |a3/a1|)
    a1, a3 = 3.0, -40.0
    amplitude_1db = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(a3) / a1))
    expected = dbm((2 * amplitude_1db) ** 2 / (8 * 50))
    levels = np.arange(-40.0, -5.0, 0.25)
    gains = [20 * math.log10(abs(1 + 0.75 * a3 / a1 * (available_amplitude(level) / 2) ** 2)) for level in levels]
    assert compression_point(levels, gains) == pytest.approx(expected, abs=0.05)
    assert compression_point(levels[::-1], gains[::-1]) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("levels, gains", [
    ([-30, -20, -10], [10, 9.9, 9.5]),
    ([-30, -20, -20], [10, 9.9, 8.0]),
    ([-30, -20, -10], [10, np.nan, 8.0]),
    ([-30], [10]),
])
def test_compression_point_fails_without_a_crossing(levels, gains):
    with pytest.raises(MeasureError):
        compression_point(levels, gains)


# ------------------------------------------------------------------------------
# Two-port fit
# ------------------------------------------------------------------------------

def forward(parameters, omega=model.OMEGA, load_capacitance=150e-15, bleed=1e3, z0=50.0):
    """S11, S21 and S22 of the unilateral model, worked by hand."""
    y_in = parameters["g_in"] + 1j * omega * parameters["c_in"] + 1 / (1j * omega * parameters["l_in"])
    series = parameters["r_out"] + 1 / (1j * omega * parameters["c_out"])
    y_out = 1 / series + 1 / bleed
    y_port2 = y_out + 1j * omega * load_capacitance
    s11 = (1 - z0 * y_in) / (1 + z0 * y_in)
    s22 = (1 - z0 * y_port2) / (1 + z0 * y_port2)
    v_in = 1 / (1 + z0 * y_in)
    v_out = parameters["a1"] * v_in / series / (y_port2 + 1 / z0)
    return np.array([[s11, 0.002], [2 * v_out, s22]])


PARAMETERS = {"l_in": 2.77e-9, "g_in": 0.0215, "c_in": 0.62e-12, "a1": 11.5, "r_out": 6.1, "c_out": 5.3e-12}


def test_two_port_parameters_come_back():
    found = fit_two_port(forward(PARAMETERS), 2.77e-9)
    for name, number in PARAMETERS.items():
        assert found[name] == pytest.approx(number, rel=1e-9)


def test_fit_reads_forward_gain_not_reverse():
    s = forward(PARAMETERS)
    reverse = s.copy()
    reverse[0, 1], reverse[1, 0] = s[1, 0], s[0, 1]
    assert fit_two_port(reverse, 2.77e-9)["a1"] == pytest.approx(PARAMETERS["a1"] * abs(s[0, 1] / s[1, 0]), rel=1e-9)


def test_input_more_inductive_than_the_coil_takes_a_smaller_coil():
    # 2 nH alone: B = -1 / (omega 2 nH), beyond what the 2.77 nH coil gives
    parameters = dict(PARAMETERS, l_in=2e-9, c_in=0.0)
    found = fit_two_port(forward(parameters), 2.77e-9)
    assert found["l_in"] == pytest.approx(2e-9, rel=1e-9)
    assert found["c_in"] == 0.0
    assert found["a1"] == pytest.approx(PARAMETERS["a1"], rel=1e-9)


def test_inductive_output_fails():
    s = forward(PARAMETERS)
    s[1, 1] = 0.2 + 0.5j
    with pytest.raises(MeasureError):
        fit_two_port(s, 2.77e-9)


BAND = 3.1e9 + 50e6 * np.arange(55)


def test_s_matrix_takes_the_point_at_four_and_a_half_gigahertz(tmp_path):
    s21 = np.where(np.isclose(BAND, 4.5e9), 4.0, 2.0)
    two_port(tmp_path / "band.txt", BAND, 0.1, 0.01, s21, 0.2)
    s = model.s_matrix(tmp_path / "band.txt")
    assert s[1, 0] == pytest.approx(4.0) and s[0, 1] == pytest.approx(0.01)
    two_port(tmp_path / "off.txt", BAND + 10e6, 0.1, 0.01, 2.0, 0.2)
    with pytest.raises(MeasureError):
        model.s_matrix(tmp_path / "off.txt")


@pytest.mark.parametrize("first, second", [(2.0, 2.0 * 10 ** (1 / 20)), (2.0 * 10 ** (1 / 20), 2.0)])
def test_band_error_is_the_largest_difference_either_way(tmp_path, first, second):
    # one point 1 dB apart, the rest 0.1 dB apart
    core = np.full(55, 2.0)
    model_s21 = np.full(55, 2.0 * 10 ** (0.1 / 20))
    core[10], model_s21[10] = first, second
    two_port(tmp_path / "core.txt", BAND, 0.1, 0.0, core, 0.2)
    two_port(tmp_path / "model.txt", BAND, 0.1, 0.0, model_s21, 0.2)
    assert model.band_error_db(model.s_band(tmp_path / "core.txt"), model.s_band(tmp_path / "model.txt")) == pytest.approx(1.0, abs=1e-6)
    two_port(tmp_path / "short.txt", BAND[:-1], 0.1, 0.0, 2.0, 0.2)
    with pytest.raises(MeasureError):
        model.band_error_db(model.s_band(tmp_path / "core.txt"), model.s_band(tmp_path / "short.txt"))


def test_coil_inductance_from_the_netlist():
    assert model.coil_inductance("XL1 rfin vss coil l=2.77n\n") == pytest.approx(2.77e-9)
    with pytest.raises(MeasureError):
        model.coil_inductance("XL2 rfin rfb coil l=1.8n\n")


def test_printed_figures_must_be_numbers_and_unique():
    assert model.printed("a = 1.5\nb = 2\n") == {"a": 1.5, "b": 2.0}
    with pytest.raises(MeasureError):
        model.printed("a = 1.5\na = 2\n")
    with pytest.raises(MeasureError):
        model.printed("a = nope\n")


# ------------------------------------------------------------------------------
# The compiled model in ngspice
# ------------------------------------------------------------------------------

def model_run(tmp_path, parameters, name, runs=""):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf not found")
    osdi = model.compile_model(tmp_path)
    (tmp_path / "header.spice").write_text(TT_LIBRARIES)
    (tmp_path / "card.spice").write_text(model.model_card(parameters))
    text = model.deck_text(name, tmp_path / "header.spice", tmp_path / "card.spice", model.MODEL_INSTANCE, runs, osdi)
    return run_deck(text.replace("wrdata model_sp_", "wrdata run_sp_"), tmp_path)


FITTED = {"l_in_hg": 2.77e-9, "l_in_lg": 2.77e-9, "g_in_hg": 0.0225, "c_in_hg": 0.69e-12, "a1_hg": 11.0, "r_out_hg": 6.0, "c_out_hg": 5.4e-12,
          "g_in_lg": 0.0201, "c_in_lg": 0.32e-12, "a1_lg": 3.6, "r_out_lg": 5.6, "c_out_lg": 5.2e-12,
          "a3_hg": -300.0, "a3_lg": -30.0, "idd_hg": 12.5e-3, "idd_lg": 12.1e-3, "r_iref": 4.5e3,
          "rn": 20.0, "g_u": 0.0, "g_cor": 0.0, "b_cor": 0.0}


def test_model_gives_back_its_two_port(tmp_path):
    log = model_run(tmp_path, FITTED, "sp")
    figures = model.printed(log)
    assert figures["idd_hg_a"] == pytest.approx(12.5e-3, rel=1e-6)
    assert figures["idd_lg_a"] == pytest.approx(12.1e-3, rel=1e-6)
    for mode in ("hg", "lg"):
        found = fit_two_port(model.s_matrix(tmp_path / f"run_sp_{mode}.txt"), 2.77e-9)
        for name in ("l_in", "g_in", "c_in", "a1", "r_out", "c_out"):
            # the lowgain pin sits 1 kohm from its source, so the mode is exact
            assert found[name] == pytest.approx(FITTED[f"{name}_{mode}"], rel=1e-4), (mode, name)


def test_model_noise_gives_back_its_noise_parameters(tmp_path):
    # Fmin 1.6 dB, Rn 18 ohm, Yopt 16 - j7 mS: a source off 50 ohm sees more
    f_min, rn, y_opt = 10 ** 0.16, 18.0, 0.016 - 0.007j
    rn, g_u, y_cor = correlation(f_min, rn, y_opt)
    parameters = dict(FITTED, rn=rn, g_u=g_u, g_cor=y_cor.real, b_cor=y_cor.imag)
    log = model_run(tmp_path, parameters, "noise", model.noise_runs())
    found = model.noise_fit({name[len("inoise_"):]: number for name, number in model.printed(log).items()
                             if name.startswith("inoise_")})
    assert found[0] == pytest.approx(f_min, rel=1e-3)
    assert found[1] == pytest.approx(18.0, rel=1e-3)
    assert found[2] == pytest.approx(y_opt, rel=1e-3)


def test_model_two_tone_intercept_matches_its_cubic(tmp_path):
    # IIP3 at rfin is 4/3 a1/|a3| in peak volts squared; the source must make
    # |1 + 50 Yin|^2 times that available, over 8 x 50 ohm
    log_folder = tmp_path / "run"
    log_folder.mkdir()
    osdi = model.compile_model(log_folder)
    (log_folder / "header.spice").write_text(TT_LIBRARIES)
    (log_folder / "card.spice").write_text(model.model_card(FITTED))
    runs = model.transient_runs([-30.0], model.TWO_TONE_SETTLE + model.TWO_TONE_WINDOW, model.TWO_TONE_STEP, "twotone")
    text = model.deck_text("twotone", log_folder / "header.spice", log_folder / "card.spice", model.MODEL_INSTANCE,
                           runs, osdi)
    run_deck(text, log_folder)
    time, vectors = model.read_table(log_folder / "twotone_0.txt")
    fundamental, products = two_tone_lines(time, vectors["v(rfout)"], model.TONES, model.TWO_TONE_WINDOW)

    omega = model.OMEGA
    y_in = FITTED["g_in_lg"] + 1j * omega * FITTED["c_in_lg"] + 1 / (1j * omega * 2.77e-9)
    squared = 4 / 3 * FITTED["a1_lg"] / abs(FITTED["a3_lg"])
    expected = dbm(squared * abs(1 + 50 * y_in) ** 2 / (8 * 50))
    assert intercept(-30.0, fundamental, products) == pytest.approx(expected, abs=0.1)


def test_model_output_holds_at_its_peak_instead_of_folding_back(tmp_path):
    # a3_lg = -300 puts the cubic's peak at 63 mV at rfin; -20, -10 and 0 dBm
    # drive rfin to about 30, 100 and 300 mV
    parameters = dict(FITTED, a3_lg=-300.0)
    levels = (-20.0, -10.0, 0.0)
    runs = model.transient_runs(levels, model.SWEEP_STOP, model.SWEEP_STEP, "run_sweep", [("lg", 1)])
    model_run(tmp_path, parameters, "sweep", runs)
    _, outputs = model.sweep(tmp_path, "run_sweep", levels, model.SWEEP_WINDOW)
    amplitude = np.abs(outputs)
    assert amplitude[1] > amplitude[0]
    assert amplitude[2] >= amplitude[1]
    # a clipped sine at the peak output 2/3 a1 v_peak gives at most 4/pi of it
    # at the fundamental, divided down by the output branch into the load
    ceiling = 4 / np.pi * 2 / 3 * 3.6 * np.sqrt(3.6 / 900)
    assert amplitude[2] < ceiling


# ------------------------------------------------------------------------------
# Missing runs
# ------------------------------------------------------------------------------

def test_sweep_without_its_tables_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.sweep(tmp_path, "core_sweep_lg", model.SWEEP_DBM["lg"], model.SWEEP_WINDOW)


def test_noise_fit_without_every_source_fails():
    printed = {name: 1e-9 for name, _, _ in model.SOURCES[:-1]}
    with pytest.raises(MeasureError):
        model.noise_fit(printed)


@pytest.mark.parametrize("module", ["lnameas.model", "lnameas.twotone"])
def test_commands_fail_without_signoff_environment(tmp_path, module):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not set" in result.stderr
