"""PNG of a GDS in the kit's layer colours."""

import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    # Hide the markers and text layers that cover the devices
    hidden = {"ThickGateOx", "HeatTrans", "TEXT", "Substrate", "nBuLay"}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_name.split(".")[0] in hidden or "text" in node.name.lower():
            node.visible = False
        iterator.next()
    box = view.active_cellview().cell.bbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
