# ----------------------------------------------------------------------------
# size.py
# Hand-model start and noise-energy front of odela size
# ----------------------------------------------------------------------------

import copy
import csv
import io
import math
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from odela import model, netlist
from odela.kit import OdelaError

# ---------------------------------------------------------------- objective
# The start, the front and the study all take their objective from here.

DIRECTION = "minimize"


def objective(figures):
    """The figure every search of odela size minimises."""
    value = figures["objective"]
    return value if DIRECTION == "minimize" else -value


# ---------------------------------------------------------------- model figures
# Each row the hand model can stand in for, in the row's unit.

OBJECTIVE_VCM = 0.6

# The area is the frame of the floorplan that the layout generator lays out
# for the sizing, which encloses the GDS outline. The hand model's sum of
# device areas does not follow the widths of the layout's rows.

AREA = "layout frame"

MODEL_FIGURES = {
    "noise":        lambda figures: figures["noise"]["total"] * 1e6,
    "delay":        lambda figures: figures["delay"] * 1e9,
    "energy":       lambda figures: figures["energy"] * 1e12,
    "area":         lambda figures: figures[AREA],
    "offset_sigma": lambda figures: figures["offset"]["total"] * 1e3,
    "sense":        lambda figures: 1.0 if figures["gain"] > 0 else 0.0,
}
FLOOR_FIGURES = {
    "gain_int":     lambda figures: figures["gain"],
}

FAILED = math.inf


def check_model_rows(spec):
    for name in [spec.objective.name] + [item.row.name for item in spec.constraints]:
        if name not in MODEL_FIGURES:
            raise OdelaError(f"{spec.path}: the hand model has no figure for row {name}")
    for floor in spec.floors:
        if floor.name not in FLOOR_FIGURES:
            raise OdelaError(f"{spec.path}: the hand model has no figure for floor {floor.name}")


def points(spec):
    """Every (corner, i-Vcm) at which the hand model is evaluated, in a fixed order."""
    found = [(corner, OBJECTIVE_VCM) for corner in spec.objective_corners]
    for item in spec.constraints:
        found += [(corner, OBJECTIVE_VCM) for corner in item.corners]
    for floor in spec.floors:
        found += list(floor.points)
    return list(dict.fromkeys(found))


def conditions(spec, corner, vcm):
    entry = spec.corners[corner]
    return model.conditions(corner=entry.process, vdd=entry.vdd,
                            temperature=entry.temperature, vcm=vcm)


_SHAPES = {}                         # device cells of the layout, kept by each worker


def _evaluate_point(task):
    sizing, given, tables = task
    try:
        if given == AREA:
            return _frame_area(sizing)
        return model.evaluate(sizing, given, tables, points=())
    except OdelaError as error:
        return str(error)
    except (ValueError, ArithmeticError, np.linalg.LinAlgError) as error:
        return f"{type(error).__name__}: {error}"


def _frame_area(text):
    import tempfile
    from odela import layout

    with tempfile.TemporaryDirectory(prefix="odela_area_") as folder:
        path = Path(folder) / "sizing.toml"
        path.write_text(text)
        try:
            return {AREA: layout.frame_area(path, _SHAPES)}
        except layout.LayoutError as error:
            return f"layout: {error}"


def worst(values, sense):
    """The worst of several figures of one row: the greatest under a max, the least under a min."""
    if not values:
        raise OdelaError("no figure to take the worst of")
    return max(values) if sense == "max" else min(values)


def margin(value, target):
    """Distance inside a target, in the row's unit, negative past it."""
    sense, limit = target
    return limit - value if sense == "max" else value - limit


