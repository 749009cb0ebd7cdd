# ==============================================================================
# kit.py: plain ngspice runs on the kit for the tests
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from conftest import ROOT

KIT = "ihp-sg13g2"
TT_LIBRARIES = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.5
.options reltol=1e-4
"""


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{path}: kit not found")
    return path


def run_deck(text, folder):
    """Run a deck with the kit's start-up file on one thread and return its log."""
    folder = Path(folder)
    startup = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(startup + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT)
    if not shutil.which("ngspice"):
        raise RuntimeError("ngspice not found")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
    return log


def figures(log):
    """Every 'name = number' line of a log."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        found[name] = float(value)
    return found


def bench_text(bench, replacements):
    """A bench deck with its includes resolved and lines replaced, as a plain deck."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    for old, new in replacements.items():
        if old not in body:
            raise RuntimeError(f"{bench}: '{old}' not found")
        body = body.replace(old, new)
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{TT_LIBRARIES}{body}\n"
