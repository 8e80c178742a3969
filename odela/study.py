# ----------------------------------------------------------------------------
# study.py
# Optuna study of odela size on simulated trials
# ----------------------------------------------------------------------------

import hashlib
import os
import shutil
import socket
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import optuna
from optuna.distributions import FloatDistribution, IntDistribution
from optuna.trial import TrialState

from odela import evaluate, model, netlist, size
from odela.kit import OdelaError

NAME = "odela_size"
DATABASE = "study.db"


# ---------------------------------------------------------------- storage

def storage_url(out):
    return f"sqlite:///{(Path(out) / DATABASE).resolve()}"


def digest(spec):
    """Fingerprint of the specification, its limits and the committed sizing."""
    hashed = hashlib.sha256()
    for path in (spec.path, spec.limits_path, spec.sizing_path):
        hashed.update(Path(path).read_bytes())
    return hashed.hexdigest()[:16]


def open_study(spec, storage, seed):
    """The study in storage, made on first use; refused if made for another spec or seed."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        study = optuna.create_study(storage=storage, study_name=NAME, direction="minimize",
                                    load_if_exists=True)
    except Exception as error:                      # each storage back end raises its own
        raise OdelaError(f"cannot open the study storage {storage}: "
                         f"{str(error).splitlines()[0] if str(error) else type(error).__name__}")
    identity = {"digest": digest(spec), "seed": seed}
    found = study.user_attrs.get("odela")
    if found is None:
        if study.trials:
            raise OdelaError(f"the study {NAME} in {storage} was not made by odela size")
        study.set_user_attr("odela", identity)
    elif found != identity:
        raise OdelaError(f"the study in {storage} was made from another specification, "
                         f"sizing or seed (seed {found.get('seed')}); give another --out "
                         "or --storage")

    # A resumed study reseeds its sampler past the trials it holds, so that
    # it does not draw the first run's candidates again.
    study.sampler = optuna.samplers.TPESampler(seed=seed + len(study.trials))
    return study


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def recover(study):
    """Fail and queue again the trials that a stopped run of this machine left running.

    Trials that another machine runs are left alone.
    """
    host = socket.gethostname()
    again = []
    for frozen in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        name, _, pid = frozen.user_attrs.get("owner", "").rpartition(":")
        if name != host or not pid.isdigit() or _alive(int(pid)):
            continue
        study.tell(frozen.number, state=TrialState.FAIL)
        attributes = {key: frozen.user_attrs[key] for key in ("origin", "sizing")
                      if key in frozen.user_attrs}
        study.enqueue_trial(frozen.params, user_attrs={**attributes, "retry_of": frozen.number})
        again.append(frozen.number)
    return again


def finished(study):
    """Trials that count towards --trials: complete, or failed with a reason."""
    return [frozen for frozen in study.get_trials(deepcopy=False)
            if frozen.state == TrialState.COMPLETE
            or (frozen.state == TrialState.FAIL and "error" in frozen.user_attrs)]


# ---------------------------------------------------------------- search space

def distributions(spec):
    found = {}
    for variable in spec.variables:
        if variable.integer:
            found[variable.name] = IntDistribution(int(variable.low), int(variable.high))
        else:
            step = spec.length_grid if variable.field == "l" else spec.grid
            found[variable.name] = FloatDistribution(variable.low, variable.high, step=step)
    return found


def params_of(spec, sizing):
    return {variable.name: (int(size.value_of(variable, sizing)) if variable.integer
                            else float(size.value_of(variable, sizing)))
            for variable in spec.variables}


def sizing_of(spec, params):
    """The sizing of a trial's parameters, each value on the kit's grid."""
    shares = [(params[variable.name] - variable.low) / (variable.high - variable.low)
              for variable in spec.variables]
    return size.decode(spec, shares)


def enqueue(study, spec, named):
    """Queue (origin, sizing) pairs as the first trials of a new study."""
    seen = set()
    for origin, sizing in named:
        key = size.key_of(sizing)
        if key in seen:
            continue
        seen.add(key)
        study.enqueue_trial(params_of(spec, sizing),
                            user_attrs={"origin": origin,
                                        "sizing": size.sizing_text(spec, sizing, origin)})


# ---------------------------------------------------------------- one trial

def run_task(task):
    """One trial in a worker; its figures, or the reason it failed and its log."""
    evaluator, spec, sizing_path, folder, tables = task
    began = time.monotonic()
    try:
        figures = evaluator(spec, sizing_path, folder, 1, tables)
    except Exception as error:                      # any failure is the trial's, recorded
        log = Path(folder) / "error.txt"
        log.write_text(traceback.format_exc())
        named = Path(folder) / "trial.log"
        message = str(error) if isinstance(error, OdelaError) else \
            f"{type(error).__name__}: {error}"
        return {"error": message.splitlines()[0] if message else type(error).__name__,
                "log": str(named if named.is_file() else log),
                "seconds": time.monotonic() - began}
    return {"figures": figures, "log": str(Path(folder) / "trial.log"),
            "seconds": time.monotonic() - began}


def launch(spec, study, trial, out, owner, evaluator, tables):
    """Write a trial's sizing into its own folder; the worker's task."""
    trial.set_user_attr("owner", owner)
    if "sizing" not in trial.user_attrs:
        trial.set_user_attr("origin", "tpe")
        trial.set_user_attr("sizing", size.sizing_text(spec, sizing_of(spec, trial.params),
                                                       f"trial {trial.number}"))
    folder = (Path(out) / "trials" / f"{trial.number:04d}").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sizing_path = folder / "sizing.toml"
    sizing_path.write_text(trial.user_attrs["sizing"])
    return (evaluator, spec, sizing_path, folder, str(tables))


def conclude(spec, study, trial, result):
    """Tell the study a trial's outcome; its record, or None and the reason it failed."""
    trial.set_user_attr("seconds", result["seconds"])
    if "error" not in result:
        try:
            record = evaluate.score(spec, result["figures"])
        except OdelaError as error:
            result = {**result, "error": str(error)}
    if "error" in result:
        trial.set_user_attr("error", result["error"])
        trial.set_user_attr("log", result.get("log") or "")
        study.tell(trial, state=TrialState.FAIL)
        return None, f"{result['error']}, see {result.get('log') or 'no log'}"
    trial.set_user_attr("figures", result["figures"])
    for name, value in zip(size.constraint_names(spec), record.pop("constraints")):
        trial.set_constraint(name, value)
    trial.set_user_attr("record", record)
    study.tell(trial, size.objective(record))
    return record, None


