# ----------------------------------------------------------------------------
# cell.py
# Mirror-symmetric placement and routing of the comparator
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .circuit import Fet
from .errors import LayoutError
from .geometry import UNIT, fet_key, fet_parameters, mim_parameters, um

# ---------------------------------------------------------------- symmetry
# The differential half left of the axis carries XP, A, ln, lnb and OUTN.
# The right half is drawn as its mirror image with the nets swapped, and
# every shared net is kept on the axis or drawn on both sides.
MIRROR_NETS = [("XP", "XN"), ("INP", "INN"), ("A", "B"), ("lp", "ln"), ("lpb", "lnb"), ("OUTP", "OUTN")]
MIRROR_DEVICES = [
    ("MXP",   "MXN"),
    ("MYP",   "MYN"),
    ("MI1",   "MI2"),
    ("MRA",   "MRB"),
    ("MLPN",  "MLPP"),
    ("MLNN",  "MLNP"),
    ("MRLN",  "MRLP"),
    ("MB1NP", "MB1PP"),
    ("MB1NN", "MB1PN"),
    ("MB2NP", "MB2PP"),
    ("MB2NN", "MB2PN"),
    ("CXP",   "CXN"),
    ("CSP",   "CSN"),
]

MIRROR = {}
for _left, _right in MIRROR_NETS + MIRROR_DEVICES:
    MIRROR[_left], MIRROR[_right] = _right, _left


def mirror_net(net):
    return MIRROR.get(net, net)


# ---------------------------------------------------------------- floorplan
# Each pair is a lower row with its gates on top and an upper row with its
# gates below. Columns list the lower device first. The half columns run
# from the outside in and are mirrored right of the centre columns. The
# end columns hold shared devices away from the differential parts. A ring
# entry is an ABBA pair with a dummy at each end and a closed tap ring.
PAIRS = [
    {"kinds":     ("n", "p"),
     "left_end":  [("MCK1N", "MCK1P"), ("MSN", "MSP")],
     "half":      [("MXP", "MYP")],
     "centre":    [(("ring", ["MN1A", "MN2A", "MN2B", "MN1B"]), ("ring", ["MP1A", "MP2A", "MP2B", "MP1B"]))],
     "right_end": [("MRN", "MRP")]},
    {"kinds":     ("p", "n"),
     "left_end":  [],
     "half":      [("MB2NP", "MB2NN"), ("MB1NP", "MB1NN"), ("MLPN", "MLNN"), ("MI1", "MRA"), (None, "MRLN")],
     "centre":    [("MCK2P", "MCK2N"), ("MCK3P", "MCK3N"), ("MH", None), ("MCK4P", "MCK4N")],
     "right_end": []},
]

# MRLN turns its VSS column towards the centre, so ln sits one column away
# from the clock devices there. MCK4 puts its gates outside with VSS and VDD
# next to them, as MCK2 does on the left, so the centre columns end alike.
REVERSED   = {"MRLN", "MCK4N"}
GATE_RIGHT = {"MCK4P", "MCK4N"}

# Row 0 lies under CRES, where metal3 is not allowed, so its differential
# tracks stay on their own side and the ring links carry them to row 1.
FLAT_ROWS = {0}

# Row 1 keeps its tracks next to the rail, where the trunks land above CRES.
TRACKS_AT_RAIL = {1}

# Nets whose pins in a row are all linked to the neighbouring row, which
# carries their track. lp and ln run in row 3 alone, so they cross once.
LINKED_ONLY = {2: ("lp", "ln"), 3: ("clkb", "clkd")}

# lp and ln cross two indices apart, and the index between them carries a
# VSS shield, which keeps their coupling low along the whole latch.
CROSS_GAP = {3: 2}

# Nets that may not take an index next to lp or ln.
NOISY_NETS = ("latb", "ckb", "clkb", "clkd")
QUIET_NETS = ("lp", "ln")

# Latch nets and the shield are drawn narrow, with full pads at their vias.
NARROW_NETS = ("lp", "ln", "lpb", "lnb", "A", "B", "tail", "latb")

# ln bridges in row 3, and lp gets a via2 stub there to even out the two.
BRIDGE_SECOND = {(3, "lp")}
BALANCED_ROWS = {3}

# Tracks that claim the first indices of a row, in this order.
TRACK_PRIORITY = {1: [("XP", "XN"), ("INP", "INN")], 3: [("lp", "ln")]}

# Latch enable nets keep their own length, because their delay sets the
# latch timing. One that stays on one side of the axis is kept off the
# indices next to differential tracks instead.
SHORT_NETS = ("clkd", "latb")

# ckb reaches the reset gates of row 1 on one short track each side, each
# fed by its own trunk, which keeps the track clear of the FIA crossovers.
SPLIT_NETS = {1: ("ckb",)}

# Trunks left of the axis from the inside out, mirrored on the right side.
# They clear the clock columns at the centre, which differ left and right.
TRUNKS = [("latb", 820), ("ckb", 964), ("XP", 1108)]
TRUNK_ROWS = {"XP": (1, 2), "XN": (1, 2), "ckb": (1, 2), "latb": (2,)}

# clkb climbs from row 1 to row 2 on a metal2 jumper across the shared rail
# at its first pin in row 1, where both rows give it the track next to the
# rail. Its other row 1 pins are linked to row 0, so the row 1 track is a
# stub at the left end, clear of the crossovers.
JUMPERS = {"clkb": (1, 2)}

# Unlinked pins of a jumper net within this reach of the jumper join its
# stub (the gate of MSP, next to MCK1P).
JUMPER_REACH = 400

# Capacitors over the upper rows, left stack from the top down. The right
# stack is its mirror. CRES is centred on the axis over the FIA rows.
CAP_STACK = ["CXP", "CSP"]
CAP_CENTRE = "CRES"

RAIL_NET = {"n": "VSS", "p": "VDD"}
TAP      = {"n": ("psubdiff", "psubdiffcont"), "p": ("nsubdiff", "nsubdiffcont")}

# ---------------------------------------------------------------- rules
# Internal units of 5 nm.
GATE_OFFSET    = 80     # gate column from the outer source/drain column
GAP_COLUMNS    = 116    # column to column of neighbouring devices
GAP_GATE       = 110    # gate column to a neighbour's column
GAP_GATES      = 100    # gate column to gate column
GAP_VT         = 80     # extra space where the threshold implant changes
RING_CLEAR     = 130    # ring side centre to the nearest device column
EDGE           = 170    # cell edge to the first device column
TAP_HALF       = 41
CONTACT_HALF   = 17
STRIP_HALF     = 23
RAIL_METAL     = 33
BAND_FROM_RAIL = 100
TRACK_PITCH    = 96
TRACK_HALF     = 26
NARROW_HALF    = 15     # latch tracks, narrow to widen the gaps
TRACK_FIRST    = 40
TRACK_END      = 46
TRACK_GAP      = 30     # end to end of two tracks on one index
VIA1_HALF      = 26
VIA2_HALF      = 28
VIA3_HALF      = 32
TRUNK_HALF     = 38
RING_FROM_PADS = 80
ROW_GAP_WELL   = 110
WELL_MARGIN    = 40
WIRE4_HALF     = 34
WIRE4_SPACE    = 60
WIRE4_PITCH    = 128
METAL3_SPACE   = 90     # wide metal3 needs 0.4 um
PLATE_SPACE    = 250    # bottom plates 1.2 um apart
CAPM_CLEAR     = 228    # bottom plate edge to other metal3, capm 1.34 um away
CROSS_STEP     = 90     # crossover via from the axis
SHIELD_CLEAR   = 60     # rail shield end from the axis
BRIDGE_HALF    = 33
STUB_HALF      = 66     # stub metal3 tall enough for the minimum area
STRAP_X        = 70     # VSS straps from each cell edge
STRAP_HALF     = 26
STACK_HALF     = 60     # metal3 of a via stack, wide enough for the minimum area


