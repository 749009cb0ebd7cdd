# ==============================================================================
# current_check.py: current density and path resistance of the DC paths
# ==============================================================================
# The sign-off extraction holds capacitance only, so this check stands in for
# the wiring resistance of the paths in layout/current_paths.toml. Each path's
# metal is cut into grid cells, the network is solved with the path current
# fed evenly over the device terminals, and every cut and line is judged
# against section 2.15 of the SG13G2 Process Specification and its budget.
# Paths in series on several nets form a branch, whose budget holds for the
# sum of their resistances.

import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg
from scipy.sparse.csgraph import connected_components

from lnameas import layout_rules

# ==============================================================================
# Kit layers, resistances and ratings
# ==============================================================================
# Sheet resistance of Metal1, TopMetal1 and TopMetal2 from the kit's ITF
# (TECHNOLOGY = sg13g2, typical): 0.110, 0.018 and 0.011 ohm/sq; Metal2 to
# Metal5 0.088 ohm/sq and the cut resistances from the same file.
# Temperature coefficients: SG13G2 Process Specification, section 2.13; it
# gives none for the cuts, which stay at their typical value.
# Ratings: SG13G2 Process Specification, section 2.15, 11 years at 105 C.
# Metal2 to Metal5 lines up to 0.3 um wide are rated 0.6 mA a line, which is
# more than 2 mA/um of their width, so judging their sheet current against
# 2 mA/um is conservative.

# name, layer, datatype, sheet ohm/sq at 27 C, rating mA/um, ppm/K
METALS = [
    ("Metal1",    8,   0, 0.110, 1.0,  3400),
    ("Metal2",    10,  0, 0.088, 2.0,  3500),
    ("Metal3",    30,  0, 0.088, 2.0,  3500),
    ("Metal4",    50,  0, 0.088, 2.0,  3500),
    ("Metal5",    67,  0, 0.088, 2.0,  3500),
    ("TopMetal1", 126, 0, 0.018, 15.0, 3700),
    ("TopMetal2", 134, 0, 0.011, 16.0, 3800),
]

# name, layer, datatype, metal below, metal above, ohm a cut, rating mA a cut
VIAS = [
    ("Via1",    19,  0, "Metal1",    "Metal2",    9.0, 0.4),
    ("Via2",    29,  0, "Metal2",    "Metal3",    9.0, 0.4),
    ("Via3",    49,  0, "Metal3",    "Metal4",    9.0, 0.4),
    ("Via4",    66,  0, "Metal4",    "Metal5",    9.0, 0.4),
    ("TopVia1", 125, 0, "Metal5",    "TopMetal1", 2.2, 1.4),
    ("TopVia2", 133, 0, "TopMetal1", "TopMetal2", 1.1, 10.0),
]

METAL_NAMES = [metal[0] for metal in METALS]
LEVEL = {name: level for level, name in enumerate(METAL_NAMES)}
SHEET = {metal[0]: metal[3] for metal in METALS}
TC = {metal[0]: metal[5] * 1e-6 for metal in METALS}
RATING = {metal[0]: metal[4] for metal in METALS}
RATING.update({via[0]: via[6] for via in VIAS})

# port labels are texts on these datatypes of a metal layer
LABEL_DATATYPES = (25, 2)

# grid and solver
LIMIT        = 0.5       # ratio to a rating, two times margin
MARGIN       = 20.0      # window beyond the terminals (um)
CELL         = 0.5       # largest grid interval (um)
TILE         = 10.0      # longest tile, each with its own grid (um)
DIRECT_LIMIT = 100000    # nodes above which the solve is iterative
TOLERANCE    = 1e-6

# A via plate under a strap counts only the cuts that share the current: a
# level counts when its cuts carry more than CUT_FRACTION of the path
# current, and a cut when it carries more than CUT_SHARE of the level's
# heaviest cut.
CUT_FRACTION = 1e-3
CUT_SHARE    = 0.1

# lines are rated by width, so sheet current is averaged over this (um)
SECTION      = 1.0

# the outside connection of a port, a square centred on its label (um)
PIN_SIZE     = 1.0

# cuts of one level less than this apart form one cluster (um)
CLUSTER_GAP  = 0.6

# the resistances of the kit's ITF hold at this temperature (C)
REFERENCE_C  = 27.0

PIN = "pin"
PATH_KEYS     = ("name", "net", "from", "to", "current_ma", "budget_ohm")
OPTIONAL_KEYS = ("min_cluster",)
BRANCH_KEYS   = ("name", "paths", "budget_ohm")
TABLE_KEYS    = ("path", "branch", "temperature_c")


class CheckError(Exception):
    pass


# ==============================================================================
# Reading
# ==============================================================================

def load(path, cell_name=None):
    try:
        return layout_rules.load(path, cell_name)
    except layout_rules.RuleError as error:
        raise CheckError(str(error)) from None


