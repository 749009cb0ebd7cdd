# ==============================================================================
# test_current_check.py: known answers of the current check
# ==============================================================================

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from cases import current_layouts as cases
from lnameas import current_check as check

LIMIT = 0.5


def run(tmp_path, boxes, terminals, paths, labels=(), sub=None, temperature=None, **options):
    files = cases.case(tmp_path, boxes, terminals, paths, labels, sub, temperature)
    _, results = check.check(files[0], None, files[1], files[2], **options)
    return results


def checked(files, cell=None):
    gds, terminals, paths = files
    return check.check(gds, cell, terminals, paths)


def one(tmp_path, boxes, terminals, path=None, labels=(), temperature=None, **options):
    results = run(tmp_path, boxes, terminals, [path or cases.path()], labels, temperature=temperature, **options)
    assert len(results) == 1
    return results[0]


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "lnameas.current_check", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def fails(tmp_path, boxes, terminals, paths, message, labels=()):
    with pytest.raises(check.CheckError, match=message):
        run(tmp_path, boxes, terminals, paths, labels)


# ==============================================================================
# Resistance of straps
# ==============================================================================

METALS = [pytest.param(metal, id=metal) for metal in cases.SHEET]


@pytest.mark.parametrize("metal", METALS)
def test_strap_reads_sheet_resistance(tmp_path, metal):
    length, width = 20.0, 2.5 if metal.startswith("Top") else 1.0
    boxes, terminals = cases.strap(metal, length, width)
    result = one(tmp_path, boxes, terminals, cases.path(current=0.1))
    assert result.resistance == pytest.approx(cases.SHEET[metal] * length / width, rel=0.02)
    assert not result.failures


def test_strap_narrow_and_exact(tmp_path):
    # a 0.21 um strap, not a multiple of the cell size, is resolved exactly
    boxes, terminals = cases.strap("Metal2", 10.0, 0.21, end=0.01)
    result = one(tmp_path, boxes, terminals, cases.path(current=0.05))
    assert result.resistance == pytest.approx(0.088 * 10.0 / 0.21, rel=0.02)
    assert result.worst == pytest.approx(0.05 / 0.21 / 2.0, rel=0.02)


@pytest.mark.parametrize("length", [7.3, 25.0])
def test_twice_as_long_reads_twice(tmp_path, length):
    short = one(tmp_path, *cases.strap("Metal3", length, 1.2))
    long = one(tmp_path, *cases.strap("Metal3", 2 * length, 1.2))
    assert long.resistance / short.resistance == pytest.approx(2.0, rel=0.01)


def test_subcell_is_flattened(tmp_path):
    boxes, terminals = cases.strap("Metal2", 20.0, 1.0)
    flat = run(tmp_path, boxes, terminals, [cases.path()])[0]
    nested = run(tmp_path, boxes, terminals, [cases.path()], sub="leaf")[0]
    assert nested.resistance == pytest.approx(flat.resistance, rel=1e-9)


def test_window_can_only_raise_resistance(tmp_path):
    # a strap and a detour beside it 30 um away, which a 5 um window drops
    boxes, terminals = cases.strap("Metal2", 20.0, 1.0, y=0.0)
    boxes += [("Metal2", 0.0, 1.0, 1.0, 31.0), ("Metal2", 0.0, 30.0, 20.0, 31.0), ("Metal2", 19.0, 1.0, 20.0, 31.0)]
    near = one(tmp_path, boxes, terminals, margin=5.0)
    wide = one(tmp_path, boxes, terminals, margin=40.0)
    assert near.resistance == pytest.approx(0.088 * 20.0, rel=0.02)
    # the detour, 80 squares, in parallel
    detour = 0.088 * 80.0
    assert wide.resistance == pytest.approx(1 / (1 / near.resistance + 1 / detour), rel=0.05)


# ==============================================================================
# Via cuts
# ==============================================================================

VIAS = [pytest.param(via, id=via) for via in cases.CUTS]


@pytest.mark.parametrize("via", VIAS)
def test_single_cut_fails(tmp_path, via):
    current = 0.75 * check.RATING[via]
    result = one(tmp_path, *cases.via_pad(via, 1, 1), cases.path(current=current))
    assert result.failures == ["rating"]
    assert result.worst_layer == via
    assert result.worst == pytest.approx(0.75, rel=1e-6)
    assert result.cuts[via] == 1
    assert result.resistance == pytest.approx(cases.CUT_OHM[via], rel=0.05)


@pytest.mark.parametrize("via", VIAS)
def test_via_array_passes(tmp_path, via):
    current = 0.75 * check.RATING[via]
    result = one(tmp_path, *cases.via_pad(via, 4, 3), cases.path(current=current))
    assert not result.failures
    assert result.cuts[via] == 12
    assert result.worst < LIMIT
    assert result.resistance == pytest.approx(cases.CUT_OHM[via] / 12, rel=0.05)


def stack(arrays):
    """Pads of every metal on one 4 x 4 um footprint, with an array of
    (columns, rows) cuts of each level centred on it."""
    boxes = [(metal, 0.0, 0.0, 4.0, 4.0) for metal in cases.SHEET]
    for via, (columns, rows) in arrays.items():
        size, pitch = cases.CUTS[via]
        x = 2.0 - ((columns - 1) * pitch + size) / 2
        y = 2.0 - ((rows - 1) * pitch + size) / 2
        boxes += cases.array(via, round(x, 3), round(y, 3), columns, rows)[0]
    terminals = [("a", "Metal1", 0.0, 0.0, 4.0, 4.0), ("b", "TopMetal2", 0.0, 0.0, 4.0, 4.0)]
    return boxes, terminals


def test_stack_of_single_cuts_fails(tmp_path):
    result = one(tmp_path, *stack({via: (1, 1) for via in cases.CUTS}), cases.path(current=1.0, budget=100.0))
    assert result.failures == ["rating"]
    assert result.worst_layer in ("Via1", "Via2", "Via3", "Via4")
    assert result.worst == pytest.approx(1.0 / 0.4, rel=1e-3)
    assert result.resistance == pytest.approx(sum(cases.CUT_OHM.values()), rel=0.05)


