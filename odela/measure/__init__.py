# ----------------------------------------------------------------------------
# __init__.py
# odela measure: full benches on the extracted netlist
# ----------------------------------------------------------------------------

import csv
import io
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from odela import netlist as schematic
from odela import spice
from odela.kit import OdelaError
from odela.measure import decisions, offset

BENCHES   = ("offset", "noise")
EXTRACTED = Path("build") / "extracted" / f"{schematic.CELL}.spice"
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=([-+]?[0-9.]+(?:[eE][-+]?\d+)?[a-zA-Z]*)$")


# ---------------------------------------------------------------- netlist

def resolve_netlist(build_dir, choice="extracted"):
    """The netlist to characterise and its label.

    The extracted netlist must be newer than the layout in build_dir, so that
    a stale extraction is never reported as the current one.
    """
    build_dir = Path(build_dir)
    if choice == "extracted":
        path   = EXTRACTED
        layout = build_dir / f"{schematic.CELL}.gds"
        if not path.is_file():
            raise OdelaError(f"no extracted netlist at {path}; run 'signoff extract "
                             f"signoff/comparator.toml' or pass --netlist schematic")
        if not layout.is_file():
            raise OdelaError(f"no layout at {layout} to date the extracted netlist by")
        if path.stat().st_mtime < layout.stat().st_mtime:
            raise OdelaError(f"the extracted netlist {path} is older than {layout}; "
                             f"run 'signoff extract signoff/comparator.toml' again")
        return path, f"extracted ({path})"
    if choice == "schematic":
        path = build_dir / f"{schematic.CELL}.spice"
        if not path.is_file():
            raise OdelaError(f"no schematic netlist at {path}; run make first")
        return path, f"schematic ({path})"
    path = Path(choice)
    if not path.is_file():
        raise OdelaError(f"no netlist at {path}")
    return path, f"given ({path})"


def parse_parameters(items):
    params = {}
    for item in items:
        match = PARAMETER.match(item)
        if match is None:
            raise OdelaError(f"--param needs NAME=NUMBER, not {item!r}")
        if match.group(1) in params:
            raise OdelaError(f"--param {match.group(1)} is given twice")
        params[match.group(1)] = match.group(2)
    return params


# ---------------------------------------------------------------- report

def _cell(value, digits=3):
    return f"{value:.{digits}f}"


