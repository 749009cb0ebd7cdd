# ==============================================================================
# rule_layouts.py: small GDS layouts for the layout-rule tests
# ==============================================================================

import math

import klayout.db as db

LAYERS = {
    "Activ":     (1,   0),
    "pSD":       (14,  0),
    "NWell":     (31,  0),
    "Metal1":    (8,   0),
    "Metal2":    (10,  0),
    "Metal3":    (30,  0),
    "Metal4":    (50,  0),
    "Metal5":    (67,  0),
    "TopMetal2": (134, 0),
}

NARROW = {"TopMetal2": 2.0}
NARROW_DEFAULT = 0.2


def write(path, boxes, cell="top"):
    """Write (layer, x1, y1, x2, y2) boxes in um into one cell of a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def background(leave_out=()):
    """A clean tie, an N+ area beside it, a PMOS-like P+ in an NWell and a
    Metal1 pad, far from the case under test, so that every layer that the
    check needs is drawn."""
    boxes = [
        ("Activ",  -500.0, -500.0, -499.0, -499.0),
        ("pSD",    -500.2, -500.2, -498.8, -498.8),
        ("Activ",  -497.0, -500.0, -496.0, -499.0),
        ("NWell",  -480.0, -501.0, -470.0, -491.0),
        ("Activ",  -478.0, -499.0, -476.0, -497.0),
        ("pSD",    -478.2, -499.2, -475.8, -496.8),
        ("Metal1", -500.0, -460.0, -499.0, -459.0),
    ]
    return [box for box in boxes if box[0] not in leave_out]


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def tie_ring(inner):
    """A 1 um wide ring tie around the origin, its inner edge `inner` from the centre."""
    outer = inner + 1.0
    return (tie(-outer, -outer, outer, -inner) + tie(-outer, inner, outer, outer)
            + tie(-outer, -inner, -inner, inner) + tie(inner, -inner, outer, inner))


def tie_case(distance, side):
    """A 2 um square N+ area at the origin and a tie whose nearest edge or
    corner is `distance` from the farthest part of the N+ area."""
    boxes = [("Activ", 0.0, 0.0, 2.0, 2.0)]
    if side == "right":
        boxes += tie(distance, 0.0, distance + 1.0, 2.0)
    elif side == "left":
        boxes += tie(2.0 - distance - 1.0, 0.0, 2.0 - distance, 2.0)
    elif side == "diagonal":
        corner = round(distance / math.sqrt(2), 3)
        boxes += tie(corner, corner, corner + 1.0, corner + 1.0)
    else:
        raise ValueError(side)
    return boxes + background()


def spacing_case(metal, gap, width, run, wide_left):
    """A wide line beside a narrow one, vertical, with the narrow line setting
    the parallel run. Returns the boxes and the x of the gap's middle."""
    narrow = NARROW.get(metal, NARROW_DEFAULT)
    wide_box = [0.0, -1.0, width, run + 1.0]
    if wide_left:
        narrow_box = [width + gap, 0.0, width + gap + narrow, run]
        middle = width + gap / 2
    else:
        narrow_box = [-gap - narrow, 0.0, -gap, run]
        middle = -gap / 2
    return [(metal, *wide_box), (metal, *narrow_box)] + background(), middle
