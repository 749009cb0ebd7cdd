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

TIME = np.linspace(0, 140e-9, 8)
POWER_DOWN = np.array([1, 1, 0, 0, 0, 0, 1, 1])


def hbt(name, vce, vbe, ic, ib, rbase):
    return {f"{name}_vce": np.asarray(vce, float), f"{name}_vbe": np.asarray(vbe, float),
            f"{name}_ic": np.asarray(ic, float), f"{name}_ib": np.asarray(ib, float),
            f"{name}_rbase": np.full(len(TIME), rbase)}


def table(first_vce=1.2, second_vce=1.5):
    vectors = {"pdwin": POWER_DOWN.astype(float)}
    # q1: conducting, base current reverses to -2 uA at sample 4 through 1 kohm
    vectors.update(hbt("q1", [1.55, 1.55, 1.2, 1.3, first_vce, 1.2, 1.55, 1.55],
                       [0.1, 0.1, 0.8, 0.8, 0.8, 0.8, 0.25, 0.05],
                       [0, 0, 6e-3, 6e-3, 6e-3, 6e-3, 0, 0],
                       [0, 0, 1e-5, 1e-5, -2e-6, 1e-5, 0, 0], 1000))
    # q2: power-down Vbe 0.35 V at Vce 1.45 V
    vectors.update(hbt("q2", [0.5, 1.45, 0.3, 0.3, second_vce, 0.3, 0.3, 0.3],
                       [0.0, 0.35, 0.85, 0.85, 0.85, 0.85, 0.0, 0.0],
                       [0, 0, 4e-3, 4e-3, 4e-3, 4e-3, 0, 0],
                       [0, 0, 1e-5, 1e-5, 1e-5, 1e-5, 0, 0], 45))
    vectors["m1_vgs"] = np.array([0, 1.575, 1.575, 0.2, 0, 0, 0, 0])
    vectors["m1_vgd"] = np.array([0, 1.575, -1.9, 0.2, 0, 0, 0, 0])
    return vectors


def test_known_figures():
    results = figures(table(), 27.0)
    thermal = 8.617333262e-5 * 300.15
    assert results["vce_max_v"] == pytest.approx(1.55)
    assert results["pd_vbe_max_v"] == pytest.approx(0.35)
    assert results["avalanche_loop_max"] == pytest.approx(2e-6 * 1000 / thermal, rel=1e-6)
    assert results["lv_gate_max_v"] == pytest.approx(1.9)


@pytest.mark.parametrize("first, second", [(1.58, 1.5), (1.5, 1.58)])
def test_highest_vce_found_in_either_device(first, second):
    assert figures(table(first, second), 27.0)["vce_max_v"] == pytest.approx(1.58)


def test_loop_is_zero_while_base_current_is_forward():
    vectors = table()
    vectors["q1_ib"] = np.abs(vectors["q1_ib"])
    assert figures(vectors, 27.0)["avalanche_loop_max"] == 0.0


def test_loop_scales_with_temperature():
    cold = figures(table(), -40.0)["avalanche_loop_max"]
    hot = figures(table(), 85.0)["avalanche_loop_max"]
    assert cold / hot == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-6)


def test_incomplete_tables_fail():
    vectors = table()
    del vectors["q2_ib"]
    with pytest.raises(MeasureError, match="q2: missing ib"):
        figures(vectors, 27.0)
    vectors = table()
    del vectors["pdwin"]
    with pytest.raises(MeasureError, match="pdwin"):
        figures(vectors, 27.0)
    vectors = {key: value for key, value in table().items() if not key.startswith("m1")}
    with pytest.raises(MeasureError, match="sg13_lv"):
        figures(vectors, 27.0)


def test_script_fails_without_table_or_temperature(tmp_path):
    environment = dict(os.environ, SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "lnameas.breakdown", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr
    write_table(tmp_path / "breakdown.txt", "time", TIME, table())
    environment.pop("SIGNOFF_TEMP")
    result = subprocess.run([sys.executable, "-m", "lnameas.breakdown", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr
    environment["SIGNOFF_TEMP"] = "27"
    result = subprocess.run([sys.executable, "-m", "lnameas.breakdown", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=True)
    assert "vce_max_v = 1.55000" in result.stdout
