# ==============================================================================
# test_sp_method.py: the sp bench on a through and a 6 dB attenuator
# ==============================================================================

import pytest

from conftest import ROOT
from kit import bench_text, figures, run_deck


@pytest.mark.parametrize("case, s21_db", [("through.spice", 0.0), ("attenuator_6db.spice", -6.0)])
def test_sp_bench_reads_known_two_ports(tmp_path, case, s21_db):
    # The mixer's 150 fF is left out: it belongs to the load, not the method.
    deck = bench_text("sp.sp", {
        ".include $ROOT/spice/lna.spice": f".include {ROOT / 'tests/cases' / case}",
        "Cmix rfout 0 150f": "",
    })
    results = figures(run_deck(deck, tmp_path))
    assert results["s21_hg_min_db"] == pytest.approx(s21_db, abs=0.1)
    assert results["s11_hg_max_db"] < -40
    assert results["s11_lg_max_db"] < -40
    assert results["step_db"] == pytest.approx(0.0, abs=0.01)
