# ==============================================================================
# test_model.py: block fits, model equations and intercept, known answers
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from kit import TT_LIBRARIES, run_deck
from lnameas import model
from lnameas.model import (OMEGA, OMEGA_OTHER, available_amplitude, compression_point, cubic_ratio, intercept,
                           spectrum_lines, two_tone_lines)
from lnameas.noiseparams import correlation
from lnameas.wrdata import MeasureError
from served import built_cells
from tables import two_port, write_table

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
    assert kappa.real == pytest.approx(3 * a3 / (4 * a1), rel=1e-2)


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
# Levels, gains and noise figure
# ------------------------------------------------------------------------------

def test_levels_and_gains_known_answers():
    # 0 dBm available from 50 ohm is 0.632 V open circuit
    assert available_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    # 0.05 V at the load from 0.02 V open circuit (-30 dBm): 20 log 5
    assert model.transducer_gain_db([-30.0], [0.05]) == pytest.approx([20 * math.log10(5)], abs=1e-9)
    # 1 V peak into 50 ohm is 10 mW
    assert model.output_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert model.two_tone_powers([1.0, 0.5], [0.01, 0.02]) == pytest.approx((10 + 20 * math.log10(0.5),
                                                                             10 + 20 * math.log10(0.02)), abs=1e-9)


def test_noise_figure_of_a_known_input_noise():
    # input noise equal to the 290 K source's own: 3.01 dB
    source = math.sqrt(4 * model.BOLTZMANN * model.T0 * 50)
    assert model.noise_figure_db(source) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert model.noise_figure_db(source / 2) == pytest.approx(10 * math.log10(1.25), abs=1e-9)
    with pytest.raises(MeasureError):
        model.noise_figure_db(0.0)


def test_sweep_kappa_of_a_known_cubic():
    # y = a1 x + a3 x^3 at rfin: kappa = 3 a3 / (4 a1); levels past 1 dB are left out;
    # a compressing cubic gives the sign -1 and an expanding one +1
    levels = np.array([-45.0, -40.0, -35.0, -30.0, -25.0, 0.0])
    inputs = np.array([available_amplitude(level) / 2 for level in levels])
    for a1, a3, sign in ((3.0, -40.0, -1.0), (3.0, 40.0, 1.0)):
        outputs = a1 * inputs + 0.75 * a3 * inputs ** 3
        kappa, found = model.sweep_kappa(levels, inputs + 0j, outputs + 0j)
        assert kappa.real == pytest.approx(3 * a3 / (4 * a1), rel=1e-6)
        assert found == sign


def test_sweep_kappa_sign_follows_the_gain_not_the_real_part():
    # H(A) = h (1 + (eps + j k) A^2 - d A^4): the real part of kappa (eps) is
    # positive, but the fourth-order term makes the magnitude fall across the
    # levels, so the sign is -1; without that term the magnitude rises, +1
    levels = np.array([-45.0, -40.0, -35.0, -30.0, -27.0])
    inputs = np.array([available_amplitude(level) / 2 for level in levels]) + 0j
    for d, sign in ((1.5e6, -1.0), (0.0, 1.0)):
        response = 2.0 * (1 + (10.0 + 300.0j) * np.abs(inputs) ** 2 - d * np.abs(inputs) ** 4)
        gain = model.transducer_gain_db(levels, inputs * response)
        assert np.all(gain >= gain[0] - 1.0)
        assert (gain[-1] < gain[0]) == (sign < 0)
        kappa, found = model.sweep_kappa(levels, inputs, inputs * response)
        assert kappa.real > 0
        assert abs(kappa) > 100
        assert found == sign


# ------------------------------------------------------------------------------
# Synthetic blocks of known parameters
# ------------------------------------------------------------------------------

