# ==============================================================================
# layout_rules.py: latch-up tie distance and wide-line spacing
# ==============================================================================
# Layer numbers and rule values are the kit's (KLayout layer definitions and
# rule table). N+ and P+ follow the kit's own derivation: Activ outside pSD
# and the nSD block is N+, Activ inside pSD is P+, and a substrate tie is P+
# outside NWell and the PWell block. The npn13G2 cell draws its own P+ ring,
# so it counts as a tie like any other.

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ==============================================================================
# Kit layers and rules
# ==============================================================================

ACTIV       = ("Activ",       1,   0)
NSD_BLOCK   = ("nSD block",   7,   21)
PSD         = ("pSD",         14,  0)
NWELL       = ("NWell",       31,  0)
PWELL_BLOCK = ("PWell block", 46,  21)

METALS = {
    "Metal1":    (8,   0),
    "Metal2":    (10,  0),
    "Metal3":    (30,  0),
    "Metal4":    (50,  0),
    "Metal5":    (67,  0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0
DISC_POINTS  = 256

# name, layer, space, width above, run above (um)
SPACING_RULES = [
    ("M1.e",   "Metal1",    0.22, 0.30,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.0,  10.0),
    ("M2.e",   "Metal2",    0.24, 0.39,  1.0),
    ("M2.f",   "Metal2",    0.60, 10.0,  10.0),
    ("M3.e",   "Metal3",    0.24, 0.39,  1.0),
    ("M3.f",   "Metal3",    0.60, 10.0,  10.0),
    ("M4.e",   "Metal4",    0.24, 0.39,  1.0),
    ("M4.f",   "Metal4",    0.60, 10.0,  10.0),
    ("M5.e",   "Metal5",    0.24, 0.39,  1.0),
    ("M5.f",   "Metal5",    0.60, 10.0,  10.0),
    ("TM2.bR", "TopMetal2", 5.0,  5.0,   50.0),
]

# Metal1 must be drawn in any real layout; upper metals may be left out.
NEEDED_METALS = ("Metal1",)


class RuleError(Exception):
    pass


class Result:
    """Violations of one rule; the worst as a distance and a spot in um."""

    def __init__(self, rule, text, note=""):
        self.rule = rule
        self.text = text
        self.note = note
        self.violations = 0
        self.distance = None
        self.spot = None

    def line(self):
        count = f"{self.violations} violation" + ("" if self.violations == 1 else "s")
        if self.note:
            count = f"{count}, {self.note}"
        if self.spot:
            x, y = self.spot
            count = f"{count}, worst {self.distance:.3f} um at ({x:.3f}, {y:.3f}) um"
        return f"{self.rule:<7} {self.text:<56} {count}"


# ==============================================================================
# Reading
# ==============================================================================

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    with open(path, "rb") as stream:
        header = stream.read(4)
    if len(header) < 4 or header[2:4] != b"\x00\x02":
        raise RuleError(f"{path}: not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def needed(layout, cell, entry):
    name, layer, datatype = entry
    region = shapes(layout, cell, layer, datatype)
    if region.is_empty():
        raise RuleError(f"cell {cell.name} has no {name} ({layer}/{datatype}), needed by the rule check")
    return region


def where(layout, point):
    return (point.x * layout.dbu, point.y * layout.dbu)


# ==============================================================================
# LU.b: N+ outside NWell within 20 um of a substrate tie
# ==============================================================================

def disc(radius):
    """Polygon inscribed in a circle, so that nothing past the radius counts as reached."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(disc(radius)).merged()


def farthest(n_plus, ties, radius):
    """Distance and spot of the N+ point farthest from every tie, found by
    bisection on the reach, to one database unit. The spot is what is left
    just short of that distance."""
    low, high = radius, 2 * radius
    while not (n_plus - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (n_plus - reach(ties, low)).bbox().center()


def check_tie_distance(layout, cell):
    activ = needed(layout, cell, ACTIV)
    psd = needed(layout, cell, PSD)
    nwell = needed(layout, cell, NWELL)
    wells = nwell + shapes(layout, cell, *PWELL_BLOCK[1:])
    nsd_block = shapes(layout, cell, *NSD_BLOCK[1:])

    n_plus = (activ - psd - nsd_block - wells).merged()
    ties = ((activ & psd) - wells).merged()
    radius = round(TIE_DISTANCE / layout.dbu)
    beyond = n_plus - reach(ties, radius)

    result = Result("LU.b", f"N+ outside NWell within {TIE_DISTANCE:g} um of a substrate tie")
    result.violations = n_plus.interacting(beyond).count()
    if result.violations and ties.is_empty():
        result.note = "no substrate tie drawn"
    elif result.violations:
        distance, spot = farthest(n_plus, ties, radius)
        result.distance = distance * layout.dbu
        result.spot = where(layout, spot)
    return result


# ==============================================================================
# Wide-line spacing
# ==============================================================================

def check_spacing(layout, cell, rule, metal, space, width, run):
    text = f"{metal} {space:g} um beside width > {width:g} um, run > {run:g} um"
    region = shapes(layout, cell, *METALS[metal])
    if region.is_empty():
        if metal in NEEDED_METALS:
            layer, datatype = METALS[metal]
            raise RuleError(f"cell {cell.name} has no {metal} ({layer}/{datatype}), needed by the rule check")
        return Result(rule, text, f"{metal} not drawn")

    # Undersize then oversize by half the width leaves only lines wider than it.
    # The check runs unshielded because a wide line shields its own edges from
    # the wide-line layer, which would hide two wide lines too close.
    half = round(width / 2 / layout.dbu)
    wide = region.sized(-half).sized(half)
    pairs = region.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian,
                                    None, round(run / layout.dbu) + 1, None, False)

    result = Result(rule, text)
    result.violations = pairs.polygons().merged().count()
    if result.violations:
        closest = min(pairs.each(), key=lambda pair: pair.distance())
        result.distance = closest.distance() * layout.dbu
        result.spot = where(layout, closest.bbox().center())
    return result


# ==============================================================================
# Entry
# ==============================================================================

def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = [check_tie_distance(layout, cell)]
    for rule in SPACING_RULES:
        results.append(check_spacing(layout, cell, *rule))
    return cell.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lnameas.layout_rules",
                                     description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        name, results = check(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line())
    failed = [result for result in results if result.violations]
    total = sum(result.violations for result in results)
    verdict = "FAIL" if failed else "PASS"
    print(f"layout_rules: {name}: {len(results)} rules, {total} violations "
          f"in {len(failed)} rules: {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
