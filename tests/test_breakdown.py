# ==============================================================================
# test_breakdown.py: breakdown figures, known answers
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lnameas.breakdown import figures, worst
from lnameas.wrdata import MeasureError
from tables import write_table

SAMPLE = np.arange(28000)
TIME = SAMPLE * 5e-12
WINDOW = SAMPLE // 4000
THERMAL_27 = 8.617333262e-5 * 300.15


def steps(*levels):
    """Piecewise-constant vector over seven 20 ns windows, which hold whole
    tone periods."""
    return np.asarray(levels, dtype=float)[WINDOW]


def hbt(name, vce, vbe, ic, ib, rbase):
    return {f"{name}_vce": steps(*vce), f"{name}_vbe": steps(*vbe), f"{name}_ic": steps(*ic),
            f"{name}_ib": steps(*ib), f"{name}_rbase": np.full(len(TIME), float(rbase))}


def table(first_vce=1.2, second_vce=1.5, first_avalanche=2e-6, second_avalanche=0.0):
    """Tables of one sequence, with the avalanche run and the avalanche-off
    run: q1 loses first_avalanche and q2 second_avalanche of base current to
    avalanche from 60 to 80 ns."""
    vectors = {"pdwin": ((WINDOW == 0) | (WINDOW == 6)).astype(float)}
    # q1: 10 uA forward base current through 1 kohm, held at 0.8 V
    vectors.update(hbt("q1", [1.55, 1.2, 1.3, first_vce, 1.2, 1.55, 1.55],
                       [0.1, 0.8, 0.8, 0.8, 0.8, 0.25, 0.05],
                       [0, 6e-3, 6e-3, 6e-3, 6e-3, 0, 0],
                       [0, 1e-5, 1e-5, 1e-5, 1e-5, 0, 0], 1000))
    # q2: power-down Vbe 0.35 V at Vce 1.45 V
    vectors.update(hbt("q2", [1.45, 0.3, 0.3, second_vce, 0.3, 0.3, 0.3],
                       [0.35, 0.85, 0.85, 0.85, 0.85, 0.0, 0.0],
                       [0, 4e-3, 4e-3, 4e-3, 4e-3, 0, 0],
                       [0, 1e-5, 1e-5, 1e-5, 1e-5, 0, 0], 45))
    vectors["m1_vgs"] = steps(1.575, 1.575, 0.2, 0, 0, 0, 0)
    vectors["m1_vgd"] = steps(1.575, -1.9, 0.2, 0, 0, 0, 0)
    quiet = {"q1_ib": vectors["q1_ib"].copy(), "q2_ib": vectors["q2_ib"].copy()}
    vectors["q1_ib"] = vectors["q1_ib"] - steps(0, 0, 0, first_avalanche, 0, 0, 0)
    vectors["q2_ib"] = vectors["q2_ib"] - steps(0, 0, 0, second_avalanche, 0, 0, 0)
    return vectors, quiet


def judge(vectors, quiet, celsius=27.0):
    return figures(TIME, vectors, celsius, TIME, quiet)


def test_known_figures():
    results = judge(*table())
    assert results["vce_max_v"] == pytest.approx(1.55)
    assert results["vce_on_max_v"] == pytest.approx(1.5)
    assert results["pd_vbe_max_v"] == pytest.approx(0.35)
    assert results["avalanche_loop_max"] == pytest.approx(2e-6 * 1000 / THERMAL_27, rel=1e-3)
    assert results["lv_gate_max_v"] == pytest.approx(1.9)


@pytest.mark.parametrize("first, second", [(1.58, 1.5), (1.5, 1.58)])
def test_highest_vce_found_in_either_device(first, second):
    results = judge(*table(first, second))
    assert results["vce_max_v"] == pytest.approx(1.58)
    assert results["vce_on_max_v"] == pytest.approx(1.58)


