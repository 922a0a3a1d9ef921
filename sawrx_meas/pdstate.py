"""The power-down state of several receiver copies, each reached by another history.

Copies are instances xh_HISTORY_LEVEL, each with its own supplies vio_HISTORY_LEVEL and vcore_HISTORY_LEVEL,
its ports on the nets in_HISTORY_LEVEL and out_HISTORY_LEVEL, and PD on pd_HISTORY, which both levels share.
"""

import argparse
import re
import sys

from .waves import MeasureError, fail, read_raw, report, run_folder

COPY = re.compile(r"^(?:v\()?xh_([a-z0-9]+)_([a-z0-9]+)\.(.+?)\)?$")
PORT = re.compile(r"^(?:v\()?(in|out)_([a-z0-9]+)_([a-z0-9]+)\)?$")
SHARED = re.compile(r"^(?:v\()?(pd)_([a-z0-9]+)\)?$")
SUPPLY = re.compile(r"^(?:i\()?v(io|core)_([a-z0-9]+)_([a-z0-9]+)(?:#branch)?\)?$")


def final_states(vectors):
    """{(history, level): {node: final voltage}} for every node inside a copy, model-internal nodes left out."""
    states = {}
    for name, values in vectors.items():
        if (match := COPY.match(name)) and "#" not in match[3]:
            states.setdefault((match[1], match[2]), {})[match[3]] = values[-1]
        elif match := PORT.match(name):
            states.setdefault((match[2], match[3]), {})[match[1]] = values[-1]
    for name, values in vectors.items():
        if match := SHARED.match(name):
            for history, level in states:
                if history == match[2]:
                    states[(history, level)][match[1]] = values[-1]
    return states


def supply_currents(vectors, window):
    """{(history, level): mean of the summed supply currents, A} over the last window seconds."""
    time = vectors.get("time")
    if not time:
        raise MeasureError("the record has no time vector")
    first = next(index for index, moment in enumerate(time) if moment >= time[-1] - window)
    if first >= len(time) - 1:
        raise MeasureError(f"the window of {window:.3g} s holds too few samples")
    totals = {}
    for name, values in vectors.items():
        match = SUPPLY.match(name)
        if match:
            area = sum((time[index + 1] - time[index]) * (values[index] + values[index + 1]) / 2 for index in range(first, len(time) - 1))
            # A source delivering current reads negative in ngspice.
            totals[(match[2], match[3])] = totals.get((match[2], match[3]), 0.0) - area / (time[-1] - time[first])
    return totals


def judge(vectors, window, output="out"):
    states = final_states(vectors)
    currents = supply_currents(vectors, window)
    if len(states) < 2:
        raise MeasureError(f"found {len(states)} receiver copies, at least two histories are needed")
    if set(states) != set(currents):
        raise MeasureError(f"copies {sorted(states)} and supplies {sorted(currents)} differ")
    levels = {level for _, level in states}
    spread, worst_node = 0.0, ""
    for level in sorted(levels):
        group = [states[key] for key in states if key[1] == level]
        if len(group) < 2:
            raise MeasureError(f"input level {level} has only one history")
        nodes = set(group[0])
        if any(set(other) != nodes for other in group[1:]):
            raise MeasureError(f"the copies at level {level} do not hold the same nodes")
        for node in sorted(nodes):
            values = [state[node] for state in group]
            if max(values) - min(values) > spread:
                spread, worst_node = max(values) - min(values), f"{level}:{node}"
    if any(output not in state for state in states.values()):
        raise MeasureError(f"a copy has no node {output}")
    return {
        "ipd_ua": max(currents.values()) * 1e6,
        "out_mv": max(state[output] for state in states.values()) * 1e3,
        "float_mv": spread * 1e3,
    }, worst_node


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.pdstate")
    parser.add_argument("--file", default="pdstate.raw", help="ASCII raw file in the run folder")
    parser.add_argument("--window", type=float, required=True, help="seconds at the end over which currents are averaged")
    args = parser.parse_args(argv)
    try:
        figures, worst_node = judge(read_raw(run_folder() / args.file), args.window)
    except MeasureError as error:
        return fail(error)
    report(figures)
    print(f"widest node: {worst_node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