def progress_line(spec, study, trial_number, record, total, error=None):
    head = f"trial {trial_number} ({len(finished(study))} of {total})"
    if record is None:
        text = f"{head}: failed, {error}"
    else:
        figures = ", ".join(f"{name} {size._cell(value)}" for name, value in
                            list(record["rows"].items()) + list(record["floors"].items()))
        text = f"{head}: {figures}, {'feasible' if record['feasible'] else 'infeasible'}"
    chosen = best(trial_records(study))
    if chosen is not None:
        text += f"; best {size._cell(chosen['objective'])} {spec.objective.unit} " \
                f"at trial {chosen['number']}"
    return text


# ---------------------------------------------------------------- study

def optimise(spec, study, out, trials, jobs, evaluator=evaluate.extracted, tables=model.TABLES,
             progress=print):
    """Run trials until the study holds the number asked for; the seconds it took."""
    owner = f"{socket.gethostname()}:{os.getpid()}"
    space = distributions(spec)
    pool = ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else None
    running = {}
    began = time.monotonic()

    def tell(trial, result):
        record, error = conclude(spec, study, trial, result)
        progress(progress_line(spec, study, trial.number, record, trials, error))

    # A worker that dies (killed, out of memory) breaks the pool and every
    # trial running in it, so those are failed and a new pool takes the
    # next ones.
    def renew(broken):
        nonlocal pool
        for future in sorted(running, key=lambda item: running[item].number):
            tell(running[future], {"error": f"a worker of the pool stopped: {broken}",
                                   "seconds": 0.0})
        running.clear()
        pool.shutdown(wait=False, cancel_futures=True)
        pool = ProcessPoolExecutor(max_workers=jobs)

    try:
        while True:
            while len(running) < jobs and len(finished(study)) + len(running) < trials:
                trial = study.ask(space)
                task = launch(spec, study, trial, out, owner, evaluator, tables)
                if pool is None:
                    tell(trial, run_task(task))
                    continue
                try:
                    future = pool.submit(run_task, task)
                except BrokenProcessPool as broken:
                    renew(broken)
                    future = pool.submit(run_task, task)
                running[future] = trial
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            broken = None
            for future in sorted(done, key=lambda item: running[item].number):
                try:
                    result = future.result()
                except BrokenProcessPool as error:
                    broken = error
                    continue
                tell(running.pop(future), result)
            if broken is not None:
                renew(broken)
    finally:
        if pool is not None:
            pool.shutdown(wait=False, cancel_futures=True)
    return time.monotonic() - began


# ---------------------------------------------------------------- records