def test_stack_of_arrays_passes(tmp_path):
    arrays = {"Via1": (4, 4), "Via2": (4, 4), "Via3": (4, 4), "Via4": (4, 4), "TopVia1": (3, 3), "TopVia2": (2, 2)}
    result = one(tmp_path, *stack(arrays), cases.path(current=1.0, budget=3.0))
    assert not result.failures
    assert result.cuts == {"Via1": 16, "Via2": 16, "Via3": 16, "Via4": 16, "TopVia1": 9, "TopVia2": 4}
    expected = sum(cases.CUT_OHM[via] / (columns * rows) for via, (columns, rows) in arrays.items())
    assert result.resistance == pytest.approx(expected, rel=0.05)


def test_over_budget(tmp_path):
    result = one(tmp_path, *cases.via_pad("Via1", 2, 2), cases.path(current=0.1, budget=2.0))
    assert result.failures == ["budget"]
    assert result.resistance == pytest.approx(9.0 / 4, rel=0.05)


def test_metal_at_temperature(tmp_path):
    cold = one(tmp_path, *cases.strap("Metal2", 20.0, 1.0), cases.path(current=1.0))
    hot = one(tmp_path, *cases.strap("Metal2", 20.0, 1.0), cases.path(current=1.0), temperature=85)
    assert cold.resistance == pytest.approx(0.088 * 19.95, rel=0.01)
    assert hot.resistance == pytest.approx(cold.resistance * (1 + 3500e-6 * 58), rel=1e-3)


def test_cuts_stay_typical_when_hot(tmp_path):
    cold = one(tmp_path, *cases.via_pad("Via2", 2, 2), cases.path(current=0.1))
    hot = one(tmp_path, *cases.via_pad("Via2", 2, 2), cases.path(current=0.1), temperature=85)
    assert cold.resistance == pytest.approx(9.0 / 4, rel=0.05)
    assert hot.resistance == pytest.approx(cold.resistance, rel=0.02)


@pytest.mark.parametrize("temperature", ['"hot"', "true", "400"])
def test_garbled_temperature(tmp_path, temperature):
    files = cases.case(tmp_path, *cases.strap("Metal2", 20.0, 1.0), [cases.path()])
    files[2].write_text(f"temperature_c = {temperature}\n\n" + files[2].read_text())
    with pytest.raises(check.CheckError, match="temperature_c must be a number"):
        checked(files)


def two_arrays(split):
    """A Metal2 pad under a Metal3 pad joined by 24 Via2 cuts, as one 6 x 4
    array or as two 3 x 4 arrays 3 um apart."""
    if split:
        boxes = cases.array("Via2", 0.0, 0.0, 3, 4)[0] + cases.array("Via2", 4.0, 0.0, 3, 4)[0]
    else:
        boxes = cases.array("Via2", 0.0, 0.0, 6, 4)[0]
    pad = (-0.5, -0.5, 5.5, 2.0)
    boxes += [("Metal2", *pad), ("Metal3", *pad)]
    return boxes, [("a", "Metal2", *pad), ("b", "Metal3", *pad)]


@pytest.mark.parametrize("split, largest", [(False, 24), (True, 12)], ids=["one_array", "two_arrays"])
def test_largest_cluster(tmp_path, split, largest):
    path = dict(cases.path(current=1.0), min_cluster=19)
    result = one(tmp_path, *two_arrays(split), path)
    assert result.cuts["Via2"] == 24
    assert result.clusters["Via2"] == largest
    assert result.failures == ([] if largest >= 19 else ["cluster via2"])


def test_cuts_under_the_terminals_are_no_cluster(tmp_path):
    # a Metal1 strap under the Metal2 strap, joined at each end by one Via1
    # cut, carries a share of the current but lies below both terminals
    boxes, terminals = cases.strap("Metal2", 20.0, 1.0)
    boxes += [("Metal1", 0.0, 0.0, 20.0, 1.0), ("Via1", 0.4, 0.4, 0.59, 0.59), ("Via1", 19.41, 0.4, 19.6, 0.59)]
    result = one(tmp_path, boxes, terminals, dict(cases.path(current=0.1), min_cluster=19))
    assert result.cuts["Via1"] == 2
    assert "Via1" not in result.clusters
    assert not result.failures


@pytest.mark.parametrize("value", ["0", "2.5", "true", '"19"'])
def test_garbled_min_cluster(tmp_path, value):
    files = cases.case(tmp_path, *cases.strap("Metal2", 20.0, 1.0), [cases.path()])
    files[2].write_text(files[2].read_text() + f"min_cluster = {value}\n")
    with pytest.raises(check.CheckError, match="min_cluster must be a whole number"):
        checked(files)


# ==============================================================================
# Current density
# ==============================================================================

def necked(width, neck, neck_length, y=0.0, length=20.0):
    """A Metal2 strap of `width` with a centred neck, as boxes."""
    x1 = (length - neck_length) / 2
    low = y + (width - neck) / 2
    return [("Metal2", 0.0, y, x1, y + width), ("Metal2", x1, low, x1 + neck_length, low + neck),
            ("Metal2", x1 + neck_length, y, length, y + width)]


def test_narrowed_strap_fails(tmp_path):
    boxes = necked(2.0, 0.5, 3.0)
    terminals = [("a", "Metal2", 0.0, 0.0, 0.05, 2.0), ("b", "Metal2", 19.95, 0.0, 20.0, 2.0)]
    result = one(tmp_path, boxes, terminals, cases.path(current=0.8))
    assert result.failures == ["rating"]
    assert result.worst_layer == "Metal2"
    assert 8.5 <= result.worst_spot[0] <= 11.5
    assert result.worst >= 0.8 / 0.5 / 2.0 * 0.98


