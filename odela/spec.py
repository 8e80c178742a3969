# ----------------------------------------------------------------------------
# spec.py
# Sizing specification read by odela size
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from odela import kit, lut, netlist
from odela.kit import OdelaError

# ---------------------------------------------------------------- keys

TOP_KEYS        = {"cell", "sizing", "limits", "grid", "length_grid", "objective", "constraint", "floor",
                   "variable", "start", "front", "check", "study"}
OBJECTIVE_KEYS  = {"row", "corners"}
CONSTRAINT_KEYS = {"row", "corners", "margin", "model_margin"}
FLOOR_KEYS      = {"min", "max", "about", "points"}
VARIABLE_KEYS   = {"devices", "capacitors", "field", "range"}
START_KEYS      = {"evaluations", "step"}
FRONT_KEYS      = {"population", "generations"}
CHECK_KEYS      = {"corners"}
STUDY_KEYS      = {"tran_corners", "noise_corners"}

DEVICE_FIELDS   = ("w", "l", "nf")
CAPACITOR_FIELD = "side"

# The hand model reads currents from the tables of odela lut, so a length or
# finger width outside them cannot be evaluated.
TABLE_LENGTH    = 1.0            # um, longest length of make lut
TABLE_FINGER    = max(lut.DEFAULT_WIDTHS)

GRID_TOLERANCE  = 1e-9


# ---------------------------------------------------------------- parts

@dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    vdd:         float
    temperature: float


@dataclass(frozen=True)
class Row:
    name:  str
    low:   float | None
    high:  float | None
    unit:  str

    def target(self, margin):
        """The row's limit tightened by margin, in the row's own unit."""
        if self.high is not None:
            return ("max", self.high - margin)
        return ("min", self.low + margin)


@dataclass(frozen=True)
class Constraint:
    row:          Row
    corners:      tuple
    margin:       float
    model_margin: float


@dataclass(frozen=True)
class Floor:
    name:   str
    sense:  str                  # min or max
    value:  float
    about:  str
    points: tuple                # (corner name, i-Vcm) pairs


@dataclass(frozen=True)
class Variable:
    name:    str
    table:   str                 # device or capacitor
    members: tuple
    field:   str
    low:     float
    high:    float

    @property
    def integer(self):
        return self.field == "nf"


@dataclass
class Spec:
    path:        Path
    cell:        str
    sizing_path: Path
    limits_path: Path
    sizing:      dict
    grid:        float
    length_grid: float
    corners:     dict
    rows:        dict
    objective:   Row
    objective_corners: tuple
    constraints: list
    floors:      list
    variables:   list
    start:       dict = field(default_factory=dict)
    front:       dict = field(default_factory=dict)
    check:       dict = field(default_factory=dict)
    study:       dict = field(default_factory=dict)


# ---------------------------------------------------------------- reading helpers

def _table(data, key, where, keys, required=()):
    entry = data.get(key, {})
    if not isinstance(entry, dict):
        raise OdelaError(f"{where}: [{key}] must be a table")
    _keys(entry, f"{where}: [{key}]", keys, required)
    return entry


def _keys(entry, where, keys, required=()):
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise OdelaError(f"{where} has unknown key {', '.join(unknown)}")
    missing = [key for key in required if key not in entry]
    if missing:
        raise OdelaError(f"{where} lacks {', '.join(missing)}")


