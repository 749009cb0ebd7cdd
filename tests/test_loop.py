# ==============================================================================
# test_loop.py: loop gain, phase margin and probe placement, known answers
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from served import built_cells, flat_core, served_schematic
from lnameas.loop import cells_text, insert_probe, loop_gain, phase_margin, read_sweeps, unity_crossings
from lnameas.wrdata import MeasureError

CASES = ROOT / "tests/cases"


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def test_two_pole_margin_by_hand():
    # poles at 1 kHz and 1 MHz, unity placed on the second pole:
    # |T| = T0 / (sqrt(1 + 1000^2) sqrt(2)) = 1, PM = 180 - atan(1000) - 45
    frequency = np.logspace(1, 9, 401)
    dc_gain = np.sqrt(2 * (1 + 1000.0 ** 2))
    expected = 135.0 - np.degrees(np.arctan(1000.0))
    assert expected == pytest.approx(45.0573, abs=1e-4)
    gain = two_pole(frequency, dc_gain, 1e3, 1e6)
    assert phase_margin(frequency, gain) == pytest.approx(expected, abs=0.2)
    ((unity, _),) = unity_crossings(frequency, gain)
    assert unity == pytest.approx(1e6, rel=0.02)


def test_margin_follows_the_second_pole():
    frequency = np.logspace(1, 10, 451)
    # unity near 10 MHz with the second pole a decade above: about 84 degrees
    wide = phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 1e8))
    narrow = phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 1e6))
    assert wide == pytest.approx(180 - 90 - np.degrees(np.arctan(0.1)), abs=0.5)
    assert narrow < 20


def crossing_pair(first_margin, second_margin):
    """Loop gain that crosses unity three times: down with first_margin, up
    with a phase of no consequence, down again with second_margin."""
    frequency = np.logspace(3, 9, 601)
    decade = np.log10(frequency)
    level_db = np.interp(decade, [3, 4, 5, 5.5, 6, 7, 9], [40, 0, -10, 0, 10, 0, -40])
    phase = np.interp(decade, [3, 3.8, 4.2, 5, 6, 6.8, 7.2, 9],
                      [0, first_margin - 180, first_margin - 180, -100, -100,
                       second_margin - 180, second_margin - 180, -200])
    return frequency, 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_crossing_is_taken_in_either_order(first, second):
    frequency, gain = crossing_pair(first, second)
    assert phase_margin(frequency, gain) == pytest.approx(min(first, second), abs=0.01)


def test_loop_without_unity_crossing_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="no unity crossing"):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e4, 1e6))
    with pytest.raises(MeasureError, match="no unity crossing"):
        phase_margin(frequency, two_pole(frequency, 1e9, 1e4, 1e6))


def test_sweep_that_misses_an_end_fails():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(MeasureError, match="highest frequency"):
        phase_margin(frequency, np.where(frequency < 1e5, 10.0, 0.5) * np.where(frequency < 5e5, 1, 4) + 0j)
    with pytest.raises(MeasureError, match="lowest frequency"):
        phase_margin(frequency, np.where(frequency < 1e5, 0.5, 2.0) * np.where(frequency < 5e5, 1, 0.1) + 0j)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(frequency, -two_pole(frequency, 100, 1e4, 1e6))


def test_garbled_sweeps_fail():
    frequency = np.logspace(3, 9, 61)
    gain = two_pole(frequency, 100, 1e4, 1e6)
    with pytest.raises(MeasureError):
        phase_margin(frequency[:-1], gain)
    with pytest.raises(MeasureError):
        phase_margin(frequency[::-1], gain)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(frequency, broken)


# ------------------------------------------------------------------------------
# Tian's probe on a loop with loaded sides
# ------------------------------------------------------------------------------

def probe_readings(forward, driving, load):
    """The two probe readings of a loop whose driving side is a Thevenin
    source -forward * v(load side) behind impedance `driving`, loading the
    break with impedance `load` to ground, solved by Kirchhoff's laws."""
    # series source of 1 V: v_load = v_driving + 1 and the current into the
    # load side comes from the driving side
    load_voltage = 1 / (forward + 1 + driving / load)
    # shunt current of 1 A into the driving net with the series source at 0 V
    node = 1 / (1 / load + (forward + 1) / driving)
    branch = -node / load
    return load_voltage, branch


def test_probe_recovers_a_loaded_loop():
    frequency = np.logspace(3, 9, 61)
    omega = 2j * np.pi * frequency
    driving = 20e3 / (1 + omega * 20e3 * 1e-12)
    load = 5e3 + 1 / (omega * 0.3e-12)
    forward = 300 / (1 + omega / (2 * np.pi * 1e5))
    expected = forward * load / (driving + load)
    assert np.allclose(loop_gain(*probe_readings(forward, driving, load)), expected, rtol=1e-9)


def test_probe_readings_of_unequal_length_fail():
    with pytest.raises(MeasureError, match="do not match"):
        loop_gain(np.ones(5), np.ones(4))
    with pytest.raises(MeasureError, match="zero"):
        loop_gain(np.zeros(5), np.ones(5))


