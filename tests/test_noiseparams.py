# ==============================================================================
# test_noiseparams.py: noise parameters, known answers
# ==============================================================================

import numpy as np
import pytest

from conftest import ROOT  # noqa: F401
from lnameas.noiseparams import correlation, noise_factor, noise_parameters
from lnameas.wrdata import MeasureError

# source impedances: 50 ohm, 25 ohm, 100 ohm, 50 ohm with +j50 and -j50
IMPEDANCES = np.array([50, 25, 100, 50 + 50j, 50 - 50j, 30 + 20j])
ADMITTANCES = 1 / IMPEDANCES


def tee_pad_noise_factor(source_impedance, first=50 / 3, shunt=200 / 3, second=50 / 3):
    """Noise factor of a resistive tee at 290 K as the inverse of its available
    gain, worked from the Thevenin source seen at its output."""
    through = shunt / (first + source_impedance + shunt)
    output = second + shunt * (first + source_impedance) / (shunt + first + source_impedance)
    gain = np.abs(through) ** 2 * source_impedance.real / output.real
    return 1 / gain


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_synthetic_parameters_come_back():
    y_opt = 0.012 - 0.006j
    factors = noise_factor(1.35, 21.0, y_opt, ADMITTANCES)
    f_min, rn, found = noise_parameters(ADMITTANCES, factors)
    assert f_min == pytest.approx(1.35, rel=1e-9)
    assert rn == pytest.approx(21.0, rel=1e-9)
    assert found == pytest.approx(y_opt, rel=1e-9)


def test_matched_six_db_tee_pad():
    # Fmin = 4 at 50 ohm; Rn = (R1 || R2 + R3) ((R1 + R2) / R2)^2 = 46.875 ohm
    factors = tee_pad_noise_factor(IMPEDANCES)
    assert factors[0] == pytest.approx(4.0, rel=1e-9)
    f_min, rn, y_opt = noise_parameters(ADMITTANCES, factors)
    assert 10 * np.log10(f_min) == pytest.approx(6.0206, abs=1e-3)
    assert rn == pytest.approx(46.875, rel=1e-6)
    assert y_opt == pytest.approx(0.02 + 0j, abs=1e-9)


def test_unequal_tee_has_its_optimum_off_fifty_ohm():
    # R1 = 10, R2 = 100, R3 = 40: Rn = (9.0909 + 40) (110 / 100)^2 = 59.4 ohm
    factors = tee_pad_noise_factor(IMPEDANCES, 10.0, 100.0, 40.0)
    f_min, rn, y_opt = noise_parameters(ADMITTANCES, factors)
    assert rn == pytest.approx((1000 / 110 + 40) * 1.21, rel=1e-6)
    # a resistive network has a real optimum
    assert abs(y_opt.imag) < 1e-9
    # the optimum is the best of a fine sweep of real source resistances
    resistances = np.linspace(5, 500, 20000)
    best = resistances[np.argmin(tee_pad_noise_factor(resistances + 0j, 10.0, 100.0, 40.0))]
    assert 1 / y_opt.real == pytest.approx(best, rel=1e-3)
    assert f_min == pytest.approx(tee_pad_noise_factor(np.array([1 / y_opt.real + 0j]), 10.0, 100.0, 40.0)[0], rel=1e-9)


def test_order_of_the_sources_does_not_matter():
    factors = noise_factor(1.5, 30.0, 0.015 + 0.004j, ADMITTANCES)
    order = np.array([5, 2, 0, 4, 1, 3])
    forward = noise_parameters(ADMITTANCES, factors)
    backward = noise_parameters(ADMITTANCES[order], factors[order])
    assert forward == pytest.approx(backward, rel=1e-9)


def test_correlation_rebuilds_the_noise_factor():
    f_min, rn, y_opt = 1.4, 18.0, 0.016 - 0.007j
    rn_back, g_u, y_cor = correlation(f_min, rn, y_opt)
    rebuilt = 1 + g_u / ADMITTANCES.real + rn_back / ADMITTANCES.real * np.abs(ADMITTANCES + y_cor) ** 2
    assert rebuilt == pytest.approx(noise_factor(f_min, rn, y_opt, ADMITTANCES), rel=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("admittances, factors", [
    (ADMITTANCES[:3], np.array([2.0, 2.1, 2.2])),
    (ADMITTANCES, np.array([2.0, 2.1, np.nan, 2.0, 2.0, 2.0])),
    (ADMITTANCES, np.array([2.0, 2.1, 0.5, 2.0, 2.0, 2.0])),
    (np.array([0.02, 0.02, 0.02, 0.02]), np.array([2.0, 2.0, 2.0, 2.0])),
    (ADMITTANCES, np.ones(5)),
])
def test_bad_input_fails(admittances, factors):
    with pytest.raises(MeasureError):
        noise_parameters(admittances, factors)
