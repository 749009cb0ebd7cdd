# ==============================================================================
# breakdown.py: breakdown figures of every HBT and MOS, bench post script
# ==============================================================================
# The deck names its vectors DEVICE_vce, DEVICE_vbe, DEVICE_ic, DEVICE_ib and
# DEVICE_rbase for each HBT, DEVICE_vgs and DEVICE_vgd for each sg13_lv device,
# and pdwin, which is 1 where power-down is judged. Each sequence has a second
# table from a run with the avalanche term off, holding DEVICE_ic and
# DEVICE_ib, which may end early but not while an HBT still conducts.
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

import os
from pathlib import Path

import numpy as np

from .envelope import period_means as exact_means
from .post import run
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
        if np.any(judged):
            loop.append(np.max(np.clip(avalanche[judged] * means["rbase"][:covered][judged] / thermal, 0, None)))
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
    }


def worst(results):
    """The highest of each figure over the sequences."""
    return {figure: max(result[figure] for result in results) for figure in results[0]}


def from_folder(folder):
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    results = []
    for sequence in SEQUENCES:
        time, vectors = read_table(Path(folder) / f"{sequence}.txt")
        quiet_time, quiet = read_table(Path(folder) / f"{sequence}_noavl.txt")
        results.append(figures(time, vectors, float(celsius), quiet_time, quiet))
    return worst(results)


if __name__ == "__main__":
    run("breakdown", from_folder)
