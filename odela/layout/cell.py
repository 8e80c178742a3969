# ----------------------------------------------------------------------------
# cell.py
# Placement and routing of the comparator cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .circuit import Fet
from .errors import LayoutError
from .geometry import UNIT, fet_key, fet_parameters, mim_parameters, um

# ---------------------------------------------------------------- floorplan
# Each pair is a lower row with its gates on top and an upper row with its
# gates below, so that the two face each other. The entries are columns, the
# lower device first. Where a column holds two devices whose pins line up
# on the same net, the two are joined by a straight metal1 link. A ring entry
# is an ABBA pair, which gets a dummy at each end and a closed tap ring.
PAIRS = [
    ("n", "p", [
        ("MXN",   None),
        (("ring", ["MN1A", "MN2A", "MN2B", "MN1B"]), ("ring", ["MP1A", "MP2A", "MP2B", "MP1B"])),
        ("MXP",   None),
        ("MSN",   "MSP"),
        ("MRN",   "MRP"),
        ("MCK1N", "MCK1P"),
    ]),
    ("p", "n", [
        ("MCK2P", "MCK2N"),
        ("MCK3P", "MCK3N"),
        ("MCK4P", "MCK4N"),
        ("MH",    "MRLP"),
        (None,    "MRLN"),
        ("MI1",   "MRA"),
        ("MI2",   "MRB"),
        ("MLPP",  "MLNP"),
        ("MLPN",  "MLNN"),
        ("MB1PP", "MB1PN"),
        ("MB2PP", "MB2PN"),
        ("MB1NP", "MB1NN"),
        ("MB2NP", "MB2NN"),
    ]),
]

# Capacitor rows left of the trunks, from the bottom up. The capacitors of
# one row abut, so they share the bottom plate net. The column right of the
# trunks is stacked from the bottom up as well.
CAP_ROWS  = [["CXN", "CXP"], ["CRES"]]
CAP_RIGHT = ["CSP", "CSN"]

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
EDGE           = 100    # cell edge to the first device column
TAP_HALF       = 41
CONTACT_HALF   = 17
STRIP_HALF     = 23
RAIL_METAL     = 33
BAND_FROM_RAIL = 100
TRACK_PITCH    = 96
TRACK_HALF     = 26
TRACK_FIRST    = 40
TRACK_END      = 46
VIA1_HALF      = 26
VIA2_HALF      = 28
VIA3_HALF      = 32
TRUNK_HALF     = 38
TRUNK_PITCH    = 144
TRUNK_CLEAR    = 160    # vertical clearance of two trunks in one column
RING_FROM_PADS = 80
ROW_GAP_WELL   = 110
WELL_MARGIN    = 40
WIRE4_HALF     = 34
WIRE4_SPACE    = 60
METAL3_SPACE   = 90     # wide metal3 needs 0.4 um
PLATE_SPACE    = 250    # bottom plates 1.2 um apart, capm 1.34 um from other metal3
RIGHT_GAP      = 240    # last trunk to the plates right of it
WIRE4_PITCH    = 128


@dataclass
class Placed:
    fet:     Fet
    flipped: bool
    gate:    str            # side of the gate column, "left" or "right"
    shape:   object = None
    x:       int = 0        # origin of the generated cell
    y:       int = 0

    @property
    def key(self):
        return ("fet",) + fet_key(self.fet, self.flipped)

    def columns(self):
        return [self.x + column for column in self.shape.columns]

    def gate_x(self):
        columns = self.columns()
        return columns[0] - GATE_OFFSET if self.gate == "left" else columns[-1] + GATE_OFFSET

    def pins(self):
        pins = [(x, self.fet.source if i % 2 == 0 else self.fet.drain, "column")
                for i, x in enumerate(self.columns())]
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
    kind:     str
    flipped:  bool
    devices:  list = field(default_factory=list)
    rings:    list = field(default_factory=list)     # (left, right) side centres
    cursor:   tuple = None
    tracks:   dict = field(default_factory=dict)     # net -> (index, x0, x1)
    count:    int = 1
    height:   int = 0
    rail:     int = 0
    band:     tuple = (0, 0)
    pads:     int = 0       # reach of gate contacts past the band
    ring:     int = 0       # centre of the ring side that faces the pair

    @property
    def rail_net(self):
        return RAIL_NET[self.kind]

    def track_y(self, index):
        return self.band[0] + TRACK_FIRST + index * TRACK_PITCH

    def inner(self):
        """Edge of the row on the side that faces its pair."""
        if self.flipped:
            return self.ring - TAP_HALF if self.rings else self.band[0] - self.pads
        return self.ring + TAP_HALF if self.rings else self.band[1] + self.pads

    def outer(self):
        return self.rail + TAP_HALF if self.flipped else self.rail - TAP_HALF


