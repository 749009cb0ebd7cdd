# ==============================================================================
# breakdown.py: breakdown figures of every HBT and MOS, bench post script
# ==============================================================================
# The deck names its vectors DEVICE_vce, DEVICE_vbe, DEVICE_ic, DEVICE_ib and
# DEVICE_rbase for each HBT, DEVICE_vgs and DEVICE_vgd for each sg13_lv device,
# and pdwin, which is 1 where power-down is judged.

import os
import sys
from pathlib import Path

import numpy as np

from .wrdata import MeasureError, read_table

BVCEO_MIN = 1.4
CONDUCTING = 1e-6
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


def figures(vectors, celsius):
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
        conducting = vectors[f"{name}_ic"] > CONDUCTING
        reverse = -vectors[f"{name}_ib"] * vectors[f"{name}_rbase"] / thermal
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


def main(folder):
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    _, vectors = read_table(Path(folder) / "breakdown.txt")
    for name, value in figures(vectors, float(celsius)).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, ValueError) as error:
        print(f"breakdown: {error}", file=sys.stderr)
        sys.exit(1)
