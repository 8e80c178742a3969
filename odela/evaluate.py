# ----------------------------------------------------------------------------
# evaluate.py
# One sizing drawn, extracted, simulated and judged
# ----------------------------------------------------------------------------

import csv
import io
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

from odela import model, netlist, size
from odela.kit import OdelaError

# ---------------------------------------------------------------- benches
# Rows that each bench of a trial measures. Any other constraint row is
# taken from the hand model at the constraint's corners.

TRAN_ROWS  = ("delay", "energy", "sense")
NOISE_ROWS = ("noise",)
AREA_ROW   = "area"
LAYOUT     = "layout"                # where of the area row

# The tran bench prints gain_int_030, _060 and _090 at these i-Vcm.
GAIN_FLOOR  = "gain_int"
GAIN_LEVELS = (0.3, 0.6, 0.9)
GAIN_LINE   = re.compile(r"(?m)^gain_int_(\d{3}) = (\S+)\s*$")

CONFIG = """\
include = "signoff/comparator.limits.toml"
name    = "comparator"

[[cell]]
name       = "fia_comparator"
layout     = "build/fia/fia_comparator.gds"
schematic  = "build/fia/fia_comparator.spice"
ports      = "INP INN CLK OUTP OUTN VDD VSS"
parasitics = "rc"

[[bench]]
name = "tran"
deck = "benches/tran.sp"

[[bench]]
name    = "noise"
cell    = "fia_comparator"
command = "python3 benches/noise.py"
"""


def check_rows(spec):
    """Every row and floor of the specification has a source in a trial."""
    measured = TRAN_ROWS + NOISE_ROWS + (AREA_ROW,)
    if spec.objective.name not in NOISE_ROWS:
        raise OdelaError(f"{spec.path}: a trial measures the objective only on the noise "
                         f"bench, not row {spec.objective.name}")
    for item in spec.constraints:
        if item.row.name not in measured and item.row.name not in size.MODEL_FIGURES:
            raise OdelaError(f"{spec.path}: no bench of a trial and no hand-model figure "
                             f"for row {item.row.name}")
    for floor in spec.floors:
        if floor.name != GAIN_FLOOR:
            raise OdelaError(f"{spec.path}: a trial measures no floor {floor.name}")


def bench_of(name):
    if name in TRAN_ROWS:
        return "tran"
    if name in NOISE_ROWS:
        return "noise"
    if name == AREA_ROW:
        return LAYOUT
    return None


# ---------------------------------------------------------------- project copy
# A trial runs in a folder that holds a small copy of the project, so that
# signoff writes nothing into the real build.

def project_copy(spec, folder):
    folder = Path(folder).resolve()
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    shutil.copy(spec.limits_path, folder / "signoff" / "comparator.limits.toml")
    for bench in ("tran.sp", "offset.sp", "noise.py"):
        shutil.copy(Path("benches") / bench, folder / "benches" / bench)
    (folder / "signoff" / "comparator.toml").write_text(CONFIG)
    return folder