def test_wide_strap_passes(tmp_path):
    boxes, terminals = cases.strap("Metal2", 20.0, 2.0)
    result = one(tmp_path, boxes, terminals, cases.path(current=0.8))
    assert not result.failures
    assert result.worst == pytest.approx(0.8 / 2.0 / 2.0, rel=0.01)


@pytest.mark.parametrize("neck_first", [True, False], ids=["neck_below", "neck_above"])
def test_worst_of_two_straps_in_parallel(tmp_path, neck_first):
    # two 1 um straps between common end pads, one with a 0.3 um neck
    lower = necked(1.0, 0.3, 1.0, y=1.0) if neck_first else [("Metal2", 0.0, 1.0, 20.0, 2.0)]
    upper = [("Metal2", 0.0, 6.0, 20.0, 7.0)] if neck_first else necked(1.0, 0.3, 1.0, y=6.0)
    pads = [("Metal2", -2.0, 0.0, 0.0, 8.0), ("Metal2", 20.0, 0.0, 22.0, 8.0)]
    terminals = [("a", "Metal2", -2.0, 0.0, 0.0, 8.0), ("b", "Metal2", 20.0, 0.0, 22.0, 8.0)]
    result = one(tmp_path, pads + lower + upper, terminals, cases.path(current=1.0))
    assert result.worst_layer == "Metal2"
    assert 9.0 <= result.worst_spot[0] <= 11.0
    assert (1.0 <= result.worst_spot[1] <= 2.0) == neck_first
    assert (6.0 <= result.worst_spot[1] <= 7.0) == (not neck_first)
    assert result.failures == ["rating"]


def two_feeds(narrow_first):
    """Two 2 x 2 um source pads, each on its own strap to a common sink pad:
    a 0.5 um strap at y 0 and a 1.5 um strap at y 10."""
    boxes = [("Metal2", 0.0, 0.0, 2.0, 2.0), ("Metal2", 2.0, 0.0, 20.0, 0.5),
             ("Metal2", 0.0, 10.0, 2.0, 12.0), ("Metal2", 2.0, 10.0, 20.0, 11.5),
             ("Metal2", 20.0, 0.0, 22.0, 12.0)]
    terminals = [("narrow", "Metal2", 0.0, 0.0, 2.0, 2.0), ("wide", "Metal2", 0.0, 10.0, 2.0, 12.0),
                 ("b", "Metal2", 20.0, 0.0, 22.0, 12.0)]
    sources = ["narrow", "wide"] if narrow_first else ["wide", "narrow"]
    return boxes, terminals, sources


@pytest.mark.parametrize("narrow_first", [True, False], ids=["narrow_listed_first", "wide_listed_first"])
def test_worst_of_two_feeds(tmp_path, narrow_first):
    boxes, terminals, sources = two_feeds(narrow_first)
    result = one(tmp_path, boxes, terminals, cases.path(sources=sources, current=1.2))
    # each pad gets half the current, by area
    assert result.worst_layer == "Metal2"
    assert result.worst_spot[1] <= 2.0
    assert result.worst >= 0.6 / 0.5 / 2.0 * 0.98
    assert result.failures == ["rating"]


@pytest.mark.parametrize("bad_first", [True, False], ids=["bad_listed_first", "bad_listed_second"])
def test_worst_of_two_paths(tmp_path, bad_first):
    boxes, terminals = cases.strap("Metal2", 20.0, 1.0, y=0.0)
    more, others = cases.strap("Metal2", 20.0, 1.0, y=10.0, a="c", b="d")
    good = cases.path(name="good", current=0.5)
    bad = cases.path(name="bad", sources=("c",), sink="d", current=1.5)
    results = run(tmp_path, boxes + more, terminals + others, [bad, good] if bad_first else [good, bad])
    verdicts = {result.spec.name: result.failures for result in results}
    assert verdicts == {"good": [], "bad": ["rating"]}
    assert [result.spec.name for result in results] == (["bad", "good"] if bad_first else ["good", "bad"])
    worst = {result.spec.name: result.worst for result in results}
    assert worst["bad"] == pytest.approx(0.75, rel=0.01)
    assert worst["good"] == pytest.approx(0.25, rel=0.01)


def test_to_several_terminals(tmp_path):
    # the current leaves at both ends of a strap fed in the middle
    boxes = [("Metal2", 0.0, 0.0, 20.0, 1.0)]
    terminals = [("m", "Metal2", 9.975, 0.0, 10.025, 1.0), ("l", "Metal2", 0.0, 0.0, 0.05, 1.0),
                 ("r", "Metal2", 19.95, 0.0, 20.0, 1.0)]
    result = one(tmp_path, boxes, terminals, cases.path(sources=("m",), sink=("l", "r"), current=1.0))
    assert result.resistance == pytest.approx(0.088 * 10.0 / 2, rel=0.02)


@pytest.mark.parametrize("length", [4.0, 6.0])
def test_device_terminals_feed_and_draw_evenly(tmp_path, length):
    # source and sink terminals of `length` at the two ends of a 20 um strap:
    # the current rises linearly over the one and falls over the other, so
    # R = Rs (L - 4 a / 3) / w; a sink held at one potential would read
    # Rs (L - 5 a / 3) / w
    boxes = [("Metal2", 0.0, 0.0, 20.0, 1.0)]
    terminals = [("a", "Metal2", 0.0, 0.0, length, 1.0), ("b", "Metal2", 20.0 - length, 0.0, 20.0, 1.0)]
    result = one(tmp_path, boxes, terminals, cases.path(current=1.0))
    assert result.resistance == pytest.approx(0.088 * (20.0 - 4 * length / 3), rel=0.01)