# a stage near the fit at tt
TRUE = {
    "l1": 2.77e-9, "l2": 1.8e-9, "coil_q": 12.0, "c1": 0.51e-12,
    "cb": 2.41e-12, "rb_feed": 1000.0, "gm": 0.156, "rb": 7.1, "r_pi": 4300.0, "c_pi": 93e-15, "cmu": 34e-15,
    "rf": 1630.0, "cf": 118e-15, "rl": 57.8, "ccs": 35e-15,
    "rfb_hg": 595.0, "feedback_block_hg": 3.8e-15, "rls_hg": 31.8, "step_block_hg": 0.144e-12,
    "step_base_conductance_hg": 4.2e-5, "step_base_capacitance_hg": 33e-15,
    "rfb_lg": 281.0, "feedback_block_lg": 0.366e-12, "rls_lg": 29.7, "step_block_lg": 2.39e-12,
    "step_base_conductance_lg": -2.6e-4, "step_base_capacitance_lg": 53e-15,
    "follower_input_conductance": -1.7e-4, "follower_input_capacitance": 72e-15,
    "emitter_gain": 0.95, "emitter_resistance": 5.6, "cout": 5.19e-12, "rout": 995.0,
    "rfb_wiring": 20e-15, "base_wiring": 41e-15, "collector_wiring": 71e-15, "emitter_wiring": 212e-15,
    "rfout_wiring": 41e-15, "base_collector_wiring": 0.8e-15,
}
# Fmin, Rn and Yopt at rfb per mode
NOISE = {"hg": (10 ** 0.15, 14.0, 0.012 - 0.005j), "lg": (10 ** 0.3, 17.0, 0.015 - 0.008j)}
GAIN_NAMES = ("cb", "rb_feed", "gm", "rb", "r_pi", "c_pi", "cmu", "rf", "cf", "rl", "ccs")


def kron(y, kept):
    """Admittance seen at the kept nodes with the others left open."""
    inner = [index for index in range(len(y)) if index not in kept]
    return y[np.ix_(kept, kept)] - y[np.ix_(kept, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)],
                                                                          y[np.ix_(inner, kept)])


def gain_block(p, omega):
    """Y of the gain stage over (rfb, base, col), built node by node."""
    s = 1j * omega
    rfb, base, col, bint, fbmid = range(5)
    y = np.zeros((5, 5), dtype=complex)

    def branch(first, second, admittance):
        y[first, first] += admittance
        if second is not None:
            y[second, second] += admittance
            y[first, second] -= admittance
            y[second, first] -= admittance

    branch(rfb, base, s * p["cb"])
    branch(base, None, 1 / p["rb_feed"])
    branch(base, bint, 1 / p["rb"])
    branch(bint, None, 1 / p["r_pi"] + s * p["c_pi"])
    y[col, bint] += p["gm"]
    branch(base, col, s * p["cmu"])
    branch(base, fbmid, 1 / p["rf"])
    branch(fbmid, col, s * p["cf"])
    branch(col, None, 1 / p["rl"] + s * p["ccs"])
    return kron(y, [rfb, base, col])


def step_block(p, mode, omega=OMEGA):
    s = 1j * omega
    through = 1 / (p[f"rfb_{mode}"] + 1 / (s * p[f"feedback_block_{mode}"]))
    shunt = p[f"step_base_conductance_{mode}"] + s * p[f"step_base_capacitance_{mode}"]
    load = 1 / (p[f"rls_{mode}"] + 1 / (s * p[f"step_block_{mode}"]))
    return np.array([[shunt + through, -through], [-through, through + load]])


def follower_block(p, omega=OMEGA):
    """Input admittance and gain into the mixer load, and the follower's own
    impedance at rfout with col held."""
    s = 1j * omega
    branch = p["emitter_resistance"] + 1 / (s * p["cout"])
    own = 1 / (1 / branch + 1 / p["rout"])
    port = 1 / (1 / p["rout"] + model.mixer_load(omega))
    gain = p["emitter_gain"] * port / (branch + port)
    input_admittance = p["follower_input_conductance"] + s * p["follower_input_capacitance"]
    return input_admittance, gain, own


