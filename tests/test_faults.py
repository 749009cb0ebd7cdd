# ==============================================================================
# test_faults.py: planted fault patches apply to the sources
# ==============================================================================

import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = [(config.name, fault["name"], fault["patch"])
          for config in sorted((ROOT / "signoff").glob("*.toml"))
          for fault in tomllib.loads(config.read_text()).get("fault", [])]


def test_faults_listed():
    assert {name for _, name, _ in FAULTS} == {"cf_undersized", "step_polarity", "switch_supply"}


# GNU patch reads a zero index line as a new file and skips the hunk, though
# git apply takes it, so the patches are tried with patch itself
@pytest.mark.parametrize("config, name, patch", FAULTS, ids=[name for _, name, _ in FAULTS])
def test_fault_patch_applies(config, name, patch):
    path = ROOT / patch
    assert path.read_text().startswith("Deliberate test bug")
    assert shutil.which("patch"), "patch not found"
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
