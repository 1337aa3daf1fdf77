# Layout picture from GDS

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def progress(message):
    print(f"layout_plot: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=480, help="picture width in pixels")
    arguments = parser.parse_args(argv)

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("layout_plot: error: PDK_ROOT is not set, so the kit's layer colours can't be found", file=sys.stderr)
        return 1
    properties = os.path.join(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (arguments.gds, properties):
        if not os.path.isfile(path):
            print(f"layout_plot: error: {path} is missing", file=sys.stderr)
            return 1

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect that of the cell
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    if box.empty():
        print(f"layout_plot: error: {arguments.gds} holds an empty cell", file=sys.stderr)
        return 1
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)
    progress(f"drew {top.name} ({box.width():.1f} x {box.height():.1f} um) to {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
