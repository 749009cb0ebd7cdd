# ==============================================================================
# breakdown.py: breakdown figures of every HBT and MOS, command bench
# ==============================================================================
# The deck names its vectors DEVICE_vce, DEVICE_vbe, DEVICE_ic, DEVICE_ib and
# DEVICE_rbase for each HBT group, DEVICE_vgs and DEVICE_vgd for each group of
# sg13_lv devices on the same nets, and pdwin, which is 1 where power-down is
# judged. Each sequence has a second table from a run with the avalanche term
# off, holding DEVICE_ic and DEVICE_ib, which may end early but not while an
# HBT still conducts.
#
# The avalanche current is the tone-period mean of the base current with the
# avalanche term off less that with it on, so that charge moving through the
# junction and block capacitances at a state edge cancels and every period can
# be judged. Its figure, Iavl R_base / VT, is the loop gain (M - 1) gm R_base
# of the avalanche feedback through the base resistance, 1 at BVCER runaway.
# It counts the avalanche current even where forward base current hides it in
# the terminal current.
#
# vce_on_max_v is the highest Vce where the collector current exceeds 10 uA,
# both at that instant and as the mean of its tone period, beside vce_max_v,
# which takes every state. The instant alone would count the tone's
# displacement current in an off device.
#
# Devices are found by model and nets in the netlist served, hierarchical
# schematic or flat extraction, and held against the schematic's groups.

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .envelope import period_means as exact_means
from .netlist import ROOT, cells_text, command_bench, flatten, logical_lines, parse, run_ngspice, value
from .wrdata import MeasureError, read_table, require

BVCEO_MIN = 1.4
CONDUCTING = 1e-6
CONDUCTING_VCE = 10e-6
CONDUCTING_VBE = 0.5
TONE_HZ = 4.5e9
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
HBT_FIELDS = ("vce", "vbe", "ic", "ib", "rbase")
MOS_FIELDS = ("vgs", "vgd")
SEQUENCES = ("switched", "held")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def devices(vectors, fields):
    names = {key.rsplit("_", 1)[0] for key in vectors if key.rsplit("_", 1)[-1] == fields[0]}
    for name in sorted(names):
        missing = [field for field in fields if f"{name}_{field}" not in vectors]
        if missing:
            raise MeasureError(f"{name}: missing {', '.join(missing)}")
    return sorted(names)


def period_means(time, values):
    """Mean of each vector over each whole tone period."""
    return {name: exact_means(time, vector, TONE_HZ) for name, vector in values.items()}


def period_index(time):
    """Tone period of each sample, counted from the start of the record."""
    return np.floor((np.asarray(time) - time[0]) * TONE_HZ + 1e-9).astype(int)


def figures(time, vectors, celsius, quiet_time, quiet):
    """Figures of one sequence; quiet holds DEVICE_ib of the same sequence
    run with the avalanche term off."""
    if "pdwin" not in vectors:
        raise MeasureError("missing pdwin")
    hbts = devices(vectors, HBT_FIELDS)
    mos = devices(vectors, MOS_FIELDS)
    if not hbts:
        raise MeasureError("no HBT in the table")
    if not mos:
        raise MeasureError("no sg13_lv device in the table")
    quiet_ib = require(quiet, [f"{name}_ib" for name in hbts], "avalanche-off table")
    thermal = BOLTZMANN_OVER_CHARGE * (celsius + 273.15)
    power_down = vectors["pdwin"] > 0.5
    if not np.any(power_down):
        raise MeasureError("no power-down window")
    if abs(quiet_time[0] - time[0]) * TONE_HZ > 0.1 or quiet_time[-1] > time[-1] + 0.1 / TONE_HZ:
        raise MeasureError("the avalanche-off run does not start with the sequence or runs past it")

    vce_max = max(np.max(vectors[f"{name}_vce"]) for name in hbts)
    held, loop, vce_on = [0.0], [0.0], [0.0]
    groups = {}
    period = period_index(time)
    for name, base_quiet in zip(hbts, quiet_ib):
        vce, vbe = vectors[f"{name}_vce"], vectors[f"{name}_vbe"]
        exposed = power_down & (vce > BVCEO_MIN)
        if np.any(exposed):
            held.append(np.max(vbe[exposed]))

        means = period_means(time, {field: vectors[f"{name}_{field}"] for field in HBT_FIELDS})
        quiet_means = period_means(quiet_time, {"ib": base_quiet})["ib"]
        covered = len(quiet_means)
        conducting = (means["ic"] > CONDUCTING) & (means["vbe"] >= CONDUCTING_VBE)
        if np.any(conducting[covered:]):
            raise MeasureError(f"{name} conducts after the avalanche-off run ends")
        avalanche = quiet_means - means["ib"][:covered]
        judged = conducting[:covered]
        group_loop = 0.0
        if np.any(judged):
            group_loop = float(np.max(np.clip(avalanche[judged] * means["rbase"][:covered][judged] / thermal, 0, None)))
            loop.append(group_loop)
        groups[f"{name}_vce_max_v"] = float(np.max(vce))
        groups[f"{name}_avalanche_max"] = group_loop
        on = np.isin(period, np.nonzero(means["ic"] > CONDUCTING_VCE)[0]) & (vectors[f"{name}_ic"] > CONDUCTING_VCE)
        if np.any(on):
            vce_on.append(np.max(vce[on]))
    gate = max(max(np.max(np.abs(vectors[f"{name}_vgs"])), np.max(np.abs(vectors[f"{name}_vgd"])))
               for name in mos)
    return {
        "vce_max_v": float(vce_max),
        "vce_on_max_v": float(max(vce_on)),
        "pd_vbe_max_v": float(max(held)),
        "avalanche_loop_max": float(max(loop)),
        "lv_gate_max_v": float(gate),
        **groups,
    }


