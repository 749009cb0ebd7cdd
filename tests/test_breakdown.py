# ==============================================================================
# test_breakdown.py: breakdown figures, known answers
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lnameas.breakdown import figures
from lnameas.wrdata import MeasureError
from tables import write_table

TIME = np.arange(0, 140e-9, 5e-12)
THERMAL_27 = 8.617333262e-5 * 300.15


def steps(*levels):
    """Piecewise-constant vector over seven 20 ns windows."""
    return np.asarray(levels, dtype=float)[np.minimum((TIME // 20e-9).astype(int), 6)]


def hbt(name, vce, vbe, ic, ib, rbase):
    return {f"{name}_vce": steps(*vce), f"{name}_vbe": steps(*vbe), f"{name}_ic": steps(*ic),
            f"{name}_ib": steps(*ib), f"{name}_rbase": np.full(len(TIME), float(rbase))}


def table(first_vce=1.2, second_vce=1.5):
    vectors = {"pdwin": ((TIME < 20e-9) | (TIME > 120e-9)).astype(float)}
    # q1: base current reverses to -2 uA through 1 kohm while held at 0.8 V
    vectors.update(hbt("q1", [1.55, 1.2, 1.3, first_vce, 1.2, 1.55, 1.55],
                       [0.1, 0.8, 0.8, 0.8, 0.8, 0.25, 0.05],
                       [0, 6e-3, 6e-3, 6e-3, 6e-3, 0, 0],
                       [0, 1e-5, 1e-5, -2e-6, 1e-5, 0, 0], 1000))
    # q2: power-down Vbe 0.35 V at Vce 1.45 V
    vectors.update(hbt("q2", [1.45, 0.3, 0.3, second_vce, 0.3, 0.3, 0.3],
                       [0.35, 0.85, 0.85, 0.85, 0.85, 0.0, 0.0],
                       [0, 4e-3, 4e-3, 4e-3, 4e-3, 0, 0],
                       [0, 1e-5, 1e-5, 1e-5, 1e-5, 0, 0], 45))
    vectors["m1_vgs"] = steps(1.575, 1.575, 0.2, 0, 0, 0, 0)
    vectors["m1_vgd"] = steps(1.575, -1.9, 0.2, 0, 0, 0, 0)
    return vectors


def test_known_figures():
    results = figures(TIME, table(), 27.0)
    assert results["vce_max_v"] == pytest.approx(1.55)
    assert results["pd_vbe_max_v"] == pytest.approx(0.35)
    assert results["avalanche_loop_max"] == pytest.approx(2e-6 * 1000 / THERMAL_27, rel=1e-3)
    assert results["lv_gate_max_v"] == pytest.approx(1.9)


@pytest.mark.parametrize("first, second", [(1.58, 1.5), (1.5, 1.58)])
def test_highest_vce_found_in_either_device(first, second):
    assert figures(TIME, table(first, second), 27.0)["vce_max_v"] == pytest.approx(1.58)


def test_loop_is_zero_while_base_current_is_forward():
    vectors = table()
    vectors["q1_ib"] = np.abs(vectors["q1_ib"])
    assert figures(TIME, vectors, 27.0)["avalanche_loop_max"] == 0.0


def test_discharge_and_off_devices_do_not_count():
    vectors = table()
    vectors["q1_ib"] = np.abs(vectors["q1_ib"])
    # base pulled down from 0.8 V with 2 mA flowing out, as at power-down entry
    falling = (TIME > 100e-9) & (TIME < 110e-9)
    vectors["q1_vbe"] = np.where(falling, 0.8 - (TIME - 100e-9) * 5e7, vectors["q1_vbe"])
    vectors["q1_ib"] = np.where(falling, -2e-3, vectors["q1_ib"])
    vectors["q1_ic"] = np.where(falling, 3e-3, vectors["q1_ic"])
    # an off device kicked by its collector edge
    vectors["q2_ib"] = np.where(TIME < 20e-9, -5e-6, vectors["q2_ib"])
    vectors["q2_ic"] = np.where(TIME < 20e-9, 2e-6, vectors["q2_ic"])
    assert figures(TIME, vectors, 27.0)["avalanche_loop_max"] == 0.0


def test_loop_scales_with_temperature():
    cold = figures(TIME, table(), -40.0)["avalanche_loop_max"]
    hot = figures(TIME, table(), 85.0)["avalanche_loop_max"]
    assert cold / hot == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-6)


def test_incomplete_tables_fail():
    vectors = table()
    del vectors["q2_ib"]
    with pytest.raises(MeasureError, match="q2: missing ib"):
        figures(TIME, vectors, 27.0)
    vectors = table()
    del vectors["pdwin"]
    with pytest.raises(MeasureError, match="pdwin"):
        figures(TIME, vectors, 27.0)
    vectors = {key: value for key, value in table().items() if not key.startswith("m1")}
    with pytest.raises(MeasureError, match="sg13_lv"):
        figures(TIME, vectors, 27.0)


def test_script_fails_without_table_or_temperature(tmp_path):
    environment = dict(os.environ, SIGNOFF_TEMP="27")
    command = [sys.executable, "-m", "lnameas.breakdown", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr
    write_table(tmp_path / "breakdown.txt", "time", TIME[::20], {k: v[::20] for k, v in table().items()})
    environment.pop("SIGNOFF_TEMP")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr
    environment["SIGNOFF_TEMP"] = "27"
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, check=True)
    assert "vce_max_v = 1.55000" in result.stdout
