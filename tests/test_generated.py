# ==============================================================================
# test_generated.py: generated files match their generators
# ==============================================================================

import subprocess
import sys

from conftest import ROOT


def test_breakdown_deck_is_current():
    typed = subprocess.run([sys.executable, "benches/make_breakdown.py", "--print"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "benches/breakdown.sp").read_text(), \
        "benches/breakdown.sp is stale: run python3 benches/make_breakdown.py"


def test_every_core_device_is_probed():
    deck = (ROOT / "benches/breakdown.sp").read_text()
    for netlist in sorted((ROOT / "build/xschem").glob("lna_*.spice")):
        cell = netlist.stem.replace("lna_", "").replace("follower", "follow")
        for line in netlist.read_text().splitlines():
            words = line.split()
            if len(words) > 4 and (words[-2].startswith("npn13G2") or "sg13_lv_" in line):
                name = words[0].lower()
                assert f"x{cell}.{name}" in deck or f"{cell}_{name[1:]}_vgs" in deck, f"{netlist.name}: {words[0]} not probed"