def _count(value, label, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise OdelaError(f"{label} must be an integer of at least {least}, not {value!r}")
    return value


def _names(value, label):
    if not isinstance(value, list) or not value \
            or not all(isinstance(item, str) and item for item in value):
        raise OdelaError(f"{label} must be a list of names")
    if len(set(value)) != len(value):
        raise OdelaError(f"{label} names one item twice")
    return tuple(value)


def _on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < GRID_TOLERANCE * max(1.0, value / grid)


# ---------------------------------------------------------------- limits file

def read_limits(path):
    """Corners and binding rows of a specification table."""
    data = kit.read_toml(path, "limits file")
    corners, rows = {}, {}
    for entry in data.get("corner", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise OdelaError(f"{path}: a [[corner]] lacks its name")
        name = entry["name"]
        process = entry.get("process")
        if process not in kit.CORNERS:
            raise OdelaError(f"{path}: corner {name} has unknown process {process!r}")
        corners[name] = Corner(name, process,
                               kit.positive(entry.get("vdd"), f"{path}: corner {name} vdd"),
                               kit.number(entry.get("temp", 27), f"{path}: corner {name} temp"))
    for entry in data.get("spec", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise OdelaError(f"{path}: a [[spec]] lacks its name")
        if entry.get("stretch", False):
            continue
        name = entry["name"]
        low  = entry.get("min")
        high = entry.get("max")
        if low is None and high is None:
            raise OdelaError(f"{path}: row {name} has neither min nor max")
        rows[name] = Row(name,
                         None if low is None else kit.number(low, f"{path}: {name} min"),
                         None if high is None else kit.number(high, f"{path}: {name} max"),
                         str(entry.get("unit", "")))
    if not corners or not rows:
        raise OdelaError(f"{path}: no corner or no binding row")
    return corners, rows


# ---------------------------------------------------------------- sections

def _corner_list(value, corners, label):
    names = _names(value, label)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise OdelaError(f"{label} names unknown corner {', '.join(unknown)}")
    return names


def _row(name, rows, where, limits_path):
    if not isinstance(name, str) or name not in rows:
        raise OdelaError(f"{where} names no binding row of {limits_path}: {name!r}")
    return rows[name]


def _margin(entry, key, where):
    value = kit.number(entry.get(key, 0.0), f"{where} {key}")
    if value < 0:
        raise OdelaError(f"{where} {key} is {value:g}, but a margin may only tighten a limit")
    return value


def _constraints(data, rows, corners, path, limits_path, objective):
    entries = data.get("constraint", [])
    if not isinstance(entries, list):
        raise OdelaError(f"{path}: constraint must be an array of tables [[constraint]]")
    found, seen = [], set()
    for index, entry in enumerate(entries, 1):
        where = f"{path}: constraint {index}"
        if not isinstance(entry, dict):
            raise OdelaError(f"{where} must be a table")
        _keys(entry, where, CONSTRAINT_KEYS, ("row",))
        row = _row(entry["row"], rows, where, limits_path)
        if row.name == objective.name or row.name in seen:
            raise OdelaError(f"{where}: row {row.name} is the objective or named twice")
        seen.add(row.name)
        names = _corner_list(entry.get("corners", ["tt"]), corners, f"{where} corners")
        found.append(Constraint(row, names, _margin(entry, "margin", where),
                                _margin(entry, "model_margin", where)))
    return found


def _floors(data, corners, path):
    floors = data.get("floor", {})
    if not isinstance(floors, dict):
        raise OdelaError(f"{path}: [floor] must be a table of tables")
    found = []
    for name, entry in floors.items():
        where = f"{path}: floor {name}"
        if not isinstance(entry, dict):
            raise OdelaError(f"{where} must be a table")
        _keys(entry, where, FLOOR_KEYS, ("points",))
        senses = [key for key in ("min", "max") if key in entry]
        if len(senses) != 1:
            raise OdelaError(f"{where} needs exactly one of min and max")
        points = entry["points"]
        if not isinstance(points, list) or not points:
            raise OdelaError(f"{where} points must be a list of [corner, i-Vcm] pairs")
        pairs = []
        for point in points:
            if not isinstance(point, list) or len(point) != 2 or point[0] not in corners:
                raise OdelaError(f"{where} point {point!r} is not a [corner, i-Vcm] pair "
                                 "of known corner")
            vcm = kit.number(point[1], f"{where} i-Vcm")
            if not 0 < vcm < corners[point[0]].vdd:
                raise OdelaError(f"{where} i-Vcm {vcm:g} V lies outside the supply "
                                 f"of {point[0]}")
            pairs.append((point[0], vcm))
        found.append(Floor(name, senses[0], kit.number(entry[senses[0]], f"{where} {senses[0]}"),
                           str(entry.get("about", "")), tuple(pairs)))
    return found


def _range(entry, where):
    bounds = entry.get("range")
    if not isinstance(bounds, list) or len(bounds) != 2:
        raise OdelaError(f"{where} range must be [low, high]")
    low, high = (kit.number(value, f"{where} range") for value in bounds)
    if not low < high:
        raise OdelaError(f"{where} range [{low:g}, {high:g}] is empty")
    return low, high


def _variables(data, sizing, grids, path, sizing_path):
    tables = data.get("variable", {})
    if not isinstance(tables, dict) or not tables:
        raise OdelaError(f"{path}: no [variable.NAME] table")
    found = []
    for name, entry in tables.items():
        where = f"{path}: variable {name}"
        if not isinstance(entry, dict):
            raise OdelaError(f"{where} must be a table")
        _keys(entry, where, VARIABLE_KEYS, ("field", "range"))
        kinds = [key for key in ("devices", "capacitors") if key in entry]
        if len(kinds) != 1:
            raise OdelaError(f"{where} needs exactly one of devices and capacitors")
        table = "device" if kinds[0] == "devices" else "capacitor"
        members = _names(entry[kinds[0]], f"{where} {kinds[0]}")
        unknown = [member for member in members if member not in sizing[table]]
        if unknown:
            raise OdelaError(f"{where} names unknown {table} {', '.join(unknown)} "
                             f"of {sizing_path}")
        fields = DEVICE_FIELDS if table == "device" else (CAPACITOR_FIELD,)
        if entry["field"] not in fields:
            raise OdelaError(f"{where} field {entry['field']!r} is not one of "
                             f"{', '.join(fields)} of a {table}")
        low, high = _range(entry, where)
        variable = Variable(name, table, members, entry["field"], low, high)
        if variable.integer and not (low.is_integer() and high.is_integer()):
            raise OdelaError(f"{where} range of fingers must be whole numbers")
        grid = grids[variable.field == "l"]
        if not variable.integer and not (_on_grid(low, grid) and _on_grid(high, grid)):
            raise OdelaError(f"{where} range [{low:g}, {high:g}] is off the {grid:g} um grid")
        found.append(variable)

    taken = {}
    for variable in found:
        for member in variable.members:
            key = (variable.table, member, variable.field)
            if key in taken:
                raise OdelaError(f"{path}: {member} {variable.field} is set by both "
                                 f"{taken[key]} and {variable.name}")
            taken[key] = variable.name
    return found


# ---------------------------------------------------------------- kit ranges

def _committed(variable, sizing):
    """The committed value of a variable, the same on every member."""
    values = set()
    for member in variable.members:
        entry = sizing[variable.table][member]
        values.add(entry["w"] if variable.field == CAPACITOR_FIELD else entry[variable.field])
        if variable.field == CAPACITOR_FIELD and entry["w"] != entry["l"]:
            raise OdelaError(f"variable {variable.name}: capacitor {member} is not square")
    if len(values) != 1:
        raise OdelaError(f"variable {variable.name}: its members differ in "
                         f"{variable.field} in the committed sizing")
    return float(values.pop())


def _fingers(spec, member):
    """Least and greatest finger count that a device can take under the spec."""
    for variable in spec.variables:
        if variable.field == "nf" and member in variable.members:
            return int(variable.low), int(variable.high)
    count = spec.sizing["device"][member]["nf"]
    return count, count


def check_ranges(spec):
    """Every range inside the kit's rules and the tables, around the committed value."""
    mim = kit.device(netlist.MIM_DEVICE)
    for variable in spec.variables:
        where = f"{spec.path}: variable {variable.name} range [{variable.low:g}, {variable.high:g}]"
        committed = _committed(variable, spec.sizing)
        if not variable.low <= committed <= variable.high:
            raise OdelaError(f"{where} leaves out the committed {committed:g}")
        if variable.table == "capacitor":
            if variable.low < mim.w_min:
                raise OdelaError(f"{where} lies outside the kit: {mim.model} sides "
                                 f"start at {mim.w_min:g} um")
            continue
        for member in variable.members:
            device = kit.device(spec.sizing["device"][member]["type"])
            least, most = _fingers(spec, member)
            entry = spec.sizing["device"][member]
            if variable.field == "nf":
                if variable.low < 1:
                    raise OdelaError(f"{where} lies outside the kit: a device has one finger "
                                     "or more")
                if entry["w"] / variable.high < device.w_min:
                    raise OdelaError(f"{where} lies outside the kit: {member} fingers "
                                     f"would be narrower than {device.w_min:g} um")
            elif variable.field == "w":
                if variable.low / most < device.w_min:
                    raise OdelaError(f"{where} lies outside the kit: {member} fingers would "
                                     f"be narrower than {device.w_min:g} um")
                if variable.high / least > TABLE_FINGER:
                    raise OdelaError(f"{where} lies outside the tables: {member} fingers "
                                     f"would be wider than {TABLE_FINGER:g} um")
            else:
                if variable.low < device.l_min:
                    raise OdelaError(f"{where} lies outside the kit: {device.name} is at "
                                     f"least {device.l_min:g} um long")
                if variable.high > TABLE_LENGTH:
                    raise OdelaError(f"{where} lies outside the tables, which end at "
                                     f"{TABLE_LENGTH:g} um")


# ---------------------------------------------------------------- loading

def load(path):
    """The sizing specification, with its limits file and committed sizing read and checked."""
    path = Path(path)
    data = kit.read_toml(path, "sizing specification")
    _keys(data, str(path), TOP_KEYS, ("cell", "sizing", "limits", "objective"))
    for key in ("cell", "sizing", "limits"):
        if not isinstance(data[key], str) or not data[key]:
            raise OdelaError(f"{path}: {key} must be a name or path")
    if data["cell"] != netlist.CELL:
        raise OdelaError(f"{path}: odela size knows only the cell {netlist.CELL}, "
                         f"not {data['cell']!r}")
    grid = kit.positive(data.get("grid", 0.005), f"{path}: grid")
    length_grid = kit.positive(data.get("length_grid", grid), f"{path}: length_grid")
    if not _on_grid(length_grid, grid):
        raise OdelaError(f"{path}: length_grid {length_grid:g} um is off the {grid:g} um grid")

    limits_path = Path(data["limits"])
    if not limits_path.is_file():
        raise OdelaError(f"{path}: limits file not found: {limits_path}")
    corners, rows = read_limits(limits_path)

    sizing_path = Path(data["sizing"])
    sizing = netlist.check_sizing(netlist.load_sizing(sizing_path), sizing_path)

    entry = _table(data, "objective", str(path), OBJECTIVE_KEYS, ("row", "corners"))
    objective = _row(entry["row"], rows, f"{path}: objective", limits_path)
    if objective.high is None:
        raise OdelaError(f"{path}: objective row {objective.name} has no max to minimise")
    objective_corners = _corner_list(entry["corners"], corners, f"{path}: objective corners")

    start = _table(data, "start", str(path), START_KEYS)
    front = _table(data, "front", str(path), FRONT_KEYS)
    check = _table(data, "check", str(path), CHECK_KEYS)
    study = _table(data, "study", str(path), STUDY_KEYS)
    step = kit.positive(start.get("step", 0.15), f"{path}: start step")
    if step > 1:
        raise OdelaError(f"{path}: start step is a share of each range, at most 1")

    spec = Spec(
        path=path, cell=data["cell"], sizing_path=sizing_path, limits_path=limits_path,
        sizing=sizing, grid=grid, length_grid=length_grid, corners=corners, rows=rows,
        objective=objective, objective_corners=objective_corners,
        constraints=_constraints(data, rows, corners, path, limits_path, objective),
        floors=_floors(data, corners, path),
        variables=_variables(data, sizing, (grid, length_grid), path, sizing_path),
        start={"evaluations": _count(start.get("evaluations", 60), f"{path}: start evaluations"),
               "step": step},
        front={"population": _count(front.get("population", 24), f"{path}: front population", 4),
               "generations": _count(front.get("generations", 12),
                                     f"{path}: front generations", 0)},
        check={"corners": _corner_list(check.get("corners", ["tt"]), corners,
                                       f"{path}: check corners")},
        study={key: _corner_list(study.get(key, ["tt"]), corners, f"{path}: study {key}")
               for key in ("tran_corners", "noise_corners")},
    )
    check_ranges(spec)
    if spec.start["evaluations"] < len(spec.variables) + 2:
        raise OdelaError(f"{path}: start evaluations must be at least the "
                         f"{len(spec.variables)} variables plus 2")
    return spec