def worst(results):
    """The highest of each figure over the sequences."""
    return {figure: max(result[figure] for result in results) for figure in results[0]}


def from_folder(folder, temperature):
    """Worst figures of the sequences in folder; temperature is the corner's
    SIGNOFF_TEMP in degrees Celsius, as text."""
    try:
        celsius = float(temperature)
    except (TypeError, ValueError):
        celsius = math.nan
    if not math.isfinite(celsius):
        raise MeasureError(f"SIGNOFF_TEMP {temperature!r} is not a temperature")
    results = []
    for sequence in SEQUENCES:
        time, vectors = read_table(Path(folder) / f"{sequence}.txt")
        quiet_time, quiet = read_table(Path(folder) / f"{sequence}_noavl.txt")
        results.append(figures(time, vectors, celsius, quiet_time, quiet))
    return worst(results)


# ------------------------------------------------------------------------------
# Devices of the core
# ------------------------------------------------------------------------------

DECK = ROOT / "benches/breakdown.sp"
CORE_SCHEMATIC = ROOT / "spice/lna_core.spice"
LEAF_SCHEMATICS = ROOT / "build/xschem"
CORE_PATH = "xdut.xcore"
HBT_MODEL = "npn13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIDTH_TOLERANCE = 0.01

# R_base of each HBT group: the resistors from its base to its driver, by
# instance below the core, summed at their drawn size in the schematic
# netlists (spice/lna_core.spice and build/xschem). This holds for an
# extracted core too, because extraction writes the same resistor bodies.
BASE_PATHS = {
    "q1":   ["xgain.xrb", "xbias.xrfilter"],
    "q2":   ["xgain.xrl"],
    "qref": ["xbias.xrreplica"],
}


def schematic_text():
    """The core and its leaf cells as drawn in the schematic."""
    leaves = sorted(LEAF_SCHEMATICS.glob("lna_*.spice"))
    if not leaves:
        raise MeasureError(f"{LEAF_SCHEMATICS} holds no leaf netlists: run make netlists")
    return "\n".join([CORE_SCHEMATIC.read_text()] + [leaf.read_text() for leaf in leaves])


def dut_nodes():
    """Deck nodes on the ports of lna, from the deck's Xdut line."""
    for line in logical_lines(DECK.read_text()):
        words = line.split()
        if words[0].lower() == "xdut":
            return [word.lower() for word in words[1:-1]]
    raise MeasureError(f"{DECK}: no Xdut line")


def core_devices(text):
    """Every kit device of the core in a netlist, with its deck nodes and
    its nets and name as both netlist kinds write them below the core
    (xbias_refcol for xdut.xcore.xbias.refcol, vss for node 0)."""
    cells = parse(logical_lines(cells_text(text)))
    if "lna" not in cells or "lna_core" not in cells:
        raise MeasureError("no subcircuit lna or lna_core in the netlist")
    nodes = dut_nodes()
    outer = dict(zip(nodes, cells["lna"]["ports"]))
    prefix = CORE_PATH + "."

    def below_core(name):
        if name.startswith(prefix):
            return name[len(prefix):].replace(".", "_")
        return outer.get(name, name)

    devices = []
    for device in flatten(cells, "lna", "xdut", nodes):
        if device["model"].startswith("lna_"):
            raise MeasureError(f"no subcircuit {device['model']} in the netlist")
        if device["path"].startswith(prefix):
            device["name"] = re.sub(r"\W", "_", below_core(device["path"]))
            device["nets"] = [below_core(node) for node in device["nodes"]]
            devices.append(device)
    return devices


