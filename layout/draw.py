import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402

CELLS = {"sawrx_pair": "pair", "sawrx_bias": "bias"}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in CELLS:
        sys.exit(f"usage: draw.py {{{'|'.join(CELLS)}}} OUT.gds")
    cell_name, path = arguments
    module_name = CELLS[cell_name]
    if not os.path.isfile(os.path.join(os.path.dirname(os.path.abspath(__file__)), module_name + ".py")):
        sys.exit(f"error: {cell_name} has no drawing yet (layout/{module_name}.py is missing)")
    module = importlib.import_module(module_name)

    try:
        layout = module.draw()
    except common.LayoutError as error:
        sys.exit(f"error: {cell_name}: {error}")

    # Write beside the target first, so that a failed run leaves no partial GDS behind.
    partial = path + ".partial"
    common.write(layout, partial)
    os.replace(partial, path)
    print(f"{cell_name}: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