def trial_records(study):
    """Every finished trial with its origin, sizing, figures and outcome."""
    found = []
    for frozen in finished(study):
        attributes = frozen.user_attrs
        record = attributes.get("record")
        found.append({"number": frozen.number, "origin": attributes.get("origin", "tpe"),
                      "state": frozen.state.name.lower(), "record": record,
                      "objective": size.objective(record) if record else size.FAILED,
                      "feasible": bool(record and record["feasible"]),
                      "error": attributes.get("error"), "log": attributes.get("log"),
                      "sizing": attributes.get("sizing"),
                      "figures": attributes.get("figures"),
                      "seconds": attributes.get("seconds", 0.0)})
    return found


def best(records):
    """The feasible trial of least objective, the earlier on a tie."""
    feasible = [record for record in records if record["feasible"]]
    if not feasible:
        return None
    chosen = min(feasible, key=lambda record: (record["objective"], record["number"]))
    return {**chosen, "objective": chosen["record"]["objective"]}


def least_past(records):
    """The complete trial least past its constraints, the earlier on a tie."""
    complete = [record for record in records if record["record"]]
    if not complete:
        return None
    return min(complete, key=lambda record: (record["record"]["violation"], record["number"]))


def trial_rows(spec, records):
    names = [spec.objective.name] + [item.row.name for item in spec.constraints]
    floors = [floor.name for floor in spec.floors]
    header = (["trial", "origin", "state", "feasible"] + names + floors
              + [variable.name for variable in spec.variables] + ["error", "log"])
    rows = [header]
    for record in records:
        outcome = record["record"] or {"rows": {}, "floors": {}}
        sizing = _sizing(record["sizing"])
        rows.append([record["number"], record["origin"], record["state"],
                     int(record["feasible"])]
                    + [size._figure(outcome["rows"].get(name)) for name in names]
                    + [size._figure(outcome["floors"].get(name)) for name in floors]
                    + [f"{size.value_of(variable, sizing):g}" if sizing else ""
                       for variable in spec.variables]
                    + [record["error"] or "", record["log"] or ""])
    return rows


def _sizing(text):
    if not text:
        return None
    import tomllib
    return tomllib.loads(text)


# ---------------------------------------------------------------- hand model phase

def model_phase(spec, out, seed, jobs, tables, known=None):
    """The hand model's start and front; what the study keeps of them."""
    with size.Evaluator(spec, tables, jobs, known) as evaluator:
        chosen, committed = size.start(spec, evaluator)
        counts = {"start": len(evaluator.history)}
        front_records = size.front(spec, evaluator, seed, [size.encode(spec, spec.sizing),
                                                           size.encode(spec, chosen["sizing"])])
        counts["front"] = len(evaluator.history) - counts["start"]
        history = evaluator.history
    netlist.write_atomic(out / "study.csv", size.csv_text(size.study_rows(spec, history)))
    netlist.write_atomic(out / "front.csv", size.csv_text(size.front_rows(spec, front_records)))

    def brief(record):
        return {key: record[key] for key in ("objective", "rows", "floors", "feasible")}

    return {"start": size.sizing_text(spec, chosen["sizing"], f"hand-model start, seed {seed}"),
            "committed_model": brief(committed), "start_model": brief(chosen), "counts": counts,
            "feasible": [energy_noise(spec, record) for record in history if record["feasible"]],
            "front": [energy_noise(spec, record) for record in front_records]}


def energy_noise(spec, record):
    """A hand-model sizing as the (energy, objective) point of the front plot."""
    objective, energy = size.front_axes(spec, record)
    return [energy, objective]


# ---------------------------------------------------------------- command

def run(spec, out, trials, seed, jobs, storage=None, tables=model.TABLES,
        evaluator=evaluate.extracted, command="odela size", progress=print, known=None):
    """Hand-model start and front, then the study; the paths written."""
    evaluate.check_rows(spec)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    storage = storage or storage_url(out)
    study = open_study(spec, storage, seed)
    again = recover(study)
    if again:
        progress(f"trials {', '.join(map(str, again))} were left running by a stopped run "
                 "and are queued again")

    phase = study.user_attrs.get("model")
    if phase is None:
        phase = model_phase(spec, out, seed, jobs, tables, known)
        study.set_user_attr("model", phase)
        start_sizing = netlist.check_sizing(_sizing(phase["start"]), "the start")
        enqueue(study, spec, [("start", start_sizing), ("committed", spec.sizing)])

    before = {frozen.number for frozen in finished(study)}
    seconds = optimise(spec, study, out, trials, jobs, evaluator, tables, progress)
    records = trial_records(study)
    ran = [record for record in records if record["number"] not in before]

    written = [netlist.write_atomic(out / "trials.csv", size.csv_text(trial_rows(spec, records)))]
    chosen = best(records) or least_past(records)
    prediction = None
    stale = out / "sizing.toml"
    if chosen is None:
        if stale.exists():
            stale.unlink()
    else:
        note = "meets every target of the study" if chosen["feasible"] else \
            "misses a target of the study, and no trial met them all"
        sizing = netlist.check_sizing(_sizing(chosen["sizing"]), f"trial {chosen['number']}")
        written.append(netlist.write_atomic(
            stale, size.sizing_text(spec, sizing, f"trial {chosen['number']} {note}")))
        prediction = predict(spec, stale, out / "prediction", tables)

    plot(spec, out / "front.png", phase, records, chosen)
    written.append(out / "front.png")
    written.append(netlist.write_atomic(
        out / "size_report.md",
        report_text(spec, command, storage, seed, jobs, phase, records, chosen, prediction,
                    ran, seconds)))
    return written


