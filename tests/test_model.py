import csv

import pytest

from helpers import square
from sawrx_meas import model
from sawrx_meas.waves import MeasureError


def test_edge_delays_time_each_edge_from_the_pad():
    pad_levels = [(10e-9, False), (10e-9, True), (10e-9, False)]
    time, pad = square(pad_levels, step=10e-12, swing=2.0, edge=100e-12)
    pad = [0.9 + value / 10 for value in pad]
    # OUT rises 0.8 ns and falls 1.1 ns after the pad's crossings at 10.05 and 20.05 ns.
    out_levels = [(10.85e-9, False), (10.3e-9, True), (10e-9, False)]
    other, out = square(out_levels, step=10e-12, swing=1.2, edge=0)
    length = min(len(time), len(other))
    delays = model.edge_delays(time[:length], pad[:length], out[:length], 1.0, 0.6)
    assert delays["rise"] == pytest.approx(0.8e-9, abs=15e-12)
    assert delays["fall"] == pytest.approx(1.1e-9, abs=15e-12)


def test_edge_delays_fail_when_out_never_follows():
    time, pad = square([(10e-9, False), (10e-9, True), (10e-9, False)], swing=0.2, edge=100e-12)
    with pytest.raises(MeasureError):
        model.edge_delays(time, pad, [0.0] * len(time), 0.1, 0.6)


def test_wake_time_takes_the_last_rise():
    time, pd = square([(5e-9, True), (55e-9, False)], swing=1.2, edge=100e-12)
    # a glitch through 90 % at 8 ns, then the settled rise at 12 ns
    _, out = square([(8e-9, False), (1e-9, True), (3e-9, False), (48e-9, True)], swing=1.2, edge=0)
    length = min(len(time), len(out))
    assert model.wake_time(time[:length], pd[:length], out[:length], 1.2) == pytest.approx(12e-9 - 5.05e-9, abs=15e-12)


def test_wake_time_fails_when_out_ends_low():
    time, pd = square([(5e-9, True), (55e-9, False)], swing=1.2, edge=100e-12)
    _, out = square([(10e-9, False), (10e-9, True), (40e-9, False)], swing=1.2, edge=0)
    length = min(len(time), len(out))
    with pytest.raises(MeasureError):
        model.wake_time(time[:length], pd[:length], out[:length], 1.2)


def test_fixture_puts_the_model_in_place_of_the_receiver():
    transistors = model.fixture(model=False)
    behavioural = model.fixture(model=True)
    assert ".include" not in transistors.lower()
    assert "xdut IN VREF PD OUT VDDIO VDD 0 sawrx" in transistors
    assert "xdut" not in behavioural
    assert "Nrx IN VREF PD OUT VDDIO VDD 0 rxmodel" in behavioural
    assert transistors.count("sg13g2_IOPadAnalog") == behavioural.count("sg13g2_IOPadAnalog") == 2


def test_receiver_lines():
    assert "sawrx_preamp.spice" in model.receiver(None)
    card = model.receiver({"gm_nominal": 7e-4, "rise_time_constant": 9e-10})
    assert card.splitlines() == [".model rxmodel sawrx_model", "+ gm_nominal=0.0007", "+ rise_time_constant=9e-10"]


def test_printed_reads_figures_and_fails_on_a_missing_one():
    output = "gm_3.0 = 699.5\nnoise\noffset_mv              =  -5.000000e-01 at=1\n"
    assert model.printed(output, ["gm_3.0", "offset_mv"], "deck") == {"gm_3.0": 699.5, "offset_mv": -0.5}
    with pytest.raises(MeasureError):
        model.printed(output, ["gm_3.6"], "deck")


def test_simulator_errors_are_seen():
    assert model.SIMULATOR_ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert model.SIMULATOR_ERROR.search("Error: unknown subckt: xdut")
    assert not model.SIMULATOR_ERROR.search("Note: Starting dynamic gmin stepping\nWarning: singular matrix")


def test_corner_needs_its_header_and_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    (tmp_path / "header.spice").write_text("* tt\n")
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        model.Corner(environment)
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert model.Corner(environment).files["SIGNOFF_NETLIST"] == tmp_path / "cells.spice"


def write_corner(folder, corner, rows):
    folder.mkdir(parents=True)
    for name, header in (("overdrive.csv", ["corner", "overdrive_mv", "edge", "transistor_ns", "model_ns"]),
                         ("gm.csv", ["corner", "vddio_v", "transistor_us", "model_us"]),
                         ("wake.csv", ["corner", "time_ns", "pd_v", "transistor_out_v", "model_out_v"]),
                         ("eye.csv", ["corner", "source", "time_ui", "out_v"])):
        model.write_table(folder / name, header, [[corner] + ["1"] * (len(header) - 1)] * rows)


def test_merge_joins_the_corners(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", 2)
    write_corner(tmp_path / "runs" / "slow", "slow", 3)
    model.merge(tmp_path / "runs", tmp_path / "out")
    with open(tmp_path / "out" / "gm.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["corner", "vddio_v", "transistor_us", "model_us"]
    assert sorted(row[0] for row in rows[1:]) == ["slow"] * 3 + ["tt"] * 2


def test_merge_fails_on_a_missing_table(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", 2)
    (tmp_path / "runs" / "tt" / "wake.csv").unlink()
    with pytest.raises(MeasureError):
        model.merge(tmp_path / "runs", tmp_path / "out")


def test_merge_fails_on_a_garbled_header(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", 2)
    write_corner(tmp_path / "runs" / "slow", "slow", 2)
    (tmp_path / "runs" / "slow" / "eye.csv").write_text("corner,when\nslow,1\n")
    with pytest.raises(MeasureError):
        model.merge(tmp_path / "runs", tmp_path / "out")