class Evaluator:
    """Hand-model figures of candidate sizings, each point once, spread over the jobs."""

    def __init__(self, spec, tables=model.TABLES, jobs=1, known=None):
        check_model_rows(spec)
        self.spec   = spec
        self.tables = str(tables)
        self.jobs   = jobs
        self.points = points(spec) + ([AREA] if "area" in [item.row.name for item in
                                                            spec.constraints] else [])
        self.pool   = ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else None
        self.cache  = {}
        self.known  = {} if known is None else known    # point figures, may be shared
        self.history = []

    def close(self):
        if self.pool is not None:
            self.pool.shutdown()
            self.pool = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def many(self, sizings, phase):
        """Figures of each sizing, new ones simulated together."""
        keys = [key_of(sizing) for sizing in sizings]
        fresh = [(key, sizing) for key, sizing in dict(zip(keys, sizings)).items()
                 if key not in self.cache]
        wanted = [(key, sizing, point) for key, sizing in fresh for point in self.points
                  if (key, point) not in self.known]
        tasks = [(sizing_text(self.spec, sizing, "frame area"), AREA, self.tables)
                 if point == AREA else (sizing, conditions(self.spec, *point), self.tables)
                 for _, sizing, point in wanted]
        if self.pool is None:
            results = [_evaluate_point(task) for task in tasks]
        else:
            results = list(self.pool.map(_evaluate_point, tasks))
        for (key, _, point), result in zip(wanted, results):
            self.known[(key, point)] = result
        for key, sizing in fresh:
            outcome = {point: self.known[(key, point)] for point in self.points}
            record = summarise(self.spec, outcome)
            record.update(index=len(self.history), phase=phase, sizing=sizing)
            self.cache[key] = record
            self.history.append(record)
        return [self.cache[key] for key in keys]

    def one(self, sizing, phase):
        return self.many([sizing], phase)[0]


def summarise(spec, outcome):
    """Rows, floors, margins and feasibility of one sizing from its point figures."""
    errors = [f"{point if point == AREA else '%s %g V' % point}: {result}"
              for point, result in outcome.items() if isinstance(result, str)]
    record = {"error": "; ".join(errors) or None, "rows": {}, "floors": {}, "margins": {}}
    if errors:
        record.update(objective=FAILED, feasible=False, violation=FAILED)
        return record

    def at(corners, vcm=OBJECTIVE_VCM):
        return [outcome[(corner, vcm)] for corner in corners]

    record["objective"] = worst([MODEL_FIGURES[spec.objective.name](figures)
                                 for figures in at(spec.objective_corners)], "max")
    record["rows"][spec.objective.name] = record["objective"]
    for item in spec.constraints:
        target = item.row.target(item.model_margin)
        corners = at(item.corners) if item.row.name != "area" else [outcome[AREA]]
        value = worst([MODEL_FIGURES[item.row.name](figures) for figures in corners], target[0])
        record["rows"][item.row.name] = value
        record["margins"][item.row.name] = margin(value, target)
    for floor in spec.floors:
        value = worst([FLOOR_FIGURES[floor.name](outcome[point]) for point in floor.points],
                      floor.sense)
        record["floors"][floor.name] = value
        record["margins"][floor.name] = margin(value, (floor.sense, floor.value))
    shortfall = [-value / scale(spec, name) for name, value in record["margins"].items()
                 if value < 0]
    record["violation"] = sum(shortfall)
    record["feasible"] = not shortfall
    return record


def scale(spec, name):
    """A size of each margin, to weigh rows of different units against each other."""
    for item in spec.constraints:
        if item.row.name == name:
            limit = item.row.high if item.row.high is not None else item.row.low
            return abs(limit) or 1.0
    for floor in spec.floors:
        if floor.name == name:
            return abs(floor.value) or 1.0
    raise OdelaError(f"no constraint or floor named {name}")


# ---------------------------------------------------------------- search space

def key_of(sizing):
    return tuple((table, name, tuple(sorted(entry.items())))
                 for table in ("device", "capacitor")
                 for name, entry in sorted(sizing[table].items()))


def decode(spec, vector):
    """The sizing at a point of the unit cube, each value on the kit's grid."""
    sizing = copy.deepcopy(spec.sizing)
    vector = np.clip(np.asarray(vector, dtype=float), 0.0, 1.0)
    ordered = sorted(zip(spec.variables, vector), key=lambda pair: pair[0].field != "nf")
    for variable, share in ordered:
        value = variable.low + share * (variable.high - variable.low)
        for member in variable.members:
            entry = sizing[variable.table][member]
            if variable.integer:
                entry["nf"] = int(round(value))
            elif variable.field == "side":
                entry["w"] = entry["l"] = snap(value, spec.grid, variable)
            elif variable.field == "w":
                entry["w"] = snap(value, spec.grid * entry["nf"], variable)
            else:
                entry["l"] = snap(value, spec.length_grid, variable)
    return sizing