@pytest.mark.parametrize("near_first", [True, False], ids=["near_sink_listed_first", "far_sink_listed_first"])
def test_sink_terminals_draw_equal_shares(tmp_path, near_first):
    # fed at x 5 of a 20 um strap, equal sink terminals at both ends each
    # draw half the current: R = Rs (5 + 15) / 4 / w, against 5 x 15 / 20 for
    # ends held at one potential
    boxes = [("Metal2", 0.0, 0.0, 20.0, 1.0)]
    terminals = [("m", "Metal2", 4.975, 0.0, 5.025, 1.0), ("near", "Metal2", 0.0, 0.0, 0.05, 1.0),
                 ("far", "Metal2", 19.95, 0.0, 20.0, 1.0)]
    sinks = ("near", "far") if near_first else ("far", "near")
    result = one(tmp_path, boxes, terminals, cases.path(sources=("m",), sink=sinks, current=1.0))
    assert result.resistance == pytest.approx(0.088 * 20.0 / 4, rel=0.02)


def test_sink_terminal_not_connected(tmp_path):
    boxes = [("Metal2", 0.0, 0.0, 9.0, 1.0), ("Metal2", 11.0, 0.0, 20.0, 1.0)]
    terminals = [("a", "Metal2", 0.0, 0.0, 0.05, 1.0), ("b", "Metal2", 8.95, 0.0, 9.0, 1.0),
                 ("c", "Metal2", 19.95, 0.0, 20.0, 1.0)]
    result = one(tmp_path, boxes, terminals, cases.path(sink=("b", "c")))
    assert result.failures == ["not connected (c)"]
    assert result.resistance is None


@pytest.mark.parametrize("width", [0.5, 1.0])
def test_corner_reads_the_line_current(tmp_path, width):
    # an L of one width: the sharp inner corner is judged by the current of
    # the line over its width, not by the unbounded density at the corner
    boxes = [("Metal2", 0.0, 0.0, 10.0, width), ("Metal2", 10.0 - width, width, 10.0, 10.0)]
    terminals = [("a", "Metal2", 0.0, 0.0, 0.05, width), ("b", "Metal2", 10.0 - width, 9.95, 10.0, 10.0)]
    result = one(tmp_path, boxes, terminals, cases.path(current=0.5 * width))
    assert 0.25 * 0.95 <= result.worst <= 0.25 * 1.25


def test_not_connected(tmp_path):
    boxes, terminals = cases.strap("Metal2", 20.0, 1.0)
    boxes = [("Metal2", 0.0, 0.0, 9.0, 1.0), ("Metal2", 11.0, 0.0, 20.0, 1.0)]
    result = one(tmp_path, boxes, terminals)
    assert result.failures == ["not connected (a)"]
    assert result.resistance is None


def test_one_source_not_connected(tmp_path):
    boxes, terminals, sources = two_feeds(True)
    boxes = [box for box in boxes if box[1:] != (2.0, 10.0, 20.0, 11.5)]
    result = one(tmp_path, boxes, terminals, cases.path(sources=sources, current=0.1))
    assert result.failures == ["not connected (wide)"]


# ==============================================================================
# Base feed
# ==============================================================================
# The feeds carry 0.1 mA rather than the 2 mA of the signal. The 0.24 um bar
# stays under half its 1 mA/um rating only below 0.12 mA, and at 0.1 mA the
# feeds pass or fail on their budget alone.

HOT      = 85.0
FEED_OHM = 0.9
FEED_MA  = 0.1
STACK    = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# one cut a level on 0.6 um pads, the Metal1 pad and bus one 0.6 um strap
SINGLE  = {"cuts": (1, 1), "top_cuts": (1, 1), "pad": (0.6, 0.6)}

# arrays on pads as tall as the plate, the bus as wide as the pads along the whole bar
ARRAYED = {"cuts": (6, 24), "top_cuts": (3, 12), "pad": (2.6, 10.0), "bus": 10.0}


def hot(metal):
    return cases.SHEET[metal] * (1 + cases.TC[metal] * (HOT - cases.REFERENCE_C))


def span(via, count):
    size, pitch = cases.CUTS[via]
    return (count - 1) * pitch + size


def feed_path(name="feed", plate="plate", base="base"):
    return cases.path(name=name, net="base", sources=(plate,), sink=base, current=FEED_MA, budget=FEED_OHM)


def single_ohm(bar_length=10.0):
    """The five cuts in series, the 0.6 um strap of pad and bus, and the bar
    at a third of its line."""
    cuts = sum(cases.CUT_OHM[via] for via in STACK)
    return cuts + hot("Metal1") * ((0.6 + 1.0) / 0.6 + bar_length / 0.24 / 3)


def arrayed_ohm():
    """The cuts of each level in parallel, and the metal of a current that
    flows straight across the feed. The plate and each array's part of its
    pad read a third of their squares, as the current there falls or rises
    linearly, and the bar reads a third of its 0.24 um across."""
    cuts = 4 * cases.CUT_OHM["Via1"] / 144 + cases.CUT_OHM["TopVia1"] / 36
    top, lower = span("TopVia1", 3), span("Via1", 6)
    plate = hot("TopMetal1") * (1 / 3 + ((2.6 - top) / 2 + top / 3) / 10)
    metal1 = hot("Metal1") * ((lower / 3 + (2.6 - lower) / 2 + 1.0) / 10 + 0.24 / 10 / 3)
    return cuts + plate + metal1


def test_base_feed_of_single_cuts_over_budget(tmp_path):
    result = one(tmp_path, *cases.base_feed(**SINGLE), feed_path(), temperature=HOT)
    assert result.failures == ["budget"]
    assert result.cuts == {"Via1": 1, "Via2": 1, "Via3": 1, "Via4": 1, "TopVia1": 1, "TopVia2": 0}

    # 38.2 ohm of cuts and 2.18 ohm of metal
    assert result.resistance == pytest.approx(single_ohm(), rel=0.01)