class Layout:
    def __init__(self, circuit):
        self.circuit = circuit
        self.shapes = {}
        self.paint = []          # (layer, x0, y0, x1, y1)
        self.instances = []      # (name, key, x, y)
        self.labels = []         # (net, layer, x0, y0, x1, y1)
        self.rows = []
        self.pairs = []
        self.caps = {}
        self.trunks = {}
        self.width = 0
        self.height = 0

    # ------------------------------------------------------------ devices
    def floorplan_fets(self):
        """Every transistor to be drawn with its orientation, dummies included."""
        self.dummies = {}
        self.orientation = {}
        fets = []
        for lower_kind, upper_kind, columns in PAIRS:
            for column in columns:
                for item, kind, flipped in ((column[0], lower_kind, False), (column[1], upper_kind, True)):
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

    def column(self, items, sides=("left", "left")):
        """Place one device in each row of the pair, gate columns aligned."""
        devices = [None if fet is None else self.prepare(Placed(fet, row.flipped, side))
                   for fet, row, side in zip(items, self.pair, sides)]
        x = max(self.target(row, device) for row, device in zip(self.pair, devices) if device)
        for row, device in zip(self.pair, devices):
            if device:
                self.put(row, device, x)

    def place_rows(self):
        for lower_kind, upper_kind, columns in PAIRS:
            self.pair = (Row(lower_kind, False), Row(upper_kind, True))
            for entry in columns:
                if isinstance(entry[0], tuple) or isinstance(entry[1], tuple):
                    self.ring_columns(entry)
                else:
                    self.column([None if name is None else self.circuit.fets[name] for name in entry])
            self.rows += self.pair
            self.pairs.append(self.pair)
        self.rows_width = max(row.cursor[1] for row in self.rows) + EDGE

    def ring_columns(self, entry):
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
        left = max(EDGE if row.cursor is None else row.cursor[1] + RING_CLEAR for row in self.pair)
        for row, group in zip(self.pair, groups):
            if group:
                row.cursor = ("ring", left)
        middle = length // 2
        for index in range(length):
            side = "left" if index < middle else "right"
            self.column([group[index] if group else None for group in groups], (side, side))
        right = max(row.cursor[1] for row, group in zip(self.pair, groups) if group) + RING_CLEAR
        for row, group in zip(self.pair, groups):
            if group:
                row.rings.append((left, right))
                row.cursor = ("ring", right)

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

    def plan_nets(self):
        """Decide which nets need a metal3 trunk and which rows need a track."""
        for index, row in enumerate(self.rows):
            for device in row.devices:
                for _, net, _ in device.pins():
                    if net in RAIL_NET.values() and net != row.rail_net:
                        raise LayoutError(f"{device.fet.name} ties {net} in a row whose rail is {row.rail_net}")
        row_of = {id(device): index for index, row in enumerate(self.rows) for device in row.devices}
        groups = {}
        for index, row in enumerate(self.rows):
            for net, pins in self.row_pins(row).items():
                groups.setdefault(net, {})[index] = len(pins)
        parent = {}

        def find(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node
        for net, _, lower, _, upper, _ in self.links:
            parent[find((net, row_of[id(upper)]))] = find((net, row_of[id(lower)]))

        cap_nets = {net for mim in self.circuit.mims.values() for net in (mim.top, mim.bottom)}
        self.trunk_nets = set()
        for net, rows in groups.items():
            components = {find((net, index)) for index in rows}
            if len(components) > 1 or net in cap_nets:
                self.trunk_nets.add(net)
        for net in RAIL_NET.values():
            rails = {self.rail_key(row) for row in self.rows if row.rail_net == net}
            if len(rails) > 1 or net in cap_nets:
                self.trunk_nets.add(net)

        self.track_nets = []
        for index, row in enumerate(self.rows):
            nets = []
            for net, count in groups.items():
                if index not in count:
                    continue
                if count[index] >= 2 or net in self.trunk_nets:
                    nets.append(net)
                elif not any(link[0] == net for link in self.links):
                    raise LayoutError(f"net {net} has a single pin and nothing else joins it")
            self.track_nets.append(nets)

    def rail_key(self, row):
        """Index of the row that owns the rail, which a lower row shares with
        the upper row below it when both have the same polarity."""
        index = self.rows.index(row)
        if not row.flipped and index > 0 and self.rows[index - 1].kind == row.kind:
            return index - 1
        return index

    # ------------------------------------------------------------ tracks
    def assign_tracks(self):
        for row, nets in zip(self.rows, self.track_nets):
            pins = self.row_pins(row)
            intervals = []
            for net in nets:
                xs = [x for x, _, _ in pins[net]]
                if net in self.trunks:
                    xs.append(self.trunks[net])
                intervals.append((min(xs) - TRACK_END, max(xs) + TRACK_END, net))
            intervals.sort()
            ends = []
            row.tracks = {}
            for x0, x1, net in intervals:
                for index, end in enumerate(ends):
                    if end + 30 < x0:
                        ends[index] = x1
                        break
                else:
                    index = len(ends)
                    ends.append(x1)
                row.tracks[net] = (index, x0, x1)
            row.count = max(len(ends), 1)

    def place_heights(self):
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
                lower.rail = TAP_HALF + WELL_MARGIN + 20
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

    # ------------------------------------------------------------ capacitors
    def place_caps(self):
        names = [name for row in CAP_ROWS for name in row] + CAP_RIGHT
        if sorted(names) != sorted(self.circuit.mims):
            raise LayoutError("the capacitor floorplan does not match the capacitors of the netlist")
        y = 0
        self.lanes = {}
        previous = []
        for names in CAP_ROWS:
            bottoms = {self.circuit.mims[name].bottom for name in names}
            if len(bottoms) != 1:
                raise LayoutError(f"capacitors {', '.join(names)} share a row but not a bottom plate net")
            below = y
            y += WIRE4_SPACE if previous else 0
            for name in names:
                self.lanes[name] = y + WIRE4_HALF
                y += WIRE4_PITCH
            if previous:
                y = max(y, below + PLATE_SPACE)
            x = 0
            top = y
            for name in names:
                shape = self.mim_shape(name)
                origin = (x - shape.metal3[0], y - shape.metal3[1])
                self.caps[name] = (shape, origin)
                x = origin[0] + shape.metal3[2]
                top = max(top, origin[1] + shape.metal3[3])
            y = top
            previous = names
        self.cap_width = max(origin[0] + shape.metal3[2] for shape, origin in self.caps.values())
        self.cap_height = y

        # wires that leave the left column, for the right column to avoid
        self.left_wires = list(self.lanes.values())
        for names in CAP_ROWS:
            shape, (_, y) = self.caps[names[-1]]
            self.left_wires.append(y + (shape.strip[1] + shape.strip[3]) // 2)

    def mim_shape(self, name):
        mim = self.circuit.mims[name]
        return self.shapes[("mim", mim.w, mim.l)]

    def place_right_caps(self, ceiling):
        """Stack the right column clear of the wires of the left column.

        Each capacitor there has its lane below it for the bottom plate."""
        shapes = [self.mim_shape(name) for name in CAP_RIGHT]
        offsets = []
        wires = []
        y = WIRE4_PITCH
        for shape in shapes:
            offset = y - shape.metal3[1]
            offsets.append(offset)
            wires += [offset + (shape.plate[1] + shape.plate[3]) // 2, y - WIRE4_PITCH + WIRE4_HALF]
            y += shape.metal3[3] - shape.metal3[1] + PLATE_SPACE
        height = y - PLATE_SPACE
        # The column may rise above the rows, which only makes the cell taller.
        highest = max(ceiling - height, 0) + max(self.left_wires) + WIRE4_PITCH
        for base in range(0, highest + 1, 10):
            if all(abs(base + wire - left) >= WIRE4_PITCH for wire in wires for left in self.left_wires):
                break
        x = self.right_x
        self.right_lanes = {}
        for name, shape, offset in zip(CAP_RIGHT, shapes, offsets):
            self.caps[name] = (shape, (x - shape.metal3[0], base + offset))
            self.right_lanes[name] = base + offset + shape.metal3[1] - WIRE4_PITCH + WIRE4_HALF
        self.right_top = base + height

    # ------------------------------------------------------------ trunks
    def trunk_ranges(self):
        ranges = {}
        for row in self.rows:
            for net, (index, _, _) in row.tracks.items():
                if net in self.trunk_nets:
                    ranges.setdefault(net, []).append(row.track_y(index))
            if row.rail_net in self.trunk_nets:
                ranges.setdefault(row.rail_net, []).append(row.rail)
        for name, (shape, (x, y)) in self.caps.items():
            mim = self.circuit.mims[name]
            if name in self.lanes:
                ranges.setdefault(mim.top, []).append(self.lanes[name])
                ranges.setdefault(mim.bottom, []).append(y + (shape.strip[1] + shape.strip[3]) // 2)
            else:
                ranges.setdefault(mim.top, []).append(y + (shape.plate[1] + shape.plate[3]) // 2)
                ranges.setdefault(mim.bottom, []).append(self.right_lanes[name])
        return {net: (min(ys), max(ys)) for net, ys in ranges.items()}

    def place_trunks(self, ranges):
        start = self.cap_width + METAL3_SPACE + 42
        columns = []
        self.trunks = {}
        for net in sorted(self.trunk_nets, key=lambda n: (ranges.get(n, (0, 0))[0], n)):
            low, high = ranges.get(net, (0, 10 ** 9))
            for index, end in enumerate(columns):
                if end + TRUNK_CLEAR < low:
                    columns[index] = high
                    break
            else:
                index = len(columns)
                columns.append(high)
            self.trunks[net] = start + index * TRUNK_PITCH
        self.right_x = start + (len(columns) - 1) * TRUNK_PITCH + 42 + RIGHT_GAP
        width = max(shape.metal3[2] - shape.metal3[0] for shape in map(self.mim_shape, CAP_RIGHT))
        self.trunk_width = self.right_x + width

    # ------------------------------------------------------------ drawing
    def box(self, layer, x0, y0, x1, y1):
        self.paint.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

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
        self.box("metal1", 60, row.rail - RAIL_METAL, self.width - 60, row.rail + RAIL_METAL)
        if row.kind == "p":
            low, high = sorted((row.outer(), row.inner()))
            self.box("nwell", 0, low - WELL_MARGIN, self.width, high + WELL_MARGIN)

        for device in row.devices:
            self.instances.append((device.fet.name, device.key, device.x, device.y))
            shape = device.shape
            for x, net, kind in device.pins():
                if net == rail:
                    far = row.rail + (RAIL_METAL if row.flipped else -RAIL_METAL)
                else:
                    far = row.band[1] if row.flipped else row.band[0]
                near = device.pin_end(kind)
                if kind == "gate":
                    pad0, pad1 = device.y + shape.pad_y[0], device.y + shape.pad_y[1]
                    self.box("locali", min(x - CONTACT_HALF, device.x + shape.pad_x[0]), pad0,
                             max(x + CONTACT_HALF, device.x + shape.pad_x[1]), pad1)
                    self.box("mcon", x - CONTACT_HALF, pad0, x + CONTACT_HALF, pad1)
                self.box("metal1", x - STRIP_HALF, near, x + STRIP_HALF, far)
                if net in row.tracks:
                    self.via1(x, row.track_y(row.tracks[net][0]))

        for net, (index, x0, x1) in row.tracks.items():
            y = row.track_y(index)
            self.box("metal2", x0, y - TRACK_HALF, x1, y + TRACK_HALF)
            if net in self.trunks:
                self.via2(self.trunks[net], y)

        for left, right in row.rings:
            low, high = sorted((row.rail, row.ring))
            for side in (left, right):
                self.tap(row.kind, side - TAP_HALF, low - TAP_HALF, side + TAP_HALF, high + TAP_HALF)
            self.tap(row.kind, left - TAP_HALF, row.ring - TAP_HALF, right + TAP_HALF, row.ring + TAP_HALF)

        if rail in self.trunks:
            x = self.trunks[rail]
            self.via1(x, row.rail)
            self.via2(x, row.rail)
            self.box("metal2", x - 38, row.rail - 38, x + 38, row.rail + 38)

    def draw_links(self):
        for net, x, lower, lower_kind, upper, upper_kind in self.links:
            self.box("metal1", x - STRIP_HALF, lower.pin_end(lower_kind),
                     x + STRIP_HALF, upper.pin_end(upper_kind))

    def draw_caps(self):
        for name, (shape, (x, y)) in self.caps.items():
            mim = self.circuit.mims[name]
            self.instances.append((name, ("mim", mim.w, mim.l), x, y))
            top = self.trunks[mim.top]
            if name in self.lanes:
                # top plate drops to its lane below the row
                lane = self.lanes[name]
                exit_x = x + (shape.plate[0] + shape.plate[2]) // 2
                self.box("metal4", exit_x - WIRE4_HALF, lane - WIRE4_HALF,
                         exit_x + WIRE4_HALF, y + shape.plate[1] + 20)
                self.box("metal4", exit_x - WIRE4_HALF, lane - WIRE4_HALF, top + 33, lane + WIRE4_HALF)
                self.via3(top, lane)
            else:
                # top plate leaves to the left, bottom plate strip drops to the lane below
                middle = y + (shape.plate[1] + shape.plate[3]) // 2
                self.box("metal4", top - 33, middle - WIRE4_HALF, x + shape.plate[0] + 20, middle + WIRE4_HALF)
                self.via3(top, middle)
                lane = self.right_lanes[name]
                bottom = self.trunks[mim.bottom]
                self.box("metal4", x + shape.strip[0] - 16, lane - WIRE4_HALF,
                         x + shape.strip[2] + 16, y + shape.strip[1])
                self.box("metal4", bottom - 33, lane - WIRE4_HALF, x + shape.strip[2] + 16, lane + WIRE4_HALF)
                self.via3(bottom, lane)

        # shared bottom plate of a left row leaves from the strip of its last capacitor
        for names in CAP_ROWS:
            mim = self.circuit.mims[names[-1]]
            shape, (x, y) = self.caps[names[-1]]
            middle = y + (shape.strip[1] + shape.strip[3]) // 2
            trunk = self.trunks[mim.bottom]
            self.box("metal4", x + shape.strip[0] - 16, middle - WIRE4_HALF, trunk + 33, middle + WIRE4_HALF)
            self.via3(trunk, middle)

    def draw_trunks(self, ranges):
        for net, x in self.trunks.items():
            low, high = ranges[net]
            self.box("metal3", x - TRUNK_HALF, low - 40, x + TRUNK_HALF, high + 40)

    def place_labels(self, ranges):
        for port in self.circuit.ports:
            if port in self.trunks:
                x = self.trunks[port]
                low, high = ranges[port]
                middle = (low + high) // 2
                self.labels.append((port, "metal3", x - TRUNK_HALF, middle - 40, x + TRUNK_HALF, middle + 40))
                continue
            rails = [row for row in self.rows if row.rail_net == port]
            if rails:
                rail = rails[0].rail
                self.labels.append((port, "metal1", 60, rail - RAIL_METAL, 260, rail + RAIL_METAL))
                continue
            tracks = [(row, row.tracks[port]) for row in self.rows if port in row.tracks]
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
        self.plan_nets()
        self.place_caps()

        # Trunks share a column where their heights do not overlap, and the
        # heights follow from the tracks, so the plan is repeated until the
        # ranges it was made with still hold.
        ranges = {}
        for _ in range(4):
            self.place_trunks(ranges)
            self.assign_tracks()
            self.place_heights()
            self.place_right_caps(self.rows_top())
            new = self.trunk_ranges()
            if new == ranges:
                break
            ranges = new
        else:
            ranges = {}
            self.place_trunks(ranges)
            self.assign_tracks()
            self.place_heights()
            self.place_right_caps(self.rows_top())
            ranges = self.trunk_ranges()

        self.width = max(self.rows_width, self.trunk_width)
        self.height = max(self.rows_top(), self.cap_height, self.right_top)
        for row in self.rows:
            self.draw_row(row)
        self.draw_links()
        self.draw_caps()
        self.draw_trunks(ranges)
        self.place_labels(ranges)
        return self

    def rows_top(self):
        return max(row.outer() for row in self.rows) + WELL_MARGIN

    def area_um2(self):
        return self.width * self.height * UNIT * UNIT

    def port_class(self, port):
        """LEF use and direction, an input being a port that drives gates only."""
        supplies = {"VDD": "power", "VSS": "ground"}
        if port in supplies:
            return supplies[port], "inout"
        terminals = [(fet.drain, fet.source, fet.gate) for fet in self.circuit.fets.values()]
        if any(port in (drain, source) for drain, source, _ in terminals):
            return "signal", "output"
        return "signal", "input"

    # ------------------------------------------------------------ Tcl
    def tcl(self, name, outputs):
        lines = ["drc off", "units internal", "snap internal", f"cellname create {name}", f"load {name}", ""]
        cells = {}
        devices = {d.key: d for row in self.rows for d in row.devices}
        lines.append("# device cells")
        for instance, key, _, _ in self.instances:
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
        for instance, key, x, y in self.instances:
            lines.append(f"getcell ${cells[key]} child 0 0 parent {um(x)} {um(y)}")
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
