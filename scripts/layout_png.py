"""Renders a GDS to a PNG with the kit's layer colours and the port labels only."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LABEL_DATATYPE = 25


def without_device_texts(layout):
    """Drops the texts that the PCells write (device names, sub!, well), keeping port labels."""
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == LABEL_DATATYPE:
            continue
        for cell in layout.each_cell():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)


def render(gds, png, width, height, layer_properties):
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(gds)
    if layout.top_cell() is None:
        raise ValueError(f"{gds} holds no cell")
    without_device_texts(layout)
    view = lay.LayoutView()
    view.show_layout(layout, True)
    if layer_properties:
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=560)
    default_lyp = os.path.join(os.environ.get("PDK_ROOT", ""),
                               "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    parser.add_argument("--lyp", default=default_lyp if os.path.isfile(default_lyp) else "")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.width, args.height, args.lyp)
    except (OSError, RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
