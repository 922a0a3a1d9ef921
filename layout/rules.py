import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import LayoutError, layer_map  # noqa: E402

# Rules of "SG13G2 Layout Rules" that we measure ourselves, in um.
LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0  # N+ active outside an n-well to the nearest contacted pSD substrate tie

# rule, metal, line wider than, parallel run above, least space
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for _metal in range(2, 6):
    WIDE_SPACING += [
        (f"M{_metal}.e", f"Metal{_metal}", 0.39, 1.0, 0.24),
        (f"M{_metal}.f", f"Metal{_metal}", 10.0, 10.0, 0.6),
    ]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

CIRCLE_POINTS = 64


# INPUT

def read(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, name):
    number, datatype = layer_map()[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LATCH-UP

def latchup(layout, top):
    """Worst distance (um) from any part of N+ active outside an n-well to a substrate tie, or None without N+."""
    dbu = layout.dbu
    active = region(layout, top, "Activ.drawing")
    select = region(layout, top, "pSD.drawing")
    block = region(layout, top, "nSD.block")
    well = region(layout, top, "NWell.drawing")
    contacts = region(layout, top, "Cont.drawing")

    # A P+ island counts as a tie only with a contact on it, as in the kit's ptap.
    frame = db.Region(top.bbox().enlarged(1, 1))
    pwell = frame - well
    n_active = (active - (select + block)) & pwell
    ties = (active & select & pwell).overlapping(contacts)
    if n_active.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    def uncovered(distance):
        return n_active - ties.minkowski_sum(_circle(distance))

    # Bisect on the reach of the ties. The circle is inscribed, so the figure can only come out high.
    low, high = 0, int(round(LATCHUP_DISTANCE / dbu))
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
        if high * dbu > 1e5:
            return math.inf
    while high - low > 5:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def _circle(radius):
    points = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                       int(math.floor(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# WIDE-METAL SPACING

def wide_spacing(layout, top, metal, width, run, space):
    """Least space (um) held beside a line wider than width over a parallel run above run, or None if there is
    none within the search reach."""
    dbu = layout.dbu
    lines = region(layout, top, metal + ".drawing")
    half = int(round(width / dbu / 2))
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None
    reach = int(round(_reach(space) / dbu))
    run_dbu = int(round(run / dbu))

    # Each neighbour is judged whole, so a jog in its edge does not cut the run in two. Shielding stays off,
    # because each wide line would otherwise shield itself from its own copy in lines.
    least = None
    for neighbour in lines.interacting(wide.sized(reach)).each():
        pairs = db.Region(neighbour).separation_check(wide, reach, False, db.Region.Projection, None, None, None,
                                                     False)
        found = _space_over_run(pairs, run_dbu)
        if found is not None and (least is None or found < least):
            least = found
    return least * dbu if least is not None else None


def _space_over_run(pairs, run):
    """The least space (dbu) at which the wide line's faces seen by one neighbour join into a run above run."""
    faces = {}
    for pair in sorted(pairs.each(), key=lambda pair: pair.distance()):
        edge = pair.second
        length = edge.length()
        if length == 0:
            continue
        direction = (round(edge.dx() / length, 6), round(edge.dy() / length, 6))
        ends = sorted(point.x * direction[0] + point.y * direction[1] for point in (edge.p1, edge.p2))
        spans = faces.setdefault(direction, [])
        spans.append(ends)
        if _longest(spans) > run:
            return pair.distance()
    return None


def _longest(spans):
    """Longest stretch covered by overlapping or touching spans."""
    longest = 0
    start = end = None
    for low, high in sorted(spans):
        if end is None or low > end:
            start, end = low, high
        else:
            end = max(end, high)
        longest = max(longest, end - start)
    return longest


def _reach(space):
    return max(2 * space, space + 1.0)


# REPORT

def check(path):
    """Prints a line for each rule and returns the number of rules violated."""
    layout, top = read(path)
    failures = 0
    name = os.path.basename(path)

    worst = latchup(layout, top)
    if worst is None:
        print(f"{name}: {LATCHUP_RULE} pass, no N+ active outside an n-well")
    else:
        verdict = "pass" if worst <= LATCHUP_DISTANCE else "FAIL"
        failures += verdict == "FAIL"
        print(f"{name}: {LATCHUP_RULE} {verdict}, worst N+ to tie {worst:.2f} um (at most {LATCHUP_DISTANCE:g})")

    for rule, metal, width, run, space in WIDE_SPACING:
        least = wide_spacing(layout, top, metal, width, run, space)
        if least is None:
            print(f"{name}: {rule} pass, no {metal} line wider than {width:g} um within {_reach(space):g} um "
                  f"of another over {run:g} um")
            continue
        verdict = "pass" if least >= space - 1e-9 else "FAIL"
        failures += verdict == "FAIL"
        print(f"{name}: {rule} {verdict}, least space beside a {metal} line wider than {width:g} um "
              f"{least:.3f} um (at least {space:g})")
    return failures


def main(paths):
    if not paths:
        sys.exit("usage: rules.py LAYOUT.gds ...")
    failures = 0
    for path in paths:
        try:
            failures += check(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            failures += 1
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