def write_block_runs(folder, p):
    """The tables and printed figures of the block runs for parameters p, as
    ngspice would leave them."""
    folder = Path(folder)
    points = np.array(model.GAIN_POINTS)
    impedances = [np.linalg.inv(gain_block(p, 2 * np.pi * frequency)) for frequency in points]
    c1_current = -1j * 2 * np.pi * points * p["c1"]
    for index, driven in enumerate(model.INJECTIONS):
        columns = {f"v({node})": np.array([z[node_index, index] for z in impedances])
                   for node_index, node in enumerate(model.INJECTIONS)}
        write_table(folder / f"gain_{driven}.txt", "frequency", points, dict(columns, **{"i(vc1)": c1_current}))
    for mode in model.MODES:
        y = step_block(p, mode)
        for index, driven in enumerate(("base", "col")):
            write_table(folder / f"step_{mode}_{driven}.txt", "frequency", [model.FREQUENCY],
                        {"i(vbase)": [-y[0, index]], "i(vcol)": [-y[1, index]]})
    input_admittance, gain, own = follower_block(p)
    write_table(folder / "follower_col.txt", "frequency", [model.FREQUENCY],
                {"v(rfout)": [gain], "i(vcol)": [-input_admittance]})
    loaded = 1 / (1 / own + 1 / (50 + 1 / (1j * OMEGA * model.BLOCKING_CAPACITANCE)) + 1j * OMEGA * 150e-15)
    write_table(folder / "follower_out.txt", "frequency", [model.FREQUENCY], {"v(rfout)": [loaded + 0j]})

    base_current = 8e-6
    noise = {}
    for mode, (f_min, rn, y_opt) in NOISE.items():
        for name, resistance, reactance in model.SOURCES:
            _, _, impedance = model.source_impedance(resistance, reactance)
            factor = f_min + rn / (1 / impedance).real * abs(1 / impedance - y_opt) ** 2
            noise[f"inoise_{mode}_{name}"] = math.sqrt((factor - 1) * 4 * model.BOLTZMANN * model.T0 * resistance)
    return {
        "gain": {"idd_gain_a": 6.5e-3, "rb_current_a": base_current, "v_bias": 0.83,
                 "v_base": 0.83 - base_current * p["rb_feed"], "v_col": 1.155, "v_nsink": 0.456,
                 "iref_v": 0.466, "iref_a": 101e-6},
        "step": {"idd_step_hg_a": 2e-8, "idd_step_lg_a": 8e-6},
        "follower": {"idd_follower_a": 5.8e-3, "rout_ohm": p["rout"]},
        "noise": noise,
    }


WIRES = {name: TRUE[name] for name in TRUE if name.endswith("_wiring")}


def fitted(folder, p=TRUE):
    runs = write_block_runs(folder, p)
    return model.fit_blocks(folder, runs, p["l1"], p["l2"], p["coil_q"], WIRES)


# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

def test_gain_stage_comes_back():
    found = model.fit_gain_stage(gain_block(TRUE, OMEGA), TRUE["rb_feed"], gain_block(TRUE, OMEGA_OTHER))
    for name in GAIN_NAMES:
        assert found[name] == pytest.approx(TRUE[name], rel=1e-6), name


def test_feedback_that_does_not_rise_fails():
    with pytest.raises(MeasureError):
        model.feedback_branch(1e-4 + 1e-3j, 0.5e-4 + 1.3e-3j, OMEGA, OMEGA_OTHER)


def test_gain_stage_with_ports_swapped_fails_or_moves():
    # base and col swapped: gm comes out negative or the feedback moves
    y, other = gain_block(TRUE, OMEGA), gain_block(TRUE, OMEGA_OTHER)
    order = [0, 2, 1]
    try:
        found = model.fit_gain_stage(y[np.ix_(order, order)], TRUE["rb_feed"], other[np.ix_(order, order)])
    except MeasureError:
        return
    assert found["gm"] != pytest.approx(TRUE["gm"], rel=0.1)


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_step_network_comes_back(mode):
    found = model.fit_step(step_block(TRUE, mode), mode)
    for name in ("rfb", "feedback_block", "rls", "step_block", "step_base_conductance", "step_base_capacitance"):
        assert found[f"{name}_{mode}"] == pytest.approx(TRUE[f"{name}_{mode}"], rel=1e-9), name