def test_probe_in_ngspice_matches_the_ring(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not found")
    cells, path = insert_probe((CASES / "loop_two_stage.spice").read_text(), top="ring", prefix="xring",
                               model="inverting", nets={0: "a", 1: "b"}, terminal=0)
    assert path == "xring"
    deck = f"""ring loop gain
{cells}
.param loop_voltage = 1
.param loop_current = 0
Xring ring
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
wrdata loop_voltage.txt v(xring.loopbreak) i(v.xring.vloopbreak)
alterparam loop_voltage = 0
alterparam loop_current = 1
reset
ac dec 20 1k 10g
wrdata loop_current.txt v(xring.loopbreak) i(v.xring.vloopbreak)
.endc
.end
"""
    (tmp_path / "ring.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, gain = read_sweeps(tmp_path, "xring")

    omega = 2j * np.pi * frequency
    first = 20e3 / (1 + omega * 20e3 * 1.5e-12)
    second = 10e3 / (1 + omega * 10e3 * 2.5e-12)
    expected = 2e-3 * first * 1e-3 * second
    assert np.allclose(gain, expected, rtol=1e-4)
    assert phase_margin(frequency, gain) == pytest.approx(phase_margin(frequency, expected), abs=0.01)


# ------------------------------------------------------------------------------
# Probe placement
# ------------------------------------------------------------------------------

def test_probe_is_placed_once_in_the_schematic():
    cells, path = insert_probe(cells_text(built_cells()))
    assert path == "xdut.xcore.xbias"
    probed = [line for line in cells.splitlines() if "loopbreak" in line]
    assert len(probed) == 3
    gate = next(line for line in probed if line.lower().startswith("xm1 "))
    assert gate.split()[1:5] == ["mirror", "loopbreak", "tail", "vss"]
    assert any(line.startswith("vloopbreak loopbreak refcol ") for line in probed)


def test_probe_is_placed_once_as_signoff_serves_the_schematic():
    # the core's netlist carries its leaves, which follow once more on their own
    cells, path = insert_probe(cells_text(served_schematic()))
    assert path == "xdut.xcore.xbias"
    assert len([line for line in cells.splitlines() if "loopbreak" in line]) == 3


def test_probe_is_placed_once_in_a_flat_core():
    leaves = built_cells()
    flat = flat_core(leaves)
    assert "xbias_refcol" in flat and "XM1" not in flat
    cells, path = insert_probe(cells_text(leaves + flat))
    assert path == "xdut.xcore"
    assert "vloopbreak loopbreak xbias_refcol " in cells
    assert (ROOT / "spice/lna_core.spice").read_text().splitlines()[-1] not in cells.split(".ends lna_core")[1]


def test_probe_finds_a_device_extracted_with_drain_and_source_exchanged():
    leaves = built_cells()
    flat = flat_core(leaves)
    exchanged = re.sub(r"^(\S+) xbias_mirror xbias_refcol xbias_tail ", r"\1 xbias_tail xbias_refcol xbias_mirror ",
                       flat, count=1, flags=re.MULTILINE)
    assert exchanged != flat
    cells, _ = insert_probe(cells_text(leaves + exchanged))
    assert "vloopbreak loopbreak xbias_refcol " in cells


def test_missing_or_repeated_break_fails():
    text = (CASES / "loop_two_stage.spice").read_text()
    with pytest.raises(MeasureError, match="0 placed inverting devices"):
        insert_probe(text, top="ring", prefix="xring", model="inverting", nets={0: "c", 1: "b"}, terminal=0)
    repeated = text.replace("X2 b a 0 noninverting", "X3 a b 0 inverting gm=1m\nX2 b a 0 noninverting")
    with pytest.raises(MeasureError, match="2 placed inverting devices"):
        insert_probe(repeated, top="ring", prefix="xring", model="inverting", nets={0: "a", 1: "b"}, terminal=0)
    placed_twice = text.replace("X1 a b 0 inverting", "X1 a b 0 inner\n.ends ring\n.subckt inner a b vss\nX1 a b 0 inverting")
    placed_twice = placed_twice.replace(".ends ring\n", "", 1).replace(".subckt ring\n", ".subckt ring\nXextra p q 0 inner\n")
    with pytest.raises(MeasureError, match="2 placed inverting devices"):
        insert_probe(placed_twice, top="ring", prefix="xring", model="inverting", nets={0: "a", 1: "b"}, terminal=0)


def test_tail_does_not_match_tailfoot():
    text = built_cells().replace("XM1 mirror refcol tail vss", "XM1 mirror refcol tailfoot vss")
    with pytest.raises(MeasureError, match="0 placed sg13_lv_nmos"):
        insert_probe(cells_text(text))


def test_command_fails_without_environment_or_break(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "-m", "lnameas.loop"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr

    netlist = tmp_path / "cells.spice"
    netlist.write_text(built_cells().replace("refcol tail", "refcol tail2"))
    (tmp_path / "header.spice").write_text("* header\n")
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "expected exactly one" in result.stderr
    assert "phase_margin_deg" not in result.stdout
