# ==============================================================================
# npn_pcell.py: one npn13G2 from the kit's PCell to GDS
# ==============================================================================

import os
import shutil
import sys
import tempfile

# The kit's PCell library writes each preprocessed module to
# tempfile.gettempdir()/NAME_pre.py and deletes it after import; two builds
# that import it at once (the sign-off runs its fault builds side by side)
# delete each other's file. Each run gets a private temporary folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="npn_pcell-")

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

try:
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: npn_pcell.py CELL NX OUT.gds")
    name, emitters, path = sys.argv[1], int(sys.argv[2]), sys.argv[3]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
    if pcell is None:
        sys.exit("npn_pcell.py: the kit's SG13_dev library has no npn13G2")
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(path)


if __name__ == "__main__":
    main()
