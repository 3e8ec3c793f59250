"""Renders a GDS to a PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.lay as lay


def render(gds, png, width, height, layer_properties):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if layer_properties:
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=800)
    default_lyp = os.path.join(os.environ.get("PDK_ROOT", ""),
                               "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    parser.add_argument("--lyp", default=default_lyp if os.path.isfile(default_lyp) else "")
    args = parser.parse_args()
    render(args.gds, args.png, args.width, args.height, args.lyp)


if __name__ == "__main__":
    main()