def test_open_switch_branch_is_its_capacitance():
    # a branch whose transfer admittance has a negative real part
    y = step_block(TRUE, "hg")
    through = -2e-6 + 1j * OMEGA * 0.2e-15
    y[0, 1] = y[1, 0] = -through
    found = model.fit_step(y, "hg")
    assert found["rfb_hg"] == model.OPEN_SWITCH_OHM
    assert found["feedback_block_hg"] == pytest.approx(0.2e-15, rel=1e-9)


def test_follower_comes_back():
    found = model.fit_follower(*follower_block(TRUE), TRUE["rout"])
    for name in ("follower_input_conductance", "follower_input_capacitance", "emitter_gain", "emitter_resistance",
                 "cout", "rout"):
        assert found[name] == pytest.approx(TRUE[name], rel=1e-9), name


def test_blocks_come_back_from_their_tables(tmp_path):
    found = fitted(tmp_path)
    for name, number in TRUE.items():
        assert found[name] == pytest.approx(number, rel=1e-6), name
    assert found["idd_hg"] == pytest.approx(6.5e-3 + 2e-8 + 5.8e-3, rel=1e-9)
    assert found["idd_lg"] == pytest.approx(6.5e-3 + 8e-6 + 5.8e-3, rel=1e-9)
    assert found["r_iref"] == pytest.approx(0.466 / 101e-6, rel=1e-9)
    for mode, noise in NOISE.items():
        rn, g_u, y_cor = correlation(*noise)
        assert found[f"rn_{mode}"] == pytest.approx(rn, rel=1e-6)
        assert found[f"g_u_{mode}"] == pytest.approx(g_u, rel=1e-6)
        assert complex(found[f"g_cor_{mode}"], found[f"b_cor_{mode}"]) == pytest.approx(y_cor, rel=1e-6)


@pytest.mark.parametrize("table", ["gain_base.txt", "step_lg_col.txt", "follower_out.txt"])
def test_missing_block_run_fails(tmp_path, table):
    runs = write_block_runs(tmp_path, TRUE)
    (tmp_path / table).unlink()
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path, runs, TRUE["l1"], TRUE["l2"], TRUE["coil_q"], WIRES)


@pytest.mark.parametrize("garble", ["word", "column", "frequency"])
def test_garbled_block_run_fails(tmp_path, garble):
    runs = write_block_runs(tmp_path, TRUE)
    path = tmp_path / "gain_col.txt"
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[1] = lines[1].replace("e", "x", 1)
    elif garble == "column":
        lines[0] = lines[0].replace("v(col)", "v(out)")
    else:
        path.write_text(lines[0] + "\n" + lines[1] + "\n")
        lines = path.read_text().splitlines()
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path, runs, TRUE["l1"], TRUE["l2"], TRUE["coil_q"], WIRES)


BLOCK_PARAMETERS = {
    "step_hg_base.txt": ("rfb_hg", "feedback_block_hg", "rls_hg", "step_block_hg", "step_base_capacitance_hg"),
    "step_lg_base.txt": ("rfb_lg", "feedback_block_lg", "rls_lg", "step_block_lg", "step_base_capacitance_lg"),
    "follower_col.txt": ("emitter_gain", "emitter_resistance", "cout", "follower_input_capacitance"),
}


def rewrite_rows(path, change):
    header, *rows = path.read_text().splitlines()
    values = [[float(word) for word in row.split()] for row in rows]
    path.write_text("\n".join([header] + [" ".join(f"{number:.10e}" for number in change(row)) for row in values]) + "\n")


@pytest.mark.parametrize("table", sorted(BLOCK_PARAMETERS))
@pytest.mark.parametrize("garble", ["columns swapped", "drive doubled"])
def test_step_and_follower_runs_garbled_fail_or_move(tmp_path, table, garble):
    runs = write_block_runs(tmp_path, TRUE)
    if garble == "columns swapped":
        rewrite_rows(tmp_path / table, lambda row: [row[0], *row[3:5], *row[1:3]])
    else:
        rewrite_rows(tmp_path / table, lambda row: [row[0], *(2 * number for number in row[1:])])
    try:
        found = model.fit_blocks(tmp_path, runs, TRUE["l1"], TRUE["l2"], TRUE["coil_q"], WIRES)
    except MeasureError:
        return
    moved = [name for name in BLOCK_PARAMETERS[table] if found[name] != pytest.approx(TRUE[name], rel=0.1, abs=0)]
    assert moved