def offset_report(corners, results, label, version, seeds, params):
    lines = ["# Offset of fia_comparator", "",
             f"Netlist: {label}. ngspice {version}.",
             (f"Mismatch samples with the seeds {seeds[0]} to {seeds[-1]} at each corner."
              if seeds[0] is not None else "No mismatch (nominal devices)."),
             f"Thesis ramp in {offset.RAMP_STEP * 1e3:g} mV steps over "
             f"±{offset.RAMP_SPAN * 1e3:g} mV about the trip point of the search, "
             "rising and falling, averaged."]
    if params:
        lines.append("Bench parameters: "
                     + ", ".join(f"{name} = {value}" for name, value in params.items()) + ".")

    lines += ["", "The table below gives the offset at i-Vcm 0.6 V in mV, from the ramp, "
              "with the sigma of the search beside it and the largest difference "
              "between the two at any i-Vcm.", "",
              "| Corner | Samples | Mean | Sigma | Sigma, search | Largest ramp - search |",
              "|---|---|---|---|---|---|"]
    figures = {}
    for corner in corners:
        found = results.get(corner.name, [])
        if not found:
            lines.append(f"| {corner.name} | 0 | | | | |")
            continue
        figures[corner.name] = summary = offset.summary(found)
        lines.append(f"| {corner.name} | {summary['samples']} | {_cell(summary['mean'])} | "
                     f"{_cell(summary['sigma']) if 'sigma' in summary else ''} | "
                     f"{_cell(summary['sigma_search']) if 'sigma' in summary else ''} | "
                     f"{_cell(summary['difference'])} |")

    names = [corner.name for corner in corners if corner.name in figures]
    spread = [name for name in names if "sigma" in figures[name]]
    if spread:
        lines += ["", "The table below gives the sigma of the offset in mV at each i-Vcm, "
                  "from the ramp.", "",
                  "| i-Vcm | " + " | ".join(spread) + " |",
                  "|---|" + "---|" * len(spread)]
        for tag, level in offset.LEVELS.items():
            lines.append(f"| {level:.2f} V | "
                         + " | ".join(_cell(figures[name][f"sigma_{tag}"]) for name in spread)
                         + " |")

    lines += ["", "The table below gives the mean offset shift in mV, the offset at the "
              "second i-Vcm less the offset at the first, from the ramp, with the "
              "standard error of the mean where there are samples.", "",
              "| Shift | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for low, high in offset.PAIRS:
        key = f"shift_{low}_{high}"
        cells = [_cell(figures[name][key])
                 + (f" ± {_cell(figures[name][key + '_error'])}"
                    if key + "_error" in figures[name] else "")
                 for name in names]
        lines.append(f"| {offset.LEVELS[low]:.2f} to {offset.LEVELS[high]:.2f} V | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def offset_table(samples, label):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "seed", "netlist", "decisions"]
                    + [f"search_{tag}_mv" for tag in offset.LEVELS]
                    + [f"ramp_{tag}_mv" for tag in offset.LEVELS])
    for sample in samples:
        writer.writerow([sample.corner, "" if sample.seed is None else sample.seed, label,
                         sample.decisions]
                        + [f"{sample.search[tag] * 1e3:.4f}" for tag in offset.LEVELS]
                        + [f"{sample.ramp[tag] * 1e3:.4f}" for tag in offset.LEVELS])
    return buffer.getvalue()


def read_offset_table(path):
    """Samples and netlist label of an offset.csv written by offset_table."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise OdelaError(f"cannot read {path}: {error.strerror}")
    samples, labels = [], set()
    for number, row in enumerate(rows, 2):
        try:
            search = {tag: float(row[f"search_{tag}_mv"]) * 1e-3 for tag in offset.LEVELS}
            ramp   = {tag: float(row[f"ramp_{tag}_mv"]) * 1e-3 for tag in offset.LEVELS}
            seed   = int(row["seed"]) if row["seed"] else None
            samples.append(offset.Sample(row["corner"], seed, search, ramp,
                                         int(row["decisions"])))
            labels.add(row["netlist"])
        except (KeyError, TypeError, ValueError):
            raise OdelaError(f"{path}:{number}: not a row of an offset table")
    if not samples or len(labels) != 1:
        raise OdelaError(f"{path}: no samples, or samples of more than one netlist")
    return samples, labels.pop()


def offset_histogram(path, corners, results, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shown = [corner for corner in corners if len(results.get(corner.name, [])) > 1]
    if not shown:
        return None
    columns = min(4, len(shown))
    rows    = -(-len(shown) // columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(3.0 * columns, 2.6 * rows),
                                   squeeze=False, sharex=True)
    for index, corner in enumerate(shown):
        axis   = axes[index // columns][index % columns]
        values = [sample.ramp["060"] * 1e3 for sample in results[corner.name]]
        axis.hist(values, bins=12, color="0.45")
        axis.set_title(f"{corner.name}, sigma {offset.sigma(values):.2f} mV", fontsize=9)
        axis.tick_params(labelsize=8)
        if index % columns == 0:
            axis.set_ylabel("samples", fontsize=8)
        if index + columns >= len(shown):
            axis.set_xlabel("offset at i-Vcm 0.6 V (mV)", fontsize=8)
            axis.xaxis.set_tick_params(labelbottom=True)
    for index in range(len(shown), rows * columns):
        axes[index // columns][index % columns].set_visible(False)
    figure.suptitle(f"fia_comparator offset, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


# ---------------------------------------------------------------- offset

def measure_offset(corners, samples, seed, jobs, netlist, label, params, out,
                   program):
    bench   = offset.Bench.load()
    params  = bench.check_parameters(params)
    version = spice.version(program)
    seeds   = [seed + index for index in range(samples)] if samples > 0 else [None]
    tasks   = [(corner, sample_seed) for corner in corners for sample_seed in seeds]
    runs    = out / "runs" / "offset"

    def one(task):
        corner, sample_seed = task
        name = "nominal" if sample_seed is None else f"seed_{sample_seed}"
        return offset.measure_sample(bench, corner, netlist, runs / corner.name / name,
                                     sample_seed, params, program)

    results, failures, done = {}, [], 0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(one, task): task for task in tasks}
        for future in as_completed(futures):
            corner, sample_seed = futures[future]
            done += 1
            which = "nominal" if sample_seed is None else f"seed {sample_seed}"
            try:
                sample = future.result()
            except OdelaError as error:
                failures.append(f"{corner.name} {which}: {error}")
                print(f"offset [{done}/{len(tasks)}] {corner.name} {which}: failed, {error}",
                      flush=True)
                continue
            results.setdefault(corner.name, []).append(sample)
            print(f"offset [{done}/{len(tasks)}] {corner.name} {which}: "
                  f"{sample.ramp['060'] * 1e3:+.3f} mV at i-Vcm 0.6 V, "
                  f"{sample.decisions} search decisions", flush=True)

    ordered = []
    for corner in corners:
        found = sorted(results.get(corner.name, []),
                       key=lambda sample: -1 if sample.seed is None else sample.seed)
        results[corner.name] = found
        ordered.extend(found)

    written = [schematic.write_atomic(out / "offset.csv", offset_table(ordered, label)),
               schematic.write_atomic(out / "offset.md",
                                      offset_report(corners, results, label, version,
                                                    seeds, params))]
    histogram = offset_histogram(out / "offset.png", corners, results, label)
    if histogram:
        written.append(histogram)

    if failures:
        raise OdelaError(f"{len(failures)} of {len(tasks)} offset runs failed, "
                         f"the first {failures[0]}")
    return written


# ---------------------------------------------------------------- noise

def noise_report(corners, results, label, version):
    lines = ["# Noise of fia_comparator", "",
             f"Netlist: {label}. ngspice {version}. Nominal devices, i-Vcm "
             f"{decisions.VCM:g} V.",
             "Full form: trnoise sources sized for each corner, "
             f"{decisions.FULL_STEP * 1e3:g} mV steps over "
             f"±{decisions.FULL_SPAN * 1e3:g} mV about the noiseless trip point, "
             "each step one transient of consecutive clock periods after a first "
             "period that is not counted.", "",
             "The table below gives the fitted sigma of the Gaussian CDF with its "
             "standard error, the fitted centre and the noiseless trip point, in uV.", "",
             "| Corner | Sigma | Error | Centre | Trip point | Steps | Decisions | "
             "Unresolved | Source step | Read after edge |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        if corner.name not in results:
            lines.append(f"| {corner.name} | failed | | | | | | | | |")
            continue
        outcome, point, timing = results[corner.name]
        fit = outcome.fit
        lines.append(f"| {corner.name} | {fit.sigma * 1e6:.1f} | {fit.sigma_error * 1e6:.1f} | "
                     f"{fit.mu * 1e6:.1f} | {outcome.trip * 1e6:.1f} | {fit.steps} | "
                     f"{fit.decisions} | {outcome.unresolved} | "
                     f"{point.step * 1e12:.0f} ps | {timing.read_after * 1e9:.2f} ns |")
    lines += ["", "Unresolved decisions had |lp - ln| under half the supply when read; "
              "their sign is still the decision."]
    return "\n".join(lines) + "\n"


def noise_table(corners, results, label):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "netlist", "dvin_mv", "decisions", "ones"])
    for corner in corners:
        if corner.name not in results:
            continue
        for step in results[corner.name][0].steps:
            writer.writerow([corner.name, label, f"{step.level * 1e3:.4f}", step.trials,
                             step.ones])
    return buffer.getvalue()


def noise_plot(path, corners, results, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shown = [corner for corner in corners if corner.name in results]
    if not shown:
        return None
    figure, axis = pyplot.subplots(figsize=(6.0, 4.0))
    for index, corner in enumerate(shown):
        outcome = results[corner.name][0]
        colour = f"C{index}"
        levels = [step.level for step in outcome.steps]
        axis.plot([level * 1e3 for level in levels],
                  [step.ones / step.trials for step in outcome.steps], "o", ms=3,
                  color=colour, label=f"{corner.name}, sigma "
                                      f"{outcome.fit.sigma * 1e6:.0f} uV")
        dense = [levels[0] + (levels[-1] - levels[0]) * k / 400 for k in range(401)]
        axis.plot([level * 1e3 for level in dense],
                  [outcome.fit.probability(level) for level in dense], "-", lw=1,
                  color=colour)
    # Far from the trip point every step is 0 or 1, so the plot shows six
    # fitted sigmas about each centre.
    low  = min(results[c.name][0].fit.mu - 6 * results[c.name][0].fit.sigma for c in shown)
    high = max(results[c.name][0].fit.mu + 6 * results[c.name][0].fit.sigma for c in shown)
    axis.set_xlim(low * 1e3, high * 1e3)
    axis.set_xlabel("dVin (mV)")
    axis.set_ylabel("P(1)")
    axis.set_title(f"fia_comparator noise, {label}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def measure_noise(corners, jobs, netlist, label, schematic_netlist, out, program):
    version = spice.version(program)
    results, failures = {}, []
    for corner in corners:
        try:
            results[corner.name] = decisions.full(
                corner, netlist, out / "runs" / "noise" / corner.name,
                schematic=schematic_netlist, program=program, jobs=jobs,
                progress=lambda line: print(line, flush=True))
        except OdelaError as error:
            failures.append(f"{corner.name}: {error}")
            print(f"noise {corner.name}: failed, {error}", flush=True)
            continue
        fit = results[corner.name][0].fit
        print(f"noise {corner.name}: sigma {fit.sigma * 1e6:.1f} uV "
              f"+- {fit.sigma_error * 1e6:.1f} uV", flush=True)

    written = [schematic.write_atomic(out / "noise.csv", noise_table(corners, results, label)),
               schematic.write_atomic(out / "noise.md",
                                      noise_report(corners, results, label, version))]
    plot = noise_plot(out / "noise.png", corners, results, label)
    if plot:
        written.append(plot)
    if failures:
        raise OdelaError(f"{len(failures)} of {len(corners)} noise runs failed, "
                         f"the first {failures[0]}")
    return written


# ---------------------------------------------------------------- command

def measure(build_dir, benches, corners, samples, seed, jobs, netlist="extracted",
            params=None, out=None):
    for bench in benches:
        if bench not in BENCHES:
            raise OdelaError(f"unknown bench {bench!r}, odela measure has "
                             f"{' '.join(BENCHES)}")
    if not benches or len(set(benches)) != len(benches):
        raise OdelaError("benches must be given once each")
    if samples < 0:
        raise OdelaError(f"--mc must not be negative, not {samples}")
    path, label = resolve_netlist(build_dir, netlist)
    program = spice.ngspice()
    out = Path(out) if out is not None else Path(build_dir) / "measure"

    if params and "noise" in benches:
        raise OdelaError("--param sets the offset bench only; run the noise bench without it")

    written = []
    if "offset" in benches:
        written += measure_offset(corners, samples, seed, jobs, path, label,
                                  params or {}, out, program)
    if "noise" in benches:
        written += measure_noise(corners, jobs, path, label,
                                 Path(build_dir) / f"{schematic.CELL}.spice", out, program)
    return written
