import re
from pathlib import Path

import pytest

from sawrx_meas import flow
from sawrx_meas.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "logic"


def test_sdc_clock_matches_the_rtl_period():
    sdc = re.findall(r"^set clk_period (\S+)$", (ROOT / "flow/sawrx_wake.sdc").read_text(), re.MULTILINE)
    rtl = re.findall(r"parameter int CLOCK_PERIOD_PS = (\d+)", (ROOT / "rtl/sawrx_wake.sv").read_text())
    assert len(sdc) == 1 and len(rtl) == 1
    assert round(float(sdc[0]) * 1000) == int(rtl[0])


def test_slack_lines_are_read():
    assert flow.read_slack(CASES / "sta_slow.log") == (0.9884, 0.2424)


@pytest.mark.parametrize("order", [["sta_slow.log", "sta_fast.log"], ["sta_fast.log", "sta_slow.log"]])
def test_worst_of_each_slack_is_taken_in_either_order(order, capsys):
    arguments = ["--route", str(CASES / "route.json"), "--reset", str(CASES / "reset_gate.log"),
                 "--report", str(CASES / "report.json")]
    assert flow.main(arguments + [str(CASES / name) for name in order]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 0.9884", "hold_slack_ns = 0.0743", "route_violations = 3", "gate_unknown_outputs = 4",
                     "cell_area_um2 = 948.931", "die_area_um2 = 22500"]


@pytest.mark.parametrize("name", ["sta_garbled.log", "sta_cut.log", "sta_missing.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(MeasureError):
        flow.read_slack(CASES / name)


@pytest.mark.parametrize("name", ["route_no_count.json", "route_cut.json", "route_missing.json"])
def test_bad_route_metrics_fail(name, capsys):
    arguments = ["--route", str(CASES / name), "--reset", str(CASES / "reset_gate.log"), "--report", str(CASES / "report.json"),
                 str(CASES / "sta_slow.log")]
    assert flow.main(arguments) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["reset_cut.log", "reset_missing.log"])
def test_bad_reset_log_fails(name, capsys):
    arguments = ["--route", str(CASES / "route.json"), "--reset", str(CASES / name), "--report", str(CASES / "report.json"),
                 str(CASES / "sta_slow.log")]
    assert flow.main(arguments) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["report_no_die.json", "report_cut.json", "report_missing.json"])
def test_bad_area_report_fails(name, capsys):
    arguments = ["--route", str(CASES / "route.json"), "--reset", str(CASES / "reset_gate.log"),
                 "--report", str(CASES / name), str(CASES / "sta_slow.log")]
    assert flow.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_sdc_bounds_every_asynchronous_input():
    rtl = (ROOT / "rtl/sawrx_wake.sv").read_text()
    inputs = set(re.findall(r"^\s*input\s+logic\s+(?:\[[^\]]*\]\s+)?(\w+)", rtl, re.MULTILINE)) - {"clk"}
    assert inputs == {"rst_n", "wake_req", "diff_req", "hys_req"}
    sdc = (ROOT / "flow/sawrx_wake.sdc").read_text()
    for command in ("set_input_delay", "set_max_delay", "set_false_path -hold"):
        lines = [line for line in sdc.splitlines() if line.startswith(command)]
        assert len(lines) == 1, command
        ports = set(re.search(r"get_ports \{([^}]*)\}", lines[0])[1].replace("[*]", "").split())
        assert ports == inputs, command