def test_base_feed_of_arrays_within_budget(tmp_path):
    result = one(tmp_path, *cases.base_feed(**ARRAYED), feed_path(), temperature=HOT)
    assert not result.failures
    assert result.cuts == {"Via1": 144, "Via2": 144, "Via3": 144, "Via4": 144, "TopVia1": 36, "TopVia2": 0}

    # 0.311 ohm of cuts and 0.036 ohm of metal
    assert result.resistance == pytest.approx(arrayed_ohm(), rel=0.02)


@pytest.mark.parametrize("single_first", [True, False], ids=["single_listed_first", "arrayed_listed_first"])
def test_base_feeds_in_one_table(tmp_path, single_first):
    boxes, terminals = cases.base_feed(**SINGLE, plate="plate_single", base="base_single")
    more, others = cases.base_feed(**ARRAYED, y=30.0, plate="plate_arrayed", base="base_arrayed")
    single = feed_path("single", "plate_single", "base_single")
    arrayed = feed_path("arrayed", "plate_arrayed", "base_arrayed")
    order = [single, arrayed] if single_first else [arrayed, single]
    results = run(tmp_path, boxes + more, terminals + others, order, temperature=HOT)
    assert [result.spec.name for result in results] == [path["name"] for path in order]

    by_name = {result.spec.name: result for result in results}
    assert by_name["single"].failures == ["budget"]
    assert by_name["arrayed"].failures == []
    assert by_name["single"].cuts["Via1"] == 1
    assert by_name["arrayed"].cuts["Via1"] == 144
    assert by_name["single"].resistance == pytest.approx(single_ohm(), rel=0.01)
    assert by_name["arrayed"].resistance == pytest.approx(arrayed_ohm(), rel=0.02)


def test_base_bar_reads_a_third_of_its_line(tmp_path):
    # drawing evenly and fed at one end, the bar reads R_line / 3 as power over current squared
    short = one(tmp_path, *cases.base_feed(**SINGLE, bar_length=9.3), feed_path(), temperature=HOT)
    long = one(tmp_path, *cases.base_feed(**SINGLE, bar_length=18.6), feed_path(), temperature=HOT)

    # 1.70 ohm more, a ratio of 1.042
    third = hot("Metal1") * 9.3 / 0.24 / 3
    assert long.resistance - short.resistance == pytest.approx(third, rel=0.01)
    assert long.resistance / short.resistance == pytest.approx(single_ohm(18.6) / single_ohm(9.3), rel=1e-3)


# ==============================================================================
# Pins
# ==============================================================================

def pin_case():
    """A Metal2 strap whose far end goes up a 4 x 4 array of Via2 and Via3
    to a Metal4 pad that carries the port label."""
    boxes, terminals = cases.strap("Metal2", 20.0, 2.0)
    terminals = [terminal for terminal in terminals if terminal[0] == "a"]
    for via in ("Via2", "Via3"):
        boxes += cases.array(via, 18.2, 0.2, 4, 4)[0]
    boxes += [("Metal3", 18.0, 0.0, 20.0, 2.0), ("Metal4", 18.0, 0.0, 20.0, 2.0)]
    return boxes, terminals


@pytest.mark.parametrize("datatype", [25, 2])
def test_pin_label(tmp_path, datatype):
    boxes, terminals = pin_case()
    result = one(tmp_path, boxes, terminals, cases.path(net="vss", sink="pin", current=1.0),
                 labels=[("vss", "Metal4", datatype, 19.0, 1.0)])
    assert not result.failures
    assert result.cuts == {"Via1": 0, "Via2": 16, "Via3": 16, "Via4": 0, "TopVia1": 0, "TopVia2": 0}
    # the strap to the array and the two arrays, the metal above them at 0 V
    expected = 0.088 * 19.0 / 2.0 + 2 * 9.0 / 16
    assert result.resistance == pytest.approx(expected, rel=0.05)


def test_pin_is_the_spot_at_the_label(tmp_path):
    # a 1 um wide TopMetal1 strap fed over its first 1 um, with the port
    # label 0.5 um from the far end: R = Rs (39 - 2 a / 3) / w, the run along
    # the strap included
    boxes = [("TopMetal1", 0.0, 0.0, 40.0, 1.0)]
    terminals = [("a", "TopMetal1", 0.0, 0.0, 1.0, 1.0)]
    result = one(tmp_path, boxes, terminals, cases.path(net="vss", sink="pin", current=1.0),
                 labels=[("vss", "TopMetal1", 25, 39.5, 0.5)])
    assert not result.failures
    assert result.resistance == pytest.approx(0.018 * (39.0 - 2.0 / 3.0), rel=0.02)


def test_pin_label_of_another_net(tmp_path):
    boxes, terminals = pin_case()
    fails(tmp_path, boxes, terminals, [cases.path(net="vss", sink="pin")], "no port label vss",
          labels=[("vdd", "Metal4", 25, 19.0, 1.0)])


def test_pin_label_in_a_subcell_is_no_port(tmp_path):
    boxes, terminals = pin_case()
    files = cases.case(tmp_path, boxes, terminals, [cases.path(net="vss", sink="pin")])
    # the label goes into the subcell with the shapes
    cases.write(files[0], boxes, cell="top", sub="leaf")
    layout = db.Layout()
    layout.read(str(files[0]))
    layout.cell("leaf").shapes(layout.layer(50, 25)).insert(db.DText("vss", db.DTrans(19.0, 1.0)))
    layout.write(str(files[0]))
    with pytest.raises(check.CheckError, match="no port label vss"):
        check.check(files[0], "top", files[1], files[2])


def test_pin_label_off_metal(tmp_path):
    boxes, terminals = pin_case()
    fails(tmp_path, boxes, terminals, [cases.path(net="vss", sink="pin")], "is on no Metal4",
          labels=[("vss", "Metal4", 25, 30.0, 1.0)])


# ==============================================================================
# Bad input
# ==============================================================================

def test_missing_terminal_layer(tmp_path):
    boxes, terminals = cases.strap("Metal3", 20.0, 1.0)
    boxes = [("Metal2", *box[1:]) for box in boxes]
    fails(tmp_path, boxes, terminals, [cases.path()], r"has no Metal3 \(30/0\), needed by path strap")


