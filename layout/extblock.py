# ==============================================================================
# extblock.py: add EXTBlock over every rppd body in a GDS
# ==============================================================================

import sys

import klayout.db as db

PSD       = (14, 0)
SALBLOCK  = (28, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    added = 0
    for cell in layout.each_cell():
        def region(pair):
            index = layout.find_layer(*pair)
            if index is None:
                return db.Region()
            return db.Region(cell.shapes(index))
        bodies = region(POLYRES)
        if bodies.is_empty():
            continue
        # Magic writes rppd without EXTBlock; the kit's PCell covers its
        # pSD and SalBlock with it, so the same is done here
        block = region(PSD).interacting(bodies) + region(SALBLOCK).interacting(bodies)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
        added += bodies.count()
    layout.write(sys.argv[2])
    print(f"extblock.py: {added} rppd bodies covered")


if __name__ == "__main__":
    main()
