import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
LAYER_MAP = os.path.join(KIT, "tech", "sg13g2.lyp")
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

_layers = {}


class LayoutError(Exception):
    pass


# KIT SETUP

def layer_map():
    """Names such as Metal1.pin to (layer, datatype), from the kit's layer properties."""
    if _layers:
        return _layers
    if not os.path.isfile(LAYER_MAP):
        raise LayoutError(f"layer map {LAYER_MAP} is missing (is PDK_ROOT set?)")
    for entry in ElementTree.parse(LAYER_MAP).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        _layers[name] = (int(number), int(datatype))
    return _layers


def open_kit():
    """Registers the kit's PCell library SG13_dev in this Python process."""
    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    code = os.path.join(KIT, "python")
    if not os.path.isdir(code):
        raise LayoutError(f"kit PCell code {code} is missing")
    sys.path[:0] = [code, os.path.join(code, "pycell4klayout-api", "source", "python")]

    # The kit's library imports pya, which the klayout module provides, so a plain Python needs no klayout -zz.
    import sg13g2_pycell_lib  # noqa: F401
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise LayoutError("the kit's PCell library SG13_dev did not register")
    return library


def new_layout(top_name):
    open_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    if "." not in name:
        name += ".drawing"
    if name not in layer_map():
        raise LayoutError(f"layer {name} is not in the kit's layer map")
    number, datatype = layer_map()[name]
    return layout.layer(number, datatype)


def um(value):
    """A PCell length parameter, as the kit's code wants it."""
    return f"{round(value, 3):g}u"


# SHAPES

def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"empty {name} rectangle at {x1}, {y1}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def pcell(cell, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
    """Places one of the kit's PCells with its origin at x, y (um)."""
    layout = cell.layout()
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise LayoutError(f"the kit has no PCell {name}")
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(db.DCellInstArray(device.cell_index(), transform))


def via_stack(cell, bottom, top, x, y, columns=1, rows=1):
    """The kit's via stack between two metals, centred on x, y."""
    if METALS.index(bottom) >= METALS.index(top):
        raise LayoutError(f"via stack from {bottom} up to {top}")
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    return pcell(cell, "via_stack", params, x, y)


def label(cell, metal, text, x1, y1, x2, y2):
    """A port: pin shape and text on the metal's pin layer, which Magic reads as a port."""
    layout = cell.layout()
    box = rect(cell, metal + ".pin", x1, y1, x2, y2)
    center = box.center()
    cell.shapes(layer(layout, metal + ".pin")).insert(db.DText(text, center.x, center.y))
    return box


def tie_ring(cell, kind, x1, y1, x2, y2, width=1.0):
    """A ring of ptap1 or ntap1 around the box x1..x2, y1..y2 (its inner edge).

    The four sides abut without overlapping, because the kit's PCells break on overlapping segments.
    """
    outer = (x2 - x1) + 2 * width
    inner = y2 - y1
    pcell(cell, kind, {"w": um(outer), "l": um(width)}, x1 - width, y1 - width)
    pcell(cell, kind, {"w": um(outer), "l": um(width)}, x1 - width, y2)
    pcell(cell, kind, {"w": um(width), "l": um(inner)}, x1 - width, y1)
    pcell(cell, kind, {"w": um(width), "l": um(inner)}, x2, y1)

    # Each piece's Metal1 stops short of its ends, which leaves notches at the corners. Fill the band.
    edge = 0.08
    rect(cell, "Metal1", x1 - width + edge, y1 - width + edge, x2 + width - edge, y1 - edge)
    rect(cell, "Metal1", x1 - width + edge, y2 + edge, x2 + width - edge, y2 + width - edge)
    rect(cell, "Metal1", x1 - width + edge, y1 - width + edge, x1 - edge, y2 + width - edge)
    rect(cell, "Metal1", x2 + edge, y1 - width + edge, x2 + width - edge, y2 + width - edge)
    return db.DBox(x1 - width, y1 - width, x2 + width, y2 + width)


# OUTPUT

def write(layout, path):
    """Writes the layout as plain GDS with every PCell turned static."""
    for index in list(layout.each_cell_top_down()):
        cell = layout.cell(index)
        if cell.is_proxy():
            continue
        for instance in list(cell.each_inst()):
            if instance.cell.is_proxy():
                instance.convert_to_static()
    layout.cleanup()
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    directory = os.path.dirname(os.path.abspath(path))
    os.makedirs(directory, exist_ok=True)
    layout.write(path, options)
