"""PNG of a drawn cell: python3 tools/plot_layout.py GDS OUT.png [WIDTH]

Writes the picture in doc/plots/comparator_layout.png from build/layout/comparator.gds,
with the kit's KLayout layer colours.
"""

import os
import sys

import klayout.lay as lay


def main(gds, target, width=500):
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.splitlines()[0])
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
