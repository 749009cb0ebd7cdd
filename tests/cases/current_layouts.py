# ==============================================================================
# current_layouts.py: small layouts for the current check
# ==============================================================================

import klayout.db as db

LAYERS = {
    "Metal1":    (8,   0),
    "Via1":      (19,  0),
    "Metal2":    (10,  0),
    "Via2":      (29,  0),
    "Metal3":    (30,  0),
    "Via3":      (49,  0),
    "Metal4":    (50,  0),
    "Via4":      (66,  0),
    "Metal5":    (67,  0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

# via cut size and pitch of each level (um)
CUTS = {
    "Via1":    (0.19, 0.41),
    "Via2":    (0.19, 0.41),
    "Via3":    (0.19, 0.41),
    "Via4":    (0.19, 0.41),
    "TopVia1": (0.42, 0.84),
    "TopVia2": (0.90, 1.96),
}

# metals below and above each via level
LEVELS = {
    "Via1":    ("Metal1",    "Metal2"),
    "Via2":    ("Metal2",    "Metal3"),
    "Via3":    ("Metal3",    "Metal4"),
    "Via4":    ("Metal4",    "Metal5"),
    "TopVia1": ("Metal5",    "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# temperature coefficient of each metal (1/K) and the temperature of SHEET (C)
TC = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
      "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
REFERENCE_C = 27.0


def write(path, boxes, labels=(), cell="top", sub=None):
    """Write (layer, x1, y1, x2, y2) boxes in um into one cell of a GDS, with
    (text, layer, datatype, x, y) labels. With sub, the boxes go into a
    subcell of that name placed at the origin, so that the check must flatten."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    target = top
    if sub:
        target = layout.create_cell(sub)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(0.0, 0.0)))
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*LAYERS[layer])
        target.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for text, layer, datatype, x, y in labels:
        index = layout.layer(LAYERS[layer][0], datatype)
        top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def write_terminals(path, terminals):
    """terminals: [(name, layer, x1, y1, x2, y2)]"""
    lines = ["# terminals of a test case"]
    lines += [f"{name} {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}" for name, layer, x1, y1, x2, y2 in terminals]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_paths(path, paths, temperature=None, branches=()):
    """paths: [dict(name, net, from, to, current_ma, budget_ohm)];
    branches: [dict(name, paths, budget_ohm)]"""
    def value(item):
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, list):
            return "[" + ", ".join(value(part) for part in item) + "]"
        return repr(item)

    lines = [] if temperature is None else [f"temperature_c = {value(temperature)}", ""]
    for kind, entries in (("path", paths), ("branch", branches)):
        for entry in entries:
            lines.append(f"[[{kind}]]")
            lines += [f"{key:<10} = {value(item)}" for key, item in entry.items()]
            lines.append("")
    path.write_text("\n".join(lines))
    return path


def path(name="strap", net="n", sources=("a",), sink="b", current=1.0, budget=10.0):
    return {"name": name, "net": net, "from": list(sources), "to": sink if isinstance(sink, str) else list(sink),
            "current_ma": current, "budget_ohm": budget}


def branch(name="signal", paths=("lower", "upper"), budget=10.0):
    return {"name": name, "paths": list(paths), "budget_ohm": budget}


def case(tmp_path, boxes, terminals, paths, labels=(), sub=None, temperature=None, branches=()):
    """Write the three files of a case; returns (gds, terminal file, path table)."""
    return (write(tmp_path / "case.gds", boxes, labels, sub=sub),
            write_terminals(tmp_path / "case_terminals.txt", terminals),
            write_paths(tmp_path / "case_paths.toml", paths, temperature, branches))


# ==============================================================================
# Shapes
# ==============================================================================

def strap(layer, length, width, y=0.0, end=0.05, a="a", b="b", x=0.0):
    """A straight strap from x to x + length, with thin terminal strips of
    width `end` at both ends: a at the left, b at the right."""
    boxes = [(layer, x, y, x + length, y + width)]
    terminals = [(a, layer, x, y, x + end, y + width),
                 (b, layer, x + length - end, y, x + length, y + width)]
    return boxes, terminals


def array(via, x, y, columns, rows):
    """A via array whose lower left cut sits at (x, y); returns the boxes and
    the box that it fills, with the metal enclosure left to the caller."""
    size, pitch = CUTS[via]
    boxes = [(via, x + i * pitch, y + j * pitch, x + i * pitch + size, y + j * pitch + size)
             for i in range(columns) for j in range(rows)]
    return boxes, (x, y, x + (columns - 1) * pitch + size, y + (rows - 1) * pitch + size)


def via_pad(via, columns, rows, enclosure=0.5):
    """A via array between two equal pads of the metals below and above: the
    current enters over the whole lower pad (terminal a) and leaves over the
    whole upper pad (terminal b)."""
    below, above = LEVELS[via]
    cuts, (x1, y1, x2, y2) = array(via, 0.0, 0.0, columns, rows)
    pad = (x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    boxes = cuts + [(below, *pad), (above, *pad)]
    terminals = [("a", below, *pad), ("b", above, *pad)]
    return boxes, terminals


def base_feed(cuts, top_cuts, pad, bus=0.6, bus_length=1.0, bar_length=10.0, y=0.0, plate="plate", base="base"):
    """The base feed of a transistor: a 10 x 10 um TopMetal1 plate (terminal
    plate) beside a stack of (width, height) pads of every metal from Metal1
    to TopMetal1, with a centred array of `cuts` (columns, rows) on each
    level from Via1 to Via4 and of `top_cuts` on TopVia1. A Metal1 bus `bus`
    wide runs bus_length from the Metal1 pad to the side of a 0.24 um Metal1
    bar (terminal base), flush with the bar's lower end."""
    side = 10.0
    middle = y + side / 2
    width, height = pad
    left, right = side, side + width
    boxes = [("TopMetal1", 0.0, y, side, y + side)]
    for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        columns, rows = top_cuts if via == "TopVia1" else cuts
        size, pitch = CUTS[via]
        x = left + (width - (columns - 1) * pitch - size) / 2
        bottom = middle - ((rows - 1) * pitch + size) / 2
        boxes += array(via, round(x, 3), round(bottom, 3), columns, rows)[0]
        boxes.append((LEVELS[via][0], left, middle - height / 2, right, middle + height / 2))
    boxes.append(("TopMetal1", left, middle - height / 2, right, middle + height / 2))

    start = right + bus_length
    bar = (start, middle - bus / 2, start + 0.24, middle - bus / 2 + bar_length)
    boxes += [("Metal1", right, middle - bus / 2, start, middle + bus / 2), ("Metal1", *bar)]
    terminals = [(plate, "TopMetal1", 0.0, y, side, y + side), (base, "Metal1", *bar)]
    return boxes, terminals


def two_nets(lower, upper, gap=0.0):
    """Two straps 10 um apart, each on a net of its own, as (layer, length,
    width): lower at y 0 from terminal a to b, upper at y 10 from c to d.
    A gap cuts the lower strap in its middle."""
    boxes, terminals = strap(*lower)
    more, others = strap(*upper, y=10.0, a="c", b="d")
    if gap:
        layer, length, width = lower
        middle = length / 2
        boxes = [(layer, 0.0, 0.0, middle - gap / 2, width), (layer, middle + gap / 2, 0.0, length, width)]
    return boxes + more, terminals + others
