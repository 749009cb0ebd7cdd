# ==============================================================================
# test_layout_rules.py: known answers of the layout-rule check
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import ROOT
from cases import rule_layouts as cases
from lnameas import layout_rules as rules

STEP = 0.01
GRID = 0.002


def counts(path, cell=None):
    _, results = rules.check(path, cell)
    return {result.rule: result for result in results}


def only(results, rule, expected):
    assert results[rule].violations == expected
    others = {name: result.violations for name, result in results.items() if name != rule}
    assert not any(others.values()), others


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "lnameas.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ==============================================================================
# LU.b
# ==============================================================================

@pytest.mark.parametrize("side", ["right", "left", "diagonal"])
def test_tie_within_reach(tmp_path, side):
    path = cases.write(tmp_path / "tie.gds", cases.tie_case(19.0, side))
    only(counts(path), "LU.b", 0)


@pytest.mark.parametrize("side, far_spot", [("right", (0.0, 1.0)), ("left", (2.0, 1.0)), ("diagonal", (0.0, 0.0))])
def test_tie_out_of_reach(tmp_path, side, far_spot):
    path = cases.write(tmp_path / "tie.gds", cases.tie_case(21.0, side))
    results = counts(path)
    only(results, "LU.b", 1)
    assert results["LU.b"].distance == pytest.approx(21.0, abs=GRID)
    assert results["LU.b"].spot == pytest.approx(far_spot, abs=GRID)


def test_tie_ring_reaches_the_middle_last(tmp_path):
    # N+ square in the middle of a ring tie whose inner edge is 20.5 um from the
    # centre: the corners are 19.5 um from the ring, the centre 20.5 um
    boxes = cases.tie_ring(20.5) + [("Activ", -1.0, -1.0, 1.0, 1.0)] + cases.background()
    path = cases.write(tmp_path / "ring.gds", boxes)
    results = counts(path)
    only(results, "LU.b", 1)
    assert results["LU.b"].distance == pytest.approx(20.5, abs=GRID)
    assert results["LU.b"].spot == pytest.approx((0.0, 0.0), abs=GRID)


@pytest.mark.parametrize("first, second", [(21.0, 23.0), (23.0, 21.0)])
def test_farthest_of_two_areas(tmp_path, first, second):
    # two N+ areas, each with its own tie to the right, 100 um apart in y
    boxes = [("Activ", 0.0, 0.0, 2.0, 2.0), ("Activ", 0.0, 100.0, 2.0, 102.0)]
    boxes += cases.tie(first, 0.0, first + 1.0, 2.0) + cases.tie(second, 100.0, second + 1.0, 102.0)
    path = cases.write(tmp_path / "tie.gds", boxes + cases.background())
    results = counts(path)
    only(results, "LU.b", 2)
    assert results["LU.b"].distance == pytest.approx(23.0, abs=GRID)
    assert results["LU.b"].spot[1] == pytest.approx(1.0 if first > second else 101.0, abs=GRID)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = cases.tie_case(21.0, "right")
    boxes += [("NWell", -6.0, -2.0, -2.0, 4.0), ("Activ", -5.0, 0.0, -3.0, 2.0),
              ("pSD", -5.2, -0.2, -2.8, 2.2)]
    path = cases.write(tmp_path / "tie.gds", boxes)
    only(counts(path), "LU.b", 1)


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    boxes = cases.tie_case(19.0, "right") + [("NWell", 100.0, 0.0, 110.0, 10.0),
                                             ("Activ", 102.0, 2.0, 104.0, 4.0)]
    path = cases.write(tmp_path / "tie.gds", boxes)
    only(counts(path), "LU.b", 0)


def test_no_tie_at_all(tmp_path):
    boxes = [("Activ", 0.0, 0.0, 2.0, 2.0), ("pSD", 50.0, 50.0, 51.0, 51.0),
             ("NWell", 60.0, 60.0, 70.0, 70.0), ("Metal1", 0.0, 0.0, 1.0, 1.0)]
    path = cases.write(tmp_path / "tie.gds", boxes)
    result = counts(path)["LU.b"]
    assert result.violations == 1
    assert "no substrate tie" in result.note


# ==============================================================================
# Wide-line spacing
# ==============================================================================

SPACING = [pytest.param(*rule, id=rule[0]) for rule in rules.SPACING_RULES]
ORDER = [pytest.param(True, id="wide_left"), pytest.param(False, id="wide_right")]