def read_terminals(path):
    """Terminal boxes by name: {name: [(layer, x1, y1, x2, y2), ...]} in um."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable terminal file ({error})") from None

    terminals = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        where = f"{path}:{number}"
        if len(fields) != 6:
            raise CheckError(f"{where}: expected NAME LAYER X1 Y1 X2 Y2, got '{stripped}'")
        name, layer = fields[:2]
        if layer not in LEVEL:
            raise CheckError(f"{where}: layer {layer} is none of {' '.join(METAL_NAMES)}")
        try:
            x1, y1, x2, y2 = (float(field) for field in fields[2:])
        except ValueError:
            raise CheckError(f"{where}: coordinates are not numbers in '{stripped}'") from None
        if not all(math.isfinite(value) for value in (x1, y1, x2, y2)):
            raise CheckError(f"{where}: coordinates are not finite in '{stripped}'")
        if x1 == x2 or y1 == y2:
            raise CheckError(f"{where}: box of {name} has no area")
        terminals.setdefault(name, []).append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return terminals


class PathSpec:
    def __init__(self, name, net, sources, sinks, current, budget, min_cluster=None, temperature=REFERENCE_C):
        self.name = name
        self.net = net
        self.sources = sources
        self.sinks = sinks          # None for the pin of the net
        self.current = current
        self.budget = budget
        self.min_cluster = min_cluster
        self.temperature = temperature


class BranchSpec:
    def __init__(self, name, paths, budget):
        self.name = name
        self.paths = paths          # path names in series, in table order
        self.budget = budget


def names(value, key, where):
    if isinstance(value, str):
        value = [value]
    if (not isinstance(value, list) or not value
            or not all(isinstance(item, str) and item for item in value)):
        raise CheckError(f"{where}: {key} must be a terminal name or a list of them")
    if len(set(value)) != len(value):
        raise CheckError(f"{where}: {key} names a terminal twice")
    return value


def positive(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"{where}: {key} must be a positive number")
    return float(value)


def read_paths(path):
    return read_table(path)[0]


def read_table(path):
    """The paths and the branches of a path table, each in table order."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise CheckError(f"{path}: unreadable path table ({error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: malformed path table ({error})") from None

    extra = sorted(set(table) - set(TABLE_KEYS))
    if extra:
        raise CheckError(f"{path}: unknown key {extra[0]} (only temperature_c, [[path]] and [[branch]] tables)")
    temperature = table.get("temperature_c", REFERENCE_C)
    if (isinstance(temperature, bool) or not isinstance(temperature, (int, float))
            or not -60 <= temperature <= 200):
        raise CheckError(f"{path}: temperature_c must be a number from -60 to 200")
    entries = table.get("path")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: no [[path]] tables")

    paths = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: path {number}"
        missing = [key for key in PATH_KEYS if key not in entry]
        unknown = sorted(set(entry) - set(PATH_KEYS) - set(OPTIONAL_KEYS))
        if missing:
            raise CheckError(f"{where}: no {missing[0]}")
        if unknown:
            raise CheckError(f"{where}: unknown key {unknown[0]}")
        for key in ("name", "net"):
            if not isinstance(entry[key], str) or not entry[key] or entry[key].split() != [entry[key]]:
                raise CheckError(f"{where}: {key} must be one word")
        where = f"{path}: path {entry['name']}"
        sources = names(entry["from"], "from", where)
        if entry["to"] == PIN:
            sinks = None
        else:
            sinks = names(entry["to"], "to", where)
            if PIN in sinks:
                raise CheckError(f"{where}: to is either \"pin\" or terminal names")
            if set(sinks) & set(sources):
                raise CheckError(f"{where}: a terminal is both in from and in to")
        if PIN in sources:
            raise CheckError(f"{where}: from takes terminal names, not \"pin\"")
        min_cluster = entry.get("min_cluster")
        if min_cluster is not None and (isinstance(min_cluster, bool) or not isinstance(min_cluster, int)
                                        or min_cluster < 1):
            raise CheckError(f"{where}: min_cluster must be a whole number of cuts, at least 1")
        paths.append(PathSpec(entry["name"], entry["net"], sources, sinks,
                              positive(entry["current_ma"], "current_ma", where),
                              positive(entry["budget_ohm"], "budget_ohm", where),
                              min_cluster, float(temperature)))

    seen = set()
    for spec in paths:
        if spec.name in seen:
            raise CheckError(f"{path}: path {spec.name} listed twice")
        seen.add(spec.name)
    return paths, read_branches(path, table.get("branch", []), seen)


def read_branches(path, entries, path_names):
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: branch must be [[branch]] tables")

    branches = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: branch {number}"
        missing = [key for key in BRANCH_KEYS if key not in entry]
        unknown = sorted(set(entry) - set(BRANCH_KEYS))
        if missing:
            raise CheckError(f"{where}: no {missing[0]}")
        if unknown:
            raise CheckError(f"{where}: unknown key {unknown[0]}")
        name = entry["name"]
        if not isinstance(name, str) or not name or name.split() != [name]:
            raise CheckError(f"{where}: name must be one word")
        where = f"{path}: branch {name}"
        members = entry["paths"]
        if (not isinstance(members, list) or not members
                or not all(isinstance(item, str) and item for item in members)):
            raise CheckError(f"{where}: paths must be a non-empty list of path names")
        for item in members:
            if item not in path_names:
                raise CheckError(f"{where}: path {item} is not in the table")
            if members.count(item) > 1:
                raise CheckError(f"{where}: path {item} named twice")
        branches.append(BranchSpec(name, members, positive(entry["budget_ohm"], "budget_ohm", where)))

    seen = set()
    for spec in branches:
        if spec.name in path_names:
            raise CheckError(f"{path}: branch {spec.name} has the name of a path")
        if spec.name in seen:
            raise CheckError(f"{path}: branch {spec.name} listed twice")
        seen.add(spec.name)
    return branches


# ==============================================================================
# Geometry of the cell
# ==============================================================================

class Geometry:
    """Flattened, merged metal and via cuts of one cell, their nets, and the
    cell's port labels."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        # the port labels are the cell's own, so they are taken before flattening
        self.labels = self.port_labels()
        cell.flatten(-1, True)
        self.metal = {name: self.region(layer, datatype) for name, layer, datatype, *_ in METALS}
        self.cuts = {name: self.region(layer, datatype) for name, layer, datatype, *_ in VIAS}
        self.connect()

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def port_labels(self):
        """Texts of the cell itself (not of its subcells) on the label
        datatypes of a metal layer: [(text, metal, point in dbu)]."""
        labels = []
        for name, layer, *_ in METALS:
            for datatype in LABEL_DATATYPES:
                index = self.layout.find_layer(layer, datatype)
                if index is None:
                    continue
                for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                    text = shape.text
                    labels.append((text.string, name, db.Point(text.x, text.y)))
        return labels

    def connect(self):
        """Nets of the metal stack, so that each path takes its sink's net only."""
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.net_layers = {}
        stack = []
        for name, layer, datatype, *_ in METALS + VIAS:
            self.net_layers[name] = self.l2n.make_layer(self.layout.layer(layer, datatype), name)
            self.l2n.connect(self.net_layers[name])
        for via, _, _, below, above, *_ in VIAS:
            stack += [(below, via), (via, above)]
        for lower, upper in stack:
            self.l2n.connect(self.net_layers[lower], self.net_layers[upper])
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.net_layers[layer], point)

    def net_shapes(self, nets, name):
        region = db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.net_layers[name], True)
        return region.merged()

    def units(self, value):
        return round(value / self.dbu)

    def box(self, x1, y1, x2, y2):
        return db.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2))

    def spec(self, name):
        for layer_name, layer, datatype, *_ in METALS + VIAS:
            if layer_name == name:
                return f"{layer}/{datatype}"
        raise KeyError(name)


