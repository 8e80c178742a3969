# ----------------------------------------------------------------------------
# layout_ranges.py
# Layout, DRC and LVS at the ends of each sizing range
# ----------------------------------------------------------------------------
# Usage: python3 runs/layout_ranges.py [--random N] [--seed S] [--length-grid UM] [CASE ...]
# A case is the committed sizing with one variable of the sizing
# specification at one end of its range, or with every variable at its low
# or its high end. Each is drawn, extracted and checked in its own folder
# under build/layout_ranges/, which serves as a small project root.

import argparse
import json
import random
import shutil
import subprocess
import sys
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
SPEC     = ROOT / "specs" / "comparator.toml"
SIZING   = ROOT / "design" / "fia_comparator.toml"
LIMITS   = ROOT / "signoff" / "comparator.limits.toml"
BENCH    = ROOT / "benches" / "tran.sp"
GUARD    = ROOT / "design" / "fia_comparator.guard.toml"
OUTPUT   = ROOT / "build" / "layout_ranges"
WORKERS  = 3
AREA_ROW = 600.0                     # um2, the area row of the limits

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
"""


# ---------------------------------------------------------------- sizing

def grid_units(value, grid, upward):
    """value in grid steps, rounded towards the inside of its range."""
    steps = value / grid
    nearest = round(steps)
    if abs(steps - nearest) < 1e-6:
        return nearest
    return int(steps) + 1 if upward else int(steps)


def set_variable(sizing, variable, value, grid, upward, length_grid=None):
    field = variable["field"]
    if "capacitors" in variable:
        side = grid_units(value, grid, upward) * grid
        for name in variable["capacitors"]:
            sizing["capacitor"][name]["w"] = round(side, 3)
            sizing["capacitor"][name]["l"] = round(side, 3)
        return
    for name in variable["devices"]:
        device = sizing["device"][name]
        if field == "nf":
            device["nf"] = int(round(value))
            width = device["w"]
        elif field == "w":
            width = value
        else:
            step = length_grid or grid
            device[field] = round(grid_units(value, step, upward) * step, 3)
            continue
        finger = grid_units(width / device["nf"], grid, upward)
        device["w"] = round(finger * grid * device["nf"], 3)


def snap_widths(sizing, grid):
    """Keep every finger on the grid after a change of nf."""
    for device in sizing["device"].values():
        finger = device["w"] / device["nf"]
        device["w"] = round(grid_units(finger, grid, False) * grid * device["nf"], 3)


def cases(spec, committed, length_grid):
    grid = spec["grid"]
    variables = spec["variable"]
    found = []
    for name, variable in variables.items():
        for end, upward in (("low", True), ("high", False)):
            sizing = json.loads(json.dumps(committed))
            set_variable(sizing, variable, variable["range"][0 if upward else 1], grid, upward,
                         length_grid)
            found.append((f"{name}_{end}", [name], sizing))

    # nf goes first, so the widths that follow are split over the new count
    order = sorted(variables, key=lambda name: variables[name]["field"] != "nf")
    for end, upward in (("low", True), ("high", False)):
        sizing = json.loads(json.dumps(committed))
        for name in order:
            variable = variables[name]
            set_variable(sizing, variable, variable["range"][0 if upward else 1], grid, upward,
                         length_grid)
        snap_widths(sizing, grid)
        found.append((f"all_{end}", list(variables), sizing))
    return found


def random_cases(spec, committed, count, seed, length_grid):
    grid = spec["grid"]
    variables = spec["variable"]
    order = sorted(variables, key=lambda name: variables[name]["field"] != "nf")
    draw = random.Random(seed)
    found = []
    for number in range(1, count + 1):
        sizing = json.loads(json.dumps(committed))
        for name in order:
            variable = variables[name]
            low, high = variable["range"]
            if variable["field"] == "nf":
                value = draw.randint(int(low), int(high))
            else:
                value = draw.uniform(low, high)
            set_variable(sizing, variable, value, grid, False, length_grid)
        snap_widths(sizing, grid)
        found.append((f"random_{number:02d}", list(variables), sizing))
    return found


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def dump(sizing, title):
    lines = [f"# {title}", ""]
    for table, entries in sizing.items():
        lines.append(f"[{table}]")
        for name, value in entries.items():
            if isinstance(value, dict):
                fields = ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items())
                lines.append(f"{name} = {{ {fields} }}")
            else:
                lines.append(f"{name} = {toml_value(value)}")
        lines.append("")
    return "\n".join(lines)


def summary(spec, names, sizing):
    """The drawn value of each variable of the case."""
    parts = []
    for name in names:
        variable = spec["variable"][name]
        if "capacitors" in variable:
            value = sizing["capacitor"][variable["capacitors"][0]]["w"]
        else:
            value = sizing["device"][variable["devices"][0]][variable["field"]]
        parts.append(f"{variable['field']} {value:g}")
    return ", ".join(parts)


# ---------------------------------------------------------------- one case

def signoff_verdicts(folder):
    report = json.loads((folder / "build" / "signoff" / "comparator" / "report.json").read_text())
    verdicts = {"figure": report["figures"].get("fia_comparator.area_um2")}
    for check in ("lvs", "drc"):
        entry = report["checks"].get(check)
        if entry is None:
            verdicts[check] = "not run"
            continue
        failed = [item["text"] for item in entry["items"] if item["status"] != "pass"]
        verdicts[check] = entry["status"].upper() + (f" ({failed[0]})" if failed else "")
    return verdicts


def run_case(name, sizing):
    from odela.layout import LayoutError, build

    folder = OUTPUT / name
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("signoff", "benches", "build/fia"):
        (folder / part).mkdir(parents=True)
    sizing_path = folder / "sizing.toml"
    sizing_path.write_text(dump(sizing, f"{name}, written by runs/layout_ranges.py"))
    shutil.copy(LIMITS, folder / "signoff")
    shutil.copy(BENCH, folder / "benches")
    (folder / "signoff" / "comparator.toml").write_text(CONFIG)
    record = {"name": name, "layout": "", "area": None, "figure": None, "extract": "",
              "lvs": "", "drc": "", "guard": ""}

    netlist = subprocess.run([sys.executable, "-m", "odela", "netlist", "--sizing", str(sizing_path),
                              "--out", str(folder / "build" / "fia")],
                             cwd=ROOT, capture_output=True, text=True)
    if netlist.returncode != 0:
        record["layout"] = "netlist: " + (netlist.stderr.strip().splitlines() or ["failed"])[-1]
        return record

    try:
        result = build(folder / "build" / "fia", sizing_path)
    except LayoutError as error:
        record["layout"] = str(error)
        return record
    except Exception:
        record["layout"] = "crash: " + traceback.format_exc().strip().splitlines()[-1]
        return record
    record["layout"] = "OK"
    record["area"] = result["area_um2"]

    extract = subprocess.run(["signoff", "extract", "signoff/comparator.toml"],
                             cwd=folder, capture_output=True, text=True)
    record["extract"] = "OK" if extract.returncode == 0 else "FAIL"
    checks = subprocess.run(["signoff", "run", "signoff/comparator.toml", "--only", "drc,lvs"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "signoff.log").write_text(extract.stdout + extract.stderr + checks.stdout + checks.stderr)
    try:
        record.update(signoff_verdicts(folder))
    except (OSError, ValueError, KeyError):
        record["lvs"] = record["drc"] = "no report"

    guard = subprocess.run([sys.executable, "-m", "odela.layout.guard_check",
                            str(folder / "build" / "fia" / "fia_comparator.gds"), "--rules", str(GUARD)],
                           cwd=ROOT, capture_output=True, text=True)
    failed = [line for line in guard.stdout.splitlines() if line.startswith("FAIL")]
    if guard.returncode == 0:
        record["guard"] = "PASS"
    else:
        record["guard"] = "FAIL (" + (failed or guard.stderr.strip().splitlines() or ["no output"])[0] + ")"
    return record


# ---------------------------------------------------------------- table
# The drawn area is the frame that the generator reports, the row area the
# bounding box that signoff measures on the GDS, which the area row judges.

def verdict(text):
    return text.split()[0] if text else "-"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 runs/layout_ranges.py")
    parser.add_argument("cases", nargs="*", help="case names (default: every range end)")
    parser.add_argument("--random", type=int, default=0,
                        help="sizings with every variable drawn evenly over its range, as study trials are")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--length-grid", type=float, default=None,
                        help="step of the gate lengths in um (default: the specification's grid)")
    arguments = parser.parse_args(argv)

    spec = tomllib.loads(SPEC.read_text())
    committed = tomllib.loads(SIZING.read_text())
    found = (cases(spec, committed, arguments.length_grid)
             + random_cases(spec, committed, arguments.random, arguments.seed, arguments.length_grid))
    if arguments.cases:
        found = [case for case in found if case[0] in arguments.cases]

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, name, sizing) for name, _, sizing in found]
        records = [future.result() for future in futures]

    print("generated by python3 runs/layout_ranges.py " + " ".join(argv))
    print(f"cases drawn under {OUTPUT.relative_to(ROOT)}/, area row {AREA_ROW:g} um2\n")
    print(f"{'case':<18} {'value':<14} {'layout':<7} {'lvs':<5} {'drc':<5} {'guard':<6}"
          f" {'drawn um2':>9} {'row um2':>8}")
    for (name, names, sizing), record in zip(found, records):
        value = summary(spec, names, sizing) if len(names) == 1 else "every variable"
        drawn = "OK" if record["layout"] == "OK" else "FAIL"
        area = "" if record["area"] is None else f"{record['area']:.2f}"
        figure = "" if record["figure"] is None else f"{record['figure']:.2f}"
        if record["figure"] is not None and record["figure"] > AREA_ROW:
            figure += " over"
        print(f"{name:<18} {value:<14} {drawn:<7} {verdict(record['lvs']):<5} {verdict(record['drc']):<5}"
              f" {verdict(record['guard']):<6} {area:>9} {figure:>8}")

    problems = [(record["name"], text) for record in records
                for text in (record["layout"], record["lvs"], record["drc"], record["guard"])
                if text not in ("OK", "", "PASS")]
    problems += [(record["name"], "signoff extract failed") for record in records
                 if record["extract"] == "FAIL"]
    if problems:
        print("\nfailures")
        for name, text in problems:
            print(f"  {name}: {text}")

    combined = [(name, sizing) for name, names, sizing in found if len(names) > 1]
    if combined:
        print("\ncombined sizings")
        print(f"  {'variable':<12} " + " ".join(f"{name:>10}" for name, _ in combined))
        for variable in spec["variable"]:
            values = [summary(spec, [variable], sizing).split()[1] for _, sizing in combined]
            print(f"  {variable:<12} " + " ".join(f"{value:>10}" for value in values))


if __name__ == "__main__":
    main(sys.argv[1:])
