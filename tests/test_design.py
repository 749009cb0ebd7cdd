# ==============================================================================
# test_design.py: design equations against hand-worked numbers
# ==============================================================================

import re

import numpy as np
import pytest

from conftest import ROOT
from design import equations as eq
from design.lna_design import CENTRE_HZ, COIL_Q, Choices, size_ladder, source_side
from design.modelcard import device


def test_ladder_equation_2_31():
    # L1 = 50 / (2 pi 3.1 GHz) = 2.567 nH, C2 = 1.027 pF; L2 = 50 / (2 pi 5.8 GHz) = 1.372 nH, C1 = 0.549 pF
    ladder = eq.ladder_thesis(3.1e9, 5.8e9, 50)
    assert ladder["l1"] == pytest.approx(2.567e-9, rel=1e-3)
    assert ladder["c2"] == pytest.approx(1.027e-12, rel=1e-3)
    assert ladder["l2"] == pytest.approx(1.372e-9, rel=1e-3)
    assert ladder["c1"] == pytest.approx(0.5488e-12, rel=1e-3)


def test_miller_equation_2_29():
    # gm RL = 0.2 x 45 = 9: C_M = 10 x 100 fF, R_M = 4.5 ohm x (1 + 50 / 100)
    r_m, c_m = eq.miller_thesis(0.2, 45, 50e-15, 100e-15)
    assert c_m == pytest.approx(1.0e-12)
    assert r_m == pytest.approx(6.75)


def test_input_equations_2_30():
    # R_IN = 6.75 x (1.0 / 1.2)^2 = 4.6875 ohm, C_IN = 0.2 pF + 10 x 0.1 pF
    r_in, c_in = eq.input_thesis(0.2, 45, 50e-15, 0.2e-12, 60e-15, 40e-15)
    assert r_in == pytest.approx(4.6875)
    assert c_in == pytest.approx(1.2e-12)


def test_full_miller_form_reduces_to_2_29_without_load_capacitance():
    frequency = 4.5e9
    z_feedback = 1 / (2j * np.pi * frequency * 100e-15)
    z_m = eq.miller_full(z_feedback, 45.0, 0.2)
    r_m, c_m = eq.miller_thesis(0.2, 45, 0, 100e-15)
    r_series, c_series = eq.series_rc(z_m, frequency)
    assert r_series == pytest.approx(r_m)
    assert c_series == pytest.approx(c_m)


def test_gm_effective_is_degenerated_by_re():
    # 6 mA: VT / I_C = 4.31 ohm with n = 1, plus 0.5 ohm of re gives 0.208 S
    assert eq.gm_effective(6e-3, 1.0, 0.5) == pytest.approx(1 / (0.025865 / 6e-3 + 0.5), rel=1e-3)


def test_transimpedance_of_a_resistive_feedback_stage():
    # gm = 0.2, RF = 500, RL = 50: -(100 - 1) x 50 / 11 = -450 ohm
    assert eq.transimpedance(500.0, 50.0, 0.2) == pytest.approx(-450.0)


def test_model_card_values_at_q1_size():
    # six npn13G2 of ten emitters: (6.93 + 22) x 0.4^0.95 / 6 ohm of base resistance
    q1 = device(10, 6)
    assert q1["rb"] == pytest.approx(28.93 * 0.4 ** 0.95 / 6, rel=1e-3)
    assert q1["re"] == pytest.approx(7.13 * 0.4 / 6, rel=1e-3)
    assert 150e-15 < q1["cje"] < 190e-15
    assert 90e-15 < q1["cmu"] < 120e-15


def test_schematic_ladder_is_the_designed_one():
    # coil values as the levels above carry them, against the sized ladder
    text = (ROOT / "spice/lna.spice").read_text()
    coils = {name: float(value) * 1e-9 for name, value in re.findall(r"^X(L\d)\s.*coil l=([\d.]+)n", text, re.MULTILINE)}
    l1, _, l2 = size_ladder(Choices())
    assert coils["L1"] == pytest.approx(l1, rel=0.02)
    assert coils["L2"] == pytest.approx(l2, rel=0.02)


# ------------------------------------------------------------------------------
# Noise equations
# ------------------------------------------------------------------------------

def collector_voltage(y_base, y_feedback, y_load, y_forward, at_base, at_collector):
    matrix = np.array([[y_base, -y_feedback], [y_forward, y_feedback + y_load]], dtype=complex)
    return np.linalg.solve(matrix, np.array([at_base, at_collector], dtype=complex))[1]


def test_noise_densities():
    # 4 k 290 K 50 ohm = 8.007e-19 V^2/Hz; 2 q 1 mA = 3.204e-22 A^2/Hz
    assert eq.thermal(50.0, 290.0) == pytest.approx(8.0075e-19, rel=1e-4)
    assert eq.shot(1e-3) == pytest.approx(3.2044e-22, rel=1e-4)


def test_collector_shot_of_a_plain_stage_is_one_over_2_gm_rs():
    # no feedback, 50 ohm at the base, gm = IC / VT at 290 K: F - 1 = 1 / (2 gm Rs) = 0.05
    current = 5e-3
    gm = current / eq.thermal_voltage(290.0)
    referred = 50.0 * eq.base_referred(0, 1, 1 / 50.0, gm)
    assert abs(referred) ** 2 * eq.shot(current) / eq.thermal(50.0, 290.0) == pytest.approx(1 / (2 * gm * 50.0))
    assert 1 / (2 * gm * 50.0) == pytest.approx(0.05, rel=0.01)


@pytest.mark.parametrize("at_base, at_collector", [(1.0, 0.0), (0.0, 1.0), (2e-3, -2e-3), (-2e-3, 2e-3), (0.3, 0.7)])
def test_base_referred_current_matches_the_nodal_solution(at_base, at_collector):
    # unequal admittances with feedback, so a swapped node or sign moves the answer
    y_base, y_feedback, y_load, gm = 0.03 + 0.01j, 2e-3 + 4e-3j, 0.022 + 0.003j, 0.19
    y_forward = gm - y_feedback
    referred = eq.base_referred(at_base, at_collector, y_base, y_forward)
    assert collector_voltage(y_base, y_feedback, y_load, y_forward, referred, 0) == pytest.approx(
        collector_voltage(y_base, y_feedback, y_load, y_forward, at_base, at_collector))


def test_transimpedance_to_the_collector():
    # no feedback: -gm Rs RL = -0.2 x 50 x 100 = -1000 ohm
    assert eq.collector_per_base_current(1 / 50.0, 0.0, 1 / 100.0, 0.2) == pytest.approx(-1000.0)
    y_base, y_feedback, y_load, gm = 0.03, 1e-3 + 3e-3j, 0.022, 0.19
    assert eq.collector_per_base_current(y_base, y_feedback, y_load, gm - y_feedback) == pytest.approx(
        collector_voltage(y_base, y_feedback, y_load, gm - y_feedback, 1, 0))


@pytest.mark.parametrize("frequency", [3.1e9, 4.5e9, 5.8e9])
def test_source_side_holds_nyquist(frequency):
    # open-circuit noise at the base from the 50 ohm source and both coil losses,
    # all at one temperature, must be 4kT Re(z_s)
    ladder = size_ladder(Choices())
    side = source_side(Choices(), ladder, frequency)
    loss = 2 * np.pi * CENTRE_HZ / COIL_Q
    total = abs(side["source"]) ** 2 * 50.0 + abs(side["l1"]) ** 2 * ladder[0] * loss + abs(side["l2"]) ** 2 * ladder[2] * loss
    assert total == pytest.approx(side["z"].real, rel=1e-9)