def hbt_groups(devices):
    """npn13G2 devices by the nets on collector, base and emitter."""
    groups = {}
    for device in devices:
        if device["model"] == HBT_MODEL:
            groups.setdefault(tuple(device["nets"][:3]), []).append(device)
    return groups


def mos_groups(devices):
    """sg13_lv devices by model, gate net and the two channel nets, which
    an extraction may write in either order."""
    groups = {}
    for device in devices:
        if device["model"] in MOS_MODELS:
            drain, gate, source = device["nets"][:3]
            groups.setdefault((device["model"], gate, tuple(sorted((drain, source)))), []).append(device)
    return groups


def emitters(device):
    return round(value(device["parameters"].get("nx", "1")))


def width(device):
    return value(device["parameters"].get("w", "0")) * value(device["parameters"].get("m", "1"))


def group_label(members):
    """q1 for xq1a and xq1b, qref for a lone xqref."""
    names = sorted(member["path"].rsplit(".", 1)[1].lstrip("x") for member in members)
    return os.path.commonprefix(names) if len(names) > 1 else names[0]


def hbt_words(nets):
    return f"npn13G2 with collector on {nets[0]}, base on {nets[1]}, emitter on {nets[2]}"


def mos_words(key):
    model, gate, channel = key
    return f"{model} with gate on {gate}, channel on {channel[0]} and {channel[1]}"


def held_to_schematic(devices, schematic):
    """Labels of the HBT groups of a netlist, after checking its groups of
    HBTs and sg13_lv devices against the schematic's: the same nets, the
    same HBT count and emitters, the same total MOS width within 1%."""
    errors, labels = [], {}
    served, drawn = hbt_groups(devices), hbt_groups(schematic)
    for nets, members in drawn.items():
        label = group_label(members)
        labels[nets] = label
        found = served.get(nets, [])
        wanted = sorted(emitters(member) for member in members)
        if not found:
            errors.append(f"no {hbt_words(nets)} ({label}: {len(members)} in the schematic)")
        elif sorted(emitters(device) for device in found) != wanted:
            have = sorted(emitters(device) for device in found)
            errors.append(f"{label}: {len(found)} {hbt_words(nets)} with nx {have}, "
                          f"the schematic has {len(members)} with nx {wanted}")
    for nets, found in served.items():
        if nets not in drawn:
            errors.append(f"{found[0]['name']}: {hbt_words(nets)} is not in the schematic")

    served, drawn = mos_groups(devices), mos_groups(schematic)
    for key, members in drawn.items():
        found = served.get(key, [])
        wanted = sum(width(member) for member in members)
        if not found:
            errors.append(f"no {mos_words(key)} ({members[0]['name']} in the schematic)")
        elif abs(sum(width(device) for device in found) - wanted) > WIDTH_TOLERANCE * wanted:
            have = sum(width(device) for device in found)
            errors.append(f"{mos_words(key)}: {have * 1e6:.3g} um wide, {wanted * 1e6:.3g} um in the schematic")
    for key, found in served.items():
        _, gate, channel = key
        if key not in drawn and not (gate == channel[0] == channel[1]):
            errors.append(f"{found[0]['name']}: {mos_words(key)} is not in the schematic")

    for device in devices:
        if re.match(r"npn|pnp|sg13_", device["model"]) and device["model"] not in (HBT_MODEL, *MOS_MODELS):
            errors.append(f"{device['name']}: no probes for a {device['model']}")

    if errors:
        raise MeasureError("; ".join(errors))
    return labels


def rppd_ohms(parameters):
    width = value(parameters["w"])
    length = value(parameters["l"])
    bends = value(parameters.get("b", "0"))
    return 70e-6 / width + 260.0 * ((bends + 1) * length + (1.081 * (width + 6e-9) + 0.18e-6) * bends) / (width + 6e-9)


def base_ohms(schematic):
    """R_base of each HBT group from the schematic's resistors."""
    resistors = {device["path"][len(CORE_PATH) + 1:]: device for device in schematic if device["model"] == "rppd"}
    ohms = {}
    for label, path in BASE_PATHS.items():
        missing = [name for name in path if name not in resistors]
        if missing:
            raise MeasureError(f"{label}: no rppd {', '.join(missing)} in the schematic")
        ohms[label] = sum(rppd_ohms(resistors[name]["parameters"]) for name in path)
    return ohms


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Each sequence runs twice, the second time with the weak-avalanche term of
# every HBT's model (VBIC avc1) at zero; held keeps lowgain high from DC but
# for a drop from 40 to 45 ns, ahead of the power-down judged from 70 ns
RUNS = [
    {"name": "switched", "held": 0, "stop": "110n", "power_down": "(time lt 10n) + (time gt 100n)"},
    {"name": "held",     "held": 1, "stop": "80n",  "power_down": "(time lt 10n) + (time gt 70n)"},
]

