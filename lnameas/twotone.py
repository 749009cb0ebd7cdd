# ==============================================================================
# twotone.py: two-tone intercept of the core against the model
# ==============================================================================

import sys

from .model import CORE_INSTANCE, MODEL_INSTANCE, fit_at_corner, intercept, two_tone, two_tone_powers, write_table
from .netlist import command_bench

# low gain, per tone; the core's transient is 205 ns a level, so levels are few
LEVELS_DBM = (-30.0, -24.0)
CORE_STEP = 3e-12
MODEL_STEP = 2e-12


def measure(folder, header, netlist, settings):
    _, _, card, osdi = fit_at_corner(folder, header, netlist)
    model = two_tone(folder, header, card, MODEL_INSTANCE, LEVELS_DBM, MODEL_STEP, "twotone_model", osdi)
    core = two_tone(folder, header, folder / "model_cells.spice", CORE_INSTANCE, LEVELS_DBM, CORE_STEP,
                    "twotone_core")
    rows, figures = [], {}
    for (dbm, core_fundamental, core_products), (_, model_fundamental, model_products) in zip(core, model):
        name = f"m{abs(dbm):.0f}"
        figures[f"iip3_core_lg_{name}_dbm"] = intercept(dbm, core_fundamental, core_products)
        figures[f"iip3_model_lg_{name}_dbm"] = intercept(dbm, model_fundamental, model_products)
        rows.append((dbm, *two_tone_powers(core_fundamental, core_products),
                     *two_tone_powers(model_fundamental, model_products)))
    write_table(folder / "twotone_core_lg.txt",
                ["pin_dbm", "core_fundamental_dbm", "core_im3_dbm", "model_fundamental_dbm", "model_im3_dbm"], rows)
    return figures


def main():
    return command_bench("twotone", measure)


if __name__ == "__main__":
    sys.exit(main())
