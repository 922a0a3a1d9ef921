import csv
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from helpers import sample_corners, write_columns
from sawrx_meas import modes
from sawrx_meas.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "modes"
VDD = 1.2
SPAN, STEP, CHANGE = 0.05, 0.25e-3, 20
HYSTERESIS_COLUMNS = ["v-sweep", "overdrive", "v(out)", "v(hys1)", "v(hys0)"]
DIFFERENTIAL_COLUMNS = ["time", "v(inpad)", "v(inbpad)", "v(out)"]

# Each trip lies halfway between two points of the 0.25 mV grid, where the interpolation puts it exactly.
TRIPS = {"00": (0.125e-3, -0.125e-3), "01": (10.125e-3, -9.875e-3), "10": (20.125e-3, -19.875e-3),
         "11": (30.125e-3, -29.875e-3)}


def rise_delay(overdrive):
    return (0.5 + 10 / overdrive) * 1e-9


def fall_delay(overdrive):
    return (0.7 + 10 / overdrive) * 1e-9


# SYNTHETIC RECORDS

def hysteresis_record(trips=TRIPS, inverted=False):
    """Columns of the hys_transfer deck: each code swept up and down with OUT jumping at its trips."""
    rows, index, out = [], 0, 0.0
    steps = round(2 * SPAN / STEP)
    for number, code in enumerate(trips):
        rise, fall = trips[code]
        pins = [int(bit) * VDD for bit in code]
        if number:
            for _ in range(CHANGE):
                rows.append([index, -SPAN, out, *pins])
                index += 1
        for direction in (1, -1):
            for step in range(steps + 1):
                if direction < 0 and step == 0:
                    continue
                overdrive = -SPAN + step * STEP if direction > 0 else SPAN - step * STEP
                if direction > 0 and overdrive >= rise:
                    out = VDD
                if direction < 0 and overdrive <= fall:
                    out = 0.0
                rows.append([index, overdrive, VDD - out if inverted else out, *pins])
                index += 1
    return [list(column) for column in zip(*rows)]


def differential_record(legs=1.0, swap=False):
    """Columns of the diff_overdrive deck: the pads as the deck drives them and OUT after the known delays."""
    data, complement, out = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0.0
    for number, overdrive in enumerate(modes.OVERDRIVES_MV):
        start, leg = number * modes.PERIOD, overdrive * 1e-3 / 2 * legs
        data += [(start + 0.1e-9, -leg), (start + 10e-9, -leg), (start + 10.1e-9, leg), (start + 20e-9, leg),
                 (start + 20.1e-9, -leg)]
        complement += [(moment, -value) for moment, value in data[-5:]]
        for moment, delay, high in ((10.05e-9, rise_delay(overdrive), True), (20.05e-9, fall_delay(overdrive), False)):
            target = (VDD if high else 0.0) if not swap else (0.0 if high else VDD)
            middle = start + moment + (delay if not swap else 0.3e-9)
            out += [(middle - 25e-12, level), (middle + 25e-12, target)]
            level = target
    end = len(modes.OVERDRIVES_MV) * modes.PERIOD
    data.append((end, data[-1][1]))
    complement.append((end, complement[-1][1]))
    out.append((end, level))
    data[0] = (0.0, data[1][1])
    complement[0] = (0.0, complement[1][1])
    time, inpad = sample_corners([(moment, 0.8 + value) for moment, value in data], 5e-12)
    _, inbpad = sample_corners([(moment, 0.8 + value) for moment, value in complement], 5e-12)
    _, output = sample_corners(out, 5e-12)
    size = min(map(len, (time, inpad, inbpad, output)))
    return [time[:size], inpad[:size], inbpad[:size], output[:size]]


@pytest.fixture
def run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return folder


def table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# KNOWN ANSWERS