@dataclass
class Placed:
    fet:      object
    flipped:  bool
    gate:     str            # side of the gate column, "left" or "right"
    reversed: bool = False   # drain in the leftmost column
    shape:    object = None
    x:        int = 0        # origin of the generated cell
    y:        int = 0
    reach:    int = 0        # gate column beyond GATE_OFFSET

    @property
    def key(self):
        return ("fet",) + fet_key(self.fet, self.flipped)

    def columns(self):
        return [self.x + column for column in self.shape.columns]

    def gate_x(self):
        columns = self.columns()
        offset = GATE_OFFSET + self.reach
        return columns[0] - offset if self.gate == "left" else columns[-1] + offset

    def pins(self):
        order = (self.fet.drain, self.fet.source) if self.reversed else (self.fet.source, self.fet.drain)
        pins = [(x, order[i % 2], "column") for i, x in enumerate(self.columns())]
        return pins + [(self.gate_x(), self.fet.gate, "gate")]

    def anchors(self):
        left = ("gate", self.gate_x()) if self.gate == "left" else ("column", self.columns()[0])
        right = ("gate", self.gate_x()) if self.gate == "right" else ("column", self.columns()[-1])
        return left, right

    def pin_end(self, kind):
        """Metal1 end of a pin on the side of the gate contacts."""
        if kind == "column":
            return self.y + (self.shape.strip_y[0] if self.flipped else self.shape.strip_y[1])
        if self.flipped:
            return self.y + self.shape.pad_y[0] - 12
        return self.y + self.shape.pad_y[1] + 12


@dataclass
class Row:
    index:    int
    kind:     str
    flipped:  bool
    devices:  list = field(default_factory=list)
    rings:    list = field(default_factory=list)     # (left, right) side centres
    cursor:   tuple = None
    tracks:   dict = field(default_factory=dict)     # net -> [(index, x0, x1)]
    crossings: list = field(default_factory=list)    # (first net, second net, index, gap, style)
    shields:  list = field(default_factory=list)     # (index, x0, x1) on the rail net
    count:    int = 1
    height:   int = 0
    rail:     int = 0
    band:     tuple = (0, 0)
    pads:     int = 0
    ring:     int = 0

    @property
    def rail_net(self):
        return RAIL_NET[self.kind]

    def track_y(self, index):
        if self.index in TRACKS_AT_RAIL:
            return self.band[1] - TRACK_FIRST - index * TRACK_PITCH
        return self.band[0] + TRACK_FIRST + index * TRACK_PITCH

    def inner(self):
        if self.flipped:
            return self.ring - TAP_HALF if self.rings else self.band[0] - self.pads
        return self.ring + TAP_HALF if self.rings else self.band[1] + self.pads

    def outer(self):
        return self.rail + TAP_HALF if self.flipped else self.rail - TAP_HALF

    def shift(self, dx):
        for device in self.devices:
            device.x += dx
        self.rings = [(left + dx, right + dx) for left, right in self.rings]
        if self.cursor:
            self.cursor = (self.cursor[0], self.cursor[1] + dx)


