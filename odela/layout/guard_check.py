# ----------------------------------------------------------------------------
# guard_check.py
# Guard-ring check of device groups on a GDS
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from odela.kit import OdelaError, check_kit

EXIT_FAIL  = 1
EXIT_ERROR = 2

# Contacts further than this outside the inner edge of a ring side do not
# count for that side.
SIDE_DEPTH_UM = 1.0

# ---------------------------------------------------------------- layers
# GDS layer and datatype of the layers that the check reads
KIT = "sky130A"
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "capm":  (89, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

# Label and pin datatypes of each conductor
TEXTS = {
    "li":   ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
    "met5": ((72, 5), (72, 16)),
}

TAP_NAMES = {"p": "p+", "n": "n+"}


class GuardError(OdelaError):
    """The check cannot run: a missing or unreadable input."""


# ---------------------------------------------------------------- rules

@dataclass(frozen=True)
class Ring:
    name:     str
    polarity: str            # "n" or "p", of the guarded transistors
    gates:    tuple
    tap:      str            # "p" or "n"
    net:      str


@dataclass(frozen=True)
class Rules:
    kit:           str
    cell:          str
    contact_pitch: float     # um
    rings:         tuple


def load_rules(path):
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"rules file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GuardError(f"rules file {path} does not parse: {error}")

    known = {"kit", "cell", "contact_pitch_um", "ring"}
    unknown = set(data) - known
    if unknown:
        raise GuardError(f"rules file {path} has unknown keys: {', '.join(sorted(unknown))}")
    for key in ("kit", "cell"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise GuardError(f"rules file {path} has a missing or bad {key}")
    try:
        check_kit(data["kit"])
    except OdelaError as error:
        raise GuardError(f"rules file {path}: {error}")
    if data["kit"] != KIT:
        raise GuardError(f"rules file {path}: the check knows the layers of {KIT} only")
    pitch = data.get("contact_pitch_um")
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or not pitch > 0:
        raise GuardError(f"rules file {path} has a missing or bad contact_pitch_um")

    entries = data.get("ring")
    if not isinstance(entries, list) or not entries:
        raise GuardError(f"rules file {path} lists no [[ring]]")
    rings = []
    for number, entry in enumerate(entries, start=1):
        where = f"ring {number} of {path}"
        if not isinstance(entry, dict):
            raise GuardError(f"{where} is not a table")
        extra = set(entry) - {"name", "polarity", "gates", "tap", "net"}
        if extra:
            raise GuardError(f"{where} has unknown keys: {', '.join(sorted(extra))}")
        for key in ("name", "net"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise GuardError(f"{where} has a missing or bad {key}")
        for key in ("polarity", "tap"):
            if entry.get(key) not in ("n", "p"):
                raise GuardError(f"{where} has {key} {entry.get(key)!r}, not 'n' or 'p'")
        gates = entry.get("gates")
        if (not isinstance(gates, list) or not gates
                or not all(isinstance(gate, str) and gate for gate in gates)):
            raise GuardError(f"{where} has a missing or bad gates list")
        rings.append(Ring(entry["name"], entry["polarity"], tuple(gates), entry["tap"], entry["net"]))
    names = [ring.name for ring in rings]
    if len(set(names)) != len(names):
        raise GuardError(f"rules file {path} names a ring twice")
    return Rules(data["kit"], data["cell"], float(pitch), tuple(rings))


# ---------------------------------------------------------------- layout

class Layout:
    """Flat regions of one cell, with its nets found from the port labels."""

    def __init__(self, gds_path, cell_name):
        import klayout.db as db
        self.db = db

        path = Path(gds_path)
        if not path.is_file():
            raise GuardError(f"GDS not found: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise GuardError(f"GDS {path} cannot be read: {' '.join(str(error).split())}")
        if not self.layout.has_cell(cell_name):
            raise GuardError(f"GDS {path} has no cell {cell_name}")
        self.cell = self.layout.cell(cell_name)
        self.dbu = self.layout.dbu

        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            self.regions[name] = (db.Region() if index is None
                                  else db.Region(self.cell.begin_shapes_rec(index)).merged())
        if all(region.is_empty() for region in self.regions.values()):
            raise GuardError(f"GDS {path} has no shapes on the {KIT} layers in {cell_name}")
        self.gates = (self.regions["poly"] & self.regions["diff"]).merged()
        self.extract()

    def extract(self):
        db = self.db
        layout = self.layout
        net = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.cell, []))

        def make(name):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                return net.make_layer(name)
            return net.make_layer(index, name)

        layers = {name: make(name) for name in LAYERS}

        # The diffusion runs through the channel, so only its parts outside
        # the poly conduct, and a via3 on capm joins the top plate, not metal3.
        source_drain = layers["diff"] - layers["poly"]
        net.register(source_drain, "source_drain")
        via3_plain = layers["via3"] - layers["capm"]
        net.register(via3_plain, "via3_plain")
        via3_plate = layers["via3"] & layers["capm"]
        net.register(via3_plate, "via3_plate")

        conductors = [source_drain, layers["tap"], layers["poly"], layers["licon"], layers["li"],
                      layers["mcon"], layers["met1"], layers["via"], layers["met2"], layers["via2"],
                      layers["met3"], via3_plain, via3_plate, layers["capm"], layers["met4"],
                      layers["via4"], layers["met5"]]
        for layer in conductors:
            net.connect(layer)
        joins = [(source_drain, "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
                 ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", via3_plain), (via3_plain, "met4"),
                 ("capm", via3_plate), (via3_plate, "met4"), ("met4", "via4"), ("via4", "met5")]
        for first, second in joins:
            first = layers[first] if isinstance(first, str) else first
            second = layers[second] if isinstance(second, str) else second
            net.connect(first, second)

        for metal, texts in TEXTS.items():
            for number, (layer, datatype) in enumerate(texts):
                index = layout.find_layer(layer, datatype)
                if index is None:
                    continue
                text = net.make_text_layer(index, f"{metal}_text{number}")
                net.connect(layers[metal], text)

        net.extract_netlist()
        self.netlist = net
        self.layers = layers

    def net_names(self, layer, point):
        """Label names of the net under point (database units), empty if unnamed."""
        found = self.netlist.probe_net(self.layers[layer],
                                       self.db.DPoint(point.x * self.dbu, point.y * self.dbu))
        if found is None or not found.name:
            return set()
        return {name.strip() for name in found.name.split(",") if name.strip()}

    def inside_point(self, polygon):
        """A point inside polygon, taken from its first convex piece."""
        piece = next(iter(self.db.Region(polygon).decompose_convex_to_region().each()))
        return piece.bbox().center()

    def um(self, value):
        return value * self.dbu


# ---------------------------------------------------------------- geometry

def hole_polygons(db, polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosing(db, region, group):
    """(polygon, hole) pairs of region whose hole holds the whole group."""
    found = []
    for polygon in region.each():
        for hole in hole_polygons(db, polygon):
            if (group - db.Region(hole)).is_empty():
                found.append((polygon, hole))
    found.sort(key=lambda item: (item[1].area(), item[1].bbox().left, item[1].bbox().bottom))
    return found


def side_steps(db, hole, contacts, depth):
    """(edge, steps) for each side of the hole, the steps between neighbouring contacts.

    The corners of the hole count as ends of each side, so a side must have
    a contact within one pitch of each end."""
    for edge in hole.each_edge():
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        if dx != 0 and dy != 0:
            raise GuardError(f"ring side {edge} is not Manhattan")
        horizontal = dy == 0
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        probe = db.Point(middle.x, middle.y + 1) if horizontal else db.Point(middle.x + 1, middle.y)
        outward = -1 if hole.inside(probe) else 1
        if horizontal:
            low, high, level = min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x), edge.p1.y
            positions = [c.x for c in contacts
                         if low - depth <= c.x <= high + depth and 0 <= (c.y - level) * outward <= depth]
        else:
            low, high, level = min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y), edge.p1.x
            positions = [c.y for c in contacts
                         if low - depth <= c.y <= high + depth and 0 <= (c.x - level) * outward <= depth]
        points = sorted(positions + [low, high])
        yield edge, [second - first for first, second in zip(points, points[1:])]


def widest_pitch(db, hole, contacts, depth):
    """Widest step between neighbouring contacts along any side, and that side."""
    worst = (-1, None)
    for edge, steps in side_steps(db, hole, contacts, depth):
        if max(steps) > worst[0]:
            worst = (max(steps), edge)
    return worst


# ---------------------------------------------------------------- check

@dataclass
class Verdict:
    ring:   Ring
    passed: bool
    text:   str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.ring.name}: {self.text}"


def typed_taps(layout):
    regions = layout.regions
    return {"p": ((regions["tap"] & regions["psdm"]) - regions["nwell"]).merged(),
            "n": ((regions["tap"] & regions["nsdm"]) & regions["nwell"]).merged()}


def find_group(layout, ring):
    """Gate regions of the group's transistors and their diffusion islands."""
    db = layout.db
    regions = layout.regions
    implant = regions["nsdm"] if ring.polarity == "n" else regions["psdm"]
    chosen = db.Region()
    count = 0
    for gate in layout.gates.each():
        single = db.Region(gate)
        if (single & implant).is_empty():
            continue
        if layout.net_names("poly", layout.inside_point(gate)) & set(ring.gates):
            chosen.insert(gate)
            count += 1
    return count, regions["diff"].interacting(chosen).merged()


def judge_ring(layout, ring, polygon, hole, pitch):
    """Problems of one closed ring of the right type, empty when it is good."""
    db = layout.db
    regions = layout.regions
    body = db.Region(polygon)
    problems = []

    if not enclosing(db, (regions["li"] & body).merged(), db.Region(hole)):
        problems.append("li1 on the ring is open")

    # Dummies tie their gates to the ring's net, so only other gates are foreign.
    foreign = set()
    for gate in layout.gates.interacting(db.Region(hole)).each():
        names = layout.net_names("poly", layout.inside_point(gate))
        if not names & (set(ring.gates) | {ring.net}):
            foreign |= names or {"an unlabelled net"}
    if foreign:
        problems.append(f"the ring also holds transistors with gates on {', '.join(sorted(foreign))} "
                        f"(not its own ring)")

    # A contact counts only under li1, which carries the ring's current.
    contacts = [box.bbox().center() for box in regions["licon"].inside(body & regions["li"]).each()]
    if not contacts:
        problems.append("the ring has no tap contacts (uncontacted)")
        return problems, None

    depth = round(SIDE_DEPTH_UM / layout.dbu)
    step, edge = widest_pitch(db, hole, contacts, depth)
    limit = round(pitch / layout.dbu)
    if step > limit:
        problems.append(f"contact pitch {layout.um(step):.3f} um along the side from "
                        f"({layout.um(edge.p1.x):.3f}, {layout.um(edge.p1.y):.3f}) to "
                        f"({layout.um(edge.p2.x):.3f}, {layout.um(edge.p2.y):.3f}) um, "
                        f"limit {pitch:.3f} um")

    names = layout.net_names("tap", contacts[0])
    if ring.net not in names:
        found = ", ".join(sorted(names)) if names else "an unlabelled net"
        problems.append(f"the ring is on {found}, not on {ring.net}")
    return problems, layout.um(step)


def check_ring(layout, ring, pitch):
    db = layout.db
    count, group = find_group(layout, ring)
    if count == 0:
        return Verdict(ring, False, f"no {ring.polarity}-type transistor has its gate on "
                                    f"{' or '.join(ring.gates)}, so the group is not found")

    tap = TAP_NAMES[ring.tap]
    taps = typed_taps(layout)
    wanted, other = taps[ring.tap], taps["n" if ring.tap == "p" else "p"]
    candidates = enclosing(db, wanted, group)
    if not candidates:
        if enclosing(db, other, group):
            wrong = TAP_NAMES["n" if ring.tap == "p" else "p"]
            return Verdict(ring, False, f"the closed ring around the group is {wrong} tap, "
                                        f"not {tap} (wrong type)")
        if enclosing(db, layout.regions["tap"], group):
            return Verdict(ring, False, f"the closed tap ring around the group is not {tap} "
                                        f"all round (wrong type)")
        box = group.bbox()
        near = wanted.interacting(db.Region(box.enlarged(round(SIDE_DEPTH_UM / layout.dbu) * 2)))
        if not near.is_empty() and near.bbox().contains(box.p1) and near.bbox().contains(box.p2):
            return Verdict(ring, False, f"no closed {tap} tap ring around the group, "
                                        f"the {tap} tap around it is open")
        return Verdict(ring, False, f"no closed {tap} tap ring around the group (missing)")

    first = None
    for polygon, hole in candidates:
        problems, step = judge_ring(layout, ring, polygon, hole, pitch)
        if not problems:
            return Verdict(ring, True, f"closed {tap} tap ring on {ring.net} around {count} gates "
                                       f"of {', '.join(ring.gates)}, widest contact pitch "
                                       f"{step:.3f} um (limit {pitch:.3f} um)")
        if first is None:
            first = problems
    return Verdict(ring, False, "; ".join(first))


def check(gds_path, rules_path):
    rules = load_rules(rules_path)
    layout = Layout(gds_path, rules.cell)
    return [check_ring(layout, ring, rules.contact_pitch) for ring in rules.rings]


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odela.layout.guard_check",
                                     description="Check the guard rings of device groups on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--rules", required=True, help="guard-ring rules TOML")
    arguments = parser.parse_args(argv)
    try:
        verdicts = check(arguments.gds, arguments.rules)
    except GuardError as error:
        print(f"guard check: error: {error}", file=sys.stderr)
        return EXIT_ERROR

    for verdict in verdicts:
        print(verdict.line())
    failed = [verdict.ring.name for verdict in verdicts if not verdict.passed]
    if failed:
        print(f"guard check: FAIL, {len(failed)} of {len(verdicts)} rings ({', '.join(failed)})")
        return EXIT_FAIL
    print(f"guard check: PASS, {len(verdicts)} rings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
