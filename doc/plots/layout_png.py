"""Draw a GDS as a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # a margin, so that the port labels at the edges stay in the picture
    bbox = view.active_cellview().cell.dbbox()
    bbox = bbox.enlarged(0.08 * max(bbox.width(), bbox.height()))
    view.zoom_box(bbox)
    height = int(args.width * bbox.height() / bbox.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