@pytest.mark.parametrize("group, name", [("gain", "rb_current_a"), ("follower", "rout_ohm"), ("step", "idd_step_lg_a"),
                                         ("noise", "inoise_lg_50_50")])
def test_block_run_without_a_printed_figure_fails(tmp_path, group, name):
    runs = write_block_runs(tmp_path, TRUE)
    del runs[group][name]
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path, runs, TRUE["l1"], TRUE["l2"], TRUE["coil_q"], WIRES)


# ------------------------------------------------------------------------------
# The model's equations
# ------------------------------------------------------------------------------

def ideal_stage():
    """The stage with an ideal transistor and no other loads, where the
    design's Miller and transimpedance forms hold exactly."""
    p = dict(TRUE, rb=1e-6, r_pi=1e15, c_pi=0.0, cmu=0.0, ccs=0.0, rb_feed=1e15, follower_input_conductance=0.0,
             follower_input_capacitance=0.0, base_wiring=0.0, collector_wiring=0.0, base_collector_wiring=0.0)
    for mode in model.MODES:
        p.update({f"rfb_{mode}": 1e15, f"feedback_block_{mode}": 1e-30, f"rls_{mode}": 1e15,
                  f"step_block_{mode}": 1e-30, f"step_base_conductance_{mode}": 0.0,
                  f"step_base_capacitance_{mode}": 0.0})
    return p


def test_stage_follows_the_design_equations():
    from design import equations
    p = ideal_stage()
    s = 1j * OMEGA
    feedback = p["rf"] + 1 / (s * p["cf"])
    z_base, transimpedance = model.stage(p, "hg")
    assert z_base == pytest.approx(equations.miller_full(feedback, p["rl"], p["gm"]), rel=1e-6)
    assert transimpedance == pytest.approx(equations.transimpedance(feedback, p["rl"], p["gm"]), rel=1e-6)
    r_in, c_in = model.input_rc(p, "hg")
    expected = 1 / (s * p["cb"]) + equations.miller_full(feedback, p["rl"], p["gm"])
    assert r_in == pytest.approx(expected.real, rel=1e-6)
    assert c_in == pytest.approx(-1 / (OMEGA * expected.imag), rel=1e-6)


def test_model_response_of_a_plain_chain():
    # ladder and stage reduced to known pieces: no C1, L1 open, lossless L2
    p = dict(ideal_stage(), c1=0.0, l1=1.0, coil_q=1e12, rfb_wiring=0.0, rfout_wiring=0.0, emitter_wiring=0.0,
             rout=1e15, r_in_hg=50.0, c_in_hg=1e3)
    s = 1j * OMEGA
    z_rfb = 50.0 + 1 / (s * 1e3) + s * p["l2"]
    v_rfin = z_rfb / (50 + z_rfb)
    s11, s21, collector_gain = model.model_response(p, "hg")
    assert s11 == pytest.approx((z_rfb - 50) / (z_rfb + 50), abs=1e-6)
    _, transimpedance = model.stage(p, "hg")
    assert collector_gain == pytest.approx(transimpedance / z_rfb, rel=1e-6)
    load = 1 / (1 / 50 + s * 150e-15)
    expected = 2 * v_rfin * transimpedance / z_rfb * p["emitter_gain"] * load / (
        p["emitter_resistance"] + 1 / (s * p["cout"]) + load)
    assert s21 == pytest.approx(expected, rel=1e-6)


