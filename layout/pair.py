import klayout.db as db

from common import label, new_layout, pcell, rect, tie_ring, via_stack

FINGER_WIDTH = 10.0
LENGTH = 0.5
FINGERS = 10  # dummy, four of one side, four of the other, dummy
PITCH = 0.88  # source/drain column pitch of the kit's MOS PCell
COLUMN_OFFSET = 0.15  # first column centre from the active edge
GATE_OFFSET = 0.34
ROW_WIDTH = FINGERS * PITCH + 0.3
HALF_CHANNEL = 2.05  # active edge of each row from the centre line

# Column roles from left to right in the top row. The bottom row swaps the two drains.
SOURCE_COLUMNS = [0, 1, 3, 5, 7, 9, 10]
LEFT_DRAINS = [2, 4]
RIGHT_DRAINS = [6, 8]

TRACK = 0.6  # centre of each gate track on Metal2 from the centre line
TRACK_WIDTH = 0.6
STRAP_WIDTH = 2.0
STRAPS = [2.0, 5.0, 8.0]  # strap centres on Metal3 from the active edge, nearest the channel first
TIE_X = -2.5  # n-well tie centre, mirrored on the right
DRAIN_X = -1.2  # drain riser centre on Metal4, mirrored on the right
WELL_MARGIN = 1.0
RING_GAP = 2.0


def column_x(column):
    return COLUMN_OFFSET + column * PITCH


def gate_x(finger):
    return GATE_OFFSET + finger * PITCH


def mirror_x(x):
    return ROW_WIDTH - x


# ROW

def draw_row(layout):
    """One row of ten fingers with its gate bars below and its dummy ties above, in its own cell."""
    row = layout.create_cell("sawrx_pair_row")
    pcell(row, "pmosHV", {"w": f"{FINGERS * FINGER_WIDTH:g}u", "l": f"{LENGTH:g}u", "ng": str(FINGERS)})

    # Gate bars below the active
    for first, last in [(1, 4), (5, 8)]:
        for finger in range(first, last + 1):
            rect(row, "GatPoly", gate_x(finger), -0.75, gate_x(finger) + LENGTH, -0.18)
            x = gate_x(finger) + LENGTH / 2
            rect(row, "Cont", x - 0.08, -0.63, x + 0.08, -0.47)
        rect(row, "GatPoly", gate_x(first), -0.75, gate_x(last) + LENGTH, -0.35)
        rect(row, "Metal1", gate_x(first), -0.75, gate_x(last) + LENGTH, -0.35)

    # Dummy gates tied to the outer source columns
    for finger, column in [(0, 0), (FINGERS - 1, FINGERS)]:
        top = FINGER_WIDTH
        rect(row, "GatPoly", gate_x(finger), top + 0.18, gate_x(finger) + LENGTH, top + 0.75)
        x = gate_x(finger) + LENGTH / 2
        rect(row, "Cont", x - 0.08, top + 0.47, x + 0.08, top + 0.63)
        rect(row, "Metal1", column_x(column) - 0.08, top, column_x(column) + 0.08, top + 0.75)
        rect(row, "Metal1", min(gate_x(finger), column_x(column) - 0.08), top + 0.35,
             max(gate_x(finger) + LENGTH, column_x(column) + 0.08), top + 0.75)

    # Metal2 stripe on every column
    for column in range(FINGERS + 1):
        x = column_x(column)
        rect(row, "Metal2", x - 0.2, 0.0, x + 0.2, FINGER_WIDTH)
        via_stack(row, "Metal1", "Metal2", x, FINGER_WIDTH / 2, 1, 22)
    return row


# TOP CELL