# ==============================================================================
# One path
# ==============================================================================

class Result:
    def __init__(self, spec):
        self.spec = spec
        self.cuts = {}              # via name: cuts that carry current
        self.clusters = {}          # via name: largest cluster of those cuts
        self.worst = 0.0            # largest ratio of current to rating
        self.worst_layer = None
        self.worst_spot = None
        self.resistance = None
        self.unconnected = []       # from terminals that do not reach the sink
        self.cells = 0

    @property
    def failures(self):
        reasons = []
        if self.unconnected:
            reasons.append("not connected (" + " ".join(self.unconnected) + ")")
        if self.worst > LIMIT * (1 + TOLERANCE):
            reasons.append("rating")
        if self.resistance is not None and self.resistance > self.spec.budget * (1 + TOLERANCE):
            reasons.append("budget")
        small = [name for name, count in self.cuts.items()
                 if count and self.spec.min_cluster and name in self.clusters
                 and self.clusters[name] < self.spec.min_cluster]
        if small:
            reasons.append("cluster " + " ".join(name.lower() for name in small))
        return reasons

    def line(self):
        spec = self.spec
        cuts = " ".join(f"{name.lower()} {count}" + (f"/{self.clusters[name]}" if name in self.clusters else "")
                        for name, count in self.cuts.items() if count) or "none"
        if self.worst_layer:
            x, y = self.worst_spot
            worst = f"worst {self.worst:.2f} of rating, limit {LIMIT:g} ({self.worst_layer} at {x:.2f}, {y:.2f})"
        else:
            worst = f"worst - of rating, limit {LIMIT:g}"
        resistance = "-" if self.resistance is None else f"{self.resistance:.3g}"
        verdict = "FAIL " + ", ".join(self.failures) if self.failures else "ok"
        return (f"{spec.name:<14} {spec.net:<9} {spec.current:6.2f} mA   cuts {cuts}   {worst}   "
                f"R {resistance} ohm   budget {spec.budget:.3f}   {verdict}")



class Tile:
    """A rectangle of one metal with its own grid; its cells are numbered
    from `first` on, x major. Coordinates in dbu."""

    def __init__(self, metal, box, xs, ys, first):
        self.metal = metal
        self.left, self.bottom, self.right, self.top = box
        self.xs = xs
        self.ys = ys
        self.nx = len(xs) - 1
        self.ny = len(ys) - 1
        self.first = first
        self.count = self.nx * self.ny

    def ids(self, i, j):
        return self.first + i * self.ny + j

    def span(self, x1, y1, x2, y2):
        """Index ranges of the cells whose centre lies inside the box."""
        xc = (self.xs[:-1] + self.xs[1:]) / 2
        yc = (self.ys[:-1] + self.ys[1:]) / 2
        return (np.searchsorted(xc, x1), np.searchsorted(xc, x2),
                np.searchsorted(yc, y1), np.searchsorted(yc, y2))


def lines(values, low, high, cell):
    """Sorted grid lines from `values` within [low, high], split so that no
    interval is longer than `cell` (all in dbu)."""
    values = np.asarray(values, dtype=float)
    values = np.unique(np.concatenate([values[(values > low) & (values < high)], [low, high]]))
    steps = np.diff(values)
    parts = np.maximum(1, np.ceil(steps / cell - 1e-9)).astype(int)
    if parts.max() == 1:
        return values
    fractions = np.arange(parts.max())[None, :] / parts[:, None]
    grid = (values[:-1, None] + steps[:, None] * fractions)[np.arange(parts.max())[None, :] < parts[:, None]]
    return np.unique(np.concatenate([grid, values[-1:]]))


def pieces(polygon):
    """Rectangles of a polygon: its horizontal trapezoids, each taken at its
    mean width (the kit's metal and Magic's output are Manhattan, so this only
    approximates a slanted edge)."""
    boxes = []
    for piece in polygon.decompose_trapezoids(0):
        points = [(point.x, point.y) for point in piece.each_point()]
        y1 = min(y for _, y in points)
        y2 = max(y for _, y in points)
        low = [x for x, y in points if y == y1]
        high = [x for x, y in points if y == y2]
        x1 = (min(low) + min(high)) / 2
        x2 = (max(low) + max(high)) / 2
        if x2 > x1 and y2 > y1:
            boxes.append((x1, y1, x2, y2))
    return boxes


def split(low, high, size):
    parts = max(1, math.ceil((high - low) / size - 1e-9))
    cuts = [round(low + (high - low) * k / parts) for k in range(1, parts)]
    return list(zip([low] + cuts, cuts + [high]))