class Layout:
    def __init__(self, circuit):
        self.circuit = circuit
        self.shapes = {}
        self.paint = []          # (layer, x0, y0, x1, y1)
        self.instances = []      # (name, key, x, y, sideways)
        self.labels = []         # (net, layer, x0, y0, x1, y1)
        self.rows = []
        self.pairs = []
        self.caps = {}
        self.trunks = []         # (net, x)
        self.axis = 0
        self.width = 0
        self.height = 0

    # ------------------------------------------------------------ devices
    def floorplan_fets(self):
        """Every transistor to be drawn with its orientation, dummies included."""
        self.check_mirror()
        self.dummies = {}
        self.orientation = {}
        fets = []
        for pair in PAIRS:
            columns = pair["left_end"] + pair["half"] + pair["centre"] + pair["right_end"]
            columns += [tuple(None if name is None else MIRROR[name] for name in column)
                        for column in pair["half"]]
            for column in columns:
                for item, kind, flipped in ((column[0], pair["kinds"][0], False),
                                            (column[1], pair["kinds"][1], True)):
                    if item is None:
                        continue
                    names = item[1] if isinstance(item, tuple) else [item]
                    for name in names:
                        fet = self.fet(name, kind)
                        self.orientation[name] = flipped
                        fets.append((fet, flipped))
                    if isinstance(item, tuple):
                        for end in (names[0], names[-1]):
                            half = self.circuit.fets[end]
                            rail = RAIL_NET[kind]
                            dummy = Fet(f"DUMMY_{end}", half.type, round(half.w / half.nf, 6), half.l, 1,
                                        rail, rail, rail, rail)
                            self.dummies[end] = dummy
                            fets.append((dummy, flipped))
        missing = set(self.circuit.fets) - set(self.orientation)
        if missing:
            raise LayoutError(f"no place in the floorplan for {', '.join(sorted(missing))}")
        return fets

    def fet(self, name, kind):
        if name not in self.circuit.fets:
            raise LayoutError(f"the floorplan names {name}, which the netlist does not hold")
        fet = self.circuit.fets[name]
        if fet.polarity != kind:
            raise LayoutError(f"{name} is a {fet.type} in a row of the other polarity")
        return fet

    def check_mirror(self):
        """Mirrored devices must match in size and in swapped nets."""
        for left, right in MIRROR_DEVICES:
            if left in self.circuit.fets:
                a, b = self.circuit.fets.get(left), self.circuit.fets.get(right)
                same = b is not None and (a.type, a.w, a.l, a.nf) == (b.type, b.w, b.l, b.nf)
                nets = b is not None and [mirror_net(n) for n in (a.drain, a.gate, a.source)] \
                    == [b.drain, b.gate, b.source]
            else:
                a, b = self.circuit.mims.get(left), self.circuit.mims.get(right)
                same = a is not None and b is not None and (a.w, a.l) == (b.w, b.l)
                nets = same and [mirror_net(a.top), mirror_net(a.bottom)] == [b.top, b.bottom]
            if not (same and nets):
                raise LayoutError(f"{left} and {right} are not mirror images in size and nets")

    # ------------------------------------------------------------ placement
    def target(self, row, device):
        """Leftmost x of the left anchor of device after the last one in row."""
        (left_kind, _), _ = device.anchors()
        if row.cursor is None:
            return EDGE
        kind, x = row.cursor
        if kind == "ring":
            return x + RING_CLEAR
        if kind == "gate" and left_kind == "gate":
            gap = GAP_GATES
        elif kind == "gate" or left_kind == "gate":
            gap = GAP_GATE
        else:
            gap = GAP_COLUMNS
        if row.devices and row.devices[-1].fet.type.endswith("_lvt") != device.fet.type.endswith("_lvt"):
            gap += GAP_VT
        return x + gap

    def put(self, row, device, x):
        (_, left_x), _ = device.anchors()
        device.x += x - left_x
        row.devices.append(device)
        _, row.cursor = device.anchors()

    def prepare(self, device):
        device.shape = self.shapes.get(device.key)
        if device.shape is None:
            raise LayoutError(f"no generated shape for {device.fet.name}")
        return device

    def column(self, names, rows):
        """Place one device in each row of the pair, left anchors aligned."""
        devices = []
        for name, row in zip(names, rows):
            if name is None:
                devices.append(None)
                continue
            fet = self.circuit.fets[name]
            side = "right" if name in GATE_RIGHT else "left"
            devices.append(self.prepare(Placed(fet, row.flipped, side, name in REVERSED)))
        if all(device.gate == "right" for device in devices if device):
            # right anchors aligned
            widths = {id(d): d.anchors()[1][1] - d.anchors()[0][1] for d in devices if d}
            right = max(self.target(row, d) + widths[id(d)] for row, d in zip(rows, devices) if d)
            for row, device in zip(rows, devices):
                if device:
                    self.put(row, device, right - widths[id(device)])
            return devices
        self.align(rows, devices)
        return devices

    def align(self, rows, devices, anchor="left"):
        """Place one column of the pair, with the pins that both rows share
        on the same x wherever the two devices allow it, and else with the
        anchors of one side aligned."""
        present = [(row, device) for row, device in zip(rows, devices) if device]
        shifts = [0] * len(present)
        if len(present) == 2:
            shifts[1] = self.meeting(present[0][1], present[1][1], anchor)
        lefts = [device.anchors()[0][1] - device.x for _, device in present]
        x = max(self.target(row, device) - left - shift
                for (row, device), left, shift in zip(present, lefts, shifts))
        for (row, device), left, shift in zip(present, lefts, shifts):
            self.put(row, device, x + shift + left)

    def meeting(self, lower, upper, anchor):
        """Origin of upper from that of lower that links the most pins.

        Devices of unequal gate length have unequal column pitches, so their
        left anchors no longer bring the shared pins together. The upper
        device then moves onto a shared column, and the nearer gate column
        is pushed out to meet the other, because the gate contact is drawn
        here and not by the generated cell."""
        lower.x = upper.x = 0
        shared = {net for _, net, _ in lower.pins()} & {net for _, net, _ in upper.pins()}
        shared -= set(RAIL_NET.values())
        side = 0 if anchor == "left" else 1
        anchored = lower.anchors()[side][1] - upper.anchors()[side][1]
        if not shared:
            return anchored

        candidates = [anchored] + sorted({a - b for a, net, kind in lower.pins() if net in shared
                                          for b, other, other_kind in upper.pins()
                                          if other == net and kind == other_kind == "column"})
        best = None
        for shift in candidates:
            lower.reach = upper.reach = 0
            upper.x = shift
            if lower.gate == upper.gate and lower.fet.gate == upper.fet.gate:
                outward = 1 if lower.gate == "right" else -1
                step = (upper.gate_x() - lower.gate_x()) * outward
                if step > 0:
                    lower.reach = step
                else:
                    upper.reach = -step
            met = len({(x, net) for x, net, _ in lower.pins() if net in shared}
                      & {(x, net) for x, net, _ in upper.pins()})
            if best is None or met > best[0]:
                best = (met, shift, lower.reach, upper.reach)
        _, shift, lower.reach, upper.reach = best
        lower.x = upper.x = 0
        return shift

    def ring_columns(self, entry, rows):
        groups = []
        for item in entry:
            if item is None:
                groups.append(None)
                continue
            if not isinstance(item, tuple):
                raise LayoutError("a ring can face only another ring or nothing")
            names = item[1]
            groups.append([self.dummies[names[0]]] + [self.circuit.fets[n] for n in names]
                          + [self.dummies[names[-1]]])
        length = max(len(group) for group in groups if group)
        if any(group and len(group) != length for group in groups):
            raise LayoutError("facing rings must hold the same number of devices")
        left = max(EDGE if row.cursor is None else row.cursor[1] + RING_CLEAR for row in rows)
        for row, group in zip(rows, groups):
            if group:
                row.cursor = ("ring", left)
        # Gates alternate sides, so each input gate strip sits between its
        # partner's gate strip and a source column, the same on both sides.
        middle = length // 2
        for index in range(length):
            outer = index if index < middle else length - 1 - index
            side = "left" if outer % 2 == 0 else "right"
            if index >= middle:
                side = "right" if side == "left" else "left"
            devices = [None if not group else self.prepare(Placed(group[index], row.flipped, side))
                       for row, group in zip(rows, groups)]
            self.align(rows, devices, "left" if index < middle else "right")
        right = max(row.cursor[1] for row, group in zip(rows, groups) if group) + RING_CLEAR
        for row, group in zip(rows, groups):
            if group:
                row.rings.append((left, right))
                row.cursor = ("ring", right)

    def place_pair(self, pair, first_index):
        rows = (Row(first_index, pair["kinds"][0], False), Row(first_index + 1, pair["kinds"][1], True))
        for names in pair["left_end"]:
            self.column(names, rows)
        half = [self.column(names, rows) for names in pair["half"]]
        for entry in pair["centre"]:
            if isinstance(entry[0], tuple) or isinstance(entry[1], tuple):
                self.ring_columns(entry, rows)
            else:
                self.column(entry, rows)

        # A ring centre sets the axis. Other centre columns are not symmetric
        # in themselves, and the axis sits where the innermost mirrored device
        # just clears them.
        if len(pair["centre"]) == 1 and rows[0].rings:
            left, right = rows[0].rings[-1]
            return rows, half, (left + right) // 2
        axis = 0
        for side, row in enumerate(rows):
            inner = [column[side] for column in half if column[side]]
            if not inner:
                continue
            device = inner[-1]
            image = self.image(device)
            needed = self.target(row, image)
            _, (_, right_x) = device.anchors()
            axis = max(axis, -(-(needed + right_x) // 2))
        if axis == 0:
            axis = (rows[0].cursor[1] + EDGE) // 2
        return rows, half, axis

    def image(self, device):
        """The mirrored partner of device, not yet placed."""
        shape = device.shape
        if shape.columns != [-x for x in reversed(shape.columns)] or shape.pad_x[0] != -shape.pad_x[1]:
            raise LayoutError(f"the generated cell of {device.fet.name} is not symmetric about its origin")
        fet = self.circuit.fets[MIRROR[device.fet.name]]

        # With an odd finger count the end columns are a source and a drain,
        # so the image starts with the other one.
        swap = len(shape.columns) % 2 == 0
        return self.prepare(Placed(fet, device.flipped, "right" if device.gate == "left" else "left",
                                   device.reversed != swap, reach=device.reach))

    def place_rows(self):
        placed = []
        for number, pair in enumerate(PAIRS):
            placed.append(self.place_pair(pair, 2 * number))
        self.axis = max(axis for _, _, axis in placed)

        for pair, (rows, half, axis) in zip(PAIRS, placed):
            for row in rows:
                row.shift(self.axis - axis)
            for column in reversed(half):
                for row, device in zip(rows, column):
                    if device is None:
                        continue
                    image = self.image(device)
                    image.x = 2 * self.axis - device.x
                    row.devices.append(image)
            for row in rows:
                edges = [device.anchors()[1] for device in row.devices]
                edges += [("ring", right) for _, right in row.rings]
                row.cursor = max(edges, key=lambda anchor: anchor[1])
            for names in pair["right_end"]:
                self.column(names, rows)
            self.rows += rows
            self.pairs.append(rows)

        # The capacitor stacks and trunks need room on both sides of the axis.
        stack = max(self.mim_shape(name).metal3[2] - self.mim_shape(name).metal3[0] for name in CAP_STACK)
        reach = TRUNKS[-1][1] + TRUNK_HALF + METAL3_SPACE + stack
        if self.axis < reach:
            for row in self.rows:
                row.shift(reach - self.axis)
            self.axis = reach
        self.width = max(max(row.cursor[1] for row in self.rows) + EDGE, self.axis + reach)

    # ------------------------------------------------------------ nets
    def row_pins(self, row):
        pins = {}
        for device in row.devices:
            for x, net, kind in device.pins():
                if net != row.rail_net:
                    pins.setdefault(net, []).append((x, kind, device))
        return pins

    def find_links(self):
        self.links = []          # (net, x, lower device, its kind, upper device, its kind)
        self.linked = set()      # (row index, x, net)
        for lower, upper in self.pairs:
            upper_pins = {}
            for net, pins in self.row_pins(upper).items():
                for x, kind, device in pins:
                    upper_pins[(net, x)] = (kind, device)
            for net, pins in self.row_pins(lower).items():
                for x, kind, device in pins:
                    if (net, x) in upper_pins:
                        upper_kind, upper_device = upper_pins[(net, x)]
                        self.links.append((net, x, device, kind, upper_device, upper_kind))
                        self.linked.add((lower.index, x, net))
                        self.linked.add((upper.index, x, net))

    def place_trunks(self):
        self.trunks = []
        for net, offset in TRUNKS:
            self.trunks.append((net, self.axis - offset))
            self.trunks.append((mirror_net(net), self.axis + offset))

        # CRES leaves its plates through stacks on the rtop and rbot tracks.
        shape = self.mim_shape(CAP_CENTRE)
        clear = shape.metal3[2] + CAPM_CLEAR + STACK_HALF
        mim = self.circuit.mims[CAP_CENTRE]
        self.stacks = {mim.top: (1, self.axis - clear), mim.bottom: (0, self.axis + clear)}

        rows = {row.index: row for row in self.rows}
        self.jumpers = {}
        for net, (low, high) in JUMPERS.items():
            pins = self.row_pins(rows[low]).get(net)
            if not pins:
                raise LayoutError(f"jumper net {net} has no pin in row {low}")
            self.jumpers[net] = (low, high, min(x for x, _, _ in pins))

    def row_points(self, row):
        """Track nets of row with the x of every point a track must reach."""
        pins = self.row_pins(row)
        points = {}
        for net, entries in pins.items():
            xs = [x for x, _, _ in entries]
            if net in LINKED_ONLY.get(row.index, ()):
                if any((row.index, x, net) not in self.linked for x in xs):
                    raise LayoutError(f"net {net} has a pin in row {row.index} that no link carries")
                continue
            if row.index in FLAT_ROWS and mirror_net(net) != net:
                loose = [x for x in xs if (row.index, x, net) not in self.linked]
                if not loose:
                    continue
                home = 1 if sum(x - self.axis for x in loose) > 0 else -1
                if any((x - self.axis) * home < 0 for x in loose):
                    raise LayoutError(f"net {net} has unlinked pins on both sides of row {row.index}")
                xs = [x for x in xs if (x - self.axis) * home > 0]
            points[net] = xs
        for net, x in self.trunks:
            if row.index in TRUNK_ROWS.get(net, ()):
                points.setdefault(net, []).append(x)
        for net, (index, x) in self.stacks.items():
            if index == row.index:
                points.setdefault(net, []).append(x)
        for net, (low, high, x) in self.jumpers.items():
            if row.index == low:
                loose = [at for at in points.get(net, []) if at != x and (low, at, net) not in self.linked]
                if any(at - x > JUMPER_REACH for at in loose):
                    raise LayoutError(f"jumper net {net} has unlinked pins in row {low} beyond the stub")
                points[net] = [x] + loose
            if row.index == high:
                points.setdefault(net, []).append(x)
        landing = {net for net, _ in self.trunks if row.index in TRUNK_ROWS.get(net, ())}
        landing |= {net for net, (index, _) in self.stacks.items() if index == row.index}
        landing |= {net for net, (low, high, _) in self.jumpers.items() if row.index in (low, high)}
        return {net: xs for net, xs in points.items() if len(xs) >= 2 or net in landing}

    def check_joins(self):
        """Every net must be joined across rows by a link, trunk or rail."""
        parent = {}

        def find(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        for net, x, lower, _, upper, _ in self.links:
            parent[find((net, self.row_of(upper)))] = find((net, self.row_of(lower)))
        for net, _ in self.trunks:
            rows = list(TRUNK_ROWS.get(net, ()))
            for index in rows[1:]:
                parent[find((net, index))] = find((net, rows[0]))
        for net, (low, high, _) in self.jumpers.items():
            parent[find((net, high))] = find((net, low))
        for row in self.rows:
            for device in row.devices:
                for _, net, _ in device.pins():
                    if net in RAIL_NET.values() and net != row.rail_net:
                        raise LayoutError(f"{device.fet.name} ties {net} in a row whose rail is {row.rail_net}")
        groups = {}
        for row in self.rows:
            for net in self.row_pins(row):
                groups.setdefault(net, set()).add(find((net, row.index)))
        for net, roots in groups.items():
            if len(roots) > 1:
                raise LayoutError(f"net {net} spans rows that no link or trunk joins")

    def row_of(self, device):
        for row in self.rows:
            if device in row.devices:
                return row.index
        raise LayoutError(f"{device.fet.name} is in no row")

    # ------------------------------------------------------------ tracks
    def assign_tracks(self):
        low, high = STRAP_X + STRAP_HALF + 28, self.width - STRAP_X - STRAP_HALF - 28
        for row in self.rows:
            points = self.row_points(row)
            spans = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END) for net, xs in points.items()}
            for net, (x0, x1) in spans.items():
                if x0 < low or x1 > high:
                    raise LayoutError(f"track {net} of row {row.index} runs into the VSS strap")

            groups = []
            done = set()
            split = set()
            for net in sorted(spans):
                if net in done:
                    continue
                other = mirror_net(net)
                if net in SPLIT_NETS.get(row.index, ()):
                    spans[net] = self.split_span(row, net, points[net])
                    split.add(net)
                    groups.append((net,))
                    done.add(net)
                    continue
                if other == net:
                    x0, x1 = spans[net]
                    jumper = net in self.jumpers and self.jumpers[net][0] == row.index
                    if not jumper and net not in SHORT_NETS:
                        x0, x1 = min(x0, 2 * self.axis - x1), max(x1, 2 * self.axis - x0)
                    spans[net] = (max(x0, low), min(x1, high))
                    groups.append((net,))
                    done.add(net)
                    continue
                if other not in spans:
                    raise LayoutError(f"net {net} needs a track in row {row.index} but {other} does not")
                first, second = (net, other) if [net, other] in [list(p) for p in MIRROR_NETS] else (other, net)
                a0, a1 = spans[first]
                b0, b1 = spans[second]
                x0, x1 = min(a0, 2 * self.axis - b1), max(a1, 2 * self.axis - b0)
                spans[first] = (x0, x1)
                spans[second] = (2 * self.axis - x1, 2 * self.axis - x0)
                groups.append((first, second))
                done |= {first, second}

            priority = [(net,) for net in self.jumpers] + TRACK_PRIORITY.get(row.index, [])

            def order(group):
                rank = priority.index(group) if group in priority else len(priority)
                if group[0] in SHORT_NETS:
                    rank += 1
                return rank, min(spans[net][0] for net in group), group
            groups.sort(key=order)

            # A short net that stays on one side must not run next to a
            # differential track, or it would couple to one net of the pair.
            lopsided = {net for net in SHORT_NETS
                        if net in spans and abs(sum(spans[net]) - 2 * self.axis) > TRACK_GAP}
            occupied = []
            differential = {}        # index -> intervals of differential tracks
            quiet = {}               # index -> intervals of lp and ln
            gap = CROSS_GAP.get(row.index, 1)
            row.tracks = {}
            row.crossings = []
            row.shields = []
            for group in groups:
                crossing = len(group) == 2 and spans[group[0]][0] < self.axis < spans[group[0]][1]
                if crossing and row.index in FLAT_ROWS:
                    raise LayoutError(f"{group[0]} and {group[1]} would cross under CRES in row {row.index}")
                if crossing:
                    first, second = group
                    a0, a1 = spans[first]
                    outer = (min(a0, 2 * self.axis - a1), max(a1, 2 * self.axis - a0))
                    need = {step: [outer] for step in range(1, gap)}
                    need[0] = [(a0, 2 * self.axis - a0)]
                    need[gap] = [(2 * self.axis - a1, a1)]
                elif group[0] in split:
                    x0, x1 = spans[group[0]]
                    need = {0: [(x0, x1), (2 * self.axis - x1, 2 * self.axis - x0)]}
                else:
                    need = {0: [spans[net] for net in group]}

                def blocked(index):
                    if not all(self.free(occupied, index + step, intervals) for step, intervals in need.items()):
                        return True
                    near = (index - 1, index + 1)
                    if group[0] in lopsided and not all(
                            self.free([differential.get(at, [])], 0, need[0]) for at in near):
                        return True
                    return group[0] in NOISY_NETS and not all(
                        self.free([quiet.get(at, [])], 0, need[0]) for at in near)

                index = 0
                while blocked(index):
                    index += 1
                for step, intervals in need.items():
                    while len(occupied) <= index + step:
                        occupied.append([])
                    occupied[index + step] += intervals
                    if len(group) == 2:
                        differential.setdefault(index + step, []).extend(intervals)
                    if group[0] in QUIET_NETS and step in (0, gap):
                        quiet.setdefault(index + step, []).extend(intervals)
                if crossing:
                    first, second = group
                    a0, a1 = spans[first]
                    axis = self.axis
                    step = (CROSS_STEP, 0) if (row.index, first) not in BRIDGE_SECOND else (0, CROSS_STEP)
                    row.tracks[first] = [(index, a0, axis - step[0]), (index + gap, axis + step[0], a1)]
                    row.tracks[second] = [(index + gap, 2 * axis - a1, axis - step[1]),
                                          (index, axis + step[1], 2 * axis - a0)]
                    row.crossings.append((first, second, index, gap))

                    # The indices between the two nets carry the rail, split
                    # at the axis where the jog passes.
                    for step in range(1, gap):
                        row.shields.append((index + step, outer[0], axis - SHIELD_CLEAR))
                        row.shields.append((index + step, axis + SHIELD_CLEAR, outer[1]))
                elif group[0] in split:
                    row.tracks[group[0]] = [(index,) + interval for interval in need[0]]
                else:
                    for net in group:
                        row.tracks[net] = [(index,) + spans[net]]
            row.count = max(len(occupied), 1)

            # Neighbouring crossovers alternate their bridges, which keeps two
            # of them apart on adjacent tracks but not three.
            styles = {}
            for number, (_, _, index, _) in enumerate(sorted(row.crossings, key=lambda c: c[2])):
                styles[index] = number % 2
            for index in styles:
                if index + 2 in styles and index + 4 in styles:
                    raise LayoutError(f"three crossovers meet in row {row.index}")
            row.crossings = [(first, second, index, gap, styles[index])
                             for first, second, index, gap in row.crossings]
            for first, second, index, _, _ in row.crossings:
                for net in (first, second):
                    for x, _, _ in self.row_pins(row)[net]:
                        if abs(x - self.axis) < CROSS_STEP + 60:
                            raise LayoutError(f"pin of {net} sits on the crossover of row {row.index}")

    def split_span(self, row, net, xs):
        """Left half of a track drawn as two mirrored segments."""
        left = [x for x in xs if x < self.axis]
        right = [2 * self.axis - x for x in xs if x > self.axis]
        if not left or sorted(left) != sorted(right):
            raise LayoutError(f"split net {net} of row {row.index} has no mirrored pins on both sides")
        x0, x1 = min(left) - TRACK_END, max(left) + TRACK_END
        if x1 + TRACK_GAP > self.axis:
            raise LayoutError(f"the halves of split net {net} meet at the axis in row {row.index}")
        return x0, x1

    @staticmethod
    def free(occupied, index, intervals):
        if index >= len(occupied):
            return True
        return all(x1 + TRACK_GAP < y0 or y1 + TRACK_GAP < x0
                   for x0, x1 in intervals for y0, y1 in occupied[index])

    def segment_at(self, row, net, x):
        for segment in row.tracks.get(net, []):
            if segment[1] <= x <= segment[2]:
                return segment
        return None

    # ------------------------------------------------------------ heights
    def place_heights(self, base):
        previous = None
        for lower, upper in self.pairs:
            for row in (lower, upper):
                tallest = max(d.shape.diff_y[1] - d.shape.diff_y[0] for d in row.devices)
                row.height = max(tallest, TRACK_FIRST * 2 + TRACK_PITCH * (row.count - 1))
                if row.flipped:
                    row.pads = max(d.shape.diff_y[0] - d.shape.bottom for d in row.devices)
                else:
                    row.pads = max(d.shape.top - d.shape.diff_y[1] for d in row.devices)

            if previous is None:
                lower.rail = base + TAP_HALF + WELL_MARGIN + 20
            elif previous.kind == lower.kind:
                lower.rail = previous.rail
            else:
                lower.rail = previous.outer() + ROW_GAP_WELL
            bottom = lower.rail + BAND_FROM_RAIL
            lower.band = (bottom, bottom + lower.height)
            lower.ring = lower.band[1] + lower.pads + RING_FROM_PADS

            bottom = lower.inner() + ROW_GAP_WELL + upper.pads
            if upper.rings:
                bottom += RING_FROM_PADS + TAP_HALF
            upper.band = (bottom, bottom + upper.height)
            upper.ring = upper.band[0] - upper.pads - RING_FROM_PADS
            upper.rail = upper.band[1] + BAND_FROM_RAIL

            for row in (lower, upper):
                for device in row.devices:
                    if row.flipped:
                        device.y = row.band[0] - device.shape.diff_y[0]
                    else:
                        device.y = row.band[1] - device.shape.diff_y[1]
            previous = upper

    def rows_top(self):
        return max(row.outer() for row in self.rows) + WELL_MARGIN

    def lowest_metal3(self):
        """Bottom of the metal3 that CRES must clear in the FIA rows."""
        lowest = []
        for row in self.rows:
            if row.index not in (0, 1):
                continue
            for net, x in self.trunks:
                if row.index in TRUNK_ROWS.get(net, ()):
                    lowest.append(row.track_y(self.segment_at(row, net, x)[0]) - 40)
            for first, second, index, gap, _ in row.crossings:
                lowest.append(min(row.track_y(index), row.track_y(index + gap)) - 38)
        return min(lowest)

    # ------------------------------------------------------------ capacitors
    def mim_shape(self, name):
        mim = self.circuit.mims[name]
        return self.shapes[("mim", mim.w, mim.l)]

    def place_caps(self):
        names = set(CAP_STACK) | {MIRROR[name] for name in CAP_STACK} | {CAP_CENTRE}
        if names != set(self.circuit.mims):
            raise LayoutError("the capacitor floorplan does not match the capacitors of the netlist")

        shape = self.mim_shape(CAP_CENTRE)
        top = self.lowest_metal3() - CAPM_CLEAR
        self.caps[CAP_CENTRE] = (shape, (self.axis, top - shape.metal3[3]), False)

        # left stack from the top down, each with its top plate lane below it
        self.lanes = {}
        edge = self.axis - TRUNKS[-1][1] - TRUNK_HALF - METAL3_SPACE
        y = self.rows_top()
        for name in CAP_STACK:
            shape = self.mim_shape(name)
            origin = (edge - shape.metal3[2], y - shape.metal3[3])
            self.caps[name] = (shape, origin, False)
            bottom = origin[1] + shape.metal3[1]
            self.lanes[name] = bottom - WIRE4_SPACE - WIRE4_HALF
            y = bottom - PLATE_SPACE
        self.stack_bottom = min(self.lanes.values()) - WIRE4_HALF
        for name in CAP_STACK:
            shape, (x, y), _ = self.caps[name]
            self.caps[MIRROR[name]] = (shape, (2 * self.axis - x, y), True)

        cres, (_, y), _ = self.caps[CAP_CENTRE]
        if self.stack_bottom - (y + cres.metal3[3]) < PLATE_SPACE:
            raise LayoutError("the capacitor stacks come too close to CRES")

    def cap_wires(self):
        """Lane and strip heights that each trunk must reach, by side."""
        reach = []
        for name in CAP_STACK:
            shape, (x, y), _ = self.caps[name]
            mim = self.circuit.mims[name]
            strip = y + (shape.strip[1] + shape.strip[3]) // 2
            for net, height in ((mim.top, self.lanes[name]), (mim.bottom, strip)):
                reach.append((net, -1, height))
                reach.append((mirror_net(net), 1, height))
        return reach

    # ------------------------------------------------------------ trunks
    def trunk_ranges(self):
        rows = {row.index: row for row in self.rows}
        wires = self.cap_wires()
        ranges = []
        for net, x in self.trunks:
            side = -1 if x < self.axis else 1
            ys = [height for wire, wire_side, height in wires if wire == net and wire_side == side]
            for index in TRUNK_ROWS.get(net, ()):
                row = rows[index]
                ys.append(row.track_y(self.segment_at(row, net, x)[0]))
            ranges.append((net, x, min(ys), max(ys)))
        return ranges

    # ------------------------------------------------------------ drawing
    def box(self, layer, x0, y0, x1, y1):
        self.paint.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def side_box(self, mirrored, layer, x0, y0, x1, y1):
        if mirrored:
            x0, x1 = 2 * self.axis - x0, 2 * self.axis - x1
        self.box(layer, x0, y0, x1, y1)

    def tap(self, kind, x0, y0, x1, y1):
        diff, contact = TAP[kind]
        self.box(diff, x0, y0, x1, y1)
        self.box(contact, x0 + 24, y0 + 24, x1 - 24, y1 - 24)
        if x1 - x0 > y1 - y0:
            self.box("locali", x0 + 8, y0 + 24, x1 - 8, y1 - 24)
        else:
            self.box("locali", x0 + 24, y0 + 8, x1 - 24, y1 - 8)

    def via1(self, x, y):
        self.box("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
        self.box("metal1", x - VIA1_HALF, y - VIA1_HALF - 6, x + VIA1_HALF, y + VIA1_HALF + 6)
        self.box("metal2", x - VIA1_HALF - 6, y - VIA1_HALF, x + VIA1_HALF + 6, y + VIA1_HALF)

    def via2(self, x, y):
        self.box("via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF)
        self.box("metal2", x - VIA2_HALF, y - 38, x + VIA2_HALF, y + 38)
        self.box("metal3", x - 38, y - 33, x + 38, y + 33)

    def via3(self, x, y):
        self.box("via3", x - VIA3_HALF, y - VIA3_HALF, x + VIA3_HALF, y + VIA3_HALF)
        self.box("metal4", x - 33, y - 33, x + 33, y + 33)
        self.box("metal3", x - 42, y - 32, x + 42, y + 32)

    def draw_row(self, row):
        rail = row.rail_net
        self.tap(row.kind, 40, row.rail - TAP_HALF, self.width - 40, row.rail + TAP_HALF)
        self.box("mcon", 70, row.rail - CONTACT_HALF, self.width - 70, row.rail + CONTACT_HALF)
        self.box("metal1", 40, row.rail - RAIL_METAL, self.width - 40, row.rail + RAIL_METAL)
        if row.kind == "p":
            low, high = sorted((row.outer(), row.inner()))
            self.box("nwell", 0, low - WELL_MARGIN, self.width, high + WELL_MARGIN)

        for device in row.devices:
            self.instances.append((device.fet.name, device.key, device.x, device.y, False))
            shape = device.shape
            for x, net, kind in device.pins():
                # A strip ends at its own track, or at the contact where the
                # pin has no track in this row, to keep signal metal short.
                segment = self.segment_at(row, net, x)
                near = device.pin_end(kind)
                if net == rail:
                    far = row.rail + (RAIL_METAL if row.flipped else -RAIL_METAL)
                elif segment is not None:
                    far = row.track_y(segment[0])
                else:
                    far = near
                if kind == "gate":
                    pad0, pad1 = device.y + shape.pad_y[0], device.y + shape.pad_y[1]
                    self.box("locali", min(x - CONTACT_HALF, device.x + shape.pad_x[0]), pad0,
                             max(x + CONTACT_HALF, device.x + shape.pad_x[1]), pad1)
                    self.box("mcon", x - CONTACT_HALF, pad0, x + CONTACT_HALF, pad1)
                    self.box("metal1", x - STRIP_HALF, pad0 - 12, x + STRIP_HALF, pad1 + 12)
                if far != near:
                    self.box("metal1", x - STRIP_HALF, near, x + STRIP_HALF, far)
                if segment is not None:
                    self.via1(x, row.track_y(segment[0]))

        for net, segments in row.tracks.items():
            half = NARROW_HALF if net in NARROW_NETS else TRACK_HALF
            for index, x0, x1 in segments:
                y = row.track_y(index)
                self.box("metal2", x0, y - half, x1, y + half)
        for first, second, index, gap, style in row.crossings:
            self.draw_crossing(row, first, index, gap, style)

        # rail shields
        rail_columns = [x for device in row.devices for x, net, kind in device.pins()
                        if net == rail and kind == "column"]
        for index, x0, x1 in row.shields:
            y = row.track_y(index)
            self.box("metal2", x0, y - NARROW_HALF, x1, y + NARROW_HALF)
            vias = [x for x in rail_columns if x0 + VIA1_HALF <= x <= x1 - VIA1_HALF]
            if not vias:
                raise LayoutError(f"the shield of row {row.index} meets no {rail} column")
            for x in vias:
                self.via1(x, y)

        for left, right in row.rings:
            low, high = sorted((row.rail, row.ring))
            for side in (left, right):
                self.tap(row.kind, side - TAP_HALF, low - TAP_HALF, side + TAP_HALF, high + TAP_HALF)
            self.tap(row.kind, left - TAP_HALF, row.ring - TAP_HALF, right + TAP_HALF, row.ring + TAP_HALF)

    def draw_crossing(self, row, first, index, gap, style):
        """One net bridges on metal3, the other jogs on metal2 at the axis."""
        axis = self.axis
        upper, lower = row.track_y(index), row.track_y(index + gap)
        if (row.index, first) in BRIDGE_SECOND:
            upper, lower = lower, upper
        left, right = axis - CROSS_STEP, axis + CROSS_STEP
        self.via2(left, upper)
        self.via2(right, lower)
        level = upper if style == 0 else lower
        turn = right if style == 0 else left
        self.box("metal3", left - 38, level - BRIDGE_HALF, right + 38, level + BRIDGE_HALF)
        self.box("metal3", turn - 38, min(upper, lower) - BRIDGE_HALF, turn + 38, max(upper, lower) + BRIDGE_HALF)
        self.box("metal2", axis - TRACK_HALF, min(upper, lower) - TRACK_HALF,
                 axis + TRACK_HALF, max(upper, lower) + TRACK_HALF)

        # The jog net takes a via2 in the corner that the bridge leaves free,
        # which evens out the two nets where this is the only crossover.
        if row.index in BALANCED_ROWS:
            x, y = (left, lower) if style == 0 else (right, upper)
            self.via2(x, y)
            self.box("metal3", x - 38, y - STUB_HALF, x + 38, y + STUB_HALF)

    def draw_links(self):
        for net, x, lower, lower_kind, upper, upper_kind in self.links:
            self.box("metal1", x - STRIP_HALF, lower.pin_end(lower_kind),
                     x + STRIP_HALF, upper.pin_end(upper_kind))

    def draw_straps(self):
        """VSS of the bottom rail joins the top rail along both cell edges."""
        rails = [row.rail for row in self.rows if row.rail_net == "VSS"]
        low, high = min(rails), max(rails)
        for x in (STRAP_X, self.width - STRAP_X):
            self.box("metal2", x - STRAP_HALF, low - 38, x + STRAP_HALF, high + 38)
            for y in (low, high):
                self.via1(x, y)

    def draw_jumpers(self):
        rows = {row.index: row for row in self.rows}
        for net, (low, high, x) in self.jumpers.items():
            ys = [rows[index].track_y(self.segment_at(rows[index], net, x)[0]) for index in (low, high)]
            for index in (low, high):
                if self.segment_at(rows[index], net, x)[0] != 0:
                    raise LayoutError(f"jumper {net} needs the track next to the rail in row {index}")
            self.box("metal2", x - TRACK_HALF, min(ys) - TRACK_HALF, x + TRACK_HALF, max(ys) + TRACK_HALF)

    def draw_trunks(self, ranges):
        rows = {row.index: row for row in self.rows}
        for net, x, low, high in ranges:
            self.box("metal3", x - TRUNK_HALF, low - 40, x + TRUNK_HALF, high + 40)
            for index in TRUNK_ROWS.get(net, ()):
                row = rows[index]
                self.via2(x, row.track_y(self.segment_at(row, net, x)[0]))

    def draw_caps(self):
        trunk = {(net, x < self.axis): x for net, x in self.trunks}
        for name in CAP_STACK:
            mim = self.circuit.mims[name]
            shape, (x, y), _ = self.caps[name]
            lane = self.lanes[name]
            for mirrored in (False, True):
                top = trunk[(mirror_net(mim.top) if mirrored else mim.top, not mirrored)]
                bottom = trunk[(mim.bottom, not mirrored)]
                if mirrored:
                    top, bottom = 2 * self.axis - top, 2 * self.axis - bottom

                # top plate drops to its lane below the capacitor
                exit_x = x + (shape.plate[0] + shape.plate[2]) // 2
                self.side_box(mirrored, "metal4", exit_x - WIRE4_HALF, lane - WIRE4_HALF,
                              exit_x + WIRE4_HALF, y + shape.plate[1] + 20)
                self.side_box(mirrored, "metal4", exit_x - WIRE4_HALF, lane - WIRE4_HALF,
                              top + 33, lane + WIRE4_HALF)
                self.side_via3(mirrored, top, lane)

                # bottom plate leaves its contact strip towards the axis
                middle = y + (shape.strip[1] + shape.strip[3]) // 2
                self.side_box(mirrored, "metal4", x + shape.strip[0] - 16, middle - WIRE4_HALF,
                              bottom + 33, middle + WIRE4_HALF)
                self.side_via3(mirrored, bottom, middle)

        for name, (shape, (x, y), mirrored) in self.caps.items():
            mim = self.circuit.mims[name]
            self.instances.append((name, ("mim", mim.w, mim.l), x, y, mirrored))
        self.draw_centre_cap()

    def side_via3(self, mirrored, x, y):
        self.via3(2 * self.axis - x if mirrored else x, y)

    def draw_centre_cap(self):
        """CRES reaches its rtop and rbot tracks through stacks beside it."""
        shape, (x, y), _ = self.caps[CAP_CENTRE]
        mim = self.circuit.mims[CAP_CENTRE]
        rows = {row.index: row for row in self.rows}
        for net, (index, stack_x) in self.stacks.items():
            row = rows[index]
            track = row.track_y(self.segment_at(row, net, stack_x)[0])
            self.via2(stack_x, track)
            self.via3(stack_x, track)
            self.box("metal3", stack_x - STACK_HALF, track - 45, stack_x + STACK_HALF, track + 45)
            if net == mim.top:
                middle = y + (shape.plate[1] + shape.plate[3]) // 2
                self.box("metal4", stack_x - 33, track + 33, stack_x + 33, middle - WIRE4_HALF)
                self.box("metal4", stack_x - 33, middle - WIRE4_HALF, x + shape.plate[0] + 20, middle + WIRE4_HALF)
            else:
                # A plate too short for the track is reached by a jog up or
                # down the stack, as the top plate is.
                low, high = y + shape.strip[1] + WIRE4_HALF, y + shape.strip[3] - WIRE4_HALF
                if low > high:
                    raise LayoutError(f"the contact strip of {CAP_CENTRE} is too short for a wire")
                level = min(max(track, low), high)
                if level != track:
                    self.box("metal4", stack_x - 33, min(track, level) - WIRE4_HALF,
                             stack_x + 33, max(track, level) + WIRE4_HALF)
                self.box("metal4", x + shape.strip[0] - 16, level - WIRE4_HALF, stack_x + 33, level + WIRE4_HALF)

    def place_labels(self, ranges):
        for port in self.circuit.ports:
            trunks = [entry for entry in ranges if entry[0] == port]
            if trunks:
                _, x, low, high = trunks[0]
                middle = (low + high) // 2
                self.labels.append((port, "metal3", x - TRUNK_HALF, middle - 40, x + TRUNK_HALF, middle + 40))
                continue
            rails = [row for row in self.rows if row.rail_net == port]
            if rails:
                rail = rails[0].rail
                self.labels.append((port, "metal1", 260, rail - RAIL_METAL, 460, rail + RAIL_METAL))
                continue
            tracks = [(row, row.tracks[port][0]) for row in self.rows if port in row.tracks]
            links = [link for link in self.links if link[0] == port]
            if not tracks and links:
                _, x, lower, lower_kind, upper, upper_kind = links[0]
                self.labels.append((port, "metal1", x - STRIP_HALF, lower.pin_end(lower_kind),
                                    x + STRIP_HALF, upper.pin_end(upper_kind)))
                continue
            if not tracks:
                raise LayoutError(f"port {port} has no trunk, rail, track or link to carry its label")
            row, (index, x0, x1) = tracks[0]
            y = row.track_y(index)
            self.labels.append((port, "metal2", x0, y - TRACK_HALF, min(x1, x0 + 100), y + TRACK_HALF))

    # ------------------------------------------------------------ whole cell
    def build(self):
        self.place_rows()
        self.find_links()
        self.place_trunks()
        self.check_joins()
        self.assign_tracks()

        # CRES hangs below the FIA rows by as much as the trunks above it
        # need, so the rows are placed once, then raised to make room.
        self.place_heights(0)
        self.place_caps()
        shape, (_, y), _ = self.caps[CAP_CENTRE]
        bottom = y + shape.metal3[1]
        if bottom < 0:
            self.place_heights(-bottom)
            self.caps = {}
            self.place_caps()

        ranges = self.trunk_ranges()
        self.height = self.rows_top()
        for row in self.rows:
            self.draw_row(row)
        self.draw_links()
        self.draw_straps()
        self.draw_jumpers()
        self.draw_caps()
        self.draw_trunks(ranges)
        self.place_labels(ranges)
        return self

    def area_um2(self):
        return self.width * self.height * UNIT * UNIT

    def port_class(self, port):
        """LEF use and direction of a port."""
        supplies = {"VDD": "power", "VSS": "ground"}
        if port in supplies:
            return supplies[port], "inout"

        # A port is driven only through a channel whose other end is a supply.
        # A pass device between two signals (the reset gates on INP and INN)
        # drives nothing, and an output may still feed a gate inside.
        fets = self.circuit.fets.values()
        channels = [(fet.drain, fet.source) for fet in fets] + [(fet.source, fet.drain) for fet in fets]
        if any(end == port and other in supplies for end, other in channels):
            return "signal", "output"
        if any(fet.gate == port for fet in fets):
            return "signal", "input"
        raise LayoutError(f"port {port} reaches no gate and no driver, so its direction is unknown")

    # ------------------------------------------------------------ Tcl
    def tcl(self, name, outputs):
        lines = ["drc off", "units internal", "snap internal", f"cellname create {name}", f"load {name}", ""]
        cells = {}
        devices = {d.key: d for row in self.rows for d in row.devices}
        lines.append("# device cells")
        for instance, key, _, _, _ in self.instances:
            if key in cells:
                continue
            variable = f"cell{len(cells)}"
            cells[key] = variable
            if key[0] == "fet":
                device = devices[key]
                lines.append(f"set {variable} [magic::gencell_makecell sky130::sky130_fd_pr__"
                             f"{device.fet.type} {fet_parameters(device.fet, device.flipped)}]")
            else:
                mim = self.circuit.mims[instance]
                lines.append(f"set {variable} [magic::gencell_makecell "
                             f"sky130::sky130_fd_pr__cap_mim_m3_1 {mim_parameters(mim)}]")

        lines += ["", f"load {name}", "box values 0 0 0 0", "", "# placement"]
        for instance, key, x, y, mirrored in self.instances:
            lines.append(f"getcell ${cells[key]} child 0 0 parent {um(x)} {um(y)}")
            if mirrored:
                # The capacitor cell is symmetric about its origin in
                # outline, so the flip keeps it in place.
                lines.append("sideways")
            lines.append(f"identify {instance}")

        lines += ["", "# wiring"]
        for layer, x0, y0, x1, y1 in self.paint:
            lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
            lines.append(f"paint {layer}")

        lines += ["", "# ports"]
        for index, port in enumerate(self.circuit.ports, start=1):
            use, direction = self.port_class(port)
            for net, layer, x0, y0, x1, y1 in self.labels:
                if net == port:
                    lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
                    lines.append(f"label {port} c {layer}")
                    lines.append(f"port make {index}")
                    lines.append(f"port {port} use {use}")
                    lines.append(f"port {port} class {direction}")

        lines += ["", "# outputs", "select top cell", f"save {outputs['mag']}", "writeall force",
                  f"gds write {outputs['gds']}", f"lef write {outputs['lef']}",
                  'puts "ODELA_DONE"', "quit -noprompt", ""]
        return "\n".join(lines)