def test_hysteresis_trips_and_widths(run, capsys):
    write_columns(run / "hys_transfer.txt", HYSTERESIS_COLUMNS, hysteresis_record())
    assert modes.main(["hysteresis"]) == 0
    printed = capsys.readouterr().out
    assert "width_mv_00 = 0.25\n" in printed and "width_mv_11 = 60\n" in printed
    trips = {row["code"]: row for row in table(run / "hys_trips.csv")}
    for code, (rise, fall) in TRIPS.items():
        assert float(trips[code]["rise_mv"]) == pytest.approx(rise * 1e3, abs=1e-3)
        assert float(trips[code]["fall_mv"]) == pytest.approx(fall * 1e3, abs=1e-3)
    assert [float(trips[code]["width_mv"]) for code in modes.CODES] == pytest.approx([0.25, 20, 40, 60], abs=1e-3)
    assert {row["corner"] for row in trips.values()} == {"slow"}


def test_hysteresis_transfer_curve_keeps_each_sweep_in_order(run):
    write_columns(run / "hys_transfer.txt", HYSTERESIS_COLUMNS, hysteresis_record())
    assert modes.main(["hysteresis"]) == 0
    rows = table(run / "hys_transfer.csv")
    assert len(rows) == 4 * 2 * 401
    down = [(float(row["overdrive_mv"]), float(row["out_v"])) for row in rows
            if row["code"] == "10" and row["direction"] == "down"]
    assert down[0] == (50.0, VDD) and down[-1] == (-50.0, 0.0)
    assert all(later < earlier for (earlier, _), (later, _) in zip(down, down[1:]))
    assert max(level for overdrive, level in down if overdrive < -20) == 0.0


def test_differential_delays(run, capsys):
    write_columns(run / "diff_overdrive.txt", DIFFERENTIAL_COLUMNS, differential_record())
    assert modes.main(["differential"]) == 0
    assert "tpd_rise_ns_20 = 1\n" in capsys.readouterr().out
    rows = {(int(row["overdrive_mv"]), row["edge"]): float(row["delay_ns"]) for row in table(run / "diff_overdrive.csv")}
    assert len(rows) == 10
    for overdrive in modes.OVERDRIVES_MV:
        assert rows[overdrive, "rise"] == pytest.approx(rise_delay(overdrive) * 1e9, abs=1e-3)
        assert rows[overdrive, "fall"] == pytest.approx(fall_delay(overdrive) * 1e9, abs=1e-3)


# WRONG SIGNALS

def test_inverted_output_fails():
    columns = dict(zip([name.lower() for name in HYSTERESIS_COLUMNS], hysteresis_record(inverted=True)))
    with pytest.raises(MeasureError, match="code 00: OUT never rises on the up sweep"):
        modes.trips(modes.sweeps(columns, VDD), VDD / 2)


def test_a_missing_code_fails():
    trips = {code: TRIPS[code] for code in ("00", "01", "11")}
    columns = dict(zip([name.lower() for name in HYSTERESIS_COLUMNS], hysteresis_record(trips)))
    with pytest.raises(MeasureError, match="no sweep of code 10 up, 10 down"):
        modes.sweeps(columns, VDD)


def test_a_pin_between_levels_while_in_moves_fails():
    columns = dict(zip([name.lower() for name in HYSTERESIS_COLUMNS], hysteresis_record()))
    columns["v(hys0)"][1000] = VDD / 2
    with pytest.raises(MeasureError, match="HYS0 is at 50% of VDD"):
        modes.sweeps(columns, VDD)


def test_swapped_output_edges_fail():
    columns = dict(zip([name.lower() for name in DIFFERENTIAL_COLUMNS], differential_record(swap=True)))
    with pytest.raises(MeasureError, match="OUT never follows the rise at 20 mV"):
        modes.differential_delays(columns, VDD / 2)


def test_legs_of_the_whole_overdrive_fail():
    columns = dict(zip([name.lower() for name in DIFFERENTIAL_COLUMNS], differential_record(legs=2.0)))
    with pytest.raises(MeasureError, match="reaches 40 mV in the period of 20 mV"):
        modes.differential_delays(columns, VDD / 2)


def test_a_short_record_fails():
    columns = dict(zip([name.lower() for name in DIFFERENTIAL_COLUMNS], differential_record()))
    kept = sum(moment < 100e-9 for moment in columns["time"])
    with pytest.raises(MeasureError, match="before the last of 5 periods"):
        modes.differential_delays({name: values[:kept] for name, values in columns.items()}, VDD / 2)


