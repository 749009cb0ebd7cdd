# ==============================================================================
# test_breakdown.py: breakdown figures, known answers
# ==============================================================================

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lnameas.breakdown import core_devices, difference, figures, from_folder, runs_text, schematic_text, worst
from lnameas.wrdata import MeasureError
from served import built_cells, flat_core, served_schematic
from tables import write_table

CASES = ROOT / "tests/cases"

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


@pytest.mark.parametrize("first, second", [(1.58, 1.5), (1.5, 1.58)])
def test_each_group_keeps_its_own_figures(first, second):
    results = judge(*table(first, second, first_avalanche=2e-6, second_avalanche=60e-6))
    # q1 peaks at 1.55 V in power-down unless first is higher; q2 at 1.45 V
    assert results["q1_vce_max_v"] == pytest.approx(max(first, 1.55))
    assert results["q2_vce_max_v"] == pytest.approx(max(second, 1.45))
    assert results["q1_avalanche_max"] == pytest.approx(2e-6 * 1000 / THERMAL_27, rel=1e-3)
    assert results["q2_avalanche_max"] == pytest.approx(60e-6 * 45 / THERMAL_27, rel=1e-3)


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


def test_tables_fail_without_files_or_temperature(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        from_folder(tmp_path, "27")

    write_sequence(tmp_path, "switched", *table())
    with pytest.raises(MeasureError, match="held.txt: no such file"):
        from_folder(tmp_path, "27")

    write_sequence(tmp_path, "held", *table(second_vce=1.56))
    (tmp_path / "held_noavl.txt").unlink()
    with pytest.raises(MeasureError, match="held_noavl.txt: no such file"):
        from_folder(tmp_path, "27")

    write_sequence(tmp_path, "held", *table(second_vce=1.56))
    for garbled in ("", "warm", "nan", None):
        with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
            from_folder(tmp_path, garbled)
    results = from_folder(tmp_path, "27")
    assert results["vce_max_v"] == pytest.approx(1.56)
    assert results["vce_on_max_v"] == pytest.approx(1.56)


def test_command_fails_without_temperature(tmp_path):
    netlist = tmp_path / "served.spice"
    netlist.write_text("* empty\n")
    environment = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": "* header", "SIGNOFF_NETLIST": str(netlist)}
    result = subprocess.run([sys.executable, "-m", "lnameas.breakdown"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_TEMP is not set" in result.stderr
    assert " = " not in result.stdout


# ------------------------------------------------------------------------------
# Devices found in the netlist served
# ------------------------------------------------------------------------------

def case_devices(name):
    return core_devices((CASES / name).read_text())


def lets(runs):
    """Right-hand side of each let of the deck's runs, by vector."""
    found = {}
    for line in runs.splitlines():
        if line.startswith("let "):
            name, expression = line[4:].split(" = ", 1)
            found.setdefault(name, expression)
    return found


def without(name, *lines):
    text = (CASES / name).read_text()
    for line in lines:
        assert f"\n{line}\n" in text
        text = text.replace(f"\n{line}\n", "\n")
    return text


def test_hierarchical_names_are_probed():
    schematic = case_devices("breakdown_cells.spice")
    found = lets(runs_text(schematic, schematic))
    assert found["q1_ic"] == "@q.xdut.xcore.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xgain.xq1b.qnpn13g2[ic]"
    assert found["q2_vce"] == "v(vdd) - v(xdut.xcore.xfollow.emitter)"
    assert found["qref_ib"] == "@q.xdut.xcore.xbias.xqref.qnpn13g2[ib]"
    assert found["xfollow_xmsw_vgs"] == "v(en)"
    assert found["xfollow_xmsw_vgd"] == "v(en) - v(xdut.xcore.xfollow.sinkfoot)"


def test_flat_names_are_probed():
    schematic = case_devices("breakdown_cells.spice")
    runs = runs_text(case_devices("breakdown_flat_core.spice"), schematic)
    found = lets(runs)
    assert found["q1_ic"] == "@q.xdut.xcore.x21.qnpn13g2[ic] + @q.xdut.xcore.x22.qnpn13g2[ic]"
    assert found["q2_ib"] == " + ".join(f"@q.xdut.xcore.x{number}.qnpn13g2[ib]" for number in (23, 24, 25))
    assert found["q2_vce"] == "v(vdd) - v(xdut.xcore.xfollow_emitter)"
    assert found["qref_ic"] == "@q.xdut.xcore.xbias_xqref.qnpn13g2[ic]"
    assert found["x7_vgs"] == "v(en) - v(xdut.xcore.xfollow_sinkfoot)"
    assert "altermod @xdut.xcore.x22:npn13g2_nx_vbic[avc1] = 0" in runs
    assert "altermod @xdut.xcore.xbias_xqref:npn13g2_nx_vbic[avc1] = 0" in runs
    # one probe for the six sink fingers, whose channels are written both ways
    assert [name for name in found if name.endswith("_vgs")] == \
        ["x1_vgs", "x7_vgs", "x9_vgs", "x10_vgs", "x12_vgs", "x14_vgs"]


def test_base_resistance_from_the_drawn_sizes():
    # rppd: 70 ohm um / w + 260 ohm/sq: RB 70 + 935.6, Rfilter 70 + 129.2,
    # RL 3.5 + 51.3, Rreplica 70 + 24061.6
    schematic = case_devices("breakdown_cells.spice")
    for netlist in ("breakdown_cells.spice", "breakdown_flat_core.spice"):
        found = lets(runs_text(case_devices(netlist), schematic))
        assert found["q1_rbase"] == "1204.8 + 0 * time"
        assert found["q2_rbase"] == "54.8 + 0 * time"
        assert found["qref_rbase"] == "24131.6 + 0 * time"


def test_missing_q1_fails():
    schematic = case_devices("breakdown_cells.spice")
    flat = core_devices(without("breakdown_flat_core.spice", "X21 col base vss vss npn13g2 nx=10",
                                "X22 col base vss vss npn13g2 nx=10"))
    with pytest.raises(MeasureError, match="no npn13G2 with collector on col, base on base, emitter on vss"):
        runs_text(flat, schematic)


def test_missing_q1_device_fails_in_both_name_styles():
    schematic = case_devices("breakdown_cells.spice")
    flat = core_devices(without("breakdown_flat_core.spice", "X22 col base vss vss npn13g2 nx=10"))
    with pytest.raises(MeasureError, match=r"q1: 1 npn13G2 .* the schematic has 2"):
        runs_text(flat, schematic)
    cells = core_devices(without("breakdown_cells.spice", "XQ1b col base vss vss npn13G2 Nx=10"))
    with pytest.raises(MeasureError, match=r"q1: 1 npn13G2 .* the schematic has 2"):
        runs_text(cells, schematic)


def test_changed_hbt_fails():
    schematic = case_devices("breakdown_cells.spice")
    text = (CASES / "breakdown_flat_core.spice").read_text()
    with pytest.raises(MeasureError, match=r"q2: 3 npn13G2 .* nx \[5, 10, 10\]"):
        runs_text(core_devices(text.replace("X25 vdd col xfollow_emitter vss npn13g2 nx=10",
                                            "X25 vdd col xfollow_emitter vss npn13g2 nx=5")), schematic)
    with pytest.raises(MeasureError, match="x25: npn13G2 with collector on xfollow_emitter, base on col, "
                                           "emitter on vdd is not in the schematic"):
        runs_text(core_devices(text.replace("X25 vdd col xfollow_emitter vss npn13g2",
                                            "X25 xfollow_emitter col vdd vss npn13g2")), schematic)


def test_missing_mos_finger_or_group_fails():
    schematic = case_devices("breakdown_cells.spice")
    flat = core_devices(without("breakdown_flat_core.spice",
                                "X6 xfollow_sinkfoot nsink xfollow_emitter vss sg13_lv_nmos ad=0.95p pd=5.38u "
                                "as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0"))
    with pytest.raises(MeasureError, match="25 um wide, 30 um in the schematic"):
        runs_text(flat, schematic)
    flat = core_devices(without("breakdown_flat_core.spice",
                                "X9 xbias_mirror xbias_refcol xbias_tail vss sg13_lv_nmos ad=0.34p pd=2.68u "
                                "as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0"))
    with pytest.raises(MeasureError, match="no sg13_lv_nmos with gate on xbias_refcol, channel on xbias_mirror "
                                           r"and xbias_tail \(xbias_xm1 in the schematic\)"):
        runs_text(flat, schematic)


def test_device_of_another_kind_fails():
    schematic = case_devices("breakdown_cells.spice")
    text = (CASES / "breakdown_flat_core.spice").read_text()
    for model in ("sg13_hv_nmos", "npn13g2l"):
        extra = text.replace("C0 col vss", f"X30 col base vss vss {model} w=1u l=0.45u\nC0 col vss")
        with pytest.raises(MeasureError, match=f"x30: no probes for a {model}"):
            runs_text(core_devices(extra), schematic)


def test_netlist_without_cells_fails():
    # the core comes from spice/lna_core.spice when the netlist lacks it, but
    # its leaves must be served
    with pytest.raises(MeasureError, match="no subcircuit lna_gain"):
        core_devices("* no cells\n")
    text = (CASES / "breakdown_cells.spice").read_text().replace(".subckt lna_bias", ".subckt lna_other")
    with pytest.raises(MeasureError, match="no subcircuit lna_bias"):
        core_devices(text)


def raw_devices(text, pattern):
    """Device lines of a netlist whose model matches, counted from the text."""
    return [line for line in text.lower().splitlines()
            if line[:1] == "x" and any(re.fullmatch(pattern, word) for word in line.split()[1:])]


def probed(devices, runs):
    """Devices of the core that the runs leave unprobed."""
    found = lets(runs)
    expressions = set(found.values())
    missing = []
    for device in devices:
        if device["model"] == "npn13g2":
            wanted = [f"@q.{device['path']}.qnpn13g2[{kind}]" for kind in ("ic", "ib")]
            if not all(any(current in expression for expression in expressions) for current in wanted) \
                    or f"altermod @{device['path']}:npn13g2_nx_vbic[avc1] = 0" not in runs:
                missing.append(device["path"])
        elif device["model"].startswith("sg13_lv_"):
            drain, gate, source = device["nodes"][:3]
            if not {difference(gate, drain), difference(gate, source)} <= expressions:
                missing.append(device["path"])
    return missing


@pytest.mark.parametrize("kind", ["schematic", "flat"])
def test_every_core_device_is_probed(kind):
    leaves = built_cells()
    text = served_schematic() if kind == "schematic" else flat_core(leaves) + leaves
    core = text if kind == "schematic" else flat_core(leaves)
    devices = core_devices(text)
    hbts = [device for device in devices if device["model"] == "npn13g2"]
    mos = [device for device in devices if device["model"].startswith("sg13_lv_")]
    # counted from the text: the schematic's leaves are served twice
    copies = 2 if kind == "schematic" else 1
    assert len(hbts) * copies == len(raw_devices(core, r"npn13g2")) == 6 * copies
    assert len(mos) * copies == len(raw_devices(core, r"sg13_lv_[np]mos"))
    assert probed(devices, runs_text(devices, core_devices(schematic_text()))) == []


@pytest.mark.parametrize("name", ["breakdown_cells.spice", "breakdown_flat_core.spice"])
def test_every_case_device_is_probed(name):
    devices = case_devices(name)
    text = (CASES / name).read_text()
    assert len([device for device in devices if device["model"] == "npn13g2"]) == len(raw_devices(text, "npn13g2")) == 6
    assert len([device for device in devices if device["model"].startswith("sg13_lv_")]) == \
        len(raw_devices(text, r"sg13_lv_[np]mos"))
    assert probed(devices, runs_text(devices, case_devices("breakdown_cells.spice"))) == []
    # the check sees a device left out
    runs = runs_text(devices, case_devices("breakdown_cells.spice"))
    assert probed(devices, runs.replace("qref_ic = @q", "qref_ic = @x")) != []


def test_command_fails_without_environment_or_q1(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "-m", "lnameas.breakdown"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr

    netlist = tmp_path / "cells.spice"
    netlist.write_text(re.sub(r"^XQ1[ab] .*$", "", served_schematic(), flags=re.MULTILINE | re.IGNORECASE))
    (tmp_path / "header.spice").write_text("* header\n")
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no npn13G2 with collector on col, base on base, emitter on vss (q1: 2 in the schematic)" in result.stderr
    assert "vce_max_v" not in result.stdout
    assert not (tmp_path / "breakdown.sp").exists()