class Boxes:
    """Boxes in dbu as an (n, 4) array, sorted by left edge, for overlap queries."""

    def __init__(self, boxes):
        self.boxes = np.asarray(boxes, dtype=float).reshape(-1, 4)
        self.order = np.argsort(self.boxes[:, 0], kind="stable")
        self.sorted = self.boxes[self.order]
        self.widest = float((self.boxes[:, 2] - self.boxes[:, 0]).max()) if len(self.boxes) else 0.0

    def overlapping(self, left, bottom, right, top):
        """Indices (into the original order) of the boxes that overlap the
        rectangle with a positive area."""
        lo = np.searchsorted(self.sorted[:, 0], left - self.widest, side="left")
        hi = np.searchsorted(self.sorted[:, 0], right, side="left")
        part = self.sorted[lo:hi]
        keep = (part[:, 2] > left) & (part[:, 0] < right) & (part[:, 3] > bottom) & (part[:, 1] < top)
        return self.order[lo:hi][keep]


def region_boxes(region):
    return [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())]


class Network:
    """The resistive network of one path inside its window: a cell per grid
    rectangle of metal and a node per via cut."""

    def __init__(self, geometry, spec, sources, sinks, pin_region, frame, nets, margin, cell):
        """sources: {terminal: [(layer, box)]}; sinks: {terminal: [(layer, box)]}
        of sink terminals, which draw the current out evenly by area, as the
        fingers of a device do; pin_region: {layer: Region} of pin metal,
        held at 0 V; frame: boxes that the window spans; nets: the sink's
        nets."""
        self.spec = spec
        self.dbu = dbu = geometry.dbu
        self.sheet = {name: SHEET[name] * (1 + TC[name] * (spec.temperature - REFERENCE_C)) for name in METAL_NAMES}

        # Metal outside the window is dropped, which can only raise the path
        # resistance. A path whose only way leaves the window reads as not
        # connected, so widen --margin.
        span = db.Box()
        for box in frame:
            span += box
        span = span.enlarged(geometry.units(margin), geometry.units(margin))
        window = db.Region(span)

        metal = {name: geometry.net_shapes(nets, name) & window for name in METAL_NAMES}
        cuts = {via[0]: Boxes(region_boxes(geometry.net_shapes(nets, via[0]).inside(window))) for via in VIAS}

        # grid features of each metal: terminal boxes and the cuts above and below
        features = {name: [] for name in METAL_NAMES}
        pins = [(layer, box) for layer, region in pin_region.items() for box in region.each_merged()]
        pins = [(layer, polygon.bbox()) for layer, polygon in pins]
        ends = [layer for terminal in (sources, sinks) for boxes in terminal.values() for layer, _ in boxes]
        ends += [layer for layer, _ in pins]
        self.span = (min(LEVEL[layer] for layer in ends), max(LEVEL[layer] for layer in ends))
        for layer, box in [item for terminal in (sources, sinks) for boxes in terminal.values() for item in boxes] + pins:
            features[layer].append((box.left, box.bottom, box.right, box.top))
        for via, _, _, below, above, *_ in VIAS:
            features[below].append(cuts[via].boxes)
            features[above].append(cuts[via].boxes)
        features = {name: Boxes(np.concatenate([np.asarray(item, dtype=float).reshape(-1, 4) for item in items])
                                if items else np.zeros((0, 4)))
                    for name, items in features.items()}

        cell_units = cell / dbu
        tile_units = TILE / dbu
        self.tiles = []
        total = 0
        for name in METAL_NAMES:
            near = features[name]
            for polygon in metal[name].each():
                for x1, y1, x2, y2 in pieces(polygon):
                    for left, right in split(x1, x2, tile_units):
                        for bottom, top in split(y1, y2, tile_units):
                            found = near.boxes[near.overlapping(left, bottom, right, top)]
                            xs = lines(np.concatenate([found[:, 0], found[:, 2]]), left, right, cell_units)
                            ys = lines(np.concatenate([found[:, 1], found[:, 3]]), bottom, top, cell_units)
                            tile = Tile(name, (left, bottom, right, top), xs, ys, total)
                            total += tile.count
                            self.tiles.append(tile)
        self.cells = total

        # cells in um
        self.layer_of = np.zeros(total, dtype=np.int64)
        self.centre = np.zeros((total, 2))
        self.width = np.zeros((total, 2))
        self.faces = []             # (i, j, g, axis) of same-layer links, i below or left of j
        for tile in self.tiles:
            dx = np.diff(tile.xs)
            dy = np.diff(tile.ys)
            cells = slice(tile.first, tile.first + tile.count)
            self.layer_of[cells] = LEVEL[tile.metal]
            xc, yc = np.meshgrid((tile.xs[:-1] + tile.xs[1:]) / 2, (tile.ys[:-1] + tile.ys[1:]) / 2, indexing="ij")
            self.centre[cells] = np.stack([xc.ravel(), yc.ravel()], axis=1) * dbu
            wx, wy = np.meshgrid(dx, dy, indexing="ij")
            self.width[cells] = np.stack([wx.ravel(), wy.ravel()], axis=1) * dbu
            rs = self.sheet[tile.metal]
            ids = np.arange(tile.first, tile.first + tile.count).reshape(tile.nx, tile.ny)
            g = dy[None, :] / (rs * (dx[:-1, None] + dx[1:, None]) / 2)
            self.faces.append((ids[:-1, :].ravel(), ids[1:, :].ravel(), g.ravel(), 0))
            g = dx[:, None] / (rs * (dy[None, :-1] + dy[None, 1:]) / 2)
            self.faces.append((ids[:, :-1].ravel(), ids[:, 1:].ravel(), g.ravel(), 1))
        self.join_tiles()

        # via cuts: a node each, joined to the cells below and above it by
        # 2 / Rcut shared by area, so that the cut reads Rcut between them
        self.cut_names = []
        self.cut_spots = []
        cut_boxes = [np.zeros((0, 4))]
        links = []
        node = total
        for via, _, _, below, above, resistance, _ in VIAS:
            boxes = cuts[via].boxes
            if not len(boxes):
                continue
            area = (boxes[:, 2] - boxes[:, 0]) * (boxes[:, 3] - boxes[:, 1])
            for layer, side in ((below, 0), (above, 1)):
                for tile in self.tiles:
                    if tile.metal != layer:
                        continue
                    k = cuts[via].overlapping(tile.left, tile.bottom, tile.right, tile.top)
                    if not len(k):
                        continue
                    part = boxes[k]
                    i0 = np.searchsorted(tile.xs, np.maximum(part[:, 0], tile.left))
                    i1 = np.searchsorted(tile.xs, np.minimum(part[:, 2], tile.right))
                    j0 = np.searchsorted(tile.ys, np.maximum(part[:, 1], tile.bottom))
                    j1 = np.searchsorted(tile.ys, np.minimum(part[:, 3], tile.top))
                    for di in range(int((i1 - i0).max())):
                        for dj in range(int((j1 - j0).max())):
                            ok = (i0 + di < i1) & (j0 + dj < j1)
                            i, j = i0[ok] + di, j0[ok] + dj
                            share = np.diff(tile.xs)[i] * np.diff(tile.ys)[j] / area[k[ok]]
                            links.append(np.stack([node + k[ok], tile.ids(i, j), 2 * share / resistance,
                                                   np.full(len(i), side)], axis=1))
            self.cut_names += [via] * len(boxes)
            cut_boxes.append(boxes * dbu)
            self.cut_spots += list(zip((boxes[:, 0] + boxes[:, 2]) / 2 * dbu, (boxes[:, 1] + boxes[:, 3]) / 2 * dbu))
            node += len(boxes)
        self.cut_boxes = np.concatenate(cut_boxes)
        links = np.concatenate(links) if links else np.zeros((0, 4))
        self.link_cut = links[:, 0].astype(np.int64)
        self.link_cell = links[:, 1].astype(np.int64)
        self.link_g = links[:, 2]
        self.link_below = links[:, 3] == 0
        self.size = node

        # sources and sink
        # A pin is held at 0 V. Device terminals at both ends feed and draw
        # the current evenly by area, since the device, not the wiring, sets
        # how its fingers share it; one cell of the sink is the 0 V reference.
        self.source_cells = {name: self.mark(boxes) for name, boxes in sources.items()}
        self.sink_cells = {name: self.mark(boxes) for name, boxes in sinks.items()}
        self.injection = np.zeros(self.size)
        self.extraction = np.zeros(self.size)
        every = np.unique(np.concatenate(list(self.source_cells.values())))
        self.injection[every] = self.width[every, 0] * self.width[every, 1]
        if pins:
            self.fixed = self.mark(pins)
        else:
            drawn = np.unique(np.concatenate([np.zeros(0, dtype=np.int64)] + list(self.sink_cells.values())))
            self.fixed = drawn[:1]
            self.extraction[drawn] = self.width[drawn, 0] * self.width[drawn, 1]

    def join_tiles(self):
        """Links between the cells of neighbouring tiles of one polygon, by
        the length over which their faces meet."""
        for axis in (0, 1):
            ends, starts = {}, {}
            for tile in self.tiles:
                high = tile.right if axis == 0 else tile.top
                low = tile.left if axis == 0 else tile.bottom
                ends.setdefault((tile.metal, high), []).append(tile)
                starts.setdefault((tile.metal, low), []).append(tile)
            for key, before in ends.items():
                for a in before:
                    for b in starts.get(key, ()):
                        self.join(a, b, axis)

    def join(self, a, b, axis):
        if axis == 0:
            lo, hi = max(a.bottom, b.bottom), min(a.top, b.top)
            along_a, along_b = a.ys, b.ys
        else:
            lo, hi = max(a.left, b.left), min(a.right, b.right)
            along_a, along_b = a.xs, b.xs
        if hi <= lo:
            return
        points = np.unique(np.concatenate([[lo, hi], along_a[(along_a > lo) & (along_a < hi)],
                                           along_b[(along_b > lo) & (along_b < hi)]]))
        middle = (points[:-1] + points[1:]) / 2
        length = np.diff(points)
        ka = np.searchsorted(along_a, middle) - 1
        kb = np.searchsorted(along_b, middle) - 1
        if axis == 0:
            cell_a, cell_b = a.ids(a.nx - 1, ka), b.ids(0, kb)
            depth = (a.xs[-1] - a.xs[-2] + b.xs[1] - b.xs[0]) / 2
        else:
            cell_a, cell_b = a.ids(ka, a.ny - 1), b.ids(kb, 0)
            depth = (a.ys[-1] - a.ys[-2] + b.ys[1] - b.ys[0]) / 2
        self.faces.append((cell_a, cell_b, length / (self.sheet[a.metal] * depth), axis))

    def mark(self, boxes):
        """Cells whose centre lies inside any of the (layer, box)."""
        cells = [np.zeros(0, dtype=np.int64)]
        for layer, box in boxes:
            for tile in self.tiles:
                if (tile.metal != layer or tile.right <= box.left or tile.left >= box.right
                        or tile.top <= box.bottom or tile.bottom >= box.top):
                    continue
                i0, i1, j0, j1 = tile.span(box.left, box.bottom, box.right, box.top)
                i, j = np.meshgrid(np.arange(i0, i1), np.arange(j0, j1), indexing="ij")
                cells.append(tile.ids(i.ravel(), j.ravel()))
        return np.unique(np.concatenate(cells))

    # --------------------------------------------------------------------------

    def linear_solve(self, system, rhs, index):
        """A direct solve for a small network; for a large one, conjugate
        gradients with a multigrid preconditioner, whose aggregates are 4 x 4
        cells of one tile, and the direct solve should they not converge."""
        if len(rhs) > DIRECT_LIMIT:
            multigrid = Multigrid(system.tocsr(), self.aggregates(index))
            solution, info = linalg.cg(system, rhs, rtol=1e-10, maxiter=400,
                                       M=linalg.LinearOperator(system.shape, matvec=multigrid.cycle))
            if info == 0:
                return solution
        return linalg.spsolve(system.tocsc(), rhs)

    def aggregates(self, index):
        """For each coarser level, the aggregate of each node of the level
        below: cells by tile and by 4 x 4 (then 16 x 16, ...) blocks of their
        tile's grid, a cut node with a cell it sits on."""
        m = self.cells
        tile = np.zeros(m, dtype=np.int64)
        column = np.zeros(m, dtype=np.int64)
        row = np.zeros(m, dtype=np.int64)
        for number, item in enumerate(self.tiles):
            cells = slice(item.first, item.first + item.count)
            i, j = np.meshgrid(np.arange(item.nx), np.arange(item.ny), indexing="ij")
            tile[cells], column[cells], row[cells] = number, i.ravel(), j.ravel()
        host = np.zeros(self.size - m, dtype=np.int64)
        host[self.link_cut - m] = self.link_cell
        host[self.link_cut[self.link_below] - m] = self.link_cell[self.link_below]
        tile = np.concatenate([tile, tile[host]])[index]
        column = np.concatenate([column, column[host]])[index]
        row = np.concatenate([row, row[host]])[index]

        levels, previous = [], None
        for level in range(1, 12):
            shift = 2 * level
            key = (tile << 42) + ((column >> shift) << 21) + (row >> shift)
            _, aggregate = np.unique(key, return_inverse=True)
            if previous is None:
                levels.append(aggregate)
            else:
                mapping = np.zeros(previous.max() + 1, dtype=np.int64)
                mapping[previous] = aggregate
                levels.append(mapping)
            previous = aggregate
            if aggregate.max() + 1 == len(np.unique(tile)):
                break
        return levels

    def solve(self, result):
        spec = self.spec
        n = self.size
        face_i = np.concatenate([face[0] for face in self.faces] + [self.link_cell])
        face_j = np.concatenate([face[1] for face in self.faces] + [self.link_cut])
        face_g = np.concatenate([face[2] for face in self.faces] + [self.link_g])
        result.cells = self.cells

        fixed = np.zeros(n, dtype=bool)
        fixed[self.fixed] = True
        adjacency = sparse.coo_matrix((np.ones(len(face_i)), (face_i, face_j)), shape=(n, n))
        _, labels = connected_components(adjacency, directed=False)
        kept = np.isin(labels, np.unique(labels[fixed]))

        for name in spec.sources:
            cells = self.source_cells[name]
            if not len(cells) or not kept[cells].all():
                result.unconnected.append(name)
        for name, cells in self.sink_cells.items():
            if not len(cells) or not kept[cells].all():
                result.unconnected.append(name)
        free = kept & ~fixed
        injection = np.where(free, self.injection, 0.0)
        if injection.sum() <= 0 or result.unconnected and self.extraction.any():
            return
        injection *= spec.current / injection.sum()
        if self.extraction.any():
            # the reference cell's share leaves through it
            injection -= np.where(free, self.extraction, 0.0) * spec.current / self.extraction.sum()

        laplacian = sparse.coo_matrix(
            (np.concatenate([face_g, face_g, -face_g, -face_g]),
             (np.concatenate([face_i, face_j, face_i, face_j]),
              np.concatenate([face_i, face_j, face_j, face_i]))), shape=(n, n)).tocsr()
        index = np.nonzero(free)[0]
        system = laplacian[index][:, index]
        potential = np.zeros(n)
        potential[index] = self.linear_solve(system, injection[index], index)

        # the power over the current squared: the mean potential of the
        # sources less that of the sink terminals, over the current, as both
        # are fed evenly by area
        result.resistance = float(injection @ potential) / spec.current ** 2

        # cut currents, from the cells below into the cut node
        flow = self.link_g * (potential[self.link_cell] - potential[self.link_cut])
        first = self.cells
        cut_current = np.abs(np.bincount(self.link_cut[self.link_below] - first,
                                         weights=flow[self.link_below], minlength=len(self.cut_names)))
        cut_names = np.array(self.cut_names, dtype=object)
        for via, _, _, below, above, *_ in VIAS:
            level = cut_names == via
            if cut_current[level].sum() <= CUT_FRACTION * spec.current:
                result.cuts[via] = 0
                continue
            heaviest = cut_current[level].max()
            counted = level & (cut_current > CUT_SHARE * heaviest)
            result.cuts[via] = int(counted.sum())
            # cuts below the terminals, inside a device cell, are the device's
            if self.span[0] <= LEVEL[below] and LEVEL[above] <= self.span[1]:
                result.clusters[via] = largest_cluster(self.cut_boxes[counted])
        if len(cut_current):
            ratio = cut_current / np.array([RATING[name] for name in self.cut_names])
            k = int(np.argmax(ratio))
            if ratio[k] > result.worst:
                result.worst, result.worst_layer, result.worst_spot = float(ratio[k]), self.cut_names[k], self.cut_spots[k]

        # sheet current of each cell: the mean of the currents through its two
        # faces along each axis, over the face length
        m = self.cells
        sheet = np.zeros((m, 2))
        for axis in (0, 1):
            faces = [face for face in self.faces if face[3] == axis]
            if not faces:
                continue
            i = np.concatenate([face[0] for face in faces])
            j = np.concatenate([face[1] for face in faces])
            current = np.concatenate([face[2] for face in faces]) * (potential[i] - potential[j])
            sheet[:, axis] = (np.bincount(i, weights=current, minlength=m)
                              + np.bincount(j, weights=current, minlength=m))
        sheet /= 2 * self.width[:, ::-1]
        sheet = self.sections(sheet)
        density = np.hypot(sheet[:, 0], sheet[:, 1])
        rating = np.array([RATING[name] for name in METAL_NAMES])[self.layer_of]
        ratio = np.where(free[:m], density / rating, 0.0)
        if m:
            k = int(np.argmax(ratio))
            if ratio[k] > result.worst:
                result.worst, result.worst_layer = float(ratio[k]), METAL_NAMES[self.layer_of[k]]
                result.worst_spot = tuple(self.centre[k])


    def sections(self, sheet):
        """Sheet current averaged across the flow over SECTION of the tile's
        width, centred on each cell: the current of a line over its width,
        as section 2.15 rates it, which keeps the corner of a strap that
        turns from reading the unbounded density of a sharp corner."""
        out = sheet.copy()
        for tile in self.tiles:
            ids = tile.first + np.arange(tile.count).reshape(tile.nx, tile.ny)
            for axis, edges in ((1, tile.xs), (0, tile.ys)):
                edges = edges * self.dbu
                centre = (edges[:-1] + edges[1:]) / 2
                weight = (np.abs(centre[None, :] - centre[:, None]) <= SECTION / 2 + 1e-9) * np.diff(edges)[None, :]
                weight /= weight.sum(axis=1, keepdims=True)
                values = sheet[ids, axis]
                # the y current is averaged across x, the x current across y
                out[ids, axis] = weight @ values if axis == 1 else values @ weight.T
        return out