def test_cubic_at_the_collector():
    # kappa at rfin of -0.02 per V^2, collector 4 times rfin: 3/4 a3 16 = -0.02;
    # the size is |kappa| and the sign the one given, in both orders
    size = 4 / 3 * math.hypot(0.02, 0.001) / 17
    assert model.cubic_at_collector(-0.02 + 0.001j, -1.0, 4.0 - 1.0j) == pytest.approx(-size, rel=1e-12)
    assert model.cubic_at_collector(-0.02 + 0.001j, 1.0, 4.0 - 1.0j) == pytest.approx(size, rel=1e-12)
    assert model.cubic_at_collector(0.02, 1.0, 2.0) > 0
    with pytest.raises(MeasureError):
        model.cubic_at_collector(-0.02, -1.0, 0.0)
    for sign in (0.0, 2.0, float("nan")):
        with pytest.raises(MeasureError):
            model.cubic_at_collector(-0.02, sign, 4.0)


# ------------------------------------------------------------------------------
# Comparison with the core
# ------------------------------------------------------------------------------

def row_limit(name):
    limits = tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())
    (row,) = [spec for spec in limits["spec"] if spec["name"] == name]
    return row["max"]


@pytest.mark.parametrize("order", ["core first", "model first"])
def test_comparison_one_db_apart_reads_one_db(order):
    core = np.array([[0.1, 0.01], [5.0 * np.exp(0.3j), 0.2]])
    other = core.copy()
    other[1, 0] *= 10 ** (1 / 20)
    pair = (core, other) if order == "core first" else (other, core)
    assert model.s21_error_db(*pair) == pytest.approx(1.0, abs=1e-9)
    # reverse transmission is not the figure
    swapped = other.copy()
    swapped[0, 1], swapped[1, 0] = other[1, 0], core[1, 0]
    assert model.s21_error_db(core, swapped) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("mode, low, high", [("hg", 0.50, 0.60), ("lg", 0.20, 0.30)])
def test_model_from_blocks_with_a_high_load_misses_the_core(tmp_path, mode, low, high):
    # core: the stage with TRUE's RL; blocks: RL 20 % high. In low gain RLS
    # carries most of the load, so the miss is smaller there and the row
    # does not see it.
    for folder in ("core", "high"):
        (tmp_path / folder).mkdir()
    core_p = fitted(tmp_path / "core")
    core = model.model_response(core_p, mode)
    model_p = fitted(tmp_path / "high", dict(TRUE, rl=1.2 * TRUE["rl"]))
    assert model_p["rl"] == pytest.approx(1.2 * TRUE["rl"], rel=1e-6)
    found = model.model_response(model_p, mode)
    error = model.s21_error_db(np.array([[core[0], 0], [core[1], 0]]), np.array([[found[0], 0], [found[1], 0]]))

    # expected: the stage's own transimpedance and input with RL scaled
    expected_p = dict(core_p, rl=1.2 * TRUE["rl"])
    expected_p[f"r_in_{mode}"], expected_p[f"c_in_{mode}"] = model.input_rc(expected_p, mode)
    expected = abs(20 * math.log10(abs(model.model_response(expected_p, mode)[1] / core[1])))
    assert error == pytest.approx(expected, rel=1e-6)
    assert low < error < high
    assert (error > row_limit(f"model_{mode}")) == (mode == "hg")


def test_model_from_unchanged_blocks_meets_the_core(tmp_path):
    found = fitted(tmp_path)
    core = dict(TRUE)
    for mode in model.MODES:
        core[f"r_in_{mode}"], core[f"c_in_{mode}"] = model.input_rc(core, mode)
        expected, got = model.model_response(core, mode)[1], model.model_response(found, mode)[1]
        error = model.s21_error_db(np.array([[0, 0], [expected, 0]]), np.array([[0, 0], [got, 0]]))
        assert error < 1e-6


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

CASE = (ROOT / "tests/cases/model_core.spice").read_text()


def test_wiring_of_the_rf_nodes():
    found = model.wiring(CASE)
    assert found == pytest.approx({"rfb_wiring": 20e-15, "base_wiring": 34e-15, "collector_wiring": 65e-15,
                                   "emitter_wiring": 200e-15, "rfout_wiring": 40e-15,
                                   "base_collector_wiring": 1e-15}, rel=1e-12)
    with pytest.raises(MeasureError):
        model.wiring(re.sub(r"^Cw.*\n", "", CASE, flags=re.MULTILINE))
    with pytest.raises(MeasureError):
        model.wiring(built_cells())