RUN = """
* ------------------------------------------------------------------------------
* {name}
* ------------------------------------------------------------------------------
{reset}{saves}
tran 4p {stop} 0 8p

let pdwin = {power_down}
{lets}

wrdata {name}.txt pdwin
{names}

* avalanche off
{models}
tran 4p {stop} 0 8p
{base_lets}
wrdata {name}_noavl.txt {base_names}
"""


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def difference(first, second):
    if second == "0":
        return voltage(first)
    if first == "0":
        return f"-{voltage(second)}"
    return f"{voltage(first)} - {voltage(second)}"


def runs_text(devices, schematic):
    """Probes and both sequences for the devices of the netlist served."""
    labels = held_to_schematic(devices, schematic)
    ohms = base_ohms(schematic)
    saves, lets, base_lets, names, base_names, models = [], [], [], [], [], []

    for nets, members in hbt_groups(devices).items():
        label = labels[nets]
        if label not in ohms:
            raise MeasureError(f"no base path for HBT group {label}")
        collector, base, emitter = members[0]["nodes"][:3]
        currents = {kind: [f"@q.{member['path']}.qnpn13g2[{kind}]" for member in members] for kind in ("ic", "ib")}
        saves += [current for pair in zip(currents["ic"], currents["ib"]) for current in pair]
        saves += [voltage(node) for node in (collector, base, emitter) if node != "0"]
        models += [f"altermod @{member['path']}:npn13g2_nx_vbic[avc1] = 0" for member in members]
        sums = [f"let {label}_{kind} = {' + '.join(currents[kind])}" for kind in ("ic", "ib")]
        lets += [f"let {label}_vce = {difference(collector, emitter)}",
                 f"let {label}_vbe = {difference(base, emitter)}",
                 *sums,
                 f"let {label}_rbase = {ohms[label]:.1f} + 0 * time"]
        base_lets += sums
        names += [f"{label}_{field}" for field in HBT_FIELDS]
        base_names += [f"{label}_ic", f"{label}_ib"]

    # devices on the same nets see the same voltages, so one probe serves a group
    for members in mos_groups(devices).values():
        label = members[0]["name"]
        drain, gate, source = members[0]["nodes"][:3]
        saves += [voltage(node) for node in (drain, gate, source) if node != "0"]
        lets += [f"let {label}_vgs = {difference(gate, source)}", f"let {label}_vgd = {difference(gate, drain)}"]
        names += [f"{label}_{field}" for field in MOS_FIELDS]

    unique = list(dict.fromkeys(saves))
    save_lines = "\n".join(f"save {' '.join(unique[index:index + 4])}" for index in range(0, len(unique), 4))
    name_lines = "\n".join(f"+ {' '.join(names[index:index + 6])}" for index in range(0, len(names), 6))
    text = []
    for run in RUNS:
        reset = "" if run is RUNS[0] else f"alterparam held = {run['held']}\nreset\n"
        text.append(RUN.format(reset=reset, saves=save_lines, lets="\n".join(lets), names=name_lines,
                               base_lets="\n".join(base_lets), base_names=" ".join(base_names),
                               models="\n".join(models), **run))
    return "\n".join(text)


def deck_text(header, cells_file, runs):
    title, body = DECK.read_text().split("\n", 1)
    if "\nRUNS\n" not in body:
        raise MeasureError(f"{DECK}: no RUNS line")
    body = body.replace("$ROOT", str(ROOT)).replace("\nRUNS\n", f"\n{runs}\n")
    return f"{title}\n.include {header}\n.include {cells_file}\n{body}"


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def measure(folder, header, netlist, settings):
    runs = runs_text(core_devices(netlist), core_devices(schematic_text()))
    (folder / "breakdown_cells.spice").write_text(cells_text(netlist))
    (folder / "breakdown.sp").write_text(deck_text(header, folder / "breakdown_cells.spice", runs))
    run_ngspice(folder, "breakdown.sp", "breakdown.log")
    return from_folder(folder, settings["SIGNOFF_TEMP"])


def main():
    return command_bench("breakdown", measure, ["SIGNOFF_TEMP"])


if __name__ == "__main__":
    sys.exit(main())