def largest_cluster(boxes):
    """Cuts in the largest group whose members lie less than CLUSTER_GAP
    apart, boxes in um."""
    if not len(boxes):
        return 0
    grown = Boxes(boxes + np.array([-1, -1, 1, 1]) * CLUSTER_GAP / 2)
    rows, columns = [], []
    for k, (left, bottom, right, top) in enumerate(grown.boxes):
        near = grown.overlapping(left, bottom, right, top)
        rows.append(np.full(len(near), k))
        columns.append(near)
    rows, columns = np.concatenate(rows), np.concatenate(columns)
    graph = sparse.coo_matrix((np.ones(len(rows)), (rows, columns)), shape=(len(boxes), len(boxes)))
    _, labels = connected_components(graph, directed=False)
    return int(np.bincount(labels).max())


class Multigrid:
    """Smoothed-aggregation V-cycle: damped Jacobi smoothing and prolongation,
    a direct solve on the coarsest level."""

    OMEGA = 2.0 / 3.0

    def __init__(self, matrix, aggregates):
        self.levels = []
        for aggregate in aggregates:
            n = matrix.shape[0]
            coarse = int(aggregate.max()) + 1
            if n < 2000 or coarse > 0.9 * n:
                break
            tentative = sparse.csr_matrix((np.ones(n), (np.arange(n), aggregate)), shape=(n, coarse))
            inverse = 1.0 / matrix.diagonal()
            prolongation = (tentative - self.OMEGA * sparse.diags(inverse) @ (matrix @ tentative)).tocsr()
            self.levels.append((matrix, prolongation, inverse))
            matrix = (prolongation.T @ matrix @ prolongation).tocsr()
        self.coarsest = linalg.splu(matrix.tocsc())

    def cycle(self, rhs, level=0):
        if level == len(self.levels):
            return self.coarsest.solve(rhs)
        matrix, prolongation, inverse = self.levels[level]
        x = self.OMEGA * inverse * rhs
        x += self.OMEGA * inverse * (rhs - matrix @ x)
        x += prolongation @ self.cycle(prolongation.T @ (rhs - matrix @ x), level + 1)
        x += self.OMEGA * inverse * (rhs - matrix @ x)
        x += self.OMEGA * inverse * (rhs - matrix @ x)
        return x