def test_missing_via_layer(tmp_path):
    boxes, terminals = stack({"Via1": (1, 1), "Via3": (1, 1), "Via4": (1, 1), "TopVia1": (1, 1), "TopVia2": (1, 1)})
    fails(tmp_path, boxes, terminals, [cases.path()], r"has no Via2 \(29/0\)")


def test_missing_terminal(tmp_path):
    boxes, terminals = cases.strap("Metal2", 20.0, 1.0)
    fails(tmp_path, boxes, terminals, [cases.path(sources=("a", "Q1a.e"))], "terminal Q1a.e is not in the terminal file")


def test_terminal_off_metal(tmp_path):
    boxes, terminals = cases.strap("Metal2", 20.0, 1.0)
    terminals[0] = ("a", "Metal2", -0.5, 0.0, 0.05, 1.0)
    fails(tmp_path, boxes, terminals, [cases.path()], "terminal a box on Metal2 .* is not on Metal2")


def test_missing_cell(tmp_path):
    files = cases.case(tmp_path, *cases.strap("Metal2", 20.0, 1.0), [cases.path()])
    with pytest.raises(check.CheckError, match="no cell lna_core"):
        check.check(files[0], "lna_core", files[1], files[2])


@pytest.mark.parametrize("line, message", [
    ("a Metal2 0 0 1", "expected NAME LAYER X1 Y1 X2 Y2"),
    ("a Metal2 0 0 1 1 # comment", "expected NAME LAYER X1 Y1 X2 Y2"),
    ("a Metal9 0 0 1 1", "layer Metal9 is none of"),
    ("a Metal2 0 0 one 1", "coordinates are not numbers"),
    ("a Metal2 0 0 nan 1", "coordinates are not finite"),
    ("a Metal2 0 0 0 1", "box of a has no area"),
])
def test_garbled_terminal_file(tmp_path, line, message):
    files = cases.case(tmp_path, *cases.strap("Metal2", 20.0, 1.0), [cases.path()])
    files[1].write_text(files[1].read_text() + line + "\n")
    with pytest.raises(check.CheckError, match=f"case_terminals.txt:4: {message}"):
        checked(files)


def test_terminal_file_comments_and_blank_lines(tmp_path):
    files = cases.case(tmp_path, *cases.strap("Metal2", 20.0, 1.0), [cases.path()])
    files[1].write_text("\n  # indented comment\n" + files[1].read_text() + "\n")
    _, results = checked(files)
    assert results[0].resistance == pytest.approx(0.088 * 20.0, rel=0.02)


def table(entry):
    return "[[path]]\n" + "\n".join(f"{key} = {value}" for key, value in entry.items()) + "\n"


GOOD = {"name": '"strap"', "net": '"n"', "from": '["a"]', "to": '"b"', "current_ma": "1.0", "budget_ohm": "1.0"}


@pytest.mark.parametrize("change, message", [
    ({"current_ma": "-1.0"}, "current_ma must be a positive number"),
    ({"budget_ohm": '"low"'}, "budget_ohm must be a positive number"),
    ({"from": "[]"}, "from must be a terminal name"),
    ({"to": '["b", "pin"]'}, 'to is either "pin" or terminal names'),
    ({"to": '["a"]'}, "a terminal is both in from and in to"),
    ({"name": '"two words"'}, "name must be one word"),
    ({"budget_ohm": None}, "no budget_ohm"),
    ({"width": "1.0"}, "unknown key width"),
    ({"name": "strap"}, "malformed path table"),
])
def test_malformed_table(tmp_path, change, message):
    files = cases.case(tmp_path, *cases.strap("Metal2", 20.0, 1.0), [cases.path()])
    entry = {key: value for key, value in {**GOOD, **change}.items() if value is not None}
    files[2].write_text(table(entry))
    with pytest.raises(check.CheckError, match=message):
        checked(files)


def test_table_twice_the_same_path(tmp_path):
    files = cases.case(tmp_path, *cases.strap("Metal2", 20.0, 1.0), [cases.path(), cases.path()])
    with pytest.raises(check.CheckError, match="path strap listed twice"):
        checked(files)


def test_committed_table():
    paths, branches = check.read_table(ROOT / "layout" / "current_paths.toml")
    assert [path.name for path in paths] == ["q1_emitter", "q1_collector", "rl_supply", "q2_collector",
                                            "q2_emitter", "sink_foot", "sink_return", "bias_reference",
                                            "qref_emitter", "bias_supply", "bias_reffoot", "bias_feet",
                                            "base_feed", "fb_base", "fb_fbbase", "fb_fbsw", "fb_fbcol",
                                            "fb_col", "load_col", "load_mid", "load_sw", "load_vss"]
    by_branch = {branch.name: branch for branch in branches}
    assert by_branch["feedback_branch"].paths == ["fb_base", "fb_fbbase", "fb_fbsw", "fb_fbcol", "fb_col"]
    assert by_branch["feedback_branch"].budget == 20
    assert by_branch["load_branch"].paths == ["load_col", "load_mid", "load_sw", "load_vss"]
    assert by_branch["load_branch"].budget == 2.4
    assert {path.temperature for path in paths} == {85.0}
    assert [path.name for path in paths if path.min_cluster == 19] == ["q1_emitter", "rl_supply", "q2_collector",
                                                                     "sink_return"]
    by_name = {path.name: path for path in paths}
    assert by_name["q1_emitter"].budget == 0.05
    assert by_name["q1_collector"].sinks == ["RLa.m", "RLb.m"]
    assert by_name["q2_emitter"].sinks == ["Msink1.d", "Msink2.d", "Msink3.d", "Msink4.d"]
    assert by_name["sink_return"].sinks is None
    assert by_name["base_feed"].sources == ["Cb.t"]
    assert by_name["base_feed"].sinks == ["Q1a.b", "Q1b.b"]
    assert by_name["base_feed"].budget == 0.9