def draw():
    layout, top = new_layout("sawrx_pair")
    row = draw_row(layout)

    # The bottom row is the top row mirrored about the centre line, so both rows put their gate bars in the channel.
    top.insert(_instance(row, 1, False))
    top.insert(_instance(row, -1, True))

    # Straps on Metal3, nearest the channel first: S, then the drains
    # Top row (A left, B right) takes D2 in the middle and D1 outside. The bottom row swaps them, so each drain
    # has one strap in each position.
    drains = {
        1: {"D1": (LEFT_DRAINS, STRAPS[2]), "D2": (RIGHT_DRAINS, STRAPS[1])},
        -1: {"D2": (LEFT_DRAINS, STRAPS[2]), "D1": (RIGHT_DRAINS, STRAPS[1])},
    }
    risers = {"D1": DRAIN_X, "D2": mirror_x(DRAIN_X)}
    for side in (1, -1):
        source_y = side * (HALF_CHANNEL + STRAPS[0])
        _strap(top, TIE_X - 0.5, mirror_x(TIE_X) + 0.5, source_y)
        for column in SOURCE_COLUMNS:
            via_stack(top, "Metal2", "Metal3", column_x(column), source_y, 1, 4)
        for x in (TIE_X, mirror_x(TIE_X)):
            via_stack(top, "Metal1", "Metal4", x, source_y, 2, 4)

        for net, (columns, offset) in drains[side].items():
            y = side * (HALF_CHANNEL + offset)
            riser = risers[net]
            _strap(top, min(riser - 0.5, 0.0), max(riser + 0.5, ROW_WIDTH), y)
            for column in columns:
                via_stack(top, "Metal2", "Metal3", column_x(column), y, 1, 4)
            via_stack(top, "Metal3", "Metal4", riser, y, 2, 4)

    # Drain risers and source risers on Metal4
    for net, x in risers.items():
        ends = [side * (HALF_CHANNEL + offset) for side in (1, -1)
                for name, (columns, offset) in drains[side].items() if name == net]
        rect(top, "Metal4", x - 0.5, min(ends) - 1.0, x + 0.5, max(ends) + 1.0)
        label(top, "Metal4", net, x - 0.5, -0.5, x + 0.5, 0.5)
    source_reach = HALF_CHANNEL + STRAPS[0] + 1.0
    for x in (TIE_X, mirror_x(TIE_X)):
        rect(top, "Metal4", x - 0.5, -source_reach, x + 0.5, source_reach)
    label(top, "Metal4", "S", TIE_X - 0.5, -0.5, TIE_X + 0.5, 0.5)

    # Gate tracks on Metal2 in the channel
    # G1 takes the upper track and G2 the lower one. Each gate has one short and one long stub, and G2's wiring
    # is G1's mirrored about the centre line, except that the two long stubs sit 0.8 um apart.
    left_bar = (gate_x(1) + gate_x(4) + LENGTH) / 2
    track_left, track_right = DRAIN_X + 0.7, mirror_x(DRAIN_X + 0.7)
    for net, side in [("G1", 1), ("G2", -1)]:
        y = side * TRACK
        rect(top, "Metal2", track_left, y - TRACK_WIDTH / 2, track_right, y + TRACK_WIDTH / 2)
        if net == "G1":
            label(top, "Metal2", net, track_left, y - TRACK_WIDTH / 2, track_left + 0.6, y + TRACK_WIDTH / 2)
        else:
            label(top, "Metal2", net, track_right - 0.6, y - TRACK_WIDTH / 2, track_right, y + TRACK_WIDTH / 2)
    bar = HALF_CHANNEL - 0.75  # inner edge of each row's gate bars
    stubs = [
        (left_bar, 1, TRACK),  # top row A to G1
        (left_bar, -1, -TRACK),  # bottom row B to G2
        (5.9, 1, -TRACK),  # top row B to G2
        (6.7, -1, TRACK),  # bottom row A to G1
    ]
    for x, side, track in stubs:
        rect(top, "Metal1", x - 0.15, side * bar, x + 0.15, track - side * 0.15)
        via_stack(top, "Metal1", "Metal2", x, track, 1, 1)

    # Wells, n-well ties on S and the substrate ring
    well_x1 = TIE_X - 0.5 - WELL_MARGIN
    well_x2 = mirror_x(well_x1)
    well_y = HALF_CHANNEL + FINGER_WIDTH + 1.5
    rect(top, "NWell", well_x1, -well_y, well_x2, well_y)
    rect(top, "ThickGateOx", well_x1, -well_y, well_x2, well_y)
    tie_length = 2 * (HALF_CHANNEL + FINGER_WIDTH)
    for x in (TIE_X, mirror_x(TIE_X)):
        pcell(top, "ntap1", {"w": "1u", "l": f"{tie_length:g}u"}, x - 0.5, -tie_length / 2)
    ring = tie_ring(top, "ptap1", well_x1 - RING_GAP, -well_y - RING_GAP, well_x2 + RING_GAP, well_y + RING_GAP)
    middle = ring.center().x
    label(top, "Metal1", "SUB", middle - 0.5, ring.bottom + 0.08, middle + 0.5, ring.bottom + 0.92)
    return layout


def _instance(row, side, mirrored):
    transform = db.DCplxTrans(1.0, 0, mirrored, 0.0, side * HALF_CHANNEL)
    return db.DCellInstArray(row.cell_index(), transform)


def _strap(cell, x1, x2, y):
    rect(cell, "Metal3", x1, y - STRAP_WIDTH / 2, x2, y + STRAP_WIDTH / 2)