def test_vce_while_off_is_not_vce_while_conducting():
    vectors, quiet = table()
    # q1 off in power-down at 1.59 V, q2 conducting at 1.5 V
    vectors["q1_vce"] = np.where(WINDOW == 6, 1.59, vectors["q1_vce"])
    results = judge(vectors, quiet)
    assert results["vce_max_v"] == pytest.approx(1.59)
    assert results["vce_on_max_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(2e-6, 60e-6), (60e-6, 2e-6)])
def test_worst_avalanche_found_in_either_device(first, second):
    # q2 sees 45 ohm: 60 uA there is 0.104, above q1's 2 uA x 1 kohm, 0.077
    expected = max(first * 1000, second * 45) / THERMAL_27
    assert judge(*table(first_avalanche=first, second_avalanche=second))["avalanche_loop_max"] == \
        pytest.approx(expected, rel=1e-3)


def test_avalanche_is_told_from_displacement_current():
    vectors, quiet = table(first_avalanche=2e-6)
    # 1 ns of base discharge at 60 ns, as at a state edge, in both runs
    pulse = np.where((TIME >= 60e-9) & (TIME < 61e-9), -50e-6, 0.0)
    vectors["q1_ib"] = vectors["q1_ib"] + pulse
    quiet["q1_ib"] = quiet["q1_ib"] + pulse
    assert judge(vectors, quiet)["avalanche_loop_max"] == pytest.approx(2e-6 * 1000 / THERMAL_27, rel=1e-3)


def test_loop_is_zero_without_avalanche_current():
    vectors, quiet = table(first_avalanche=0.0)
    vectors["q1_ib"] = vectors["q1_ib"] - 5e-6
    quiet["q1_ib"] = quiet["q1_ib"] - 5e-6
    assert judge(vectors, quiet)["avalanche_loop_max"] == 0.0


def test_off_devices_do_not_count():
    vectors, quiet = table(first_avalanche=0.0)
    # an off device whose base current differs between the runs in power-down
    quiet["q2_ib"] = np.where(WINDOW == 0, 5e-6, quiet["q2_ib"])
    vectors["q2_ic"] = np.where(WINDOW == 0, 2e-7, vectors["q2_ic"])
    assert judge(vectors, quiet)["avalanche_loop_max"] == pytest.approx(0.0, abs=1e-9)


def test_loop_scales_with_temperature():
    cold = judge(*table(), celsius=-40.0)["avalanche_loop_max"]
    hot = judge(*table(), celsius=85.0)["avalanche_loop_max"]
    assert cold / hot == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_the_sequences(order):
    results = [judge(*table(first_vce=1.58, first_avalanche=1e-6)),
               judge(*table(second_vce=1.45, first_avalanche=3e-6))]
    combined = worst(results[::1 if order else -1])
    assert combined["vce_on_max_v"] == pytest.approx(1.58)
    assert combined["avalanche_loop_max"] == pytest.approx(3e-6 * 1000 / THERMAL_27, rel=1e-3)


def test_incomplete_tables_fail():
    vectors, quiet = table()
    del vectors["q2_ib"]
    with pytest.raises(MeasureError, match="q2: missing ib"):
        judge(vectors, quiet)
    vectors, quiet = table()
    del vectors["pdwin"]
    with pytest.raises(MeasureError, match="pdwin"):
        judge(vectors, quiet)
    vectors, quiet = table()
    vectors = {key: value for key, value in vectors.items() if not key.startswith("m1")}
    with pytest.raises(MeasureError, match="sg13_lv"):
        judge(vectors, quiet)
    vectors, quiet = table()
    del quiet["q2_ib"]
    with pytest.raises(MeasureError, match="q2_ib"):
        judge(vectors, quiet)
    vectors, quiet = table()
    late = TIME > 1e-9
    with pytest.raises(MeasureError, match="does not start"):
        figures(TIME, vectors, 27.0, TIME[late], {key: value[late] for key, value in quiet.items()})


def test_avalanche_off_run_may_end_once_no_device_conducts():
    vectors, quiet = table()
    full = judge(vectors, quiet)
    early = TIME < 110e-9
    assert figures(TIME, vectors, 27.0, TIME[early], {key: value[early] for key, value in quiet.items()}) == full
    early = TIME < 90e-9
    with pytest.raises(MeasureError, match="conducts after"):
        figures(TIME, vectors, 27.0, TIME[early], {key: value[early] for key, value in quiet.items()})


def write_sequence(folder, name, vectors, quiet):
    write_table(folder / f"{name}.txt", "time", TIME[::20], {k: v[::20] for k, v in vectors.items()})
    write_table(folder / f"{name}_noavl.txt", "time", TIME[::20], {k: v[::20] for k, v in quiet.items()})


def test_script_fails_without_tables_or_temperature(tmp_path):
    environment = dict(os.environ, SIGNOFF_TEMP="27")
    command = [sys.executable, "-m", "lnameas.breakdown", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr

    write_sequence(tmp_path, "switched", *table())
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "held.txt: no such file" in result.stderr

    write_sequence(tmp_path, "held", *table(second_vce=1.56))
    (tmp_path / "held_noavl.txt").unlink()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "held_noavl.txt: no such file" in result.stderr

    write_sequence(tmp_path, "held", *table(second_vce=1.56))
    environment.pop("SIGNOFF_TEMP")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr
    environment["SIGNOFF_TEMP"] = "27"
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, check=True)
    assert "vce_max_v = 1.56000" in result.stdout
    assert "vce_on_max_v = 1.56000" in result.stdout