def snap(value, step, variable):
    """Nearest multiple of step inside the variable's range."""
    low  = math.ceil(variable.low / step - 1e-9) * step
    high = math.floor(variable.high / step + 1e-9) * step
    return round(min(max(round(value / step) * step, low), high), 6)


def value_of(variable, sizing):
    """A variable's value in a sizing, read from its first member."""
    entry = sizing[variable.table][variable.members[0]]
    return entry["w"] if variable.field == "side" else entry[variable.field]


def encode(spec, sizing):
    """The point of the unit cube of a sizing's variables."""
    return np.array([(value_of(variable, sizing) - variable.low) / (variable.high - variable.low)
                     for variable in spec.variables], dtype=float)


# ---------------------------------------------------------------- start

def start(spec, evaluator, evaluations=None):
    """Minimise the objective on the hand model from the committed sizing.

    COBYLA draws no random numbers, so the start does not depend on the seed.
    Every point it asks for is snapped to the grid and evaluated once, and the
    best feasible point seen is kept, so the committed sizing is the fallback.
    """
    evaluations = evaluations or spec.start["evaluations"]
    if evaluations < len(spec.variables) + 2:
        raise OdelaError(f"the start needs at least {len(spec.variables) + 2} evaluations "
                         f"for {len(spec.variables)} variables, not {evaluations}")

    def figures(vector):
        return evaluator.one(decode(spec, vector), "start")

    def cost(vector):
        record = figures(vector)
        if record["error"]:
            return 1e6
        return objective(record) / spec.objective.high

    def margins(vector):
        record = figures(vector)
        if record["error"]:
            return -np.ones(len(spec.constraints) + len(spec.floors))
        return np.array([record["margins"][name] / scale(spec, name)
                         for name in constraint_names(spec)])

    # The committed sizing itself, since a width whose fingers are off the
    # grid (MH at 10 um in three fingers) is snapped when decoded.
    committed = evaluator.one(copy.deepcopy(spec.sizing), "start")
    if committed["error"]:
        raise OdelaError(f"the hand model cannot evaluate the committed sizing: "
                         f"{committed['error']}")
    minimize(cost, encode(spec, spec.sizing), method="COBYLA",
             bounds=[(0.0, 1.0)] * len(spec.variables),
             constraints=[{"type": "ineq", "fun": margins}],
             options={"maxiter": evaluations, "rhobeg": spec.start["step"]})
    searched = [record for record in evaluator.history if record["phase"] == "start"]
    return choose(searched), committed


def constraint_names(spec):
    return [item.row.name for item in spec.constraints] + [floor.name for floor in spec.floors]


def choose(records):
    """The best feasible record, else the one least past its constraints."""
    feasible = [record for record in records if record["feasible"]]
    if feasible:
        return min(feasible, key=lambda record: (objective(record), record["index"]))
    usable = [record for record in records if not record["error"]]
    if not usable:
        raise OdelaError("the hand model could evaluate no sizing of the search")
    return min(usable, key=lambda record: (record["violation"], record["index"]))


# ---------------------------------------------------------------- front

def dominates(first, second):
    return all(a <= b for a, b in zip(first, second)) and any(a < b for a, b in zip(first, second))


def non_dominated(points):
    """Indices of the points that no other point dominates, exact repeats kept once."""
    kept = []
    for index, point in enumerate(points):
        if any(dominates(other, point) for other in points):
            continue
        if any(tuple(points[earlier]) == tuple(point) for earlier in kept):
            continue
        kept.append(index)
    return kept


def front_axes(spec, record):
    return (record["objective"], record["rows"]["energy"])


