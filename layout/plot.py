# ----------------------------------------------------------------------------
# plot.py    PNG of a built layout with the PDK's colours
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# fill and fringe layers that hide the devices in a small picture
HIDDEN = {"GatPoly.filler", "Activ.filler", "Metal1.filler", "Metal2.filler", "Metal3.filler",
          "Metal4.filler", "Metal5.filler", "TopMetal1.filler", "TopMetal2.filler"}


def main():
    parser = argparse.ArgumentParser(prog="plot.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    options = parser.parse_args()

    gds = Path(options.gds)
    if not gds.is_file():
        sys.exit(f"plot.py: error: no layout at {gds}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot.py: error: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(options.cell):
        sys.exit(f"plot.py: error: {gds} has no cell {options.cell}")
    view.select_cell(layout.cell(options.cell).cell_index(), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # only drawn layers that hold shapes
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in used and properties.name not in HIDDEN
        view.set_layer_properties(node, properties)
        node.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(options.cell).dbbox()
    height = max(1, int(options.width * box.height() / box.width()))
    view.save_image(options.png, options.width, height)
    print(f"width_um = {box.width():.2f}")
    print(f"height_um = {box.height():.2f}")


if __name__ == "__main__":
    main()
