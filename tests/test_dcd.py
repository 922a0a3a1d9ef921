import pytest

from helpers import square, write_columns
from sawrx_meas import dcd
from sawrx_meas.waves import MeasureError


def pattern(highs_and_lows):
    levels = [(1e-9, False)]
    for high, low in highs_and_lows:
        levels += [(high, True), (low, False)]
    return square(levels)


def test_known_distortion():
    time, out = pattern([(1.4e-9, 1.1e-9)] * 6)
    worst, cycles = dcd.worst_distortion(time, out, 0.6, 0)
    assert worst == pytest.approx(12.0, abs=0.1)
    assert cycles == 5


def test_long_low_time_reads_the_same():
    time, out = pattern([(1.1e-9, 1.4e-9)] * 6)
    assert dcd.worst_distortion(time, out, 0.6, 0)[0] == pytest.approx(12.0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cycle_in_either_order(order):
    cycles = [(1.3e-9, 1.2e-9)] * 3 + [(1.5e-9, 1.0e-9)] + [(1.3e-9, 1.2e-9)] * 3
    time, out = pattern(cycles[::order])
    assert dcd.worst_distortion(time, out, 0.6, 0)[0] == pytest.approx(20.0, abs=0.1)


def test_settling_cycles_are_skipped():
    time, out = pattern([(2.0e-9, 0.5e-9)] * 2 + [(1.25e-9, 1.25e-9)] * 5)
    assert dcd.worst_distortion(time, out, 0.6, 6e-9)[0] == pytest.approx(0.0, abs=0.1)
    assert dcd.worst_distortion(time, out, 0.6, 0)[0] > 50


def test_stuck_output_fails():
    time, out = square([(20e-9, False)])
    with pytest.raises(MeasureError):
        dcd.worst_distortion(time, out, 0.6, 0)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    time, out = pattern([(1.4e-9, 1.1e-9)] * 6)
    write_columns(tmp_path / "dcd.txt", ["time", "v(out)"], [time, out])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dcd.main(["--settle", "0"]) == 0
    assert "dcd_pct = 12" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dcd.main(["--settle", "0"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "dcd.txt").write_text("time v(out)\n0 0\n1e-9 x\n2e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dcd.main(["--settle", "0"]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    time, out = pattern([(1.4e-9, 1.1e-9)] * 6)
    write_columns(tmp_path / "dcd.txt", ["time", "v(out)"], [time, out])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert dcd.main(["--settle", "0"]) == 1
