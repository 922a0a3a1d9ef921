import pytest

from helpers import sample_corners, write_columns
from sawrx_meas import pdpulse
from sawrx_meas.waves import MeasureError

VDD = 1.2
EDGE = 0.1e-9
STEP = 20e-12
PAIRS = [("inpad", "out"), ("quietpad", "outquiet")]


def steps(start, changes, end):
    """Corners of a waveform that starts at start and moves to each (time, value) of changes with EDGE."""
    corners = [(0.0, start)]
    for moment, value in changes:
        corners += [(moment, corners[-1][1]), (moment + EDGE, value)]
    return corners + [(end, corners[-1][1])]


def record(wakes=(5e-9, 5e-9), peaks=(0.0, 0.0), delays=(1e-9, 1e-9), swap=False):
    """Two PD falls, each followed 30 ns later by an IN edge of both receivers.

    Receiver out is high in the first cycle and low in the second, outquiet the other way round. wakes holds the
    wake-up of the high receiver and peaks the glitch of the low one in each cycle, delays the OUT delay after
    each cycle's edges. With swap, out stays high after its IN falls.
    """
    end = 100e-9
    falls, edges = [5e-9, 55e-9], [35e-9, 85e-9]
    pd = steps(VDD, [(falls[0], 0.0), (45e-9, VDD), (falls[1], 0.0)], end)
    pad = steps(1.1, [(edges[0], 0.9), (edges[1], 1.1)], end)
    quiet = steps(0.9, [(edges[0], 1.1), (edges[1], 0.9)], end)

    # out: high receiver in cycle one, low in cycle two
    out = [(0.0, 0.0), (falls[0] + wakes[0], 0.0), (falls[0] + wakes[0] + EDGE, VDD),
           (edges[0] + delays[0], VDD), (edges[0] + delays[0] + EDGE, 0.0),
           (falls[1] + 10e-9, 0.0), (falls[1] + 10e-9 + EDGE, peaks[1] * VDD), (falls[1] + 12e-9, peaks[1] * VDD),
           (falls[1] + 12e-9 + EDGE, 0.0), (edges[1] + delays[1], 0.0), (edges[1] + delays[1] + EDGE, VDD),
           (end, VDD)]
    quiet_out = [(0.0, 0.0), (falls[0] + 10e-9, 0.0), (falls[0] + 10e-9 + EDGE, peaks[0] * VDD),
                 (falls[0] + 12e-9, peaks[0] * VDD), (falls[0] + 12e-9 + EDGE, 0.0),
                 (edges[0] + delays[0], 0.0), (edges[0] + delays[0] + EDGE, VDD),
                 (45e-9 + 0.1e-9, VDD), (45e-9 + 0.1e-9 + EDGE, 0.0),
                 (falls[1] + wakes[1], 0.0), (falls[1] + wakes[1] + EDGE, VDD),
                 (edges[1] + delays[1], VDD), (edges[1] + delays[1] + EDGE, 0.0), (end, 0.0)]
    if swap:
        out = out[:3] + [(end, VDD)]
    time, pd_wave = sample_corners(pd, STEP)
    columns = {"time": time, "v(pd)": pd_wave, "v(ref_source)": [1.0] * len(time)}
    for name, corners in (("v(inpad)", pad), ("v(quietpad)", quiet), ("v(out)", out), ("v(outquiet)", quiet_out)):
        columns[name] = sample_corners(corners, STEP)[1][:len(time)]
    return columns


def test_known_figures():
    figures, lines = pdpulse.judge(record(wakes=(6e-9, 6e-9), peaks=(0.25, 0.25), delays=(1.2e-9, 0.8e-9)), PAIRS, VDD)
    assert figures["wake_ns"] == pytest.approx(6.04, abs=0.02)
    assert figures["glitch_pct"] == pytest.approx(25.0, abs=0.1)
    assert figures["first_tpd_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["first_rise_tpd_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["falls"] == 2
    assert len(lines) == 2


@pytest.mark.parametrize("wakes", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_worst_wake_in_either_order(wakes):
    figures, _ = pdpulse.judge(record(wakes=wakes), PAIRS, VDD)
    assert figures["wake_ns"] == pytest.approx(9.04, abs=0.02)


@pytest.mark.parametrize("peaks", [(0.05, 0.6), (0.6, 0.05)])
def test_worst_glitch_in_either_order(peaks):
    figures, _ = pdpulse.judge(record(peaks=peaks), PAIRS, VDD)
    assert figures["glitch_pct"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("delays", [(0.7e-9, 1.4e-9), (1.4e-9, 0.7e-9)])
def test_worst_edge_in_either_order(delays):
    figures, _ = pdpulse.judge(record(delays=delays), PAIRS, VDD)
    assert figures["first_tpd_ns"] == pytest.approx(1.4, abs=0.02)


def test_output_against_its_input_fails():
    with pytest.raises(MeasureError):
        pdpulse.judge(record(swap=True), PAIRS, VDD)


def test_wake_past_the_edge_fails():
    with pytest.raises(MeasureError):
        pdpulse.judge(record(wakes=(40e-9, 5e-9)), PAIRS, VDD)


def test_missing_edge_fails():
    columns = record()
    columns["v(inpad)"] = [1.1] * len(columns["time"])
    with pytest.raises(MeasureError):
        pdpulse.judge(columns, PAIRS, VDD)


def write(path, columns):
    names = list(columns)
    write_columns(path, names, [columns[name] for name in names])


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "pdpulse.txt", record(wakes=(6e-9, 6e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pdpulse.main(["--pair", "inpad:out", "--pair", "quietpad:outquiet", "--falls", "2"]) == 0
    printed = capsys.readouterr().out
    assert "wake_ns = 6.0" in printed
    assert "falls = 2" in printed


def test_wrong_number_of_falls_fails(tmp_path, monkeypatch):
    write(tmp_path / "pdpulse.txt", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pdpulse.main(["--pair", "inpad:out", "--pair", "quietpad:outquiet", "--falls", "8"]) == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    columns = record()
    del columns["v(outquiet)"]
    write(tmp_path / "pdpulse.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pdpulse.main(["--pair", "inpad:out", "--pair", "quietpad:outquiet", "--falls", "2"]) == 1


def test_garbled_pair_fails(tmp_path, monkeypatch):
    write(tmp_path / "pdpulse.txt", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pdpulse.main(["--pair", "inpad", "--pair", "quietpad:outquiet", "--falls", "2"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pdpulse.main(["--pair", "inpad:out", "--falls", "2"]) == 1
