"""PNG of a GDS with the kit's layer colours: picture.py IN.gds OUT.png"""

import os
import sys

import klayout.lay as lay

WIDTH = 1600


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(target, WIDTH, height)


if __name__ == "__main__":
    main()
