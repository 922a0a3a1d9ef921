import klayout.db as db

from common import LayoutError, label, layer, new_layout, pcell, rect, um

GRID = 0.005
PORTS = ["PDH", "PDHB", "BP", "BPC", "BN", "BNC", "VSU", "src2", "VDDIO", "VSS"]

LINE = 0.3  # width of every stub, track and spine
TRACK_PITCH = 0.6
SPINE_PITCH = 1.0
DEVICE_GAP = 0.7  # active to active inside one well or row, clear of pSD.b
WELL_GAP = 3.2  # active to active across a PWell gap between n-wells of different nets (NW.b1)
WELL_MARGIN = 0.62
CHANNEL_MARGIN = 0.5
QUIET = ["BP", "BN", "BPC", "BNC"]  # bias lines, kept short and spaced
TAP_WIDTH = 0.36  # own n-well tie
PTAP_WIDTH = 0.78

# DEVICES
# A MOS entry is (name, PCell, finger width, length, column nets, gate net). Columns run left to right over
# the source and drain stripes of the PCell; None leaves a stripe that only joins two fingers in series.
# A tap entry is ("tap", net, height).


def mos(name, kind, width, length, columns, gate):
    return ("mos", name, kind, width, length, columns, gate)


def tap(net, height):
    return ("tap", net, height)


P, N = "pmosHV", "nmosHV"

# MP2 and MP1 from the input pair's 10u/0.5u finger, interleaved B2 A1 B4 A1 B2 between dummies, each island in
# its own well. The quarter units on BP share the MP1 wells, one on each side.
MIRROR_P = [
    ("src2", [
        tap("src2", 10.0),
        mos("dummy", P, 10.0, 0.5, ["src2", "src2"], "src2"),
        mos("xmp2", P, 10.0, 0.5, ["src2", "pmid2", "src2"], "BP"),
    ]),
    ("VDDIO", [
        tap("VDDIO", 10.0),
        mos("xmp3", P, 5.0, 0.5, ["pmid3", "VDDIO"], "BP"),
        mos("xmp1", P, 10.0, 0.5, ["VDDIO", "pmid1"], "BP"),
    ]),
    ("src2", [tap("src2", 10.0), mos("xmp2", P, 10.0, 0.5, ["src2", "pmid2", "src2", "pmid2", "src2"], "BP")]),
    ("VDDIO", [
        mos("xmp1", P, 10.0, 0.5, ["pmid1", "VDDIO"], "BP"),
        mos("xmsen", P, 5.0, 0.5, ["VDDIO", "sense"], "BP"),
        tap("VDDIO", 10.0),
    ]),
    ("src2", [
        mos("xmp2", P, 10.0, 0.5, ["src2", "pmid2", "src2"], "BP"),
        mos("dummy", P, 10.0, 0.5, ["src2", "src2"], "src2"),
        tap("src2", 10.0),
    ]),
    ("VDDIO", [
        tap("VDDIO", 5.0),
        mos("xmsk", P, 4.0, 0.5, ["stk1", "VDDIO"], "sense"),
        mos("xspm1", P, 1.0, 0.5, ["VDDIO", "pmid1"], "PDHB"),
        mos("xspm2", P, 1.0, 0.5, ["pmid2", "VDDIO"], "PDHB"),
        mos("xspm3", P, 1.0, 0.5, ["VDDIO", "pmid3"], "PDHB"),
        tap("VDDIO", 5.0),
    ]),
]

