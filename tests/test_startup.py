# ==============================================================================
# test_startup.py: settled gain after the supply ramp, known answers
# ==============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lnameas.startup import TONE_START_S, settled_gain
from lnameas.wake import available_amplitude
from lnameas.wrdata import MeasureError
from tables import write_table

TONE = 4.5e9
REFERENCE = available_amplitude(-40)


def record(gain_db, stop=TONE_START_S + 10e-9, fine=5e-12, early_gain_db=None):
    """1 ns steps and a drifting offset while the supply ramps, then the tone
    at fine steps; early_gain_db sets its first 4 ns."""
    ramp = np.arange(0, TONE_START_S, 1e-9)
    tone = np.arange(TONE_START_S, stop + fine / 2, fine)
    time = np.concatenate([ramp, tone])
    amplitude = np.full(len(time), REFERENCE * 10 ** (gain_db / 20))
    if early_gain_db is not None:
        early = time < TONE_START_S + 4e-9
        amplitude[early] = REFERENCE * 10 ** (early_gain_db / 20)
    offset = 0.4 * np.minimum(1, time / 1e-6) + 2e5 * (time - TONE_START_S).clip(0)
    signal = offset + np.where(time >= TONE_START_S, amplitude * np.sin(2 * np.pi * TONE * (time - TONE_START_S) + 0.4), 0)
    return time, signal


def test_gain_of_a_known_tone():
    assert settled_gain(*record(15.0)) == pytest.approx(15.0, abs=0.01)


def test_gain_is_taken_from_the_end_of_the_tone():
    assert settled_gain(*record(16.5, early_gain_db=10.0)) == pytest.approx(16.5, abs=0.01)
    assert settled_gain(*record(10.0, early_gain_db=16.5)) == pytest.approx(10.0, abs=0.01)


def test_coarse_steps_under_the_tone_fail():
    with pytest.raises(MeasureError, match="coarser"):
        settled_gain(*record(15.0, fine=40e-12))


def test_record_without_enough_tone_fails():
    with pytest.raises(MeasureError, match="too soon"):
        settled_gain(*record(15.0, stop=TONE_START_S + 6e-9))


def test_script_reads_the_table_and_fails_without_it(tmp_path):
    command = [sys.executable, "-m", "lnameas.startup", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr

    time, signal = record(14.2)
    write_table(tmp_path / "startup.txt", "time", time, {"v(rfout)": signal})
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    assert float(result.stdout.split("gain_hg_db = ")[1].split()[0]) == pytest.approx(14.2, abs=0.01)

    write_table(tmp_path / "startup.txt", "time", time, {"v(rfin)": signal})
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "v(rfout)" in result.stderr

    text = (tmp_path / "startup.txt").read_text().replace("e-", "x-", 1)
    (tmp_path / "startup.txt").write_text(text)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "unreadable" in result.stderr
