import shutil
import subprocess
from pathlib import Path

import pytest

from sawrx_meas import logic
from sawrx_meas.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "logic"
NAMES = ["failures", "bits", "wakes", "wake_ns"]
SUMMARY = {"failures": 2, "bits": 176, "wakes": 3, "wake_ns": 80}
PASSING = {"failures": 0, "bits": 198, "wakes": 8, "wake_ns": 80, "mode_changes": 6, "probes": 6}

# RTL slips
EARLY = ("COUNT_BITS'(WAKE_CYCLES - 1)", "COUNT_BITS'(WAKE_CYCLES - 2)")
RDY_KEPT = ("            rdy   <= 1'b0;\n            count <= '0;\n            if (pd",
            "            count <= '0;\n            if (pd")
RDY_UNRESET = ("            rdy   <= 1'b0;\n            count <= '0;\n            diff",
               "            count <= '0;\n            diff")
MODE_UNRESET = ("            diff  <= 1'b0;\n            hys   <= 2'b00;\n", "")
MODE_WITH_PD_LOW = ("            if (pd && mode_change)", "            if (mode_change)")
MODE_IGNORED = ("end else if (!request || mode_change) begin", "end else if (!request) begin")
HYS_SWAPPED = ("{diff, hys} <= mode_held;", "{diff, hys[0], hys[1]} <= mode_held;")
SHORT_WAKE = ("COUNT_BITS'(WAKE_CYCLES - 1)", "COUNT_BITS'(2)")
PD_RELEASED = ("        if (!reset_n) begin\n            pd    <= 1'b1;", "        if (!reset_n) begin\n            pd    <= 1'b0;")
RESET_ON_CLOCK = ("    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)",
                  "    always_ff @(posedge clk)\n        if (!rst_n)")
NO_SYNC = ("assign request = request_sync[1];", "assign request = wake_req;")


def project(folder, slip=None, model_slip=None):
    """A copy of the RTL, the testbench and the model in folder, with one RTL slip or one slip of the model."""
    for name in ["rtl", "bench/logic", "model"]:
        shutil.copytree(ROOT / name, folder / name)
    for change, name in ((slip, logic.RTL), (model_slip, logic.MODEL)):
        if change:
            path = folder / name
            text = path.read_text()
            assert text.count(change[0]) == 1
            path.write_text(text.replace(*change))
    run = folder / "run"
    run.mkdir()
    return folder, run


def test_figures_are_read_whatever_their_order():
    text = (CASES / "summary.txt").read_text()
    shuffled = "\n".join(reversed(text.splitlines()))
    for source in (text, shuffled):
        assert logic.read_figures(source, NAMES, "summary") == SUMMARY


def test_figures_among_simulator_noise_are_read():
    text = "Reference value :  9.26e-08\n" + (CASES / "summary.txt").read_text() + "No. of Data Rows : 91185\n"
    assert logic.read_figures(text, ["failures"], "log")["failures"] == 2


@pytest.mark.parametrize("text", [
    "failures = 0\nbits = 176\nwakes = 3\n",
    "failures = none\nbits = 176\nwakes = 3\nwake_ns = 80\n",
    "failures = 0\nfailures = 0\nbits = 176\nwakes = 3\nwake_ns = 80\n",
    "failures = nan\nbits = 176\nwakes = 3\nwake_ns = 80\n",
    "",
])
def test_missing_garbled_or_doubled_figures_fail(text):
    with pytest.raises(MeasureError):
        logic.read_figures(text, NAMES, "summary")


def summary(run, name):
    return logic.read_figures((run / "logic_bench.txt").read_text(), [name], "summary")[name]


def test_sequencer_passes_its_testbench(tmp_path):
    figures = logic.bench(*project(tmp_path), 120)
    assert {name: figures[name] for name in PASSING} == PASSING
    assert 0 < figures["settle_ns"] < 46.5


def test_rdy_one_cycle_early_is_caught(tmp_path):
    figures = logic.bench(*project(tmp_path, EARLY), 120)
    assert figures["failures"] == 8
    assert figures["wake_ns"] == 77.5


def test_mode_change_while_pd_is_low_is_caught(tmp_path):
    root, run = project(tmp_path, MODE_WITH_PD_LOW)
    assert logic.bench(root, run, 120)["failures"] > 0
    assert summary(run, "mode_with_pd_low") == 5


def test_mode_applied_without_a_power_down_is_caught(tmp_path):
    root, run = project(tmp_path, MODE_IGNORED)
    assert logic.bench(root, run, 120)["failures"] > 0
    assert summary(run, "wrong_mode") > 0
    assert summary(run, "mode_latency") > 0


def test_swapped_hysteresis_bits_are_caught(tmp_path):
    root, run = project(tmp_path, HYS_SWAPPED)
    assert logic.bench(root, run, 120)["failures"] > 0
    assert summary(run, "wrong_mode") > 0