# ==============================================================================
# Command line
# ==============================================================================

def command_case(tmp_path, current=0.5):
    boxes, terminals = pin_case()
    paths = [cases.path(name="return", net="vss", sink="pin", current=current),
             cases.path(name="straight", sources=("c",), sink="d", current=0.5)]
    more, others = cases.strap("Metal2", 20.0, 1.0, y=10.0, a="c", b="d")
    return cases.case(tmp_path, boxes + more, terminals + others, paths, [("vss", "Metal4", 25, 19.0, 1.0)])


def test_command_passes(tmp_path):
    gds, terminals, paths = command_case(tmp_path)
    run = cli(gds, "--cell", "top", "--terminals", terminals, "--paths", paths)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 1 + 2 + 1
    assert lines[1].startswith("return ") and lines[1].endswith("ok")
    assert "cuts via2 16/16 via3 16/16" in lines[1]
    assert lines[-1] == "current check: 2 paths, 0 violations"


def test_command_fails_on_violation(tmp_path):
    gds, terminals, paths = command_case(tmp_path, current=3.0)
    run = cli(gds, "--cell", "top", "--terminals", terminals, "--paths", paths)
    assert run.returncode == 1, run.stderr
    assert "FAIL rating" in run.stdout.splitlines()[1]
    assert run.stdout.splitlines()[-1] == "current check: 2 paths, 1 violations"


def test_command_garbled_gds(tmp_path):
    gds, terminals, paths = command_case(tmp_path)
    gds.write_text("this is not a stream file\n")
    run = cli(gds, "--terminals", terminals, "--paths", paths)
    assert run.returncode == 2
    assert "not a GDS stream" in run.stderr


