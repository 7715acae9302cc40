"""Layout picture of a GDS cell, drawn with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area in um, default the whole cell")
    parser.add_argument("--layers", help="comma-separated layer/datatype pairs to show, default all")
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"plot: {args.gds} does not exist, run make layout first")
    print(f"plot: reading {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # Hide the layers that are not asked for
    if args.layers:
        shown = {tuple(int(n) for n in pair.split("/")) for pair in args.layers.split(",")}
        layer = view.begin_layers()
        while not layer.at_end():
            node = layer.current()
            node.visible = (node.source_layer, node.source_datatype) in shown
            layer.next()

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if args.window:
        box = db.DBox(*args.window)
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(args.png, args.width, height)
    print(f"plot: wrote {args.png}, {args.width} x {height} px of {top.name}")


if __name__ == "__main__":
    main()
