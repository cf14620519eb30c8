"""Picture of a GDS with the kit's layer colours: render.py GDS PNG [WIDTH HEIGHT]."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (900, 1000)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
