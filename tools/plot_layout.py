"""Render a GDS cell to a PNG with the kit's layer colours."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to show in um (default: the whole cell)")
    parser.add_argument("--hide", default="", help="comma-separated layer/datatype pairs to hide")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(props)
    view.max_hier()
    hidden = {tuple(int(v) for v in item.split("/")) for item in args.hide.split(",") if item}
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
