"""Tables of the modes' datasheet plots: the hysteresis transfer curve and the differential delay against overdrive."""

import argparse
import csv
import os
import sys
from pathlib import Path

from .waves import MeasureError, write_table, crossings, fail, read_columns, report, run_folder, supply_volts

CODES = ("00", "01", "10", "11")
DIRECTIONS = ("up", "down")
EDGES = (("rise", 1), ("fall", -1))
OVERDRIVES_MV = (20, 50, 100, 200, 400)  # IN - INB, one period each
PERIOD = 30e-9
SWING_TOLERANCE = 0.1  # share of the overdrive that the pads' swing may miss it by
FLAT = 1e-7  # V, a smaller step of IN - VREF is no step

TABLES = {
    "hys_transfer.csv": ["corner", "code", "direction", "overdrive_mv", "out_v"],
    "hys_trips.csv": ["corner", "code", "rise_mv", "fall_mv", "width_mv"],
    "diff_overdrive.csv": ["corner", "overdrive_mv", "edge", "delay_ns"],
}


def corner_name(environment=os.environ):
    name = environment.get("SIGNOFF_CORNER", "")
    if not name:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return name


# HYSTERESIS

def sweeps(columns, vdd):
    """The points of each sweep, {(code, "up" or "down"): [(IN - VREF, OUT)]}, from the hys_transfer deck's columns.

    The code is read from the pins and the direction from the step of IN - VREF. A point where IN - VREF holds
    still belongs to no sweep, and each sweep starts from the point before its first step.
    """
    overdrive, out = columns["overdrive"], columns["v(out)"]
    found, current = {}, None
    for index in range(1, len(overdrive)):
        step = overdrive[index] - overdrive[index - 1]
        if abs(step) < FLAT:
            current = None
            continue
        bits = []
        for pin in ("v(hys1)", "v(hys0)"):
            level = columns[pin][index] / vdd
            if 0.1 < level < 0.9:
                raise MeasureError(f"{pin[2:-1].upper()} is at {level:.0%} of VDD while IN moves")
            bits.append("1" if level >= 0.9 else "0")
        key = ("".join(bits), "up" if step > 0 else "down")
        if key != current:
            if key in found:
                raise MeasureError(f"code {key[0]} is swept {key[1]} twice")
            found[key] = [(overdrive[index - 1], out[index - 1])]
            current = key
        found[key].append((overdrive[index], out[index]))
    missing = [f"{code} {direction}" for code in CODES for direction in DIRECTIONS if (code, direction) not in found]
    if missing:
        raise MeasureError(f"no sweep of code {', '.join(missing)}")
    return found


def trip(points, direction, half):
    """IN - VREF where OUT crosses half on one sweep, which must cross exactly once and in its own direction."""
    overdrive, out = zip(*points)
    sign = 1 if direction == "up" else -1
    found = crossings(overdrive, out, half, sign)
    if not found:
        raise MeasureError(f"OUT never {'rises' if sign > 0 else 'falls'} on the {direction} sweep")
    if len(found) > 1 or crossings(overdrive, out, half, -sign):
        raise MeasureError(f"OUT crosses VDD/2 more than once on the {direction} sweep")
    return found[0]


def trips(found, half):
    """{code: (rising trip, falling trip)} in V."""
    result = {}
    for code in CODES:
        try:
            result[code] = (trip(found[code, "up"], "up", half), trip(found[code, "down"], "down", half))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return result


def hysteresis(folder, corner, vdd):
    columns = read_columns(folder / "hys_transfer.txt", ["v-sweep", "overdrive", "v(out)", "v(hys1)", "v(hys0)"])
    found = sweeps(columns, vdd)
    levels = trips(found, vdd / 2)
    write_table(folder / "hys_transfer.csv", TABLES["hys_transfer.csv"],
                [[corner, code, direction, f"{overdrive * 1e3:.4f}", f"{out:.5g}"]
                 for code in CODES for direction in DIRECTIONS for overdrive, out in found[code, direction]])
    write_table(folder / "hys_trips.csv", TABLES["hys_trips.csv"],
                [[corner, code, f"{rise * 1e3:.4f}", f"{fall * 1e3:.4f}", f"{(rise - fall) * 1e3:.4f}"]
                 for code, (rise, fall) in levels.items()])
    figures = {}
    for code, (rise, fall) in levels.items():
        figures |= {f"rise_mv_{code}": rise * 1e3, f"fall_mv_{code}": fall * 1e3, f"width_mv_{code}": (rise - fall) * 1e3}
    return figures


# DIFFERENTIAL

