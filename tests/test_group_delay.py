# ==============================================================================
# test_group_delay.py: group delay of S21, known answers
# ==============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lnameas.group_delay import figures, group_delay
from lnameas.wrdata import MeasureError
from tables import two_port

FREQUENCY = np.linspace(3.1e9, 5.8e9, 55)


def delayed(frequency, delay, slope=0.0):
    """S21 of gain 5 whose group delay is delay + slope (f - 3.1 GHz)."""
    offset = frequency - 3.1e9
    phase = -2 * math.pi * (delay * frequency + slope * offset ** 2 / 2)
    return 5 * np.exp(1j * phase)


@pytest.mark.parametrize("delay", [40e-12, 80e-12])
def test_pure_delay(delay):
    assert group_delay(FREQUENCY, delayed(FREQUENCY, delay)) == pytest.approx(delay, rel=1e-9)


def test_sign_of_the_phase():
    assert group_delay(FREQUENCY, np.conj(delayed(FREQUENCY, 80e-12))) == pytest.approx(-80e-12, rel=1e-9)


@pytest.mark.parametrize("slope", [10e-12 / 1e9, -10e-12 / 1e9], ids=["rising", "falling"])
def test_spread_in_either_order(tmp_path, slope):
    # 80 ps at 3.1 GHz, 27 ps more or less at 5.8 GHz
    s21 = delayed(FREQUENCY, 80e-12, slope)
    two_port(tmp_path / "sp_hg.txt", FREQUENCY, 0.1, 0.01, s21, 0.2)
    result = figures(tmp_path)
    ends = sorted([80.0, 80.0 + slope * 2.7e9 * 1e12])
    assert result["gd_hg_min_ps"] == pytest.approx(ends[0], rel=1e-6)
    assert result["gd_hg_max_ps"] == pytest.approx(ends[1], rel=1e-6)
    assert result["gd_hg_spread_ps"] == pytest.approx(27.0, rel=1e-6)


def test_reads_the_forward_transmission(tmp_path):
    # S12 carries another delay, which must not be read
    two_port(tmp_path / "sp_hg.txt", FREQUENCY, 0.1, delayed(FREQUENCY, 300e-12), delayed(FREQUENCY, 60e-12), 0.2)
    assert figures(tmp_path)["gd_hg_max_ps"] == pytest.approx(60.0, rel=1e-6)


def test_only_the_band_is_read(tmp_path):
    frequency = np.linspace(1e9, 8e9, 141)
    s21 = delayed(frequency, 80e-12)
    outside = (frequency < 3.1e9) | (frequency > 5.8e9)
    s21[outside] *= np.exp(-1j * 2 * math.pi * 40e-12 * (frequency[outside] - 3.1e9))
    two_port(tmp_path / "sp_hg.txt", frequency, 0.1, 0.01, s21, 0.2)
    assert figures(tmp_path)["gd_hg_spread_ps"] < 1.0


def test_phase_too_fast_fails():
    coarse = np.linspace(3.1e9, 5.8e9, 4)
    with pytest.raises(MeasureError, match="quarter period"):
        group_delay(coarse, delayed(coarse, 500e-12))


def test_zero_transmission_fails():
    s21 = delayed(FREQUENCY, 80e-12)
    s21[3] = 0
    with pytest.raises(MeasureError, match="zero"):
        group_delay(FREQUENCY, s21)


def test_missing_table_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "lnameas.group_delay", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no such file" in run.stderr


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sp_hg.txt").write_text("frequency s_2_1 s_2_1\n3.1e9 0.5 x\n")
    run = subprocess.run([sys.executable, "-m", "lnameas.group_delay", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


def test_script_prints_the_figures(tmp_path):
    two_port(tmp_path / "sp_hg.txt", FREQUENCY, 0.1, 0.01, delayed(FREQUENCY, 75e-12), 0.2)
    run = subprocess.run([sys.executable, "-m", "lnameas.group_delay", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, check=True)
    assert "gd_hg_min_ps = 75.00000" in run.stdout
    assert "gd_hg_spread_ps = 0.00000" in run.stdout
