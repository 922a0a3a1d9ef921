"""Duty-cycle distortion of OUT on a 1010 pattern: the worst cycle after settling."""

import argparse
import sys

from .waves import MeasureError, crossings, fail, read_columns, report, run_folder, supply_volts


def worst_distortion(time, out, threshold, settle):
    """abs(high time - low time) / 2 over the unit interval, in percent, for the worst whole cycle after settle.

    A cycle runs from one rising crossing to the next; its unit interval is half its length.
    """
    rising = [moment for moment in crossings(time, out, threshold, 1) if moment >= settle]
    falling = [moment for moment in crossings(time, out, threshold, -1) if moment >= settle]
    worst, cycles = 0.0, 0
    for start, end in zip(rising, rising[1:]):
        inside = [moment for moment in falling if start < moment < end]
        if len(inside) != 1:
            raise MeasureError(f"the cycle from {start:.4g} s to {end:.4g} s holds {len(inside)} falling edges, not one")
        high, low = inside[0] - start, end - inside[0]
        interval = (high + low) / 2
        worst = max(worst, abs(high - low) / 2 / interval * 100)
        cycles += 1
    if cycles < 2:
        raise MeasureError(f"only {cycles} whole cycles after {settle:.4g} s, too few to judge")
    return worst, cycles


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.dcd")
    parser.add_argument("--file", default="dcd.txt", help="wrdata file in the run folder, with columns time and out")
    parser.add_argument("--settle", type=float, required=True, help="seconds to skip before the first cycle")
    args = parser.parse_args(argv)
    try:
        columns = read_columns(run_folder() / args.file, ["time", "v(out)"])
        worst, cycles = worst_distortion(columns["time"], columns["v(out)"], supply_volts() / 2, args.settle)
    except MeasureError as error:
        return fail(error)
    report({"dcd_pct": worst, "dcd_cycles": cycles})
    return 0


if __name__ == "__main__":
    sys.exit(main())
