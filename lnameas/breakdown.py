# ==============================================================================
# breakdown.py: breakdown figures of every HBT and MOS, bench post script
# ==============================================================================
# The deck names its vectors DEVICE_vce, DEVICE_vbe, DEVICE_ic, DEVICE_ib and
# DEVICE_rbase for each HBT, DEVICE_vgs and DEVICE_vgd for each sg13_lv device,
# and pdwin, which is 1 where power-down is judged.
#
# The avalanche figure is taken from tone-period means, and only where the
# device conducts (mean Vbe at least 0.5 V) and its mean Vbe and Vce move by
# less than 5 mV in a period. At the state edges the terminal base current is
# mostly charge moving through the junction and block capacitances, not
# avalanche current, and there vce_max and held_off do the judging.

import os
from pathlib import Path

import numpy as np

from .envelope import per_period
from .post import run
from .wrdata import MeasureError, read_table

BVCEO_MIN = 1.4
CONDUCTING = 1e-6
CONDUCTING_VBE = 0.5
STEADY_PER_PERIOD = 5e-3
TONE_HZ = 4.5e9
SAMPLES_PER_PERIOD = 16
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
HBT_FIELDS = ("vce", "vbe", "ic", "ib", "rbase")
MOS_FIELDS = ("vgs", "vgd")


def devices(vectors, fields):
    names = {key.rsplit("_", 1)[0] for key in vectors if key.rsplit("_", 1)[-1] == fields[0]}
    for name in sorted(names):
        missing = [field for field in fields if f"{name}_{field}" not in vectors]
        if missing:
            raise MeasureError(f"{name}: missing {', '.join(missing)}")
    return sorted(names)


def period_means(time, values):
    """Mean of each vector over each whole tone period."""
    return {name: per_period(time, vector, TONE_HZ, SAMPLES_PER_PERIOD, 0.5).mean(axis=1) for name, vector in values.items()}


def figures(time, vectors, celsius):
    if "pdwin" not in vectors:
        raise MeasureError("missing pdwin")
    hbts = devices(vectors, HBT_FIELDS)
    mos = devices(vectors, MOS_FIELDS)
    if not hbts:
        raise MeasureError("no HBT in the table")
    if not mos:
        raise MeasureError("no sg13_lv device in the table")
    thermal = BOLTZMANN_OVER_CHARGE * (celsius + 273.15)
    power_down = vectors["pdwin"] > 0.5
    if not np.any(power_down):
        raise MeasureError("no power-down window")

    vce_max = max(np.max(vectors[f"{name}_vce"]) for name in hbts)
    held = [0.0]
    loop = [0.0]
    for name in hbts:
        vce, vbe = vectors[f"{name}_vce"], vectors[f"{name}_vbe"]
        exposed = power_down & (vce > BVCEO_MIN)
        if np.any(exposed):
            held.append(np.max(vbe[exposed]))
        means = period_means(time, {field: vectors[f"{name}_{field}"] for field in HBT_FIELDS})
        steady = np.ones(len(means["vbe"]), dtype=bool)
        for field in ("vbe", "vce"):
            steady &= np.abs(np.diff(means[field], prepend=means[field][0])) < STEADY_PER_PERIOD
        conducting = (means["ic"] > CONDUCTING) & (means["vbe"] >= CONDUCTING_VBE) & steady
        reverse = -means["ib"] * means["rbase"] / thermal
        if np.any(conducting):
            loop.append(np.max(np.clip(reverse[conducting], 0, None)))
    gate = max(max(np.max(np.abs(vectors[f"{name}_vgs"])), np.max(np.abs(vectors[f"{name}_vgd"])))
               for name in mos)
    return {
        "vce_max_v": float(vce_max),
        "pd_vbe_max_v": float(max(held)),
        "avalanche_loop_max": float(max(loop)),
        "lv_gate_max_v": float(gate),
    }


def from_folder(folder):
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    time, vectors = read_table(Path(folder) / "breakdown.txt")
    return figures(time, vectors, float(celsius))


if __name__ == "__main__":
    run("breakdown", from_folder)
