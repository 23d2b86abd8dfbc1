"""Draws a GDS to a PNG in the kit's layer colours (run with $PYTHON_EXE)."""

import argparse
import os
import sys

import klayout.lay as lay

# device markers that only clutter the picture
HIDDEN = {"TEXT", "HeatTrans", "Substrate", "HeatRes"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot_layout: {args.gds}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("grid-visible", "false")
    for layer in view.each_layer():
        if layer.source_name.split(".")[0] in HIDDEN or not layer.visible:
            layer.visible = False
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
    height = int(args.width * box.height() / box.width()) + 1
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"{args.png}: {args.width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