def run_logged(command, folder, log, accepted=(0,)):
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        try:
            finished = subprocess.run(command, cwd=folder, stdout=stream,
                                      stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise OdelaError(f"cannot run {command[0]}: {error.strerror}")
    if finished.returncode not in accepted:
        raise OdelaError(f"{' '.join(command[:3])} failed with exit {finished.returncode}, "
                         f"see {log}")


def draw(sizing_path, folder):
    """Netlist and layout of a sizing in the project copy; the GDS path."""
    from odela import layout

    build = Path(folder) / "build" / "fia"
    netlist.build(sizing_path, build)
    try:
        drawn = layout.build(build, sizing_path)
    except layout.LayoutError as error:
        raise OdelaError(f"layout: {error}")
    return drawn["gds"]


def extract(folder, log):
    if shutil.which("signoff") is None:
        raise OdelaError("signoff is not installed, so the layout cannot be extracted")
    run_logged(["signoff", "extract", "signoff/comparator.toml"], folder, log)


def simulate(folder, benches, corners, jobs, out, log):
    """signoff sim of some benches; the folder of its figures."""
    # signoff sim exits with 1 when a row is missed, which is a figure here.
    # A run that printed no figure is caught when its figures are read.
    run_logged(["signoff", "sim", "signoff/comparator.toml", *benches, "--corner",
                ",".join(corners), "-j", str(jobs), "--out", out], folder, log,
               accepted=(0, 1))
    return Path(folder) / out / "spec"


def read_values(path, rows, corners):
    """Row figures of a signoff sim run on the layout, keyed by row and corner."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise OdelaError(f"signoff wrote no figures at {path}")
    figures = {}
    for line in csv.DictReader(io.StringIO(text)):
        try:
            value = float(line["value"])
            key = (line["row"], line["where"])
            source = line["netlist"]
        except (KeyError, TypeError, ValueError):
            raise OdelaError(f"{path}: unreadable line {line!r}")
        if source != LAYOUT:
            raise OdelaError(f"{path}: {key[0]} at {key[1]} comes from the {source} netlist, "
                             "not the extracted layout")
        if not math.isfinite(value):
            raise OdelaError(f"{path}: {key[0]} at {key[1]} is {value}")
        figures[key] = value
    missing = [f"{row} at {corner}" for row in rows for corner in corners
               if (row, corner) not in figures]
    if missing:
        raise OdelaError(f"{path}: no figure for {', '.join(missing)}")
    return figures


def read_gains(folder, corners):
    """gain_int at each corner and i-Vcm, from the logs of the tran runs."""
    gains = {}
    for corner in corners:
        log = Path(folder) / "tran" / corner / "run.log"
        try:
            text = log.read_text()
        except OSError:
            raise OdelaError(f"no tran log at {log}")
        found = {int(level) / 100: value for level, value in GAIN_LINE.findall(text)}
        for vcm in GAIN_LEVELS:
            key = round(vcm, 2)
            if key not in found:
                raise OdelaError(f"{log}: no gain_int at i-Vcm {vcm:g} V")
            try:
                value = float(found[key])
            except ValueError:
                raise OdelaError(f"{log}: unreadable gain_int {found[key]!r}")
            if not math.isfinite(value):
                raise OdelaError(f"{log}: gain_int at i-Vcm {vcm:g} V is {value}")
            gains[point_name(corner, vcm)] = value
    return gains


def point_name(corner, vcm):
    return f"{corner} {vcm:g} V"


# ---------------------------------------------------------------- evaluators
# Each takes a sizing file in its trial's folder and gives the trial's
# figures: rows by row and corner, hand-model rows, floors by point and the
# seconds of each step.

def model_rows(spec, point):
    """Constraint rows that no bench of a trial measures, from point(corner, vcm) of the hand model."""
    found = {}
    for item in spec.constraints:
        if bench_of(item.row.name) is None:
            for corner in item.corners:
                figures = point(corner, size.OBJECTIVE_VCM)
                if figures:
                    found.setdefault(item.row.name, {})[corner] = \
                        size.MODEL_FIGURES[item.row.name](figures)
    return found


def hand_point(spec, sizing, corner, vcm, tables, known):
    key = (corner, vcm)
    if key not in known:
        result = size._evaluate_point((sizing, size.conditions(spec, corner, vcm), str(tables)))
        if isinstance(result, str):
            raise OdelaError(f"hand model at {corner}, {vcm:g} V: {result}")
        known[key] = result
    return known[key]


def extracted(spec, sizing_path, folder, jobs=1, tables=model.TABLES):
    """Draw, extract and simulate one sizing at the study's corners."""
    folder = project_copy(spec, folder)
    log = folder / "trial.log"
    seconds = {}

    began = time.monotonic()
    gds = draw(sizing_path, folder)
    seconds["layout"] = time.monotonic() - began

    began = time.monotonic()
    extract(folder, log)
    seconds["extract"] = time.monotonic() - began

    rows = {}
    tran_corners, noise_corners = spec.study["tran_corners"], spec.study["noise_corners"]
    began = time.monotonic()
    tran = simulate(folder, ["tran"], tran_corners, jobs, "build/trial/tran", log)
    values = read_values(tran / "values.csv", TRAN_ROWS, tran_corners)
    gains = read_gains(tran, tran_corners)
    seconds["tran"] = time.monotonic() - began

    began = time.monotonic()
    noise = simulate(folder, ["noise"], noise_corners, jobs, "build/trial/noise", log)
    values.update(read_values(noise / "values.csv", NOISE_ROWS, noise_corners))
    seconds["noise"] = time.monotonic() - began

    for (row, corner), value in values.items():
        if row in TRAN_ROWS + NOISE_ROWS:
            rows.setdefault(row, {})[corner] = value
    rows[AREA_ROW] = {LAYOUT: size.gds_area(gds)}

    began = time.monotonic()
    sizing = netlist.check_sizing(netlist.load_sizing(sizing_path), sizing_path)
    known = {}
    hand = model_rows(spec, lambda corner, vcm: hand_point(spec, sizing, corner, vcm, tables,
                                                           known))
    seconds["model"] = time.monotonic() - began
    return {"rows": rows, "model": hand, "floors": {GAIN_FLOOR: gains}, "seconds": seconds}


def hand_model(spec, sizing_path, folder, jobs=1, tables=model.TABLES, partial=False):
    """The same figures from the hand model and the layout generator's frame.

    With partial, a point that the model cannot solve is left out and named
    under skipped, rather than failing the sizing.
    """
    began = time.monotonic()
    sizing = netlist.check_sizing(netlist.load_sizing(sizing_path), sizing_path)
    known, rows, gains, skipped = {}, {}, {}, []

    def at(corner, vcm):
        try:
            return hand_point(spec, sizing, corner, vcm, tables, known)
        except OdelaError:
            if not partial:
                raise
            skipped.append(point_name(corner, vcm))
            return None

    for corner in spec.study["tran_corners"]:
        figures = at(corner, size.OBJECTIVE_VCM)
        for row in TRAN_ROWS if figures else ():
            rows.setdefault(row, {})[corner] = size.MODEL_FIGURES[row](figures)
    for corner in spec.study["noise_corners"]:
        figures = at(corner, size.OBJECTIVE_VCM)
        if figures:
            rows.setdefault("noise", {})[corner] = size.MODEL_FIGURES["noise"](figures)
    for corner in spec.study["tran_corners"]:
        for vcm in GAIN_LEVELS:
            figures = at(corner, vcm)
            if figures:
                gains[point_name(corner, vcm)] = size.FLOOR_FIGURES[GAIN_FLOOR](figures)
    hand = model_rows(spec, at)
    area = size._frame_area(Path(sizing_path).read_text())
    if isinstance(area, str):
        raise OdelaError(area)
    rows[AREA_ROW] = {LAYOUT: area[size.AREA]}
    return {"rows": rows, "model": hand, "floors": {GAIN_FLOOR: gains},
            "skipped": list(dict.fromkeys(skipped)),
            "seconds": {"model": time.monotonic() - began}}


# ---------------------------------------------------------------- judging

def score(spec, figures, partial=False):
    """Objective, rows, margins and feasibility of a trial from its figures.

    A row is judged at the worst of the corners that its bench ran, with the
    study's margin, or with model_margin where the hand model stands in.
    With partial, a row is judged over the figures there are, and a row with
    none is None, which a hand-model prediction with skipped points needs.
    """
    def values(table, name, wanted=None):
        found = figures.get(table, {}).get(name)
        if partial and not found:
            return []
        if not isinstance(found, dict) or not found:
            raise OdelaError(f"the trial gave no figure for {name}")
        missing = [where for where in wanted or () if where not in found]
        if missing and not partial:
            raise OdelaError(f"the trial gave no {name} at {', '.join(missing)}")
        for where, value in found.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise OdelaError(f"the trial's {name} at {where} is {value!r}")
        return list(found.values())

    def judged(found, sense):
        return size.worst(found, sense) if found else None

    def apart(value, target):
        return None if value is None else size.margin(value, target)

    record = {"rows": {}, "floors": {}, "margins": {}, "sources": {}}
    record["objective"] = judged(values("rows", spec.objective.name,
                                        spec.study["noise_corners"]), "max")
    record["rows"][spec.objective.name] = record["objective"]
    record["sources"][spec.objective.name] = "noise"
    for item in spec.constraints:
        bench = bench_of(item.row.name)
        if bench is None:
            target = item.row.target(item.model_margin)
            found = values("model", item.row.name, item.corners)
            record["sources"][item.row.name] = "hand model"
        else:
            target = item.row.target(item.margin)
            wanted = {"tran": spec.study["tran_corners"], "noise": spec.study["noise_corners"],
                      LAYOUT: (LAYOUT,)}[bench]
            found = values("rows", item.row.name, wanted)
            record["sources"][item.row.name] = bench
        value = judged(found, target[0])
        record["rows"][item.row.name] = value
        record["margins"][item.row.name] = apart(value, target)
    for floor in spec.floors:
        wanted = [point_name(corner, vcm) for corner in spec.study["tran_corners"]
                  for vcm in GAIN_LEVELS]
        value = judged(values("floors", floor.name, wanted), floor.sense)
        record["floors"][floor.name] = value
        record["margins"][floor.name] = apart(value, (floor.sense, floor.value))
    record["constraints"] = [-record["margins"][name] / size.scale(spec, name)
                             if record["margins"][name] is not None else None
                             for name in size.constraint_names(spec)]
    known = [value for value in record["constraints"] if value is not None]
    record["violation"] = sum(value for value in known if value > 0)
    record["feasible"] = record["violation"] == 0 and len(known) == len(record["constraints"]) \
        and record["objective"] is not None
    return record