def test_model_without_hysteresis_is_caught(tmp_path):
    root, run = project(tmp_path, model_slip=("hysteresis_11*code_high*code_low", "0.0*code_high*code_low"))
    assert logic.bench(root, run, 120)["failures"] == 2
    assert summary(run, "wrong_hysteresis") == 2


def test_model_that_ignores_inb_is_caught(tmp_path):
    # Only the differential probe with code 11 tells INB from VREF, because the data swing about VREF on both inputs.
    root, run = project(tmp_path, model_slip=("differential*V(inb)", "differential*V(vref)"))
    assert logic.bench(root, run, 120)["failures"] == 2
    assert summary(run, "wrong_hysteresis") == 2


def test_rdy_left_high_at_power_down_is_caught(tmp_path):
    assert logic.bench(*project(tmp_path, RDY_KEPT), 120)["failures"] > 0


def test_pd_released_in_reset_is_caught(tmp_path):
    assert logic.bench(*project(tmp_path, PD_RELEASED), 120)["failures"] > 0


def test_rdy_before_out_settles_is_caught(tmp_path):
    root, run = project(tmp_path, SHORT_WAKE)
    assert logic.bench(root, run, 120)["failures"] > 0
    early = logic.read_figures((run / "logic_bench.txt").read_text(), ["early_rdy"], "summary")["early_rdy"]
    assert early >= 3


def test_reset_test_passes_the_sequencer(tmp_path):
    figures = logic.reset_test(*project(tmp_path), 60)
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] > 7000


def test_reset_test_catches_an_unreset_output(tmp_path):
    assert logic.reset_test(*project(tmp_path, RDY_UNRESET), 60)["unknown_outputs"] > 0


def test_reset_test_catches_unreset_mode_pins(tmp_path):
    assert logic.reset_test(*project(tmp_path, MODE_UNRESET), 60)["unknown_outputs"] > 0


def test_reset_test_passes_every_reset(tmp_path):
    figures = logic.reset_test(*project(tmp_path), 60)
    assert figures["reset_failures"] == 0
    assert figures["resets"] == 22


def test_reset_that_waits_for_a_clock_is_caught(tmp_path):
    figures = logic.reset_test(*project(tmp_path, RESET_ON_CLOCK), 60)
    assert figures["reset_failures"] == 21
    assert figures["unknown_outputs"] == 1


def test_missing_request_synchroniser_is_caught(tmp_path):
    root, run = project(tmp_path, NO_SYNC)
    assert logic.bench(root, run, 120)["failures"] == 6
    assert summary(run, "wrong_latency") == 6


def test_reset_failures_count_as_testbench_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "run_folder", lambda: tmp_path)
    monkeypatch.setattr(logic, "bench", lambda *_: {"failures": 1, "bits": 176, "wakes": 3, "wake_ns": 80, "settle_ns": 7.5,
                                                     "mode_changes": 6, "probes": 6})
    monkeypatch.setattr(logic, "reset_test", lambda *_: {"unknown_outputs": 0, "samples": 11869, "reset_failures": 2, "resets": 22})
    assert logic.main(["--root", str(ROOT)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 3" in lines
    assert "reset_failures = 2" in lines
    assert "unknown_outputs = 0" in lines


@pytest.mark.parametrize("parameters, refused", [
    (["WAKE_CYCLES=8"], True),
    (["WAKE_CYCLES=18"], True),
    (["WAKE_CYCLES=19"], False),
    (["WAKE_CYCLES=40"], False),
    (["WAKE_CYCLES=41"], True),
    (["CLOCK_PERIOD_PS=5000"], True),
    (["WAKE_CYCLES=20", "CLOCK_PERIOD_PS=5000"], False),
    ([], False),
])
def test_wake_time_is_bounded_at_elaboration(tmp_path, parameters, refused):
    options = [f"-Psawrx_wake.{parameter}" for parameter in parameters]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "wake.vvp"), "-s", "sawrx_wake", *options,
                             str(ROOT / logic.RTL)], capture_output=True, text=True)
    assert (result.returncode != 0) == refused
    assert ("outside 46.5 to 100 ns" in result.stdout + result.stderr) == refused


def test_missing_model_fails(tmp_path):
    root, run = project(tmp_path)
    (root / logic.MODEL).unlink()
    with pytest.raises(MeasureError):
        logic.bench(root, run, 60)


def test_rtl_that_does_not_compile_fails(tmp_path):
    root, run = project(tmp_path)
    (root / logic.RTL).write_text("module sawrx_wake(;\n")
    with pytest.raises(MeasureError):
        logic.reset_test(root, run, 60)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["--root", str(ROOT)]) == 1
    assert capsys.readouterr().out == ""