def differential_delays(columns, half, overdrives=OVERDRIVES_MV, period=PERIOD):
    """{(overdrive in mV, edge): s} from the diff_overdrive deck's columns, each edge timed from the crossing of the
    pads to OUT at half, within its own period."""
    time = columns["time"]
    difference = [data - complement for data, complement in zip(columns["v(inpad)"], columns["v(inbpad)"])]
    if time[-1] < len(overdrives) * period * 0.99:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.4g} ns, before the last of {len(overdrives)} periods")
    delays = {}
    for number, overdrive in enumerate(overdrives):
        start, stop = number * period, (number + 1) * period
        kept = [index for index, moment in enumerate(time) if start <= moment < stop]
        piece_time = [time[index] for index in kept]
        piece = [difference[index] for index in kept]
        out = [columns["v(out)"][index] for index in kept]
        swing = max(piece) * 1e3
        if abs(swing / overdrive - 1) > SWING_TOLERANCE:
            raise MeasureError(f"IN - INB reaches {swing:.4g} mV in the period of {overdrive} mV")
        edges = {}
        for edge, direction in EDGES:
            edges[edge] = crossings(piece_time, piece, 0.0, direction)
            if len(edges[edge]) != 1:
                raise MeasureError(f"IN - INB crosses zero {len(edges[edge])} times on its {edge} at {overdrive} mV")
        for edge, direction in EDGES:
            inputs = edges[edge]
            following = min([moment for moments in edges.values() for moment in moments if moment > inputs[0]] + [stop])
            outputs = [moment for moment in crossings(piece_time, out, half, direction) if inputs[0] < moment < following]
            if not outputs:
                raise MeasureError(f"OUT never follows the {edge} at {overdrive} mV")
            delays[overdrive, edge] = outputs[0] - inputs[0]
    return delays


def differential(folder, corner, vdd):
    columns = read_columns(folder / "diff_overdrive.txt", ["time", "v(inpad)", "v(inbpad)", "v(out)"])
    delays = differential_delays(columns, vdd / 2)
    write_table(folder / "diff_overdrive.csv", TABLES["diff_overdrive.csv"],
                [[corner, overdrive, edge, f"{delay * 1e9:.5g}"] for (overdrive, edge), delay in delays.items()])
    return {f"tpd_{edge}_ns_{overdrive}": delay * 1e9 for (overdrive, edge), delay in delays.items()}


# JOINING THE CORNERS

def merge(runs, target):
    """Join each corner's tables found under runs into one table of each name in target. Nothing is written unless
    every table is found, holds its own header and gives each corner once, and all tables hold the same corners."""
    runs, target = Path(runs), Path(target)
    if not runs.is_dir():
        raise MeasureError(f"{runs}: no such folder")
    joined, corners = {}, {}
    for table, header in TABLES.items():
        found = sorted(runs.rglob(table))
        if not found:
            raise MeasureError(f"no {table} under {runs}")
        rows, seen = [], set()
        for path in found:
            with open(path, newline="") as handle:
                lines = list(csv.reader(handle))
            if not lines or lines[0] != header:
                raise MeasureError(f"{path}: the columns are {lines[0] if lines else []}, not {header}")
            if len(lines) < 2 or any(len(line) != len(header) for line in lines[1:]):
                raise MeasureError(f"{path}: holds no row, or a row of the wrong length")
            names = {line[0] for line in lines[1:]}
            if len(names) != 1 or names & seen:
                raise MeasureError(f"{path}: holds corners {sorted(names)}, not one corner of its own")
            seen |= names
            rows += lines[1:]
        joined[table], corners[table] = rows, seen
    if len({frozenset(names) for names in corners.values()}) != 1:
        raise MeasureError(f"the tables hold different corners: {', '.join(f'{table} {sorted(names)}' for table, names in corners.items())}")
    target.mkdir(parents=True, exist_ok=True)
    for table, rows in joined.items():
        write_table(target / table, TABLES[table], rows)
        print(f"wrote {target / table}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.modes")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("hysteresis", help="post script of the hys_transfer deck: trips and the corner's tables")
    actions.add_parser("differential", help="post script of the diff_overdrive deck: delays and the corner's table")
    joining = actions.add_parser("merge", help="join the corners' tables found under RUNS into TARGET")
    joining.add_argument("runs", type=Path, metavar="RUNS")
    joining.add_argument("target", type=Path, metavar="TARGET")
    args = parser.parse_args(argv)
    try:
        if args.action == "merge":
            merge(args.runs, args.target)
            return 0
        measure = {"hysteresis": hysteresis, "differential": differential}[args.action]
        figures = measure(run_folder(), corner_name(), supply_volts())
    except MeasureError as error:
        return fail(error)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