@pytest.mark.parametrize("wide_left", ORDER)
@pytest.mark.parametrize("rule, metal, space, width, run", SPACING)
def test_spacing_violation(tmp_path, rule, metal, space, width, run, wide_left):
    gap = space - STEP
    boxes, middle = cases.spacing_case(metal, gap, width + STEP, run + STEP, wide_left)
    path = cases.write(tmp_path / "pair.gds", boxes)
    results = counts(path)
    only(results, rule, 1)
    assert results[rule].distance == pytest.approx(gap, abs=GRID)
    assert results[rule].spot[0] == pytest.approx(middle, abs=GRID)


@pytest.mark.parametrize("wide_left", ORDER)
@pytest.mark.parametrize("case", ["space", "width", "run"])
@pytest.mark.parametrize("rule, metal, space, width, run", SPACING)
def test_spacing_just_clear(tmp_path, rule, metal, space, width, run, case, wide_left):
    gap = space if case == "space" else space - STEP
    wide = width - STEP if case == "width" else width + STEP
    length = run - STEP if case == "run" else run + STEP
    boxes, _ = cases.spacing_case(metal, gap, wide, length, wide_left)
    path = cases.write(tmp_path / "pair.gds", boxes)
    only(counts(path), rule, 0)


@pytest.mark.parametrize("first, second", [(0.20, 0.23), (0.23, 0.20)])
def test_closest_of_two_pairs(tmp_path, first, second):
    # two wide-narrow pairs on Metal4, 50 um apart
    lower, _ = cases.spacing_case("Metal4", first, 0.5, 2.0, True)
    upper, _ = cases.spacing_case("Metal4", second, 0.5, 2.0, True)
    upper = [(layer, x1, y1 + 50.0, x2, y2 + 50.0) for layer, x1, y1, x2, y2 in upper if layer == "Metal4"]
    path = cases.write(tmp_path / "pairs.gds", lower + upper)
    results = counts(path)
    only(results, "M4.e", 2)
    assert results["M4.e"].distance == pytest.approx(0.20, abs=GRID)
    assert results["M4.e"].spot[1] == pytest.approx(1.0 if first < second else 51.0, abs=GRID)


def test_two_wide_lines_count_once(tmp_path):
    boxes = [("Metal2", 0.0, 0.0, 1.0, 5.0), ("Metal2", 1.2, 0.0, 2.2, 5.0)] + cases.background()
    path = cases.write(tmp_path / "pair.gds", boxes)
    only(counts(path), "M2.e", 1)


def test_upper_metal_not_drawn(tmp_path):
    path = cases.write(tmp_path / "tie.gds", cases.tie_case(19.0, "right"))
    result = counts(path)["TM2.bR"]
    assert result.violations == 0
    assert result.note == "TopMetal2 not drawn"


# ==============================================================================
# Command line and bad input
# ==============================================================================

def test_command_passes_clean_layout(tmp_path):
    path = cases.write(tmp_path / "tie.gds", cases.tie_case(19.0, "right"))
    run = cli(path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 1 + len(rules.SPACING_RULES) + 1
    assert lines[-1].endswith("0 violations in 0 rules: PASS")


def test_command_fails_on_violation(tmp_path):
    boxes, _ = cases.spacing_case("Metal3", 0.23, 0.4, 1.01, True)
    path = cases.write(tmp_path / "pair.gds", boxes)
    run = cli(path, "--cell", "top")
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1].endswith("1 violations in 1 rules: FAIL")


def test_missing_gds(tmp_path):
    run = cli(tmp_path / "absent.gds")
    assert run.returncode != 0
    assert "no such GDS file" in run.stderr


def test_unreadable_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    run = cli(path)
    assert run.returncode != 0
    assert "not a GDS stream" in run.stderr


def test_truncated_gds(tmp_path):
    whole = cases.write(tmp_path / "tie.gds", cases.tie_case(19.0, "right")).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    run = cli(path)
    assert run.returncode != 0
    assert "unreadable GDS" in run.stderr


def test_missing_cell(tmp_path):
    path = cases.write(tmp_path / "tie.gds", cases.tie_case(19.0, "right"))
    run = cli(path, "--cell", "lna_core")
    assert run.returncode != 0
    assert "no cell lna_core" in run.stderr


@pytest.mark.parametrize("layer", ["Activ", "pSD", "NWell", "Metal1"])
def test_missing_layer(tmp_path, layer):
    boxes = [box for box in cases.tie_case(19.0, "right") if box[0] != layer]
    path = cases.write(tmp_path / "tie.gds", boxes)
    run = cli(path)
    assert run.returncode != 0
    assert f"has no {layer} " in run.stderr
