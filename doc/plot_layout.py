# ==============================================================================
# plot_layout.py: generates doc/lna_core_layout.png from the core GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                          "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers shown, as layer/datatype
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0),
         (36, 0), (126, 0), (31, 0), (14, 0), (33, 0)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CORE.gds OUT.png")
    source, target = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        sys.exit(f"plot_layout.py: no layout at {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    else:
        view.add_missing_layers()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # image height follows the core's aspect
    box = view.active_cellview().cell.dbbox()
    width = int(os.environ.get("PLOT_W", 900))
    height = max(100, round(width * box.height() / box.width()))
    view.save_image(target, width, height)
    print(f"plot_layout.py: wrote {target}")


if __name__ == "__main__":
    main()
