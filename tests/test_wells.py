import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from common import layer_map  # noqa: E402

DRAWING_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def spice_value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpm]?)", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def netlist_line(cell, name):
    lines = [line for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines()
             if line.split() and line.split()[0] == name]
    assert len(lines) == 1, f"{name} appears {len(lines)} times in {cell}"
    return lines[0].split("$")[0].split()


def preamp_line(name):
    return netlist_line("sawrx_preamp", name)


def draw(cell, folder):
    path = folder / f"{cell}.gds"
    result = subprocess.run([DRAWING_PYTHON, str(ROOT / "layout" / "draw.py"), cell, str(path)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"drawing {cell} failed: {result.stderr}"
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def diode_matches(words, region, dbu):
    sizes = dict(word.split("=") for word in words[4:])
    width, length = spice_value(sizes["w"]), spice_value(sizes["l"])
    area = region.area() * dbu ** 2 * 1e-12
    perimeter = region.perimeter() * dbu * 1e-6
    assert width * length == pytest.approx(area, rel=1e-3)
    assert 2 * (width + length) == pytest.approx(perimeter, rel=1e-3)


@pytest.fixture(scope="module")
def drawn_pair(tmp_path_factory):
    return draw("sawrx_pair", tmp_path_factory.mktemp("pair"))


@pytest.fixture(scope="module")
def drawn_bias(tmp_path_factory):
    return draw("sawrx_bias", tmp_path_factory.mktemp("bias"))


def shapes(layout, top, name):
    number, datatype = layer_map()[name]
    index = layout.find_layer(number, datatype)
    assert index is not None, f"no {name} in the drawn cell"
    return index


# WELL JUNCTION

def test_preamp_well_diode_matches_the_drawn_well(drawn_pair):
    layout, top = drawn_pair
    well = db.Region(top.begin_shapes_rec(shapes(layout, top, "NWell.drawing")))
    well.merge()
    assert well.count() == 1

    words = preamp_line("xpair_well")
    assert words[1:4] == ["common", "VSS", "ddnwpsub"]
    diode_matches(words, well, layout.dbu)


def test_bias_well_diode_matches_the_drawn_src2_wells(drawn_bias):
    layout, top = drawn_bias
    wells = db.Region(top.begin_shapes_rec(shapes(layout, top, "NWell.drawing")))
    wells.merge()
    names = db.Texts(top.begin_shapes_rec(shapes(layout, top, "NWell.text")))
    source_wells = wells.interacting(db.Texts([text for text in names.each() if text.string == "src2"]))
    assert source_wells.count() == 3

    ports = netlist_line("sawrx_bias", ".subckt")[2:]
    words = netlist_line("sawrx", "xbias")
    assert words[-1] == "sawrx_bias"
    node = dict(zip(ports, words[1:-1]))["src2"]
    diode = netlist_line("sawrx", "xbias_well")
    assert diode[1:4] == [node, "VSS", "ddnwpsub"]
    diode_matches(diode, source_wells, layout.dbu)


def test_bias_source_port_is_labelled(drawn_bias):
    layout, top = drawn_bias
    texts = [shape.text.string for shape in top.shapes(shapes(layout, top, "Metal4.pin")).each() if shape.is_text()]
    assert "src2" in texts


# SUBSTRATE PORT

def test_substrate_ring_is_a_labelled_port_tied_to_vss(drawn_pair):
    layout, top = drawn_pair
    texts = [shape.text.string for shape in top.shapes(shapes(layout, top, "Metal1.pin")).each() if shape.is_text()]
    assert texts == ["SUB"]

    ports = (ROOT / "spice" / "sawrx_pair.spice").read_text().splitlines()[0].split()[2:]
    assert ports == ["G1", "G2", "D1", "D2", "S", "SUB"]
    words = preamp_line("xpair")
    assert words[-1] == "sawrx_pair"
    assert dict(zip(ports, words[1:-1]))["SUB"] == "VSS"