# PMOS cascodes A1 B2 A1 between dummies and the start-up stack in one well on VDDIO, then the first leak device
CASCODE_P = [
    ("VDDIO", [
        tap("VDDIO", 10.0),
        mos("xsbp", P, 2.0, 0.5, ["VDDIO", "BP"], "PDHB"),
        mos("dummy", P, 10.0, 0.5, ["VDDIO", "VDDIO"], "VDDIO"),
        mos("xmp1c", P, 10.0, 0.5, ["pmid1", "BP"], "BPC"),
        mos("xmp2c", P, 10.0, 0.5, ["pmid2", "BN", "pmid2"], "BPC"),
        mos("xmp1c", P, 10.0, 0.5, ["BP", "pmid1"], "BPC"),
        mos("dummy", P, 10.0, 0.5, ["VDDIO", "VDDIO"], "VDDIO"),
        mos("xmp3c", P, 5.0, 0.5, ["pmid3", "BNC"], "BPC"),
        mos("xms0", P, 4.0, 0.5, ["stk1", "stk2"], "PDH"),
        mos("xms1", P, 4.0, 1.0, ["stk2", "kick"], "kick"),
        mos("xmp4", P, 1.1, 0.5, ["VDDIO", "BPC"], "BPC"),
        mos("xsbpc", P, 2.0, 0.5, ["BPC", "VDDIO"], "PDHB"),
        tap("VDDIO", 5.0),
    ]),
    (None, [tap("VSS", 5.0), mos("xmlk1", N, 0.3, 10.0, ["sense", "leak1"], "VDDIO"), tap("VSS", 5.0)]),
]

# NMOS cascodes A1 B2 A1 between dummies, cascode bias, the injectors and the second leak device
CASCODE_N = [
    (None, [
        tap("VSS", 5.0),
        mos("dummy", N, 5.0, 0.5, ["VSS", "VSS"], "VSS"),
        mos("xmn1c", N, 5.0, 0.5, ["nmid1", "BP"], "BNC"),
        mos("xmn2c", N, 5.0, 0.5, ["nmid2", "BN", "nmid2"], "BNC"),
        mos("xmn1c", N, 5.0, 0.5, ["BP", "nmid1"], "BNC"),
        mos("dummy", N, 5.0, 0.5, ["VSS", "VSS"], "VSS"),
        mos("xminj", N, 5.0, 0.5, ["BN", "VSU", "BN"], "kick"),
        mos("xsbn", N, 2.0, 0.5, ["VSS", "BN"], "PDH"),
        mos("xminjc", N, 2.0, 0.5, ["VSU", "BNC"], "kick"),
        mos("xsbnc", N, 2.0, 0.5, ["VSS", "BNC"], "PDH"),
        mos("xmn3c", N, 2.5, 0.5, ["nmid3", "BNC"], "BNC"),
        mos("xmn4c", N, 5.0, 0.5, ["BPC", "nmid4"], "BNC"),
        mos("xmkill", N, 2.0, 0.5, ["VSS", "kick"], "sense"),
        tap("VSS", 5.0),
        mos("xmlk2", N, 0.3, 10.0, ["leak1", "leak2"], "VDDIO"),
        tap("VSS", 5.0),
    ]),
]

# NMOS mirror ABBA in one PCell between dummies, power-down switches and the third leak device
MIRROR_N = [
    (None, [
        tap("VSS", 5.0),
        mos("dummy", N, 5.0, 0.5, ["VSS", "VSS"], "VSS"),
        mos("xmn1 xmn2", N, 5.0, 0.5, ["nmid1", "VSS", "nmid2", "VSS", "nmid1"], "BN"),
        mos("dummy", N, 5.0, 0.5, ["VSS", "VSS"], "VSS"),
        mos("xmn4", N, 5.0, 0.5, ["VSS", "nmid4"], "BN"),
        mos("xsnm1", N, 1.0, 0.5, ["nmid1", "VSS"], "PDH"),
        mos("xsnm2", N, 1.0, 0.5, ["VSS", "nmid2"], "PDH"),
        mos("xsnm4", N, 1.0, 0.5, ["nmid4", "VSS"], "PDH"),
        mos("xsst2", N, 1.0, 0.5, ["VSS", "stk2"], "PDH"),
        mos("xskick", N, 2.0, 0.5, ["kick", "VSS"], "PDH"),
        mos("xssense", N, 1.0, 0.5, ["VSS", "sense"], "PDH"),
        tap("VSS", 5.0),
        mos("xmlk3", N, 0.3, 10.0, ["leak2", "VSS"], "VDDIO"),
        tap("VSS", 5.0),
    ]),
]

# The first and third rows are mirrored, so that the cascode drains of both sides meet in one channel and the
# gates of the mirror and cascode rows share the others.
ROWS = [("p_mirror", MIRROR_P, True), ("p_cascode", CASCODE_P, False), ("n_cascode", CASCODE_N, True),
        ("n_mirror", MIRROR_N, False)]