def front(spec, evaluator, seed, starts):
    """NSGA-II on the hand model: the objective row against energy, under the other constraints."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize as pymoo_minimize

    if "energy" not in [item.row.name for item in spec.constraints]:
        raise OdelaError(f"{spec.path}: the front needs a constraint on the energy row")
    others = [name for name in constraint_names(spec) if name != "energy"]
    count = len(spec.variables)

    class Sizing(Problem):
        def __init__(self):
            super().__init__(n_var=count, n_obj=2, n_ieq_constr=len(others), xl=0.0, xu=1.0)

        def _evaluate(self, vectors, out, *args, **kwargs):
            records = evaluator.many([decode(spec, vector) for vector in vectors], "front")
            out["F"] = np.array([[objective(record), record["rows"].get("energy", FAILED)]
                                 if not record["error"] else [1e9, 1e9] for record in records])
            out["G"] = np.array([[-record["margins"][name] / scale(spec, name)
                                  for name in others] if not record["error"]
                                 else [1e9] * len(others) for record in records])

    population = spec.front["population"]
    random = np.random.default_rng(seed)
    sampling = np.vstack([np.asarray(starts, dtype=float),
                          random.uniform(size=(population - len(starts), count))])
    pymoo_minimize(Sizing(), NSGA2(pop_size=population, sampling=sampling),
                   ("n_gen", max(spec.front["generations"], 1)), seed=seed, verbose=False)

    feasible = [record for record in evaluator.history
                if record["feasible"] and not record["error"]]
    chosen = non_dominated([front_axes(spec, record) for record in feasible])
    return sorted((feasible[index] for index in chosen),
                  key=lambda record: front_axes(spec, record)[1])


# ---------------------------------------------------------------- sizing file

def sizing_text(spec, sizing, note):
    lines = ["# " + "-" * 76, "# sizing.toml", "# Sizing chosen by odela size", "# " + "-" * 76,
             f"# Generated by odela size from {spec.path} ({note}). Promote it by copying it",
             f"# over {spec.sizing_path}.", "", "[cell]",
             f'name  = "{spec.sizing["cell"]["name"]}"',
             "ports = [" + ", ".join(f'"{port}"' for port in spec.sizing["cell"]["ports"]) + "]",
             "", "[device]"]
    for name, entry in sizing["device"].items():
        lines.append(f'{name:<5} = {{ type = "{entry["type"]}", w = {_number(entry["w"])}, '
                     f'l = {_number(entry["l"])}, nf = {entry["nf"]} }}')
    lines += ["", "[capacitor]"]
    for name, entry in sizing["capacitor"].items():
        lines.append(f"{name:<5} = {{ w = {_number(entry['w'])}, l = {_number(entry['l'])} }}")
    return "\n".join(lines) + "\n"


def _number(value):
    return repr(round(float(value), 6))


# ---------------------------------------------------------------- layout check
# The start is drawn, extracted and simulated as a trial of the study is, in
# a folder that holds a small copy of the project.

CHECK_ROWS = ("delay", "energy", "sense", "noise")


def check_layout(spec, sizing_path, folder, jobs):
    """Draw, extract and run the tran and noise benches on one sizing; figures by row and corner."""
    from odela import evaluate

    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder = evaluate.project_copy(spec, folder)
    log = folder / "check.log"
    gds = evaluate.draw(sizing_path, folder)
    evaluate.extract(folder, log)
    corners = spec.check["corners"]
    values = evaluate.simulate(folder, ["tran", "noise"], corners, jobs, "build/check", log)
    figures = evaluate.read_values(values / "values.csv", CHECK_ROWS, corners)
    figures[("area", "layout")] = gds_area(gds)
    return figures


def gds_area(path):
    """Bounding box of the top cell in um2, the outline that the area row judges."""
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OdelaError(f"cannot read {path}: {error}")
    box = layout.top_cell().dbbox()
    if box.empty():
        raise OdelaError(f"{path} holds no shape")
    return box.width() * box.height()


# ---------------------------------------------------------------- records

def study_rows(spec, history):
    names = [variable.name for variable in spec.variables]
    header = (["index", "phase", "feasible", "objective_" + spec.objective.name]
              + [f"model_{name}" for name in [item.row.name for item in spec.constraints]]
              + [f"floor_{floor.name}" for floor in spec.floors] + names + ["error"])
    rows = [header]
    for record in history:
        values = encode(spec, record["sizing"])
        actual = [variable.low + share * (variable.high - variable.low)
                  for variable, share in zip(spec.variables, values)]
        rows.append([record["index"], record["phase"], int(record["feasible"]),
                     _figure(record["objective"])]
                    + [_figure(record["rows"].get(item.row.name)) for item in spec.constraints]
                    + [_figure(record["floors"].get(floor.name)) for floor in spec.floors]
                    + [f"{value:.6g}" for value in actual] + [record["error"] or ""])
    return rows


def _figure(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return ""
    return f"{value:.6g}"


def csv_text(rows):
    stream = io.StringIO()
    csv.writer(stream, lineterminator="\n").writerows(rows)
    return stream.getvalue()


def plot_front(spec, path, history, chosen_front, committed, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    feasible = [record for record in history if record["feasible"]]
    axes.scatter([record["rows"]["energy"] for record in feasible],
                 [record["objective"] for record in feasible],
                 s=8, color="0.75", label="feasible sizings")
    axes.plot([record["rows"]["energy"] for record in chosen_front],
              [record["objective"] for record in chosen_front],
              "o-", color="tab:blue", markersize=4, label="front")
    for record, marker, label in ((committed, "s", "committed design"), (chosen, "^", "start")):
        axes.plot(record["rows"]["energy"], record["objective"], marker, color="tab:red"
                  if marker == "s" else "tab:green", markersize=8, label=label)
    energy = next(item for item in spec.constraints if item.row.name == "energy")
    axes.set_xlabel(f"energy at {', '.join(energy.corners)} (pJ, hand model)")
    axes.set_ylabel(f"{spec.objective.name} at worst of {', '.join(spec.objective_corners)} "
                    f"({spec.objective.unit}, hand model)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------- report

def _cell(value, digits=4):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "-"
    return f"{value:.{digits}g}"


def versions():
    """Versions of the libraries that steer the searches, which a rerun must match."""
    from importlib.metadata import version

    return ", ".join(f"{name} {version(package)}" for name, package in
                     (("SciPy", "scipy"), ("NumPy", "numpy"), ("pymoo", "pymoo"),
                      ("Optuna", "optuna")))


def report_text(spec, command, committed, chosen, counts, measured, front_records):
    lines = [f"# Sizing of {spec.cell} on the hand model", "",
             f"Written by `{command}` with {versions()}, on the tables in "
             f"{counts['tables']}. The start took "
             f"{counts['start']} hand-model evaluations and the front {counts['front']}, "
             f"each evaluation {len(points(spec))} transients of the hand model "
             f"({', '.join(f'{corner} at {vcm:g} V' for corner, vcm in points(spec))}).", ""]
    state = "meets every model target" if chosen["feasible"] else \
        "misses a model target (no evaluated sizing met them all)"
    lines += [f"The start {state}. Its model {spec.objective.name} is "
              f"{_cell(chosen['objective'])} {spec.objective.unit} against "
              f"{_cell(committed['objective'])} {spec.objective.unit} for the committed "
              "design.", ""]

    lines += ["## 1 Figures", "",
              "The table below gives the hand model's figure of each row at the worst of its "
              "corners, with the target that the start is held to (the limit tightened by "
              "model_margin), beside the figures measured on the extracted layouts.", "",
              "| Row | Corners | Limit | Model target | Committed, model | Start, model "
              "| Committed, extracted | Start, extracted |",
              "|---|---|---|---|---|---|---|---|"]

    def measured_cell(which, row, corners):
        if measured is None:
            return "not run"
        values = [measured[which].get((row, corner)) for corner in corners]
        values = [value for value in values if value is not None]
        if not values:
            return "-"
        sense = "min" if spec.rows[row].high is None else "max"
        value = worst(values, sense)
        limit = spec.rows[row].high if sense == "max" else spec.rows[row].low
        missed = value > limit if sense == "max" else value < limit
        return _cell(value) + (" (missed)" if missed else "")

    rows = [(spec.objective.name, spec.objective_corners, ("max", spec.objective.high))]
    rows += [(item.row.name, item.corners if item.row.name != "area" else ("layout",),
              item.row.target(item.model_margin)) for item in spec.constraints]
    for name, corners, target in rows:
        row = spec.rows[name]
        limit = f"at most {_cell(row.high)}" if row.high is not None else f"at least {_cell(row.low)}"
        aim = "-" if name == spec.objective.name else _cell(target[1])
        label = f"{name} ({row.unit})" if row.unit else name
        lines.append(f"| {label} | {', '.join(corners)} | {limit} | {aim} | "
                     f"{_cell(committed['rows'].get(name))} | {_cell(chosen['rows'].get(name))} | "
                     f"{measured_cell('committed', name, corners)} | "
                     f"{measured_cell('start', name, corners)} |")
    for floor in spec.floors:
        where = ", ".join(f"{corner} {vcm:g} V" for corner, vcm in floor.points)
        lines.append(f"| floor {floor.name} | {where} | {floor.sense} {_cell(floor.value)} | "
                     f"{_cell(floor.value)} | {_cell(committed['floors'].get(floor.name))} | "
                     f"{_cell(chosen['floors'].get(floor.name))} | - | - |")
    lines.append("")
    if measured is None:
        lines += ["The layouts were not drawn or simulated (--no-check).", ""]
    else:
        lines += [f"The extracted figures come from `signoff extract` and one run of the tran "
                  f"and short noise benches at {', '.join(spec.check['corners'])} in "
                  f"{measured['folder']}. The area is the bounding box of the drawn GDS, and "
                  "the short noise bench has a standard error of about 15%.", ""]

    lines += ["## 2 Variables", "",
              "The table below gives each sizing variable with its range.", "",
              "| Variable | Members | Field | Range | Committed | Start |", "|---|---|---|---|---|---|"]
    for variable in spec.variables:
        lines.append(f"| {variable.name} | {' '.join(variable.members)} | {variable.field} | "
                     f"{variable.low:g} to {variable.high:g} | {value_of(variable, spec.sizing):g} | "
                     f"{value_of(variable, chosen['sizing']):g} |")
    lines.append("")

    lines += ["## 3 Front", "",
              f"NSGA-II on the hand model ({spec.front['population']} sizings over "
              f"{spec.front['generations']} generations) gives {len(front_records)} sizings "
              f"that no other feasible sizing beats in both {spec.objective.name} and energy. "
              "They are listed in front.csv and drawn in front.png.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- command

def front_rows(spec, records):
    header = ["index", "energy_pj", f"{spec.objective.name}_{spec.objective.unit}"] + \
             [variable.name for variable in spec.variables]
    rows = [header]
    for record in records:
        values = [value_of(variable, record["sizing"]) for variable in spec.variables]
        rows.append([record["index"], _figure(record["rows"]["energy"]),
                     _figure(record["objective"])] + [f"{value:g}" for value in values])
    return rows


def processes(spec, study=False):
    """Processes of the corners at which the hand model is evaluated."""
    names = {name for name, _ in points(spec)}
    if study:
        names |= set(spec.study["tran_corners"]) | set(spec.study["noise_corners"])
    return sorted({spec.corners[name].process for name in names})


def require_tables(tables, processes):
    for table in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"):
        for corner in processes:
            path = Path(tables) / table / f"{corner}.npz"
            if not path.is_file():
                raise OdelaError(f"no table at {path}; run odela lut first")


def run(spec, out, seed, jobs, tables=model.TABLES, check=True, command="odela size",
        known=None):
    """Start, front and layout check of one specification; the paths written."""
    out = Path(out)
    require_tables(tables, processes(spec))
    try:
        out.mkdir(parents=True, exist_ok=True)
        probe = out / ".odela_size_probe"
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise OdelaError(f"cannot write into {out}: {error.strerror}")

    with Evaluator(spec, tables, jobs, known) as evaluator:
        chosen, committed = start(spec, evaluator)
        counts = {"start": len(evaluator.history), "tables": tables}
        front_records = front(spec, evaluator, seed, [encode(spec, spec.sizing),
                                                     encode(spec, chosen["sizing"])])
        counts["front"] = len(evaluator.history) - counts["start"]
        history = evaluator.history

    written = [netlist.write_atomic(out / "sizing.toml",
                                    sizing_text(spec, chosen["sizing"], f"seed {seed}"))]
    written.append(netlist.write_atomic(out / "study.csv", csv_text(study_rows(spec, history))))
    written.append(netlist.write_atomic(out / "front.csv",
                                        csv_text(front_rows(spec, front_records))))
    plot_front(spec, out / "front.png", history, front_records, committed, chosen)
    written.append(out / "front.png")

    measured = None
    if check:
        committed_path = out / "committed.toml"
        netlist.write_atomic(committed_path, sizing_text(spec, spec.sizing, "committed copy"))
        measured = {"folder": out / "check",
                    "committed": check_layout(spec, committed_path, out / "check" / "committed",
                                              jobs),
                    "start": check_layout(spec, out / "sizing.toml", out / "check" / "start",
                                          jobs)}
    written.append(netlist.write_atomic(
        out / "size_report.md",
        report_text(spec, command, committed, chosen, counts, measured, front_records)))
    return written