def test_block_cells_carry_their_own_wiring():
    text = model.block_cells(CASE + built_cells())
    cells = {name: body for name, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)}
    assert set(cells) == set(model.LEAVES)
    wires = {name: sorted(" ".join(line.split()[1:]) for line in body.splitlines() if line.startswith("Cwire"))
             for name, body in cells.items()}
    assert wires == {
        "lna_gain": ["fbmid vss 7f"],
        "lna_step": ["fbbase fbsw 2f", "fbbase vss 4f", "loadsw vss 5f"],
        "lna_follower": [],
        "lna_bias": ["nsink vss 100f"],
    }


def test_ladder_capacitor_from_the_served_core():
    assert model.ladder_capacitor(CASE) == "XC1 c1top 0 cap_cmim l=18.4u w=18.4u"
    with pytest.raises(MeasureError):
        model.ladder_capacitor(CASE.replace("X0 rfin vss", "X0 rfin rfb"))


def test_coils_from_the_netlists():
    assert model.coil_inductances("XL1 rfin vss coil l=2.77n\nXL2 rfin rfb coil l=1.8n\n") == pytest.approx((2.77e-9, 1.8e-9))
    with pytest.raises(MeasureError):
        model.coil_inductances("XL2 rfin rfb coil l=1.8n\n")
    assert model.coil_q(".param rs = {2 * 3.14159265 * 4.5e9 * l / 12}\n") == 12.0
    assert model.coil_q() == 12.0
    with pytest.raises(MeasureError):
        model.coil_q(".param rs = 1\n")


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


def test_printed_figures_must_be_numbers_and_unique():
    assert model.printed("a = 1.5\nb = 2\n") == {"a": 1.5, "b": 2.0}
    with pytest.raises(MeasureError):
        model.printed("a = 1.5\na = 2\n")
    with pytest.raises(MeasureError):
        model.printed("a = nope\n")


# ------------------------------------------------------------------------------
# The compiled model in ngspice
# ------------------------------------------------------------------------------

def card(**changes):
    p = dict(TRUE, r_iref=4.5e3, idd_hg=12.5e-3, idd_lg=12.1e-3, a3_hg=-3.0, a3_lg=-9.0)
    for mode in model.MODES:
        p[f"r_in_{mode}"], p[f"c_in_{mode}"] = model.input_rc(p, mode)
        p.update({f"rn_{mode}": 14.0, f"g_u_{mode}": 0.0, f"g_cor_{mode}": 0.0, f"b_cor_{mode}": 0.0})
    p.update(changes)
    return p


def model_run(tmp_path, parameters, name, runs=""):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf not found")
    osdi = model.compile_model(tmp_path)
    (tmp_path / "header.spice").write_text(TT_LIBRARIES)
    (tmp_path / "card.spice").write_text(model.model_card(parameters))
    text = model.deck_text(name, tmp_path / "header.spice", tmp_path / "card.spice", model.MODEL_INSTANCE, runs, osdi)
    return run_deck(text.replace("wrdata model_sp_", "wrdata run_sp_"), tmp_path)


def test_card_holds_every_fitted_parameter(tmp_path):
    text = model.model_card(card())
    written = set(re.findall(r"^\+ (\w+) =", text, re.MULTILINE))
    assert written == model.CARD - {"logic_width"}


def test_compiled_model_follows_its_equations(tmp_path):
    parameters = card()
    log = model_run(tmp_path, parameters, "sp")
    figures = model.printed(log)
    assert figures["idd_hg_a"] == pytest.approx(12.5e-3, rel=1e-6)
    assert figures["idd_lg_a"] == pytest.approx(12.1e-3, rel=1e-6)
    for mode in model.MODES:
        frequency, s = model.s_band(tmp_path / f"run_sp_{mode}.txt")
        for index in (0, 28, 54):
            s11, s21, _ = model.model_response(parameters, mode, 2 * np.pi * frequency[index])
            # the lowgain pin sits 1 kohm from its source, so the mode is exact
            assert s[index, 1, 0] == pytest.approx(s21, rel=1e-4), (mode, frequency[index])
            assert s[index, 0, 0] == pytest.approx(s11, rel=1e-4, abs=1e-5), (mode, frequency[index])