# MISSING OR GARBLED RECORDS

@pytest.mark.parametrize("action, file", [("hysteresis", "hys_transfer.txt"), ("differential", "diff_overdrive.txt")])
def test_a_missing_record_fails_and_writes_nothing(run, capsys, action, file):
    assert modes.main([action]) == 1
    assert f"{file}: no such file" in capsys.readouterr().err
    assert list(run.iterdir()) == []


def test_a_garbled_record_fails_and_writes_nothing(run, capsys):
    write_columns(run / "hys_transfer.txt", HYSTERESIS_COLUMNS, hysteresis_record())
    text = (run / "hys_transfer.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (run / "hys_transfer.txt").write_text("\n".join(text) + "\n")
    assert modes.main(["hysteresis"]) == 1
    assert "line 501 is not numeric" in capsys.readouterr().err
    assert [path.name for path in run.iterdir()] == ["hys_transfer.txt"]


def test_a_record_without_the_pins_fails(run, capsys):
    record = hysteresis_record()
    write_columns(run / "hys_transfer.txt", HYSTERESIS_COLUMNS[:3], record[:3])
    assert modes.main(["hysteresis"]) == 1
    assert "no column v(hys1), v(hys0)" in capsys.readouterr().err


def test_no_corner_fails(run, monkeypatch, capsys):
    write_columns(run / "diff_overdrive.txt", DIFFERENTIAL_COLUMNS, differential_record())
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert modes.main(["differential"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


# JOINING THE CORNERS

@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASE / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def test_merge_joins_every_corner(runs, tmp_path):
    modes.merge(runs, tmp_path / "out")
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(modes.TABLES)
    trips = table(tmp_path / "out" / "hys_trips.csv")
    assert [(row["corner"], row["code"]) for row in trips][:2] == [("slow", "00"), ("slow", "01")]
    assert {row["corner"] for row in trips} == {"tt", "slow"}
    assert len(table(tmp_path / "out" / "diff_overdrive.csv")) == 20


def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new))


@pytest.mark.parametrize("damage, message", [
    (lambda runs: (runs / "spec" / "hys_transfer" / "slow" / "hys_trips.csv").unlink(), "different corners"),
    (lambda runs: shutil.rmtree(runs / "spec" / "diff_overdrive"), "no diff_overdrive.csv"),
    (lambda runs: garble(runs / "spec" / "diff_overdrive" / "tt" / "diff_overdrive.csv", "delay_ns", "delay"),
     "the columns are"),
    (lambda runs: garble(runs / "spec" / "diff_overdrive" / "slow" / "diff_overdrive.csv", "slow,", "tt,"),
     "not one corner of its own"),
    (lambda runs: garble(runs / "spec" / "hys_transfer" / "tt" / "hys_trips.csv", "tt,01,", "tt,01,,"),
     "a row of the wrong length"),
])
def test_damaged_runs_fail_and_write_nothing(runs, tmp_path, damage, message):
    damage(runs)
    with pytest.raises(MeasureError, match=message):
        modes.merge(runs, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_merge_from_the_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert modes.main(["merge", str(tmp_path / "none"), str(tmp_path / "out")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# CONFIGURATION AND MAKEFILE

def test_every_bench_of_the_sweep_has_its_deck_and_a_known_post_action():
    benches = tomllib.loads((ROOT / "sweeps" / "modes.toml").read_text())["bench"]
    assert [bench["name"] for bench in benches] == ["hys_transfer", "diff_overdrive"]
    for bench in benches:
        assert (ROOT / bench["deck"]).is_file()
        assert bench["post"].split()[-1] in ("hysteresis", "differential")


def test_make_modes_runs_both_benches_then_joins_the_corners():
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "modes", "SWEEP_CORES=3", "PYTHON=python3"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    simulation = result.stdout.index("signoff sim sweeps/modes.toml hys_transfer diff_overdrive --out build/modes/runs -j 3")
    assert result.stdout.index("-m sawrx_meas.modes merge build/modes/runs build/modes") > simulation
