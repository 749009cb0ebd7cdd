# ==============================================================================
# modelcard.py: npn13G2 small-signal values from the kit model card
# ==============================================================================

import os
import re
from pathlib import Path

MODEL_FILE = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"


def model_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the npn13G2 model card cannot be read")
    path = Path(root) / MODEL_FILE
    if not path.is_file():
        raise RuntimeError(f"{path}: model card not found")
    return path


def card(nx, path=None):
    """Every parameter of the npn13G2 VBIC card at emitter count nx, typical."""
    text = Path(path or model_file()).read_text(encoding="latin-1")
    start = text.index(".subckt npn13G2 c b e bn")
    body = text[start:text.index(".ends npn13G2", start)]
    scope = {"Nx": nx, "temper": 27.0, "selft": 1, "sw_nqs": 0}
    scope.update({name: 1.0 for name in re.findall(r"\b(vbic_\w+)\b", body)})

    values = {}
    for name, expression in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", body, re.MULTILINE):
        expression = expression.strip("'")
        try:
            values[name] = float(eval(expression, {"__builtins__": {}}, scope))
        except (NameError, SyntaxError, TypeError):
            continue
    return values


def device(nx, instances=1, vbe=0.79, vbc=-0.4):
    """Junction and series values of `instances` parallel devices of nx emitters.

    Depletion capacitances are taken at the bias given, with the card's linear
    extension above fc x pe on the emitter side.
    """
    c = card(nx)

    def depletion(zero_bias, voltage, built_in, grading):
        if voltage < c["fc"] * built_in:
            return zero_bias / (1 - voltage / built_in) ** grading
        edge = (1 - c["fc"]) ** -grading
        return zero_bias * edge * (1 + grading * (voltage - c["fc"] * built_in) / (built_in * (1 - c["fc"])))

    cje = depletion(c["cje"], vbe, c["pe"], c["me"]) + c["cbeo"]
    cmu = depletion(c["cjc"], vbc, c["pc"], c["mc"]) + c["cbco"] + depletion(c["cjep"], vbc, c["pc"], c["mc"])
    ccs = depletion(c["cjcp"], -1.2, c["ps"], c["ms"])
    return {
        "cje": cje * instances,
        "cmu": cmu * instances,
        "ccs": ccs * instances,
        "rb": (c["rbx"] + c["rbi"]) / instances,
        "re": c["re"] / instances,
        "tf": c["tf"],
        "nf": c["nf"],
    }
