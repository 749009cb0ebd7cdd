# ==============================================================================
# test_layout.py: EXTBlock fix-up of the core GDS
# ==============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "extblock.py"


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(111, 0)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def test_rppd_body_gets_its_psd_and_salblock(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write(source, [((128, 0), (0, 0, 1000, 3620)),        # rppd body
                   ((14, 0), (-180, -610, 1180, 4230)),    # its pSD
                   ((28, 0), (-200, 0, 1200, 3620)),       # its SalBlock
                   ((14, 0), (5000, 0, 6000, 1000))])      # a PMOS pSD apart
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    block = extblock(target)
    assert block.bbox() == db.Box(-200, -610, 1200, 4230)
    assert block.area() == 1360 * 4840 + 2 * 20 * 3620
    assert "1 rppd bodies" in result.stdout


def test_layout_without_rppd_is_left_alone(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write(source, [((14, 0), (0, 0, 1000, 1000))])
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    assert extblock(target).is_empty()


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("garbage", [b"", b"not a stream file"])
def test_garbled_input_fails(tmp_path, garbage):
    source = tmp_path / "bad.gds"
    source.write_bytes(garbage)
    assert run(source, tmp_path / "out.gds").returncode != 0


# ------------------------------------------------------------------------------
# npn_pcell.py: the kit's PCell library, imported by several builds at once
# ------------------------------------------------------------------------------

PCELL = ROOT / "layout" / "npn_pcell.py"


def test_npn_pcell_runs_side_by_side_in_one_temporary_folder(tmp_path):
    # the kit's library writes and deletes NAME_pre.py in the temporary folder;
    # eight runs at once that share one TMPDIR must all write their cell
    shared = tmp_path / "tmp"
    shared.mkdir()
    env = dict(os.environ, TMPDIR=str(shared))
    runs = []
    for index, emitters in enumerate((1, 2) * 4):
        out = tmp_path / f"q{index}.gds"
        runs.append((out, emitters, subprocess.Popen(
            [sys.executable, str(PCELL), f"q{index}", str(emitters), str(out)],
            env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    for out, emitters, run in runs:
        log = run.communicate(timeout=300)[0]
        assert run.returncode == 0, log
        layout = db.Layout()
        layout.read(str(out))
        assert layout.top_cell().name == out.stem
        # one EmWind (33/0) shape per emitter
        index = layout.find_layer(33, 0)
        assert index is not None
        windows = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
        assert windows.count() == emitters
    assert list(shared.iterdir()) == []


def test_npn_pcell_refuses_a_missing_argument(tmp_path):
    run = subprocess.run([sys.executable, str(PCELL), "q", str(tmp_path / "q.gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "usage" in run.stderr
    assert not (tmp_path / "q.gds").exists()
