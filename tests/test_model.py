import csv

import pytest

from helpers import sample_corners, square, write_columns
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
    assert "xdut IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 sawrx" in transistors
    assert "xdut" not in behavioural
    assert "Nrx IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 rxmodel" in behavioural
    assert transistors.count("sg13g2_IOPadAnalog") == behavioural.count("sg13g2_IOPadAnalog") == 2
    assert "vreference ref_source" in transistors


def test_fixture_puts_inb_behind_its_own_pad_in_the_differential_mode():
    differential = model.fixture(model=True, mode="inb_pad.sp")
    assert differential.count("sg13g2_IOPadAnalog") == 3
    assert "inb_source" in differential
    assert "vreference ref_source" not in differential


def test_fixture_fails_on_an_old_receiver_line_or_a_missing_mode(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "fixture.sp").write_text("xdut IN VREF PD OUT VDDIO VDD 0 sawrx\n")
    (tmp_path / "bench" / "single_ended.sp").write_text("vdiff diff_source 0 0\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="not 'xdut IN INB"):
        model.fixture(model=True)
    (tmp_path / "bench" / "fixture.sp").write_text(model.dut(False) + "\n")
    assert model.fixture(model=True).splitlines() == [model.dut(True), "vdiff diff_source 0 0"]
    with pytest.raises(MeasureError, match="inb_pad.sp"):
        model.fixture(model=True, mode="inb_pad.sp")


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


# DEFAULTS OF THE VERILOG-A MODEL

def test_defaults_read_the_typed_values():
    typed = model.defaults()
    assert typed["preamp_resistance"] == pytest.approx(100e3)
    assert typed["kick_capacitance"] == pytest.approx(100e-15)
    assert typed["cascode_overdrive"] == pytest.approx(0.1)
    # The fitted defaults are retyped with the circuit, so only their presence is fixed.
    assert typed["gm_nominal"] > 0 and "input_offset" in typed


@pytest.mark.parametrize("text", [
    "parameter real gm_nominal = 7O1.79e-6 from (0:inf);\n",
    "parameter real gm_nominal = 1e-3;\nparameter real gm_nominal = 2e-3;\n",
    "module sawrx_model(in);\nendmodule\n",
])
def test_defaults_fail_on_a_garbled_file(tmp_path, text):
    (tmp_path / "sawrx.va").write_text(text)
    with pytest.raises(MeasureError):
        model.defaults(tmp_path / "sawrx.va")


def test_defaults_fail_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.defaults(tmp_path / "sawrx.va")


@pytest.mark.parametrize("first, second", [(1.03, 0.99), (0.99, 1.03)])
def test_default_drift_takes_the_largest_in_either_order(first, second):
    typed = {"rise_capacitance": 1e-13, "fall_time_constant": -2e-9}
    fitted = {"rise_capacitance": first * 1e-13, "fall_time_constant": second * -2e-9}
    assert model.default_drift(fitted, typed) == pytest.approx(3.0)


@pytest.mark.parametrize("typed", [{"gm_nominal": 7e-4}, {"gm_nominal": 7e-4, "input_offset": 0.0}])
def test_default_drift_fails_without_a_usable_default(typed):
    with pytest.raises(MeasureError):
        model.default_drift({"gm_nominal": 7e-4, "input_offset": -5e-4}, typed)


# STEPPED DELAY DECK

def test_step_pattern_swings_each_overdrive_about_vref():
    line, stop = model.step_pattern((0.1, 0.3), vref=1.0, period=30e-9)
    assert stop == pytest.approx(60e-9)
    words = line[line.index("(") + 1:line.index(")")].split()
    points = [(float(words[index][:-1]) * 1e-9, float(words[index + 1])) for index in range(0, len(words), 2)]
    assert [moment for moment, _ in points] == sorted(moment for moment, _ in points)
    assert points[2] == (pytest.approx(10.1e-9), pytest.approx(1.1))
    assert points[6] == (pytest.approx(30.1e-9), pytest.approx(0.7))
    assert points[8] == (pytest.approx(40.1e-9), pytest.approx(1.3))
    assert min(level for _, level in points) == pytest.approx(0.7)


def test_stepped_table_times_each_overdrive_in_its_own_period():
    levels = [(10e-9, False), (10e-9, True), (20e-9, False), (10e-9, True), (10e-9, False)]
    time, pad = square(levels, step=10e-12, swing=0.4, edge=100e-12)
    pad = [0.8 + value for value in pad]
    # OUT rises 0.8 ns and falls 1.3 ns after the first pair of pad edges, then 0.6 and 0.9 ns.
    out_levels = [(10.85e-9, False), (10.5e-9, True), (19.3e-9, False), (10.3e-9, True), (9e-9, False)]
    _, out = square(out_levels, step=10e-12, swing=1.2, edge=0)
    length = min(len(time), len(out))
    columns = {"time": time[:length], "v(inpad)": pad[:length], "v(out)": out[:length]}
    table = model.stepped_table(columns, (0.1, 0.3), 1.0, 0.6, period=30e-9)
    assert table["rise"][0.1] == pytest.approx(0.8e-9, abs=15e-12)
    assert table["fall"][0.1] == pytest.approx(1.3e-9, abs=15e-12)
    assert table["rise"][0.3] == pytest.approx(0.6e-9, abs=15e-12)
    assert table["fall"][0.3] == pytest.approx(0.9e-9, abs=15e-12)


def test_stepped_table_fails_on_a_missing_period():
    time, pad = square([(10e-9, False), (10e-9, True), (10e-9, False)], swing=0.4, edge=100e-12)
    pad = [0.8 + value for value in pad]
    _, out = square([(10.85e-9, False), (10.5e-9, True), (8.65e-9, False)], swing=1.2, edge=0)
    length = min(len(time), len(out))
    columns = {"time": time[:length], "v(inpad)": pad[:length], "v(out)": out[:length]}
    assert model.stepped_table(columns, (0.1,), 1.0, 0.6, period=30e-9)["rise"][0.1] == pytest.approx(0.8e-9, abs=15e-12)
    with pytest.raises(MeasureError):
        model.stepped_table(columns, (0.1, 0.3), 1.0, 0.6, period=30e-9)


# FIGURES

HYSTERESIS = {"01": (20e-3, -1e-3), "10": (40e-3, -1e-3), "11": (60e-3, -1e-3)}
DIFFERENTIAL = {"rise": 1.0e-9, "fall": 1.1e-9}


def corner_results(rise_300, fall_300, model_offset, model_gm=(707e-6, 702e-6, 690e-6)):
    delays = {edge: {0.05: 1.2e-9, 0.1: 1.0e-9, 0.2: 0.85e-9, 0.3: 0.8e-9, 0.4: 0.82e-9, 0.6: 0.9e-9}
              for edge in ("rise", "fall")}
    transistor = {"delays": delays, "gm": {3.0: 700e-6, 3.3: 702e-6, 3.6: 704e-6}, "offset": -0.5e-3, "wake": 7.8e-9,
                  "tail": 160e-6, "swing_eye": {"dj_ui": 0.05}, "hysteresis": dict(HYSTERESIS),
                  "differential": dict(DIFFERENTIAL)}
    model_delays = {edge: {overdrive: delays[edge][overdrive] for overdrive in model.STEPPED_OVERDRIVES}
                    for edge in delays}
    model_delays["rise"][0.3], model_delays["fall"][0.3] = rise_300, fall_300
    measured = {"delays": model_delays, "gm": dict(zip((3.0, 3.3, 3.6), model_gm)), "offset": model_offset,
                "wake": 7.8e-9, "runs": 5, "swing_eye": {"dj_ui": 0.02}, "hysteresis": dict(HYSTERESIS),
                "differential": dict(DIFFERENTIAL)}
    return transistor, measured


FITTED = {"gm_nominal": 7.1e-4, "gm_slope": 0.01, "input_offset": -0.5e-3, "tail_current": 1.6e-4,
          "rise_capacitance": 1.1e-13,
          "fall_capacitance": 1.5e-13, "rise_time_constant": 2.5e-9, "fall_time_constant": 2.3e-9,
          "wake_time_constant": 4.6e-9, "hysteresis_01": 20e-3, "hysteresis_10": 40e-3, "hysteresis_11": 60e-3}


@pytest.mark.parametrize("rise_300, fall_300, model_gm, worst_gm", [
    (0.88e-9, 0.76e-9, (707e-6, 702e-6, 690e-6), 14 / 704),
    (0.76e-9, 0.88e-9, (686e-6, 702e-6, 711e-6), 14 / 700),
])
def test_figures_compare_model_and_transistors(rise_300, fall_300, model_gm, worst_gm):
    transistor, measured = corner_results(rise_300, fall_300, 0.5e-3, model_gm)
    corner = type("Corner", (), {"name": "tt", "vdd": 1.2})()
    eye_figures = {"dj_ui": 0.01, "width_ui": 0.99, "height_v": 1.2, "errors": 0}
    result = model.figures(corner, transistor, FITTED, measured, eye_figures, typed=dict(FITTED, gm_nominal=7e-4))
    assert result["tpd_300_error_pct"] == pytest.approx(10.0)
    assert result["tpd_600_error_pct"] == pytest.approx(0.0)
    assert result["dj_500_difference_ui"] == pytest.approx(0.03)
    assert result["tpd_error_pct"] == pytest.approx(0.0)
    assert result["tpd_200_error_pct"] == pytest.approx(0.0)
    assert "tpd_400_error_pct" not in result
    assert result["gm_difference_pct"] == pytest.approx(worst_gm * 100)
    assert result["model_gm_36_us"] == pytest.approx(model_gm[2] * 1e6)
    assert result["offset_difference_mv"] == pytest.approx(1.0)
    assert result["default_drift_pct"] == pytest.approx(10 / 7)


def test_figures_leave_the_default_drift_to_tt():
    transistor, measured = corner_results(0.8e-9, 0.8e-9, -0.5e-3)
    corner = type("Corner", (), {"name": "slow", "vdd": 1.08})()
    eye_figures = {"dj_ui": 0.01, "width_ui": 0.99, "height_v": 1.08, "errors": 0}
    result = model.figures(corner, transistor, FITTED, measured, eye_figures, typed={})
    assert "default_drift_pct" not in result
    assert result["offset_difference_mv"] == pytest.approx(0.0)


@pytest.mark.parametrize("transistor_dj, model_dj", [(0.05, 0.02), (0.02, 0.05)])
def test_large_swing_dj_difference_in_either_order(transistor_dj, model_dj):
    transistor, measured = corner_results(0.8e-9, 0.8e-9, -0.5e-3)
    transistor["swing_eye"], measured["swing_eye"] = {"dj_ui": transistor_dj}, {"dj_ui": model_dj}
    corner = type("Corner", (), {"name": "fast", "vdd": 1.32})()
    eye_figures = {"dj_ui": 0.01, "width_ui": 0.99, "height_v": 1.32, "errors": 0}
    result = model.figures(corner, transistor, FITTED, measured, eye_figures, typed={})
    assert result["dj_500_difference_ui"] == pytest.approx(0.03)
    assert result["transistor_dj_500_ui"] == transistor_dj
    assert result["tail_current_ua"] == pytest.approx(160)


def test_model_gm_sweep_holds_two_points_at_an_awkward_trip(monkeypatch):
    seen = {}

    def simulate(corner, template, name, parameters=None, fields=None):
        seen.update(fields)
        return "gm_3.0 = 700\ngm_3.3 = 702\ngm_3.6 = 704\n"

    monkeypatch.setattr(model, "simulate", simulate)
    # At this trip a stop on the second point fell to rounding, and ngspice swept one point.
    gm = model.measured_model_gm(None, {"preamp_resistance": 1e5}, -0.963044e-3)
    low, high, step = (float(seen[key]) for key in ("LOW", "HIGH", "STEP"))
    assert step < high - low < 2 * step
    assert low + step / 2 == pytest.approx(-0.963044e-3, abs=1e-8)
    assert gm[3.3] == pytest.approx(702e-6)


# FIT

def test_rows_judge_overdrives_outside_the_fit():
    assert not set(model.FITTED_OVERDRIVES) & set(model.STEPPED_OVERDRIVES)
    assert {model.CHECKED_OVERDRIVE, 0.3, 0.6} <= set(model.STEPPED_OVERDRIVES)
    assert min(model.FITTED_OVERDRIVES) < model.CHECKED_OVERDRIVE < max(model.FITTED_OVERDRIVES)


def synthetic_delays(corner, overdrives, parameters=None):
    """A model whose delay is a slew into the window and a share of its pole, per edge."""
    return {edge: {overdrive: parameters[f"{edge}_capacitance"] * 0.15 / 1e-3 / overdrive
                   + 0.3 * parameters[f"{edge}_time_constant"] for overdrive in overdrives}
            for edge in ("rise", "fall")}


def test_fit_parameters_solves_the_fitted_overdrives_and_keeps_the_drawn_kick(monkeypatch):
    true = {"rise_capacitance": 0.12e-12, "fall_capacitance": 0.15e-12,
            "rise_time_constant": 2.3e-9, "fall_time_constant": 2.6e-9}
    delays = synthetic_delays(None, model.FITTED_OVERDRIVES, true)
    delays["rise"][0.6] = delays["fall"][0.6] = 1.0
    transistor = {"delays": delays, "gm": {3.0: 700e-6, 3.3: 702e-6, 3.6: 704e-6}, "offset": -0.5e-3,
                  "tail": 156e-6, "wake": 7.8e-9, "hysteresis": {"01": (23e-3, 0), "10": (39e-3, 0), "11": (52e-3, 0)}}
    asked = set()

    def delay_table(corner, overdrives, parameters=None):
        asked.update(overdrives)
        return synthetic_delays(corner, overdrives, parameters)

    monkeypatch.setattr(model, "delay_table", delay_table)
    monkeypatch.setattr(model, "wake_run", lambda corner, name, parameters: (None, 1.7 * parameters["wake_time_constant"]))
    widths = []

    def hysteresis(corner, parameters, codes):
        # The ramp lags OUT by 0.7 mV of width.
        assert codes == ("10",)
        widths.append(parameters["hysteresis_10"])
        return {"10": (parameters["hysteresis_10"] + 0.7e-3, 0.0)}

    monkeypatch.setattr(model, "hysteresis", hysteresis)
    parameters, runs = model.fit_parameters(None, transistor)
    assert asked == set(model.FITTED_OVERDRIVES)
    for key, value in true.items():
        assert parameters[key] == pytest.approx(value, rel=0.02)
    assert parameters["wake_time_constant"] == pytest.approx(7.8e-9 / 1.7, rel=0.01)
    assert parameters["tail_current"] == 156e-6
    assert widths[0] == 39e-3 and len(widths) <= 3
    assert parameters["hysteresis_10"] == pytest.approx(38.3e-3, abs=0.08e-3)
    assert parameters["hysteresis_01"] == pytest.approx(parameters["hysteresis_10"] / 2)
    assert parameters["hysteresis_11"] == pytest.approx(parameters["hysteresis_10"] * 1.5)
    assert not {"kick_capacitance", "common_capacitance", "tail_capacitance"} & set(parameters)
    assert runs <= 19


def test_thinned_keeps_the_ends_and_drops_close_points():
    trace = [(0.0, 0.0), (0.004, 0.1), (0.012, 0.2), (0.015, 0.3), (0.03, 0.4), (2.0, 1.2)]
    assert model.thinned(trace) == [(0.0, 0.0), (0.012, 0.2), (0.03, 0.4), (2.0, 1.2)]


def test_gm_sweep_keeps_two_points_whatever_the_rounding():
    for trip in [0.79 + index * 1.37e-7 for index in range(150000)] + [0.8, 1.25 - 3.3e-4]:
        fields = model.gm_sweep_fields(trip, 100e3)
        low, high, step = (float(fields[name]) for name in ("LOW", "HIGH", "STEP"))
        points = [low + index * step for index in range(4) if low + index * step <= high]
        assert len(points) == 2, trip
        assert (points[0] + points[1]) / 2 == pytest.approx(trip, abs=1e-6)


# MODES

def triangle(up, down, span=42.5e-3, rate=22e3, step=5e-9, vdd=1.2, edge=20e-9):
    """The hys deck's columns for one code: IN - VREF a triangle of span, OUT a 20 ns edge centred on each trip.
    A trip beyond the span leaves OUT low."""
    period = 4 * span / rate
    rise = (up + span) / rate
    fall = period / 2 + (span - down) / rate
    time, overdrive = sample_corners([(0.0, -span), (period / 2, span), (period, -span)], step)
    corners = [(0.0, 0.0), (rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd),
               (fall + edge / 2, 0.0), (period, 0.0)]
    if up > span:
        corners = [(0.0, 0.0), (period, 0.0)]
    _, out = sample_corners(corners, step)
    length = min(len(time), len(out))
    return {"time": time[:length], "overdrive": overdrive[:length], "v(out)": out[:length]}


def test_hysteresis_runs_set_each_code_and_its_triangle():
    lines = model.hysteresis_runs("model_hys")["RUNS"].splitlines()
    runs = [lines[index:index + 7] for index, line in enumerate(lines) if line.startswith("alterparam bit1")]
    assert len(runs) == 3
    for code, run in zip(("01", "10", "11"), runs):
        span = float(run[2].split("=")[1])
        assert run[:2] == [f"alterparam bit1 = {code[0]}", f"alterparam bit0 = {code[1]}"]
        assert run[3] == "reset"
        assert 1.25 * model.NOMINAL_WIDTH[code] / 2 < span < model.NOMINAL_WIDTH[code]
        assert run[4].split() == ["tran", "20n", f"{4 * span / 22e3:.6g}", "0", "5n"]
        assert run[6] == f"wrdata model_hys_{code}.txt overdrive v(OUT)"
    only = model.hysteresis_runs("model_hys", ("10",))["RUNS"]
    assert "bit0 = 0" in only and "bit0 = 1" not in only
    deck = (model.TEMPLATES / "hys.sp").read_text()
    assert "@RUNS@" in deck and ".option maxord=1" in deck and "{2*span/rate}" in deck


def test_hysteresis_trips_of_a_known_comparator():
    up, down = model.hysteresis_trips(triangle(31.3e-3, -27.1e-3), 0.6)
    assert up == pytest.approx(31.3e-3, abs=1e-6)
    assert down == pytest.approx(-27.1e-3, abs=1e-6)
    width, centre = model.hysteresis_width(up, down)
    assert width == pytest.approx(58.4e-3, abs=2e-6)
    assert centre == pytest.approx(2.1e-3, abs=1e-6)


def test_hysteresis_trips_fail_on_an_inverted_out():
    columns = triangle(31.3e-3, -27.1e-3)
    columns["v(out)"] = [1.2 - level for level in columns["v(out)"]]
    with pytest.raises(MeasureError, match="not either side of the triangle's top"):
        model.hysteresis_trips(columns, 0.6)


def test_hysteresis_width_fails_without_hysteresis():
    with pytest.raises(MeasureError, match="no hysteresis"):
        model.hysteresis_width(-20e-3, 20e-3)


def test_hysteresis_trips_fail_when_out_never_moves():
    columns = triangle(31.3e-3, -27.1e-3)
    columns["v(out)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError, match="rises 0 and falls 0 times"):
        model.hysteresis_trips(columns, 0.6)


def test_hysteresis_trips_fail_on_a_chattering_out():
    columns = triangle(31.3e-3, -27.1e-3)
    middle = len(columns["time"]) // 2
    columns["v(out)"][middle:middle + 10] = [0.0] * 10
    with pytest.raises(MeasureError, match="rises 2 and falls 2 times"):
        model.hysteresis_trips(columns, 0.6)


def hysteresis_deck(tmp_path, trips, vdd=1.2):
    """A stand-in for simulate that writes the hys deck's file of each code it is asked for."""
    asked = []

    def simulate(corner, template, name, parameters=None, fields=None):
        assert template == "hys.sp"
        for code in ("01", "10", "11"):
            if f"wrdata {name}_{code}.txt" in fields["RUNS"]:
                asked.append(code)
                columns = triangle(*trips[code], span=model.HYSTERESIS_SPAN[code], vdd=vdd)
                write_columns(tmp_path / f"{name}_{code}.txt", ["time", "overdrive", "v(OUT)"],
                              [columns["time"], columns["overdrive"], columns["v(out)"]])

    return simulate, asked


TRIPS = {"01": (9.03e-3, -11.07e-3), "10": (19.51e-3, -20.49e-3), "11": (31.3e-3, -27.1e-3)}


def test_hysteresis_reads_each_code_from_its_own_file(tmp_path, monkeypatch):
    corner = type("Corner", (), {"name": "fast", "vdd": 1.32, "folder": tmp_path})()
    simulate, asked = hysteresis_deck(tmp_path, TRIPS, vdd=1.32)
    monkeypatch.setattr(model, "simulate", simulate)
    widths = model.hysteresis(corner)
    assert asked == ["01", "10", "11"]
    for code, (width, centre) in widths.items():
        assert width == pytest.approx(TRIPS[code][0] - TRIPS[code][1], abs=2e-6)
        assert centre == pytest.approx(sum(TRIPS[code]) / 2, abs=1e-6)
    asked.clear()
    assert set(model.hysteresis(corner, {"gm_nominal": 7e-4}, ("10",))) == {"10"}
    assert asked == ["10"]


def test_hysteresis_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    corner = type("Corner", (), {"name": "tt", "vdd": 1.2, "folder": tmp_path})()
    simulate, _ = hysteresis_deck(tmp_path, TRIPS)

    def garbled(*arguments, **keywords):
        simulate(*arguments, **keywords)
        path = tmp_path / "transistor_hys_10.txt"
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")

    def short(*arguments, **keywords):
        simulate(*arguments, **keywords)
        (tmp_path / "transistor_hys_01.txt").write_text("time overdrive\n0 1\n1 2\n2 3\n")

    monkeypatch.setattr(model, "simulate", garbled)
    with pytest.raises(MeasureError, match="transistor_hys_10.txt: line 41 is not numeric"):
        model.hysteresis(corner)
    monkeypatch.setattr(model, "simulate", short)
    with pytest.raises(MeasureError, match="no column v\\(out\\)"):
        model.hysteresis(corner)
    monkeypatch.setattr(model, "simulate", lambda *arguments, **keywords: None)
    with pytest.raises(MeasureError, match="transistor_hys_01.txt: no such file"):
        model.hysteresis(corner)


def test_hysteresis_fails_on_a_trip_outside_the_triangle(tmp_path, monkeypatch):
    corner = type("Corner", (), {"name": "tt", "vdd": 1.2, "folder": tmp_path})()
    simulate, _ = hysteresis_deck(tmp_path, dict(TRIPS, **{"11": (0.1, -27.1e-3)}))
    monkeypatch.setattr(model, "simulate", simulate)
    with pytest.raises(MeasureError, match="transistor_hys, code 11: OUT rises 0 and falls 0 times"):
        model.hysteresis(corner)


def test_differential_pattern_moves_in_and_inb_apart_about_the_common_mode():
    fields = model.differential_pattern(common=0.8, leg=0.05)
    data = fields["DATA"][fields["DATA"].index("(") + 1:-1].split()
    complement = fields["INB"][fields["INB"].index("(") + 1:-1].split()
    assert fields["DATA"].startswith("vdata data_source 0 pwl(") and fields["INB"].startswith("vinb inb_source 0 pwl(")
    assert data[0::2] == complement[0::2]
    levels = [(float(a), float(b)) for a, b in zip(data[1::2], complement[1::2])]
    assert levels[0] == (pytest.approx(0.75), pytest.approx(0.85))
    assert levels[2] == (pytest.approx(0.85), pytest.approx(0.75))
    assert all(a + b == pytest.approx(1.6) for a, b in levels)


def test_differential_delays_are_timed_from_the_pads_crossing(tmp_path, monkeypatch):
    # IN rises from 10.0 to 10.1 ns and INB falls from 10.04 to 10.14 ns, so they cross at 10.07 ns.
    time, data = square([(10e-9, False), (10e-9, True), (10e-9, False)], step=10e-12, swing=0.1, edge=100e-12)
    data = [0.75 + value for value in data]
    shifted = [0.0] * 4 + data[:-4]
    complement = [1.6 - value for value in shifted]
    complement[:4] = [0.85] * 4
    # OUT rises 1.0 ns and falls 1.2 ns after the crossings at 10.07 and 20.07 ns.
    _, out = square([(11.07e-9, False), (10.2e-9, True), (8.73e-9, False)], step=10e-12, swing=1.2, edge=0)
    length = min(len(time), len(out))
    corner = type("Corner", (), {"name": "tt", "vdd": 1.2, "folder": tmp_path})()

    def simulate(corner, template, name, parameters=None, fields=None, mode=None):
        assert (template, mode) == ("diff.sp", "inb_pad.sp")
        write_columns(tmp_path / f"{name}.txt", ["time", "v(INPAD)", "v(INBPAD)", "v(OUT)"],
                      [time[:length], data[:length], complement[:length], out[:length]])

    monkeypatch.setattr(model, "simulate", simulate)
    delays = model.differential_delays(corner)
    assert delays["rise"] == pytest.approx(1.0e-9, abs=15e-12)
    assert delays["fall"] == pytest.approx(1.2e-9, abs=15e-12)


@pytest.mark.parametrize("model_widths, worst", [((20.5e-3, 41.5e-3, 60e-3), 1.5), ((21.5e-3, 40e-3, 59.3e-3), 1.5)])
def test_figures_take_the_worst_hysteresis_width_in_either_order(model_widths, worst):
    transistor, measured = corner_results(0.8e-9, 0.8e-9, -0.5e-3)
    measured["hysteresis"] = {code: (width, 0.0) for code, width in zip(("01", "10", "11"), model_widths)}
    corner = type("Corner", (), {"name": "slow", "vdd": 1.08})()
    eye_figures = {"dj_ui": 0.01, "width_ui": 0.99, "height_v": 1.08, "errors": 0}
    result = model.figures(corner, transistor, FITTED, measured, eye_figures, typed={})
    assert result["hys_width_difference_mv"] == pytest.approx(worst)
    assert result["model_hys_11_mv"] == pytest.approx(model_widths[2] * 1e3)
    assert result["transistor_hys_10_mv"] == pytest.approx(40)


@pytest.mark.parametrize("rise, fall, worst", [(1.1e-9, 1.21e-9, 10.0), (0.92e-9, 1.1e-9, 8.0)])
def test_figures_take_the_worse_differential_edge_in_either_order(rise, fall, worst):
    transistor, measured = corner_results(0.8e-9, 0.8e-9, -0.5e-3)
    measured["differential"] = {"rise": rise, "fall": fall}
    corner = type("Corner", (), {"name": "fast", "vdd": 1.32})()
    eye_figures = {"dj_ui": 0.01, "width_ui": 0.99, "height_v": 1.32, "errors": 0}
    result = model.figures(corner, transistor, FITTED, measured, eye_figures, typed={})
    assert result["diff_tpd_error_pct"] == pytest.approx(worst)
    assert result["model_diff_fall_ns"] == pytest.approx(fall * 1e9)
