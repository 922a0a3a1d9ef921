"""Generates the PNG picture of a drawn cell for the documentation."""

import os
import sys

import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import LAYER_MAP  # noqa: E402

# Only the layers that show the device and its wiring, to keep the picture small and readable.
SHOWN = ["Activ.drawing", "GatPoly.drawing", "PolyRes.drawing", "NWell.drawing", "Metal1.drawing", "Metal2.drawing",
         "Metal3.drawing", "Metal4.drawing"]
WIDTH, HEIGHT = 640, 640


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    source, target = arguments
    if not os.path.isfile(source):
        sys.exit(f"error: {source}: no such file")

    view = lay.LayoutView()
    try:
        view.load_layout(source, True)
    except RuntimeError as error:
        sys.exit(f"error: {source}: unreadable layout ({str(error).splitlines()[0]})")
    view.load_layer_props(LAYER_MAP)
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current().dup()
        node.visible = node.name in SHOWN
        view.set_layer_properties(properties, node)
        properties.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(target, WIDTH, HEIGHT)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