# ==============================================================================
# Terminals of a path
# ==============================================================================

def terminal_boxes(geometry, terminals, spec, name):
    if name not in terminals:
        raise CheckError(f"path {spec.name}: terminal {name} is not in the terminal file")
    boxes = []
    for layer, x1, y1, x2, y2 in terminals[name]:
        box = geometry.box(x1, y1, x2, y2)
        metal = geometry.metal[layer]
        if metal.is_empty():
            raise CheckError(f"cell {geometry.cell.name} has no {layer} ({geometry.spec(layer)}), "
                             f"needed by path {spec.name}")
        # one database unit of slack for rounding in the terminal file
        off = (db.Region(box) - metal).sized(-1)
        if not off.is_empty():
            raise CheckError(f"path {spec.name}: terminal {name} box on {layer} at "
                             f"({x1:g}, {y1:g}; {x2:g}, {y2:g}) um is not on {layer}")
        boxes.append((layer, box))
    return boxes


def spot(point):
    return db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)


def pin_labels(geometry, spec):
    """Label spots of the path's net: [(layer, point)], each on metal."""
    labels = [(layer, point) for text, layer, point in geometry.labels if text == spec.net]
    if not labels:
        raise CheckError(f"path {spec.name}: cell {geometry.cell.name} has no port label {spec.net}")
    for layer, point in labels:
        if geometry.metal[layer].interacting(db.Region(spot(point))).is_empty():
            x, y = point.x * geometry.dbu, point.y * geometry.dbu
            raise CheckError(f"path {spec.name}: port label {spec.net} at ({x:g}, {y:g}) um is on no {layer}")
    return labels


