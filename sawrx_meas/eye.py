"""Jitter and eye opening of the receiver output for a PRBS input."""

import argparse
import bisect
import cmath
import math
import sys
from pathlib import Path

from .prbs import fibonacci_bits, pwl_line
from .waves import MeasureError, crossings, fail, read_columns, report, run_folder, supply_volts, value_at

INTERVAL = 2.5e-9
START = 5e-9
EDGE = 100e-12
SHORT_BITS = 127

# The eye must hold its height over the middle 0.8 UI, the 0.9 UI that the DJ bound leaves less 0.1 UI for
# OUT's own edges. With 60 ps edges the height falls below 80 % at about 0.19 UI of DJ, long before a bit is
# lost. A wider window failed the model's slower edges at slow with a DJ well inside its bound.
WINDOW_UI = 0.4


def prbs7(count, state=0x7F):
    """Bits of the PRBS-7 sequence x^7 + x^6 + 1."""
    return fibonacci_bits(count, 7, 1, state)


def crossing_phase(moments, start, interval):
    """Mean phase of the crossings on the bit grid, and each crossing's offset from it, in seconds."""
    turns = [cmath.exp(2j * math.pi * (moment - start) / interval) for moment in moments]
    phase = (cmath.phase(sum(turns)) / (2 * math.pi)) % 1 * interval
    offsets = []
    for moment in moments:
        offset = (moment - start - phase) % interval
        offsets.append(offset - interval if offset > interval / 2 else offset)
    return phase, offsets


def measure_eye(time, out, threshold, bits, start, interval, settle, window=WINDOW_UI):
    """DJ and eye width in UI, and the eye height in volts over the middle of the eye.

    Bit k is sent from start + k * interval. The output is judged from settle on. The eye's centre lies
    midway between the latest crossing and the earliest next one. Each sample at the centre is compared
    with the bit sent at the latency that fits best. The height is the lowest of the ones less the highest
    of the zeros anywhere within window UI either side of the centre, so a wrong bit, a slow edge or an edge
    that wanders into the window closes it to zero or below. Returns a dict with dj_ui, width_ui, height_v,
    errors, phase_s and latency.
    """
    if settle < start or settle >= time[-1]:
        raise MeasureError(f"settle time {settle:.4g} s is outside the record")
    if not 0 <= window < 0.5:
        raise MeasureError(f"eye window of {window} UI either side of the centre is not inside one bit")
    moments = sorted(moment for direction in (1, -1) for moment in crossings(time, out, threshold, direction)
                     if moment >= settle)
    if len(moments) < 10:
        raise MeasureError(f"{len(moments)} output crossings after {settle:.4g} s, too few for an eye")
    phase, offsets = crossing_phase(moments, start, interval)
    spread = (max(offsets) - min(offsets)) / interval

    centre = phase + (max(offsets) + min(offsets)) / 2 + interval / 2
    reach = window * interval
    first = math.ceil((settle + reach - start - centre) / interval)
    samples = []
    index = first
    while start + index * interval + centre + reach <= time[-1]:
        moment = start + index * interval + centre
        samples.append((index, value_at(time, out, moment), _extremes(time, out, moment - reach, moment + reach)))
        index += 1
    best = None
    for latency in range(0, 5):
        judged = [(bits[index - latency], level, extremes) for index, level, extremes in samples
                  if 0 <= index - latency < len(bits)]
        if len(judged) < len(samples) // 2 or not judged:
            continue
        ones = [extremes[0] for bit, level, extremes in judged if bit]
        zeros = [extremes[1] for bit, level, extremes in judged if not bit]
        if not ones or not zeros:
            continue
        errors = sum((level > threshold) != bool(bit) for bit, level, extremes in judged)
        if best is None or errors < best[0]:
            best = (errors, min(ones) - max(zeros), latency)
    if best is None:
        raise MeasureError("no latency of 0 to 4 bits lines the samples up with the bits sent")
    errors, height, latency = best
    return {"dj_ui": spread, "width_ui": 1 - spread, "height_v": height, "errors": errors,
            "phase_s": phase, "latency": latency}


def _extremes(time, out, begin, end):
    """Lowest and highest output from begin to end, the interpolated ends included."""
    values = [value_at(time, out, begin), value_at(time, out, end)]
    values += out[bisect.bisect_right(time, begin):bisect.bisect_left(time, end)]
    return min(values), max(values)


def fold(time, out, start, interval, settle, phase, points=25):
    """(time in UI, volts) of the output over two unit intervals, the crossings at 0.5 and 1.5 UI."""
    step = interval / points
    folded = []
    moment = settle
    while moment <= time[-1]:
        position = ((moment - start - phase) / interval + 0.5) % 2
        folded.append((position, value_at(time, out, moment)))
        moment += step
    return sorted(folded)


def traces(time, out, start, interval, settle, phase):
    """The output cut into traces two unit intervals long, as an oscilloscope folds an eye.

    Each trace is a list of (time in UI, volts) running from 0 to 2 UI, with the crossings at 0.5 and
    1.5 UI, and holds the record's own points between its interpolated ends. Traces begin at settle or
    later and the last one ends inside the record.
    """
    if not time or settle >= time[-1]:
        raise MeasureError(f"settle time {settle:.4g} s is outside the record")
    span = 2 * interval
    origin = start + phase - interval / 2
    begin = origin + math.ceil((max(settle, time[0]) - origin) / span) * span
    folded = []
    while begin + span <= time[-1]:
        end = begin + span
        first, last = bisect.bisect_right(time, begin), bisect.bisect_left(time, end)
        trace = [(0.0, value_at(time, out, begin))]
        trace += [((moment - begin) / interval, level) for moment, level in zip(time[first:last], out[first:last])]
        trace.append((2.0, value_at(time, out, end)))
        folded.append(trace)
        begin = end
    return folded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.eye")
    parser.add_argument("--bits", type=int, default=SHORT_BITS)
    parser.add_argument("--settle", type=float, default=20e-9, help="start of the judged record, s")
    parser.add_argument("--pwl", type=Path, help="write the data source to this file, and measure nothing")
    parser.add_argument("--file", default="eye.txt", help="wrdata file in the run folder: time, out")
    args = parser.parse_args(argv)
    bits = prbs7(args.bits)
    if args.pwl:
        header = (f"* Generated by python3 -m sawrx_meas.eye --pwl; PRBS-7, {args.bits} bits, "
                  "rewrite it with that command\n")
        args.pwl.write_text(header + pwl_line(bits, START, INTERVAL, EDGE) + "\n")
        return 0
    try:
        vdd = supply_volts()
        columns = read_columns(run_folder() / args.file, ["time", "v(out)"])
        eye = measure_eye(columns["time"], columns["v(out)"], vdd / 2, bits, START, INTERVAL, args.settle)
    except MeasureError as error:
        return fail(error)
    report({"dj_ui": eye["dj_ui"], "width_ui": eye["width_ui"], "height_pct": eye["height_v"] / vdd * 100,
            "errors": eye["errors"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
