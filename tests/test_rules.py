import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402
from common import layer_map  # noqa: E402


# TEST LAYOUTS

def draw(path, shapes):
    """Writes a one-cell GDS from (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        number, datatype = layer_map()[name if "." in name else name + ".drawing"]
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def run_script(*paths):
    return subprocess.run([sys.executable, SCRIPT, *map(str, paths)], capture_output=True, text=True)


# LU.b

def latchup_layout(tmp_path, gap):
    """A 1 um substrate tie and a 1 um N+ area whose far edge lies gap from the tie."""
    return draw(tmp_path / "latchup.gds", [
        ("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Cont", 0.42, 0.42, 0.58, 0.58),
        ("Activ", gap, 0, gap + 1, 1),
    ])


@pytest.mark.parametrize("gap, passes", [(19.5, True), (20.5, False)])
def test_latchup_distance(tmp_path, gap, passes):
    path = latchup_layout(tmp_path, gap)
    layout, top = rules.read(path)
    assert rules.latchup(layout, top) == pytest.approx(gap, abs=0.05)
    assert (run_script(path).returncode == 0) == passes


def test_latchup_without_tie_fails(tmp_path):
    path = draw(tmp_path / "untied.gds", [("Activ", 0, 0, 1, 1)])
    layout, top = rules.read(path)
    assert math.isinf(rules.latchup(layout, top))
    assert run_script(path).returncode == 1


@pytest.mark.parametrize("contacted", [False, True])
def test_only_a_contacted_island_is_a_tie(tmp_path, contacted):
    # A P+ island 4 um from the far side of the N+ area, and a contacted tie 30 um from it
    island = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1)]
    if contacted:
        island.append(("Cont", 0.42, 0.42, 0.58, 0.58))
    path = draw(tmp_path / "island.gds", island + [
        ("Activ", 4, 0, 5, 1),
        ("Activ", 34, 0, 35, 1), ("pSD", 33.9, -0.1, 35.1, 1.1), ("Cont", 34.42, 0.42, 34.58, 0.58),
    ])
    layout, top = rules.read(path)
    assert rules.latchup(layout, top) == pytest.approx(4 if contacted else 30, abs=0.05)
    assert (run_script(path).returncode == 0) == contacted


def test_latchup_ignores_n_active_in_a_well(tmp_path):
    path = draw(tmp_path / "ntap.gds", [("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2)])
    layout, top = rules.read(path)
    assert rules.latchup(layout, top) is None
    assert run_script(path).returncode == 0


# WIDE-METAL SPACING

# rule, metal, width threshold, run threshold, rule space, a space below the rule that the plain rule allows
SPACING_CASES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22, 0.19),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6, 0.3),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24, 0.22),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6, 0.3),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24, 0.22),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 3.0),
]


def spacing_layout(tmp_path, metal, width, run, space):
    """A line of the given width beside a narrow line that faces it over the given run."""
    narrow = 2.0 if metal == "TopMetal2" else 0.2
    return draw(tmp_path / "spacing.gds", [
        (metal, 0, -5, width, run + 5),
        (metal, width + space, 0, width + space + narrow, run),
    ])


def spacing(path, rule):
    layout, top = rules.read(path)
    _, metal, width, run, space = next(entry for entry in rules.WIDE_SPACING if entry[0] == rule)
    return rules.wide_spacing(layout, top, metal, width, run, space)


@pytest.mark.parametrize("rule, metal, width, run, space, close", SPACING_CASES)
def test_wide_line_too_close_fails(tmp_path, rule, metal, width, run, space, close):
    path = spacing_layout(tmp_path, metal, width + 0.01, run + 0.01, close)
    assert spacing(path, rule) == pytest.approx(close)
    result = run_script(path)
    assert result.returncode == 1
    assert f"{rule} FAIL" in result.stdout


@pytest.mark.parametrize("rule, metal, width, run, space, close", SPACING_CASES)
def test_wide_line_at_rule_passes(tmp_path, rule, metal, width, run, space, close):
    path = spacing_layout(tmp_path, metal, width + 0.01, run + 0.01, space)
    assert spacing(path, rule) == pytest.approx(space)
    assert f"{rule} pass" in run_script(path).stdout


@pytest.mark.parametrize("rule, metal, width, run, space, close", SPACING_CASES)
def test_line_at_width_threshold_is_not_wide(tmp_path, rule, metal, width, run, space, close):
    path = spacing_layout(tmp_path, metal, width, run + 0.01, close)
    assert spacing(path, rule) is None
    assert f"{rule} pass" in run_script(path).stdout


@pytest.mark.parametrize("rule, metal, width, run, space, close", SPACING_CASES)
def test_run_at_threshold_is_not_counted(tmp_path, rule, metal, width, run, space, close):
    path = spacing_layout(tmp_path, metal, width + 0.01, run, close)
    assert spacing(path, rule) is None
    assert f"{rule} pass" in run_script(path).stdout


@pytest.mark.parametrize("near, far", [(0.22, 0.225), (0.225, 0.22)])
def test_jog_in_the_neighbour_does_not_split_the_run(tmp_path, near, far):
    # A 0.5 um Metal2 line beside a 0.2 um one that steps by 5 nm halfway along 1.8 um
    path = draw(tmp_path / "jog.gds", [
        ("Metal2", 0, -5, 0.5, 6.8),
        ("Metal2", 0.5 + near, 0, 0.7 + near, 0.9),
        ("Metal2", 0.5 + far, 0.9, 0.7 + far, 1.8),
    ])
    assert spacing(path, "M2.e") == pytest.approx(0.225)
    result = run_script(path)
    assert result.returncode == 1
    assert "M2.e FAIL" in result.stdout


def test_two_short_neighbours_are_two_runs(tmp_path):
    # Two 0.9 um pieces in line with a gap, each too short for the rule
    path = draw(tmp_path / "pieces.gds", [
        ("Metal2", 0, -5, 0.5, 6.8),
        ("Metal2", 0.72, 0, 0.92, 0.9),
        ("Metal2", 0.72, 1.2, 0.92, 2.1),
    ])
    assert spacing(path, "M2.e") is None
    assert "M2.e pass" in run_script(path).stdout


# BAD INPUT

def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_no_file_given_fails():
    assert run_script().returncode != 0
