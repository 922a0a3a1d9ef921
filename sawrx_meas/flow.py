"""Worst slack over the Liberty corners and the routing violations of one flow run."""

import argparse
import json
import math
import sys
from pathlib import Path

from .logic import read_figures
from .waves import MeasureError, fail, report


def read_slack(path):
    """(setup, hold) in ns from the "setup_slack = X" and "hold_slack = X" lines of one STA log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("setup_slack", "hold_slack") and words[1] == "=":
            if words[0] in found:
                raise MeasureError(f"{path}: {words[0]} is given twice")
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: {words[0]} = {words[2]} is not a number") from None
            if not math.isfinite(found[words[0]]):
                raise MeasureError(f"{path}: {words[0]} is not finite")
    missing = [name for name in ("setup_slack", "hold_slack") if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found["setup_slack"], found["hold_slack"]


def read_metrics(path):
    """One of the flow's JSON metrics files, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    return metrics if isinstance(metrics, dict) else {}


def read_violations(path):
    """Violations left by detailed routing, from the flow's metrics of the route step."""
    value = read_metrics(path).get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"{path}: no count of detailed-routing violations")
    return value


def read_area(path):
    """(cell area, die area) in um2 from the flow's final report metrics."""
    metrics = read_metrics(path)
    areas = []
    for key in ("finish__design__instance__area", "finish__design__die__area"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: no positive {key}")
        areas.append(float(value))
    return tuple(areas)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.flow")
    parser.add_argument("--route", type=Path, required=True, help="metrics of the detailed-routing step")
    parser.add_argument("--reset", type=Path, required=True, help="log of the reset test on the routed netlist")
    parser.add_argument("--report", type=Path, required=True, help="metrics of the flow's final report")
    parser.add_argument("sta", type=Path, nargs="+", help="one STA log for each corner")
    args = parser.parse_args(argv)
    try:
        slacks = [read_slack(path) for path in args.sta]
        violations = read_violations(args.route)
        cell_area, die_area = read_area(args.report)
        if not args.reset.is_file():
            raise MeasureError(f"{args.reset}: no such file")
        reset = read_figures(args.reset.read_text(errors="replace"), ["unknown_outputs", "samples"], args.reset)
        if reset["samples"] < 1:
            raise MeasureError(f"{args.reset}: the reset test judged no sample")
    except MeasureError as error:
        return fail(error)
    report({
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
        "route_violations": violations,
        "gate_unknown_outputs": reset["unknown_outputs"],
        "cell_area_um2": cell_area,
        "die_area_um2": die_area,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