def needed_layers(geometry, spec, layers):
    """Every metal and via between the lowest and the highest terminal layer."""
    low, high = min(LEVEL[layer] for layer in layers), max(LEVEL[layer] for layer in layers)
    for name in METAL_NAMES[low:high + 1]:
        if geometry.metal[name].is_empty():
            raise CheckError(f"cell {geometry.cell.name} has no {name} ({geometry.spec(name)}), "
                             f"needed by path {spec.name}")
    for via, _, _, below, above, *_ in VIAS:
        if low <= LEVEL[below] and LEVEL[above] <= high and geometry.cuts[via].is_empty():
            raise CheckError(f"cell {geometry.cell.name} has no {via} ({geometry.spec(via)}), "
                             f"needed by path {spec.name}")


def check_path(geometry, terminals, spec, margin=MARGIN, cell=CELL):
    sources = {name: terminal_boxes(geometry, terminals, spec, name) for name in spec.sources}
    pin_region = {}
    if spec.sinks is None:
        labels = pin_labels(geometry, spec)
        sinks = {}
        probes = []
        for layer, point in labels:
            found = geometry.metal[layer].interacting(db.Region(spot(point)))
            half = geometry.units(PIN_SIZE / 2)
            square = db.Region(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
            pin_region[layer] = pin_region.get(layer, db.Region()) + (found & square)
            # a point inside each polygon under the label finds its net
            for polygon in found.each():
                x1, y1, x2, y2 = pieces(polygon)[0]
                probes.append((layer, db.Point(round((x1 + x2) / 2), round((y1 + y2) / 2))))
        # the window spans the label spots, not the whole of a rail under them
        frame = [spot(point) for _, point in labels]
        layers = {layer for layer, _ in labels}
    else:
        sinks = {name: terminal_boxes(geometry, terminals, spec, name) for name in spec.sinks}
        drawn = [item for boxes in sinks.values() for item in boxes]
        probes = [(layer, box.center()) for layer, box in drawn]
        frame = [box for _, box in drawn]
        layers = {layer for layer, _ in drawn}
    frame += [box for boxes in sources.values() for _, box in boxes]
    layers |= {layer for boxes in sources.values() for layer, _ in boxes}
    needed_layers(geometry, spec, layers)

    nets = []
    for layer, point in probes:
        net = geometry.net_at(layer, point)
        if net is not None and all(net.cluster_id != other.cluster_id for other in nets):
            nets.append(net)
    result = Result(spec)
    if not nets:
        result.unconnected = list(spec.sources)
        return result
    network = Network(geometry, spec, sources, sinks, pin_region, frame, nets, margin, cell)
    network.solve(result)
    return result


# ==============================================================================
# Series branches
# ==============================================================================

class BranchResult:
    """Paths in series on several nets, judged by the sum of their
    resistances. A member that fails its own rating or budget fails on its
    own line only."""

    def __init__(self, spec, members):
        self.spec = spec
        self.members = members      # path results in the branch's order

    @property
    def resistance(self):
        # A pin path that is not connected still reads the resistance of the
        # sources that reach the pin. The sum stays open then, as it would
        # understate the branch.
        if any(member.unconnected or member.resistance is None for member in self.members):
            return None
        return sum(member.resistance for member in self.members)

    @property
    def failures(self):
        reasons = []
        unconnected = [member.spec.name for member in self.members if member.unconnected]
        unsolved = [member.spec.name for member in self.members
                    if not member.unconnected and member.resistance is None]
        if unconnected:
            reasons.append("not connected (" + " ".join(unconnected) + ")")
        if unsolved:
            reasons.append("no resistance (" + " ".join(unsolved) + ")")
        if self.resistance is not None and self.resistance > self.spec.budget * (1 + TOLERANCE):
            reasons.append("budget")
        return reasons

    def line(self):
        spec = self.spec
        members = " + ".join(f"{member.spec.name} " + ("-" if member.resistance is None else f"{member.resistance:.3g}")
                             for member in self.members)
        resistance = "-" if self.resistance is None else f"{self.resistance:.3g}"
        verdict = "FAIL " + ", ".join(self.failures) if self.failures else "ok"
        return (f"{spec.name:<14} {'branch':<9} paths {members}   R {resistance} ohm   "
                f"budget {spec.budget:.3f}   {verdict}")


# ==============================================================================
# Entry
# ==============================================================================

def check_table(gds, cell_name, terminal_file, path_file, margin=MARGIN, cell=CELL):
    """The cell name, the results of every path and those of every branch,
    each in table order."""
    if not margin >= 0 or not cell > 0:
        raise CheckError("the margin must be at least 0 and the cell size above 0")
    specs, branches = read_table(path_file)
    terminals = read_terminals(terminal_file)
    layout, top = load(gds, cell_name)
    geometry = Geometry(layout, top)
    results = [check_path(geometry, terminals, spec, margin, cell) for spec in specs]

    by_name = {result.spec.name: result for result in results}
    branch_results = [BranchResult(branch, [by_name[name] for name in branch.paths]) for branch in branches]
    return top.name, results, branch_results


def check(gds, cell_name, terminal_file, path_file, margin=MARGIN, cell=CELL):
    """Results of every path in the table, in its order."""
    name, results, _ = check_table(gds, cell_name, terminal_file, path_file, margin, cell)
    return name, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lnameas.current_check",
                                     description="current density and resistance of the DC paths of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--terminals", required=True, help="terminal boxes written by the layout script")
    parser.add_argument("--paths", required=True, help="table of DC paths and series branches (TOML)")
    parser.add_argument("--margin", type=float, default=MARGIN,
                        help=f"window around each path's terminals in um (default {MARGIN:g})")
    parser.add_argument("--cell-size", type=float, default=CELL,
                        help=f"longest grid cell in um (default {CELL:g})")
    arguments = parser.parse_args(argv)

    try:
        name, results, branches = check_table(arguments.gds, arguments.cell, arguments.terminals,
                                              arguments.paths, arguments.margin, arguments.cell_size)
    except CheckError as error:
        print(f"current_check: {error}", file=sys.stderr)
        return 2

    temperatures = sorted({result.spec.temperature for result in results})
    print(f"current check: {name}, metal at {', '.join(f'{t:g}' for t in temperatures)} C, ratings with limit "
          f"{LIMIT:g} over sections of at most {SECTION:g} um, cuts counted above {100 * CUT_SHARE:g} % of the "
          f"level's heaviest cut (counted/largest cluster), pins {PIN_SIZE:g} um square, "
          f"window margin {arguments.margin:g} um")
    for result in results + branches:
        print(result.line())

    failed = [result for result in results + branches if result.failures]
    counts = f"{len(results)} paths" + (f", {len(branches)} branches" if branches else "")
    print(f"current check: {counts}, {len(failed)} violations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