def test_model_noise_gives_back_its_noise_parameters(tmp_path):
    # noise at rfb, seen through a transparent ladder (L1 open, L2 and C1 gone)
    # and a noiseless Rout
    f_min, rn, y_opt = 10 ** 0.16, 18.0, 0.016 - 0.007j
    rn, g_u, y_cor = correlation(f_min, rn, y_opt)
    parameters = card(l1=1.0, l2=1e-15, c1=0.0, rfb_wiring=0.0, rout=1e12, rn_hg=rn, g_u_hg=g_u, g_cor_hg=y_cor.real,
                      b_cor_hg=y_cor.imag)
    log = model_run(tmp_path, parameters, "noise", model.noise_runs())
    found = model.noise_fit({name[len("inoise_"):]: number for name, number in model.printed(log).items()
                             if name.startswith("inoise_")})
    assert found[0] == pytest.approx(f_min, rel=1e-3)
    assert found[1] == pytest.approx(18.0, rel=1e-3)
    assert found[2] == pytest.approx(y_opt, rel=1e-3)


def test_model_two_tone_intercept_matches_its_cubic(tmp_path):
    # the collector swings |G| times rfin, so IIP3 at rfin is 4 / (3 |a3| G^2)
    # in peak volts squared; the source must make |1 + 50 Yin|^2 times that
    # available, over 8 x 50 ohm
    parameters = card()
    folder = tmp_path / "run"
    folder.mkdir()
    osdi = model.compile_model(folder)
    (folder / "header.spice").write_text(TT_LIBRARIES)
    (folder / "card.spice").write_text(model.model_card(parameters))
    runs = model.transient_runs([-30.0], model.TWO_TONE_SETTLE + model.TWO_TONE_WINDOW, model.TWO_TONE_STEP, "twotone")
    text = model.deck_text("twotone", folder / "header.spice", folder / "card.spice", model.MODEL_INSTANCE, runs, osdi)
    run_deck(text, folder)
    time, vectors = model.read_table(folder / "twotone_0.txt")
    fundamental, products = two_tone_lines(time, vectors["v(rfout)"], model.TONES, model.TWO_TONE_WINDOW)

    s11, _, collector_gain = model.model_response(parameters, "lg")
    y_in = (1 - s11) / (50 * (1 + s11))
    squared = 4 / (3 * abs(parameters["a3_lg"]) * abs(collector_gain) ** 2)
    expected = dbm(squared * abs(1 + 50 * y_in) ** 2 / (8 * 50))
    assert intercept(-30.0, fundamental, products) == pytest.approx(expected, abs=0.1)


def test_model_output_holds_at_its_peak_instead_of_folding_back(tmp_path):
    # a3_lg = -30 puts the cubic's peak at 105 mV at col; -30, -15 and 0 dBm
    # drive col to about 30, 170 and 950 mV
    parameters = card(a3_lg=-30.0)
    levels = (-30.0, -15.0, 0.0)
    runs = model.transient_runs(levels, model.SWEEP_STOP, model.SWEEP_STEP, "run_sweep", [("lg", 1)])
    model_run(tmp_path, parameters, "sweep", runs)
    _, outputs = model.sweep(tmp_path, "run_sweep", levels, model.SWEEP_WINDOW)
    amplitude = np.abs(outputs)
    assert amplitude[1] > amplitude[0]
    assert amplitude[2] >= amplitude[1]
    # a clipped sine at the peak drive 2/3 v_peak gives at most 4/pi of it at
    # the fundamental, carried from the drive to rfout as in small signal
    s11, s21, collector_gain = model.model_response(parameters, "lg")
    drive_to_rfout = abs(s21 / 2 / ((1 + s11) / 2 * collector_gain))
    ceiling = 4 / np.pi * 2 / 3 * math.sqrt(1 / 90) * drive_to_rfout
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
