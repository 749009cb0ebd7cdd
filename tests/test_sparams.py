# ==============================================================================
# test_sparams.py: S-parameter reading and mu, known answers
# ==============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lnameas.sparams import mu, network_from_table
from lnameas.stability import lowest_mu
from lnameas.wrdata import MeasureError
from tables import two_port, write_table

FREQUENCY = np.linspace(0.1e9, 50e9, 11)


def test_matched_attenuator_has_mu_of_inverse_gain_squared(tmp_path):
    # 6 dB matched attenuator: S11 = S22 = 0, S21 = S12 = 0.5012
    gain = 10 ** (-6 / 20)
    two_port(tmp_path / "att.txt", FREQUENCY, 0, gain, gain, 0)
    values = mu(network_from_table(tmp_path / "att.txt"))
    assert values == pytest.approx(1 / gain ** 2, rel=1e-6)
    assert values[0] == pytest.approx(3.981, abs=1e-3)


def test_swapped_ports_give_the_other_mu(tmp_path):
    # mu = 0.75 / (|0.1 + 0.025| + 0.1); swapped: 0.99 / (|0.5 + 0.005| + 0.1)
    two_port(tmp_path / "forward.txt", FREQUENCY, 0.5, 0.05, 2.0, 0.1)
    two_port(tmp_path / "reverse.txt", FREQUENCY, 0.1, 2.0, 0.05, 0.5)
    forward = network_from_table(tmp_path / "forward.txt")
    assert forward.s[0, 1, 0] == pytest.approx(2.0)
    assert forward.s[0, 0, 1] == pytest.approx(0.05)
    assert mu(forward)[0] == pytest.approx(0.75 / 0.225, rel=1e-9)
    assert mu(network_from_table(tmp_path / "reverse.txt"))[0] == pytest.approx(0.99 / 0.605, rel=1e-9)


@pytest.mark.parametrize("worst", [0, -1])
def test_lowest_mu_found_at_either_end(tmp_path, worst):
    gains = np.full(len(FREQUENCY), 0.5)
    gains[worst] = 0.9
    shape = np.ones(len(FREQUENCY))
    write_table(tmp_path / "t.txt", "frequency", FREQUENCY, {
        "s_1_1": 0 * shape + 0j, "s_1_2": gains + 0j, "s_2_1": gains + 0j, "s_2_2": 0 * shape + 0j,
    })
    assert lowest_mu(tmp_path / "t.txt") == pytest.approx(1 / 0.81, rel=1e-9)


def test_stability_script_prints_both_modes(tmp_path):
    two_port(tmp_path / "stability_hg.txt", FREQUENCY, 0, 0.5, 0.5, 0)
    two_port(tmp_path / "stability_lg.txt", FREQUENCY, 0, 0.25, 0.25, 0)
    result = subprocess.run([sys.executable, "-m", "lnameas.stability", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert "mu_hg_min = 4.00000" in result.stdout
    assert "mu_lg_min = 16.00000" in result.stdout


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lnameas.stability", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency s_1_1 s_1_1\n1e9 0.1 nonsense\n")
    with pytest.raises(MeasureError, match="unreadable"):
        network_from_table(path)
    path.write_text("frequency s_1_1 s_1_1 s_2_1 s_2_1\n1e9 0.1 0 0.5\n")
    with pytest.raises(MeasureError, match="rows do not match"):
        network_from_table(path)
    path.write_text("frequency s_1_1 s_1_1 s_2_1 s_2_1\n1e9 0.1 0 0.5 0\n")
    with pytest.raises(MeasureError, match="missing vectors"):
        network_from_table(path)
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        network_from_table(path)