def test_command_truncated_gds_and_missing_files(tmp_path):
    gds, terminals, paths = command_case(tmp_path)
    whole = gds.read_bytes()
    gds.write_bytes(whole[: len(whole) // 2])
    run = cli(gds, "--terminals", terminals, "--paths", paths)
    assert run.returncode == 2
    assert "unreadable GDS" in run.stderr
    run = cli(tmp_path / "absent.gds", "--terminals", terminals, "--paths", paths)
    assert run.returncode == 2
    assert "no such GDS file" in run.stderr
    run = cli(gds, "--terminals", tmp_path / "absent.txt", "--paths", paths)
    assert run.returncode == 2
    assert "unreadable terminal file" in run.stderr


@pytest.mark.parametrize("fault, message", [
    ("terminal_line", "case_terminals.txt:5: expected NAME LAYER X1 Y1 X2 Y2"),
    ("label", "path return: cell top has no port label vss"),
    ("layer", r"cell top has no Metal3 (30/0), needed by path return"),
])
def test_command_bad_input(tmp_path, fault, message):
    gds, terminals, paths = command_case(tmp_path)
    if fault == "terminal_line":
        terminals.write_text(terminals.read_text() + "Q1a.e Metal1 0 0 1\n")
    elif fault == "label":
        cases.write(gds, pin_case()[0])
    else:
        boxes = [box for box in pin_case()[0] if box[0] != "Metal3"]
        cases.write(gds, boxes, [("vss", "Metal4", 25, 19.0, 1.0)])
    run = cli(gds, "--cell", "top", "--terminals", terminals, "--paths", paths)
    assert run.returncode == 2
    assert message in run.stderr
    assert run.stdout == ""


# ==============================================================================
# Series branches
# ==============================================================================

LOWER = ("Metal2", 20.0, 1.0)
UPPER = ("Metal3", 10.0, 2.0)

# 1.76 and 0.44 ohm by squares, 2.20 ohm in series
LOWER_OHM  = cases.SHEET["Metal2"] * 20.0 / 1.0
UPPER_OHM  = cases.SHEET["Metal3"] * 10.0 / 2.0
SERIES_OHM = LOWER_OHM + UPPER_OHM

GOOD_BRANCH = {"name": '"signal"', "paths": '["lower", "upper"]', "budget_ohm": "2.5"}


def series(tmp_path, branches, gap=0.0, lower_budget=10.0):
    """The two straps as paths lower (a to b) and upper (c to d) of the
    given branches."""
    paths = [cases.path(name="lower", net="first", current=0.5, budget=lower_budget),
             cases.path(name="upper", net="second", sources=("c",), sink="d", current=0.5)]
    return cases.case(tmp_path, *cases.two_nets(LOWER, UPPER, gap), paths, branches=branches)


def checked_table(files):
    gds, terminals, paths = files
    _, results, branches = check.check_table(gds, None, terminals, paths)
    return {result.spec.name: result for result in results}, branches


def test_branch_reads_the_sum(tmp_path):
    paths, branches = checked_table(series(tmp_path, [cases.branch()]))
    assert len(branches) == 1
    branch = branches[0]
    assert [member.spec.name for member in branch.members] == ["lower", "upper"]
    assert paths["lower"].resistance == pytest.approx(LOWER_OHM, rel=0.02)
    assert paths["upper"].resistance == pytest.approx(UPPER_OHM, rel=0.02)
    assert branch.resistance == pytest.approx(SERIES_OHM, rel=0.02)
    assert branch.resistance == pytest.approx(paths["lower"].resistance + paths["upper"].resistance, rel=1e-12)
    assert branch.failures == []


@pytest.mark.parametrize("budget, failures", [(2.0, ["budget"]), (2.5, [])], ids=["below_sum", "above_sum"])
def test_branch_budget(tmp_path, budget, failures):
    # 2.0 ohm lies between the upper strap's 0.44 ohm and the 2.20 ohm sum
    paths, (branch,) = checked_table(series(tmp_path, [cases.branch(budget=budget)]))
    assert branch.failures == failures
    assert branch.resistance == pytest.approx(SERIES_OHM, rel=0.02)
    assert paths["lower"].failures == paths["upper"].failures == []


@pytest.mark.parametrize("budget, failures", [(2.0, ["budget"]), (2.5, [])], ids=["below_sum", "above_sum"])
def test_branch_order(tmp_path, budget, failures):
    # one table, both paths in both branches
    branches = [cases.branch("down", ("lower", "upper"), budget), cases.branch("up", ("upper", "lower"), budget)]
    _, (down, up) = checked_table(series(tmp_path, branches))
    assert [member.spec.name for member in up.members] == ["upper", "lower"]
    assert up.resistance == pytest.approx(down.resistance, rel=1e-12)
    assert up.resistance == pytest.approx(SERIES_OHM, rel=0.02)
    assert down.failures == up.failures == failures


def test_branch_member_not_connected(tmp_path):
    paths, (branch,) = checked_table(series(tmp_path, [cases.branch()], gap=2.0))
    assert paths["lower"].failures == ["not connected (a)"]
    assert paths["upper"].failures == []
    assert branch.failures == ["not connected (lower)"]
    assert branch.resistance is None


def test_branch_ignores_a_member_over_its_own_budget(tmp_path):
    paths, (branch,) = checked_table(series(tmp_path, [cases.branch(budget=2.5)], lower_budget=1.0))
    assert paths["lower"].failures == ["budget"]
    assert branch.failures == []
    assert branch.resistance == pytest.approx(SERIES_OHM, rel=0.02)


def branch_table(entry):
    return "\n[[branch]]\n" + "\n".join(f"{key} = {value}" for key, value in entry.items()) + "\n"


@pytest.mark.parametrize("changes, message", [
    ([{"width": "1.0"}], "branch 1: unknown key width"),
    ([{"name": None}], "branch 1: no name"),
    ([{"paths": None}], "branch 1: no paths"),
    ([{"budget_ohm": None}], "branch 1: no budget_ohm"),
    ([{"name": '"two words"'}], "branch 1: name must be one word"),
    ([{"paths": '["lower", "middle"]'}], "branch signal: path middle is not in the table"),
    ([{"paths": '["lower", "upper", "lower"]'}], "branch signal: path lower named twice"),
    ([{"paths": '"lower"'}], "branch signal: paths must be a non-empty list of path names"),
    ([{"paths": "[]"}], "branch signal: paths must be a non-empty list of path names"),
    ([{"paths": '["lower", 2]'}], "branch signal: paths must be a non-empty list of path names"),
    ([{"budget_ohm": "0"}], "branch signal: budget_ohm must be a positive number"),
    ([{"budget_ohm": "-2.5"}], "branch signal: budget_ohm must be a positive number"),
    ([{"budget_ohm": '"low"'}], "branch signal: budget_ohm must be a positive number"),
    ([{"budget_ohm": "true"}], "branch signal: budget_ohm must be a positive number"),
    ([{"budget_ohm": "inf"}], "branch signal: budget_ohm must be a positive number"),
    ([{}, {"paths": '["upper"]'}], "branch signal listed twice"),
    ([{"name": '"lower"'}], "branch lower has the name of a path"),
], ids=["unknown_key", "no_name", "no_paths", "no_budget", "two_words", "unknown_path", "path_twice", "not_a_list",
        "empty_list", "not_names", "zero_budget", "negative_budget", "text_budget", "boolean_budget", "infinite_budget",
        "name_twice", "name_of_a_path"])
def test_malformed_branch(tmp_path, changes, message):
    files = series(tmp_path, [])
    entries = [{key: value for key, value in {**GOOD_BRANCH, **change}.items() if value is not None}
               for change in changes]
    files[2].write_text(files[2].read_text() + "".join(branch_table(entry) for entry in entries))
    with pytest.raises(check.CheckError, match=message):
        checked_table(files)


def test_branch_not_a_table(tmp_path):
    files = series(tmp_path, [])
    files[2].write_text("branch = 3\n\n" + files[2].read_text())
    with pytest.raises(check.CheckError, match=r"branch must be \[\[branch\]\] tables"):
        checked_table(files)


def test_branch_paths_stay_required(tmp_path):
    files = series(tmp_path, [])
    files[2].write_text(branch_table(GOOD_BRANCH))
    with pytest.raises(check.CheckError, match=r"no \[\[path\]\] tables"):
        checked_table(files)


BRANCH_LINE = r"signal +branch +paths lower (\S+) \+ upper (\S+)   R (\S+) ohm   budget (\S+)   (.*)"


@pytest.mark.parametrize("budget, verdict, code", [(2.0, "FAIL budget", 1), (2.5, "ok", 0)],
                         ids=["below_sum", "above_sum"])
def test_command_branch_line(tmp_path, budget, verdict, code):
    gds, terminals, paths = series(tmp_path, [cases.branch(budget=budget)])
    run = cli(gds, "--cell", "top", "--terminals", terminals, "--paths", paths)
    assert run.returncode == code, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 1 + 2 + 1 + 1
    assert lines[1].startswith("lower ") and lines[1].endswith("ok")
    assert lines[2].startswith("upper ") and lines[2].endswith("ok")

    found = re.fullmatch(BRANCH_LINE, lines[3])
    assert found, lines[3]
    lower, upper, total, printed, printed_verdict = found.groups()
    assert float(lower) == pytest.approx(LOWER_OHM, rel=0.02)
    assert float(upper) == pytest.approx(UPPER_OHM, rel=0.02)
    assert float(total) == pytest.approx(SERIES_OHM, rel=0.02)
    assert float(printed) == budget
    assert printed_verdict == verdict
    assert lines[-1] == f"current check: 2 paths, 1 branches, {code} violations"


def test_command_without_branches_keeps_its_last_line(tmp_path):
    gds, terminals, paths = series(tmp_path, [])
    run = cli(gds, "--cell", "top", "--terminals", terminals, "--paths", paths)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 1 + 2 + 1
    assert "branch" not in run.stdout
    assert lines[-1] == "current check: 2 paths, 0 violations"
