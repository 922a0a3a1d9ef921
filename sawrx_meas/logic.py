"""Run the wake-up sequencer's testbench around the receiver model and its Icarus reset test."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from .waves import MeasureError, fail, report, run_folder

RTL = "rtl/sawrx_wake.sv"
BENCH = "bench/logic/sawrx_wake_bench.sv"
RESET = "bench/logic/sawrx_wake_reset.sv"
DECK = "bench/logic/logic.sp"
MODEL = "model/sawrx.va"

BENCH_FIGURES = ["failures", "bits", "wakes", "wake_ns", "settle_ns", "mode_changes", "probes"]
RESET_FIGURES = ["unknown_outputs", "samples", "reset_failures", "resets"]
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source):
    """{name: value} from the "name = number" lines of text; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise MeasureError(f"{source}: {match[1]} is given twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{source}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {match[1]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return found


def run(command, folder, log, timeout):
    """Run a tool in folder, keep its output in folder/log, and stop on any failure."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=timeout)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran for more than {timeout} s") from None
    (folder / log).write_text(result.stdout)
    if result.returncode:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def sources(root, names):
    paths = [root / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    return [str(path) for path in paths]


def bench(root, folder, timeout):
    rtl, wrapper, model, deck = sources(root, [RTL, BENCH, MODEL, DECK])
    run(["iverilog", "-g2012", "-o", "sawrx_wake_bench.vvp", "-s", "sawrx_wake_bench", rtl, wrapper],
        folder, "iverilog_bench.log", timeout)
    run(["openvaf", model, "-o", "sawrx.osdi"], folder, "openvaf.log", timeout)

    # The vvp file and the model are named relative to the deck's folder.
    (folder / "logic.sp").write_text(Path(deck).read_text())
    (folder / "logic_bench.txt").unlink(missing_ok=True)
    run(["ngspice", "-b", "logic.sp"], folder, "ngspice.log", timeout)
    summary = folder / "logic_bench.txt"
    if not summary.is_file():
        raise MeasureError(f"the testbench wrote no {summary}, see {folder / 'ngspice.log'}")
    return read_figures(summary.read_text(), BENCH_FIGURES, summary)


def reset_test(root, folder, timeout):
    rtl, test = sources(root, [RTL, RESET])
    run(["iverilog", "-g2012", "-o", "sawrx_wake_reset.vvp", "-s", "sawrx_wake_reset", rtl, test],
        folder, "iverilog_reset.log", timeout)
    text = run(["vvp", "-n", "sawrx_wake_reset.vvp"], folder, "vvp_reset.log", timeout)
    figures = read_figures(text, RESET_FIGURES, folder / "vvp_reset.log")
    if figures["samples"] < 1:
        raise MeasureError("the reset test judged no sample")
    if figures["resets"] < 1:
        raise MeasureError("the reset test judged no reset")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.logic")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root")
    parser.add_argument("--timeout", type=float, default=600, help="longest run of each tool, s")
    args = parser.parse_args(argv)
    try:
        folder = run_folder()
        figures = bench(args.root, folder, args.timeout)
        figures.update(reset_test(args.root, folder, args.timeout))
    except MeasureError as error:
        return fail(error)

    # A reset that waits for a clock edge fails the testbench's row.
    figures["failures"] += figures["reset_failures"]
    names = ["failures", "unknown_outputs", "reset_failures", "bits", "wakes", "wake_ns", "settle_ns", "mode_changes",
             "probes"]
    report({name: figures[name] for name in names})
    return 0


if __name__ == "__main__":
    sys.exit(main())