def predict(spec, sizing_path, folder, tables):
    """The hand model's figures for a sizing, judged as a trial's; a string if it fails."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        figures = evaluate.hand_model(spec, sizing_path, folder, 1, tables, partial=True)
        return {**evaluate.score(spec, figures, partial=True), "skipped": figures["skipped"]}
    except OdelaError as error:
        return str(error)


# ---------------------------------------------------------------- plot

def plot(spec, path, phase, records, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    if phase.get("feasible"):
        energy, noise = zip(*phase["feasible"])
        axes.scatter(energy, noise, s=6, color="0.8", label="feasible sizings, hand model")
    if phase.get("front"):
        energy, noise = zip(*phase["front"])
        axes.plot(energy, noise, "-", color="tab:blue", linewidth=1,
                  label="front, hand model")
    complete = [record for record in records if record["record"]]
    for feasible, marker, label in ((True, "o", "feasible trials"),
                                    (False, "x", "trials past a target")):
        chosen_ones = [record for record in complete if record["feasible"] == feasible]
        if chosen_ones:
            axes.plot([record["record"]["rows"]["energy"] for record in chosen_ones],
                      [record["record"]["objective"] for record in chosen_ones], marker,
                      color="tab:red" if feasible else "tab:orange", markersize=5,
                      linestyle="none", label=label + ", extracted")
    if chosen is not None and chosen["record"]:
        axes.plot(chosen["record"]["rows"]["energy"], chosen["record"]["objective"], "*",
                  color="tab:green", markersize=13, linestyle="none",
                  label=f"trial {chosen['number']}, chosen")
    axes.set_xlabel("energy at its worst corner (pJ)")
    axes.set_ylabel(f"{spec.objective.name} at its worst corner ({spec.objective.unit})")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------- report

STEPS = ("layout", "extract", "tran", "noise", "model")


def _limit(row):
    return f"at most {size._cell(row.high)}" if row.high is not None \
        else f"at least {size._cell(row.low)}"


def report_text(spec, command, storage, seed, jobs, phase, records, chosen, prediction, ran,
                seconds):
    tran, noise = spec.study["tran_corners"], spec.study["noise_corners"]
    failed = [record for record in records if not record["record"]]
    lines = [f"# Sizing of {spec.cell} on simulated trials", "",
             f"Written by `{command}` with {size.versions()}. The study {NAME} in {storage} "
             f"holds {len(records)} "
             f"finished trials, {len(failed)} of them failed. Each trial is drawn, extracted by "
             f"signoff extract and run on the tran bench at {', '.join(tran)} and on the short "
             f"noise bench at {', '.join(noise)}. Its area is the bounding box of its GDS. The "
             f"sampler is Optuna's TPE, seeded with {seed} plus the number of trials already "
             "held when a run starts, and its first two trials are the hand model's start and "
             "the committed sizing.", ""]

    lines += ["## 1 Chosen trial", ""]
    if chosen is None:
        lines += ["No trial was completed, so no sizing was chosen and sizing.toml was not "
                  "written.", ""]
    else:
        state = "meets every target of the study" if chosen["feasible"] else \
            "misses a target of the study, and no trial met them all"
        lines += [f"Trial {chosen['number']} ({chosen['origin']}) {state}, and sizing.toml "
                  "holds it. The table below gives each row at the worst of the corners where "
                  "it was judged, with the target that the study holds it to (the limit "
                  "tightened by margin, or by model_margin where the hand model stands in), "
                  "beside the hand model's figure for the same sizing.", "",
                  "| Row | Judged at | Limit | Study target | Trial | Hand model | Source |",
                  "|---|---|---|---|---|---|---|"]
        record = chosen["record"]
        guess = prediction if isinstance(prediction, dict) else None
        where = {"tran": ", ".join(tran), "noise": ", ".join(noise),
                 evaluate.LAYOUT: "GDS outline", "hand model": None}
        items = [(spec.objective.name, None)] + [(item.row.name, item) for item in
                                                 spec.constraints]
        for name, item in items:
            row = spec.rows[name]
            source = record["sources"][name]
            if item is None:
                aim = "objective"
            else:
                margin = item.model_margin if source == "hand model" else item.margin
                aim = size._cell(row.target(margin)[1])
            corners = where[source] or ", ".join(item.corners)
            label = f"{name} ({row.unit})" if row.unit else name
            lines.append(f"| {label} | {corners} | {_limit(row)} | {aim} | "
                         f"{size._cell(record['rows'][name])} | "
                         f"{size._cell(guess['rows'][name]) if guess else '-'} | {source} |")
        for floor in spec.floors:
            lines.append(f"| floor {floor.name} | {', '.join(tran)} at "
                         f"{', '.join(f'{vcm:g}' for vcm in evaluate.GAIN_LEVELS)} V | "
                         f"{floor.sense} {size._cell(floor.value)} | {size._cell(floor.value)} | "
                         f"{size._cell(record['floors'][floor.name])} | "
                         f"{size._cell(guess['floors'][floor.name]) if guess else '-'} | tran |")
        lines.append("")
        if not guess:
            lines += [f"The hand model could not evaluate the chosen sizing: {prediction}", ""]
        elif guess["skipped"]:
            lines += ["The hand model found no solution for this sizing at "
                      f"{', '.join(guess['skipped'])}, so its figures leave those points out.",
                      ""]

    names = [spec.objective.name] + [item.row.name for item in spec.constraints]
    lines += ["## 2 Trials", "",
              "The table below gives every finished trial at the worst of its corners. "
              "trials.csv holds the same figures with each trial's sizing, and a failed trial "
              "names its log there.", "",
              "| Trial | Origin | " + " | ".join(names) + " | "
              + " | ".join(floor.name for floor in spec.floors) + " | Feasible |",
              "|---|---|" + "---|" * (len(names) + len(spec.floors) + 1)]
    for record in records:
        outcome = record["record"]
        if outcome is None:
            cells = ["-"] * (len(names) + len(spec.floors)) + [f"failed: {record['error']}"]
        else:
            cells = ([size._cell(outcome["rows"][name]) for name in names]
                     + [size._cell(outcome["floors"][floor.name]) for floor in spec.floors]
                     + ["yes" if record["feasible"] else "no"])
        lines.append(f"| {record['number']} | {record['origin']} | " + " | ".join(cells) + " |")
    lines += ["", "The table below gives the variables of every finished trial.", "",
              "| Trial | " + " | ".join(variable.name for variable in spec.variables) + " |",
              "|---|" + "---|" * len(spec.variables)]
    for record in records:
        sizing = _sizing(record["sizing"])
        lines.append(f"| {record['number']} | " + " | ".join(
            f"{size.value_of(variable, sizing):g}" if sizing else "-"
            for variable in spec.variables) + " |")
    lines.append("")

    lines += ["## 3 Speed", ""]
    timed = [record for record in ran if record["figures"]]
    if not ran or seconds <= 0:
        lines += ["This run added no trial.", ""]
    else:
        lines += [f"This run finished {len(ran)} trials in {seconds:.0f} s with --jobs {jobs}, "
                  f"{len(ran) / seconds * 3600:.1f} trials an hour. The table below gives the "
                  "mean time of each step of its completed trials, each trial on one core.", "",
                  "| Step | Mean time (s) | Share |", "|---|---|---|"]
        totals = {step: sum(record["figures"].get("seconds", {}).get(step, 0.0)
                            for record in timed) for step in STEPS}
        whole = sum(totals.values())
        for step in STEPS:
            if totals[step] > 0:
                lines.append(f"| {step} | {totals[step] / len(timed):.1f} | "
                             f"{100 * totals[step] / whole:.0f}% |")
        lines.append("")

    committed, start = phase["committed_model"], phase["start_model"]
    lines += ["## 4 Hand model", "",
              f"The start took {phase['counts']['start']} hand-model evaluations and the front "
              f"{phase['counts']['front']} (study.csv, front.csv). The start's model "
              f"{spec.objective.name} is {size._cell(start['objective'])} {spec.objective.unit} "
              f"against {size._cell(committed['objective'])} {spec.objective.unit} for the "
              "committed design. front.png draws the trials over the hand model's front of "
              f"{spec.objective.name} against energy.", ""]
    return "\n".join(lines)
