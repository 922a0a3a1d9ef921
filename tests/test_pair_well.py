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


def preamp_line(name):
    lines = [line for line in (ROOT / "spice" / "sawrx_preamp.spice").read_text().splitlines()
             if line.split() and line.split()[0] == name]
    assert len(lines) == 1, f"{name} appears {len(lines)} times in the preamp"
    return lines[0].split("$")[0].split()


@pytest.fixture(scope="module")
def drawn_pair(tmp_path_factory):
    path = tmp_path_factory.mktemp("pair") / "sawrx_pair.gds"
    result = subprocess.run([DRAWING_PYTHON, str(ROOT / "layout" / "draw.py"), "sawrx_pair", str(path)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"drawing the pair failed: {result.stderr}"
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def shapes(layout, top, name):
    number, datatype = layer_map()[name]
    index = layout.find_layer(number, datatype)
    assert index is not None, f"no {name} in the drawn pair"
    return index


# WELL JUNCTION

def test_preamp_well_diode_matches_the_drawn_well(drawn_pair):
    layout, top = drawn_pair
    well = db.Region(top.begin_shapes_rec(shapes(layout, top, "NWell.drawing")))
    well.merge()
    assert well.count() == 1
    area = well.area() * layout.dbu ** 2 * 1e-12
    perimeter = well.perimeter() * layout.dbu * 1e-6

    words = preamp_line("xpair_well")
    assert words[1:4] == ["common", "VSS", "ddnwpsub"]
    sizes = dict(word.split("=") for word in words[4:])
    width, length = spice_value(sizes["w"]), spice_value(sizes["l"])
    assert width * length == pytest.approx(area, rel=1e-3)
    assert 2 * (width + length) == pytest.approx(perimeter, rel=1e-3)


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
