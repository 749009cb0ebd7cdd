# ==============================================================================
# test_layout.py: EXTBlock fix-up of the core GDS
# ==============================================================================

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
