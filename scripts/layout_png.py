"""Layout picture."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="draw a GDS file as a PNG picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=560, help="picture width in pixels")
    arguments = parser.parse_args()

    # Use the kit's layer colours, so the picture reads like the kit's own views
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    if not os.path.isfile(arguments.gds) or not os.path.isfile(layers):
        print(f"layout_png: {arguments.gds} or {layers} is missing", file=sys.stderr)
        return 1

    print(f"layout_png: drawing {arguments.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's own aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    print(f"layout_png: wrote {arguments.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
