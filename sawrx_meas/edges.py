"""OUT edges against the input edges that cause them, and the noisy slow edge of the hysteresis testbench."""

import argparse
import random
import sys
from pathlib import Path

from .waves import MeasureError, crossings, fail, read_columns, report, run_folder, supply_volts, value_at

DIRECTIONS = {"rise": 1, "fall": -1}

# NOISY EDGE
# Seed 5 is the first whose input crosses VREF three times on each ramp, so
# the receiver without hysteresis is given the chance to chatter.
SEED = 5
STEP = 0.5e-9  # one noise value every step, linear between
NOISE = 0.015
SWING = 0.1
START = 5e-9
RAMP = 10e-9
HOLD = 10e-9
END = 40e-9


def parse_edges(words):
    """[(time, direction)] from words such as rise@5e-9, which must follow one another in time."""
    edges = []
    for word in words:
        name, _, moment = word.partition("@")
        try:
            edges.append((float(moment), DIRECTIONS[name]))
        except (KeyError, ValueError):
            raise MeasureError(f"input edge {word!r} is not rise@SECONDS or fall@SECONDS") from None
    if not edges:
        raise MeasureError("no input edge was given")
    if any(later <= earlier for (earlier, _), (later, _) in zip(edges, edges[1:])):
        raise MeasureError("the input edges do not follow one another in time")
    return edges


def output_edges(time, values, threshold, settle):
    """[(moment, direction)] of every crossing of threshold from settle on, in time order."""
    found = [(moment, direction) for direction in (1, -1)
             for moment in crossings(time, values, threshold, direction) if moment >= settle]
    return sorted(found)


def match_edges(time, values, threshold, settle, expected):
    """Extra OUT edges, OUT edges in each input edge's window, and the first OUT edge of each window.

    The window of an input edge runs to the next input edge, the last one to the end of the record. OUT must
    rest at the level before the first input edge at settle, and in every window cross first and last in the
    input edge's direction. Every crossing beyond one a window, and every crossing before the first window,
    is extra.
    """
    if not expected:
        raise MeasureError("no input edge was given")
    if not time[0] <= settle < expected[0][0]:
        raise MeasureError(f"settle at {settle:.4g} s is not inside the record before the first input edge")
    if expected[-1][0] >= time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the last input edge")
    first_direction = expected[0][1]
    if (value_at(time, values, settle) > threshold) != (first_direction < 0):
        raise MeasureError(f"OUT is {'high' if first_direction > 0 else 'low'} at {settle:.4g} s, before a "
                           f"{'rising' if first_direction > 0 else 'falling'} input edge")
    found = output_edges(time, values, threshold, settle)
    extra = sum(1 for moment, _ in found if moment < expected[0][0])
    counts, firsts = [], []
    bounds = [moment for moment, _ in expected[1:]] + [time[-1] + 1]
    for (start, direction), end in zip(expected, bounds):
        inside = [(moment, sense) for moment, sense in found if start <= moment < end]
        word = "rising" if direction > 0 else "falling"
        if not inside:
            raise MeasureError(f"OUT makes no edge after the {word} input edge at {start:.4g} s")
        if inside[0][1] != direction or inside[-1][1] != direction:
            raise MeasureError(f"OUT does not follow the {word} input edge at {start:.4g} s "
                               f"(its edges there: {', '.join('rise' if sense > 0 else 'fall' for _, sense in inside)})")
        counts.append(len(inside))
        firsts.append(inside[0][0])
        extra += len(inside) - 1
    return extra, counts, firsts


def largest_shift(firsts, others):
    """Largest difference, either sign, between the first OUT edges of two records, s."""
    if len(firsts) != len(others) or not firsts:
        raise MeasureError(f"{len(firsts)} and {len(others)} edges can't be compared")
    return max(abs(one - other) for one, other in zip(firsts, others))


def noisy_edge(seed=SEED):
    """(time, level about VREF) corners: a hold at -SWING, a ramp to +SWING, a hold and a ramp back, with noise.

    The noise is uniform over +/- NOISE, one value every STEP.
    """
    draw = random.Random(seed)
    corners = []
    steps = round(END / STEP)
    for index in range(steps + 1):
        moment = index * STEP
        if moment <= START:
            level = -SWING
        elif moment <= START + RAMP:
            level = -SWING + 2 * SWING * (moment - START) / RAMP
        elif moment <= START + RAMP + HOLD:
            level = SWING
        elif moment <= START + 2 * RAMP + HOLD:
            level = SWING - 2 * SWING * (moment - START - RAMP - HOLD) / RAMP
        else:
            level = -SWING
        corners.append((moment, level + draw.uniform(-NOISE, NOISE)))
    return corners


def pwl_text(corners, seed=SEED):
    words = [f"{moment * 1e9:.4f}n {{vref{level:+.5f}}}" for moment, level in corners]
    lines = [f"* Generated by python3 -m sawrx_meas.edges --pwl; slow edge with noise from seed {seed}, "
             "rewrite it with that command",
             "vdata data_source 0 pwl("]
    for first in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def named(word, what):
    name, _, value = word.partition("=")
    if not name or not value:
        raise MeasureError(f"{what} {word!r} is not NAME=VALUE")
    return name, value


def column_of(node):
    """The wrdata column of a node, given as out or as v(out)."""
    return node if "(" in node else f"v({node})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.edges")
    parser.add_argument("--pwl", type=Path, help="write the noisy slow edge to this file, and measure nothing")
    parser.add_argument("--file", default="edges.txt", help="wrdata file in the run folder")
    parser.add_argument("--settle", type=float, help="seconds before which OUT is not judged")
    parser.add_argument("--edges", nargs="+", default=[], help="input edges, rise@SECONDS or fall@SECONDS")
    parser.add_argument("--count", action="append", default=[], metavar="NAME=COLUMN",
                        help="print NAME, the extra OUT edges of COLUMN (a node such as out, or v(out))")
    parser.add_argument("--shift", metavar="NAME=FILE",
                        help="print NAME, the largest shift in ps of the first --count column's edges against FILE")
    args = parser.parse_args(argv)
    if args.pwl:
        args.pwl.write_text(pwl_text(noisy_edge()))
        return 0
    try:
        if args.settle is None or not args.count:
            raise MeasureError("give --settle, --edges and at least one --count")
        expected = parse_edges(args.edges)
        counts = [(name, column_of(node)) for name, node in (named(word, "--count") for word in args.count)]
        threshold = supply_volts() / 2
        folder = run_folder()
        columns = read_columns(folder / args.file, ["time"] + [column for _, column in counts])
        figures, firsts = {}, None
        for name, column in counts:
            extra, each, first = match_edges(columns["time"], columns[column.lower()], threshold, args.settle, expected)
            figures[name] = extra
            print(f"{column} edges for each input edge: {' '.join(map(str, each))}")
            firsts = first if firsts is None else firsts
        if args.shift:
            name, other = named(args.shift, "--shift")
            column = counts[0][1]
            still = read_columns(folder / other, ["time", column])
            _, _, others = match_edges(still["time"], still[column.lower()], threshold, args.settle, expected)
            figures[name] = largest_shift(firsts, others) * 1e12
    except MeasureError as error:
        return fail(error)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
