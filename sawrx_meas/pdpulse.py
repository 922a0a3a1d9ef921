"""Wake-up, first edge and glitch of receivers after each fall of PD, over a train of power-down pulses."""

import argparse
import sys

from .waves import MeasureError, crossings, fail, read_columns, report, run_folder, supply_volts, value_at


def _window(time, values, start, end):
    return [value for moment, value in zip(time, values) if start <= moment <= end]


def judge(columns, pairs, vdd):
    """Worst figures over every fall of PD and every receiver, and one line of text for each fall.

    columns holds time, v(pd), v(ref_source) and the pad and output node of each receiver in pairs.
    Each fall of PD is followed by one edge of every IN, which ends that receiver's wake-up window.
    """
    time, pd, reference = columns["time"], columns["v(pd)"], columns["v(ref_source)"]
    falls = crossings(time, pd, vdd / 2, -1)
    rises = crossings(time, pd, vdd / 2, 1)
    if not falls:
        raise MeasureError("PD never falls")
    wake, glitch, first = {}, {}, {1: [], -1: []}
    lines = []
    for fall in falls:
        start = max([moment for moment in rises if moment < fall], default=time[0])
        stop = min([moment for moment in rises if moment > fall], default=time[-1])
        texts = []
        for pad, out in pairs:
            pad_wave, out_wave = columns[f"v({pad})"], columns[f"v({out})"]
            level = value_at(time, reference, fall)
            high = value_at(time, pad_wave, fall) > level
            edges = [moment for moment in crossings(time, pad_wave, level, -1 if high else 1) if fall < moment < stop]
            if not edges:
                raise MeasureError(f"IN at {pad} has no edge between the fall of PD at {fall:.4g} s and {stop:.4g} s")
            edge = edges[0]

            # Wake-up and glitch up to the edge
            if high:
                if value_at(time, out_wave, edge) < 0.9 * vdd:
                    raise MeasureError(f"{out} is not high {(edge - fall) * 1e9:.1f} ns after PD falls at "
                                       f"{fall:.4g} s, so the wake-up outlasts the window")
                settled = [moment for moment in crossings(time, out_wave, 0.9 * vdd, 1) if start <= moment <= edge]
                wake[fall] = max(wake.get(fall, 0.0), max([0.0] + [moment - fall for moment in settled]))
                texts.append(f"{out} high, wake {wake[fall] * 1e9:.3f} ns")
            else:
                peak = max(_window(time, out_wave, start, edge)) / vdd * 100
                glitch[fall] = max(glitch.get(fall, 0.0), peak)
                texts.append(f"{out} low, peak {peak:.3g} %")

            # First edge, from the last crossing before PD rises again
            direction = -1 if high else 1
            answers = [moment for moment in crossings(time, out_wave, vdd / 2, direction) if edge < moment < stop]
            if not answers:
                raise MeasureError(f"{out} does not follow the IN edge at {edge:.4g} s")
            first[direction].append(answers[-1] - edge)
            texts.append(f"edge {(answers[-1] - edge) * 1e9:.3f} ns")
        lines.append(f"PD high {(fall - start) * 1e9:.1f} ns, falls at {fall * 1e9:.1f} ns: " + ", ".join(texts))
    if not wake or not glitch:
        raise MeasureError("no fall of PD found a receiver with IN high and one with IN low")
    figures = {
        "wake_ns": max(wake.values()) * 1e9,
        "first_tpd_ns": max(first[1] + first[-1]) * 1e9,
        "first_rise_tpd_ns": max(first[1], default=0.0) * 1e9,
        "glitch_pct": max(glitch.values()),
        "falls": len(falls),
    }
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.pdpulse")
    parser.add_argument("--file", default="pdpulse.txt", help="wrdata file in the run folder")
    parser.add_argument("--pair", action="append", required=True, metavar="PAD:OUT",
                        help="pad-side IN node and OUT node of one receiver")
    parser.add_argument("--falls", type=int, required=True, help="number of PD falls the deck applies")
    args = parser.parse_args(argv)
    try:
        pairs = []
        for text in args.pair:
            pad, _, out = text.lower().partition(":")
            if not pad or not out:
                raise MeasureError(f"--pair {text!r} is not PAD:OUT")
            pairs.append((pad, out))
        names = ["time", "v(pd)", "v(ref_source)"] + [f"v({node})" for pair in pairs for node in pair]
        columns = read_columns(run_folder() / args.file, names)
        figures, lines = judge(columns, pairs, supply_volts())
        if figures["falls"] != args.falls:
            raise MeasureError(f"PD falls {figures['falls']} times, the deck applies {args.falls}")
    except MeasureError as error:
        return fail(error)
    for line in lines:
        print(line)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