# RESISTORS
# Each is drawn as equal series strips between one dummy strip on each side. The dummies are tied to VSS.
# A strip entry names its bottom head's net, "join" for a head joined to the next strip, or None.
RESISTOR_R = dict(width=2.0, length=14.25, gap=1.0, bottoms=["VDDIO", "src2"], tops=["join", None])
RESISTOR_3 = dict(width=0.5, length=16.25, gap=1.0, bottoms=["nmid3", "join", None, "VSS"],
                  tops=["join", None, "join", None])


def snap(value):
    return round(value / GRID) * GRID


def box_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.merged().each()]


class Row:
    """One row of devices in its own cell. Sources and drains leave downwards, gates upwards, unless flipped."""

    def __init__(self, layout, name, flip):
        self.cell = layout.create_cell(name)
        self.flip = flip
        self.down = []  # (x, y, net) of each via pad on a source or drain stripe
        self.up = []  # (x, y, net) of each gate pad
        self.outside = []  # cells placed beside the row at the same base, with their own terminals
        self.base = 0.0  # y of the row cell's origin in the top cell

    def facing(self, side):
        """Terminals that leave the placed row on one side ("down" or "up"), in global y."""
        terminals = self.down if (side == "down") != self.flip else self.up
        sign = -1 if self.flip else 1
        return [(x, self.base + sign * y, net) for x, y, net in terminals]

    def transform(self, x=0.0):
        return db.DTrans(db.DTrans.M0, x, self.base) if self.flip else db.DTrans(x, self.base)

    def via_pad(self, x, y, metals=("Metal1", "Metal2")):
        # The pads are a little over LINE because a lone pad of LINE squared misses M1.d.
        half = 0.16
        for metal in metals:
            rect(self.cell, metal, x - half, y - half, x + half, y + half)
        _via(self.cell, "Via1", x, y)

    def add_mos(self, x, entry):
        _, name, kind, width, length, columns, gate = entry
        fingers = len(columns) - 1
        params = {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}
        instance = pcell(self.cell, kind, params, x, 0.0)
        device = instance.cell
        stripes = sorted(box_of(device, "Metal1"), key=lambda box: box.left)
        polys = sorted(box_of(device, "GatPoly"), key=lambda box: box.left)
        active = box_of(device, "Activ")
        if len(stripes) != len(columns) or len(polys) != fingers or len(active) != 1:
            raise LayoutError(f"{name}: the PCell drew {len(stripes)} stripes and {len(polys)} fingers, "
                              f"expected {len(columns)} and {fingers}")
        top = active[0].top

        # Sources and drains
        for stripe, net in zip(stripes, columns):
            centre = snap(x + stripe.center().x)
            pad_y = min(0.3, top / 2)
            if net is None:
                rect(self.cell, "Metal1", centre - 0.16, pad_y - 0.16, centre + 0.16, pad_y + 0.16)
                continue
            self.via_pad(centre, pad_y)
            self.down.append((centre, pad_y, net))

        # Gate bar above the active
        left, right = x + polys[0].left, x + polys[-1].right
        rect(self.cell, "GatPoly", left, top + 0.15, right, top + 0.5)
        rect(self.cell, "Metal1", left, top + 0.22, right, top + 0.48)
        for poly in polys:
            centre = x + poly.center().x
            rect(self.cell, "Cont", centre - 0.08, top + 0.27, centre + 0.08, top + 0.43)
        gate_x = snap(x + polys[(fingers - 1) // 2].center().x)
        self.via_pad(gate_x, top + 0.35)
        self.up.append((gate_x, top + 0.35, gate))
        return x + active[0].width()

    def add_tap(self, x, entry, well):
        _, net, height = entry
        if well:
            # N+ tie inside the n-well, drawn here because the kit's ntap1 adds a buried layer
            rect(self.cell, "Activ", x, 0.0, x + TAP_WIDTH, height)
            rect(self.cell, "Metal1", x + 0.05, 0.0, x + TAP_WIDTH - 0.05, height)
            count = int((height - 0.14 - 0.16) / 0.34) + 1
            start = (height - (count - 1) * 0.34) / 2
            for index in range(count):
                y = snap(start + index * 0.34)
                rect(self.cell, "Cont", x + 0.1, y - 0.08, x + 0.26, y + 0.08)
            centre = snap(x + TAP_WIDTH / 2)
            self.via_pad(centre, 0.3)
            self.down.append((centre, 0.3, net))
            return x + TAP_WIDTH
        pcell(self.cell, "ptap1", {"w": um(PTAP_WIDTH), "l": um(height)}, x, 0.0)
        centre = snap(x + PTAP_WIDTH / 2)
        self.via_pad(centre, 0.3)
        self.down.append((centre, 0.3, net))
        return x + PTAP_WIDTH

    def place(self, x, groups):
        """Places the groups left to right from x, each in its own n-well where it names one."""
        for index, (well, entries) in enumerate(groups):
            if index:
                x += WELL_GAP
            start = x
            tops = []
            for number, entry in enumerate(entries):
                if number:
                    x += DEVICE_GAP
                if entry[0] == "tap":
                    x = self.add_tap(x, entry, well)
                    tops.append(entry[2])
                else:
                    x = self.add_mos(x, entry)
                    tops.append(entry[3])
            if well:
                box = rect(self.cell, "NWell", start - WELL_MARGIN, -WELL_MARGIN, x + WELL_MARGIN, max(tops) + WELL_MARGIN)
                self.cell.shapes(layer(self.cell.layout(), "NWell.text")).insert(db.DText(well, box.center().x, box.center().y))
            rect(self.cell, "ThickGateOx", start - WELL_MARGIN, -WELL_MARGIN, x + WELL_MARGIN, max(tops) + WELL_MARGIN)


# RESISTOR STRIPS

def draw_resistor(layout, name, spec, row, x):
    """Strips at one base; the bottom heads are row terminals. Returns the right edge."""
    cell = layout.create_cell(name)
    width, length, pitch = spec["width"], spec["length"], spec["width"] + spec["gap"]
    params = {"w": um(width), "l": um(length), "b": "0"}
    strips = len(spec["bottoms"]) + 2
    heads = {}
    for index in range(strips):
        instance = pcell(cell, "rppd", params, index * pitch, 0.43)
        metal = sorted(box_of(instance.cell, "Metal1"), key=lambda box: box.bottom)
        if len(metal) != 2:
            raise LayoutError(f"{name}: the rppd PCell drew {len(metal)} heads, expected 2")
        heads[index] = [box.moved(index * pitch, 0.43) for box in metal]
    bottom_y = heads[0][0].center().y
    top_y = heads[0][1].center().y

    # Series joins between neighbouring heads
    for index, (bottom, top) in enumerate(zip(spec["bottoms"], spec["tops"]), start=1):
        for net, end in ((bottom, 0), (top, 1)):
            if net == "join":
                this, other = heads[index][end], heads[index + 1][end]
                rect(cell, "Metal1", this.left, this.bottom, other.right, this.top)

    # Dummies: both heads on one Metal2 line down to VSS
    for index in (0, strips - 1):
        centre = snap(heads[index][0].center().x)
        for y in (bottom_y, top_y):
            _via(cell, "Via1", centre, y)
            rect(cell, "Metal1", centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
        rect(cell, "Metal2", centre - LINE / 2, bottom_y - LINE / 2, centre + LINE / 2, top_y + LINE / 2)
        row.down.append((x + centre, bottom_y, "VSS"))

    # Terminals
    for index, net in enumerate(spec["bottoms"], start=1):
        if net not in (None, "join"):
            centre = snap(heads[index][0].center().x)
            y = bottom_y
            _via(cell, "Via1", centre, y)
            rect(cell, "Metal2", centre - LINE / 2, y - LINE / 2, centre + LINE / 2, y + LINE / 2)
            row.down.append((x + centre, y, net))
    row.outside.append((cell, x))
    return x + (strips - 1) * pitch + width


# TOP CELL

def draw():
    layout, top = new_layout("sawrx_bias")

    rows = [Row(layout, "sawrx_bias_" + name, flip) for name, _, flip in ROWS]

    # Resistors on the left, level with the first and the last row
    resistor_right = max(draw_resistor(layout, "sawrx_bias_r", RESISTOR_R, rows[0], 0.0),
                         draw_resistor(layout, "sawrx_bias_r3", RESISTOR_3, rows[-1], 0.0))
    start = snap(resistor_right + 2.0)
    for row, (_, groups, _) in zip(rows, ROWS):
        row.place(start, groups)

    # Channels and rows from the top down. The upper half of a channel takes what leaves the row above,
    # the lower half what leaves the row below.
    tracks = []
    y = 0.0
    for index in range(len(rows) + 1):
        above = _nets(rows[index - 1].facing("down")) if index else []
        y -= CHANNEL_MARGIN
        channel = {}
        for net in _slots(above, True):
            if net is not None:
                channel[("up", net)] = y
            y -= TRACK_PITCH
        if index < len(rows):
            row = rows[index]
            below = _nets(row.facing("up"))
        else:
            below = []
        for net in _slots(below, False):
            if net is not None:
                channel[("low", net)] = y
            y -= TRACK_PITCH
        y -= CHANNEL_MARGIN
        tracks.append(channel)
        if index < len(rows):
            box = row.transform() * row.cell.dbbox()
            row.base = snap(y - box.top)
            y = row.base + box.bottom

    # Place rows and run stubs into the channels
    spines = {}
    for index, row in enumerate(rows):
        top.insert(db.DCellInstArray(row.cell.cell_index(), row.transform()))
        for cell, x in row.outside:
            top.insert(db.DCellInstArray(cell.cell_index(), row.transform(x)))
        for x, y, net in row.facing("up"):
            _stub(top, x, y, tracks[index][("low", net)], net, spines)
        for x, y, net in row.facing("down"):
            _stub(top, x, y, tracks[index + 1][("up", net)], net, spines)

    # Tracks on Metal3 out to the spines, spines on Metal4
    # Each spine runs over the rows at the median of its stubs, pushed right where two would meet.
    wanted = sorted((_median([x for _, x in spines[net]]), net) for net in spines)
    spine_x = {}
    last = None
    for x, net in wanted:
        x = snap(x if last is None else max(x, last + SPINE_PITCH))
        spine_x[net] = last = x
    for net in sorted(spines):
        ys = sorted({y for y, _ in spines[net]})
        x = spine_x[net]
        for track_y in ys:
            xs = [stub_x for y, stub_x in spines[net] if y == track_y] + [x]
            # A track that only carries its spine's via is lengthened to the Metal3 minimum area (M3.d).
            reach = max(LINE / 2, (0.6 - (max(xs) - min(xs))) / 2)
            rect(top, "Metal3", min(xs) - reach, track_y - LINE / 2, max(xs) + reach, track_y + LINE / 2)
            _via(top, "Via3", x, track_y)
        rect(top, "Metal4", x - LINE / 2, ys[0] - LINE, x + LINE / 2, ys[-1] + LINE)
        if net in PORTS:
            middle = snap((ys[0] + ys[-1]) / 2)
            label(top, "Metal4", net, x - LINE / 2, middle - LINE / 2, x + LINE / 2, middle + LINE / 2)
    missing = [port for port in PORTS if port not in spines]
    if missing:
        raise LayoutError(f"ports with no wiring: {', '.join(missing)}")
    return layout


def _slots(nets, quiet_first):
    """Track order in one half of a channel, with a free slot beside each quiet line."""
    quiet = [net for net in nets if net in QUIET]
    rest = [net for net in nets if net not in QUIET]
    if quiet_first:
        return [slot for net in quiet for slot in (net, None)] + rest
    return rest + [slot for net in quiet for slot in (None, net)]


def _median(values):
    values = sorted(values)
    return values[len(values) // 2]


def _nets(terminals):
    seen = []
    for _, _, net in terminals:
        if net not in seen:
            seen.append(net)
    return seen


def _via(cell, name, x, y):
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def _stub(cell, x, y, track_y, net, spines):
    """A Metal2 line from a via pad at x, y to its track, with the via onto the track."""
    rect(cell, "Metal2", x - LINE / 2, min(y, track_y) - LINE / 2, x + LINE / 2, max(y, track_y) + LINE / 2)
    _via(cell, "Via2", x, track_y)
    spines.setdefault(net, []).append((track_y, x))
