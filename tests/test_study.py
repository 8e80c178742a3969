# ----------------------------------------------------------------------------
# test_study.py
# Optuna study of odela size and one extracted trial
# ----------------------------------------------------------------------------

import copy
import csv
import os
import socket
import subprocess
import sys
import time
from pathlib import Path

import pytest
from optuna.trial import TrialState

from conftest import ROOT, one_line_error
from odela import evaluate, size, spec, study
from odela.kit import OdelaError

CASE = ROOT / "tests" / "cases" / "study_tt.toml"


@pytest.fixture
def small(monkeypatch):
    monkeypatch.chdir(ROOT)
    return spec.load(CASE)


def test_study_is_the_one_under_test():
    assert Path(study.__file__).resolve().is_relative_to(ROOT)


# ---------------------------------------------------------------- hand-model evaluator
# The hand model is deterministic, so figures kept from one study serve the
# next without changing any choice of the sampler.

KNOWN = {}


def model_trial(specification, sizing_path, folder, jobs, tables):
    text = Path(sizing_path).read_text().split("\n[cell]", 1)[1]
    if text not in KNOWN:
        KNOWN[text] = evaluate.hand_model(specification, sizing_path, folder, jobs, tables)
    return copy.deepcopy(KNOWN[text])


def new_study(specification, folder, seed, start=None):
    folder.mkdir(parents=True, exist_ok=True)
    made = study.open_study(specification, study.storage_url(folder), seed)
    study.enqueue(made, specification, [("start", start or specification.sizing)])
    return made


def sizings(made):
    return [record["sizing"].split("\n[cell]", 1)[1] for record in study.trial_records(made)]


def quiet(line):
    pass


# ---------------------------------------------------------------- seeding

def test_same_seed_same_sizings(small, tables, tmp_path):
    found = {}
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        made = new_study(small, tmp_path / name, seed)
        study.optimise(small, made, tmp_path / name, 3, 1, model_trial, tables, quiet)
        found[name] = sizings(made)
    assert len(found["first"]) == 3
    assert found["first"] == found["again"]
    assert found["other"][0] == found["first"][0]            # the enqueued start
    assert found["other"][1:] != found["first"][1:]


# ---------------------------------------------------------------- resume

def test_stopped_study_resumes_to_the_count_asked(small, tables, tmp_path):
    calls = []

    def counted(*arguments):
        calls.append(Path(arguments[1]).parent.name)
        return model_trial(*arguments)

    made = new_study(small, tmp_path, 7)
    study.optimise(small, made, tmp_path, 1, 1, counted, tables, quiet)
    assert calls == ["0000"]

    again = study.open_study(small, study.storage_url(tmp_path), 7)
    study.optimise(small, again, tmp_path, 3, 1, counted, tables, quiet)
    assert calls == ["0000", "0001", "0002"]
    assert [record["number"] for record in study.trial_records(again)] == [0, 1, 2]

    # A count already reached runs nothing.
    study.optimise(small, again, tmp_path, 2, 1, counted, tables, quiet)
    assert len(calls) == 3


def test_trial_left_running_by_a_stopped_run_is_queued_again(small, tables, tmp_path):
    made = new_study(small, tmp_path, 7)
    left = made.ask(study.distributions(small))
    stopped = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"],
                             capture_output=True, text=True, check=True)
    left.set_user_attr("owner", f"{socket.gethostname()}:{stopped.stdout.strip()}")
    left.set_user_attr("origin", "start")

    again = study.open_study(small, study.storage_url(tmp_path), 7)
    assert study.recover(again) == [left.number]
    assert again.trials[left.number].state == TrialState.FAIL
    study.optimise(small, again, tmp_path, 2, 1, model_trial, tables, quiet)
    records = study.trial_records(again)
    assert len(records) == 2
    assert left.number not in [record["number"] for record in records]
    assert records[0]["origin"] == "start"
    assert records[0]["sizing"] is not None


def test_running_trial_of_a_live_run_is_left_alone(small, tmp_path):
    made = new_study(small, tmp_path, 7)
    live = made.ask(study.distributions(small))
    live.set_user_attr("owner", f"{socket.gethostname()}:{os.getpid()}")
    assert study.recover(made) == []
    assert made.trials[live.number].state == TrialState.RUNNING


def test_other_specification_or_seed_is_refused(small, tmp_path):
    new_study(small, tmp_path, 7)
    with pytest.raises(OdelaError, match="another specification, sizing or seed"):
        study.open_study(small, study.storage_url(tmp_path), 8)
    other = copy.copy(small)
    other.path = ROOT / "tests" / "cases" / "size_tt.toml"
    with pytest.raises(OdelaError, match="another specification"):
        study.open_study(other, study.storage_url(tmp_path), 7)


def test_unusable_storage_fails_in_one_line(small, tmp_path):
    with pytest.raises(OdelaError, match="cannot open the study storage nokit://"):
        study.open_study(small, "nokit://nowhere", 7)


# ---------------------------------------------------------------- failed trials

def test_failed_trials_are_recorded_and_the_study_goes_on(small, tables, tmp_path):
    def flaky(specification, sizing_path, folder, jobs, tables_path):
        number = int(Path(folder).name)
        if number == 1:
            (Path(folder) / "trial.log").write_text("magic: no such cell\n")
            raise OdelaError("layout: no such cell")
        if number == 2:
            raise ZeroDivisionError("division by zero")
        figures = model_trial(specification, sizing_path, folder, jobs, tables_path)
        if number == 3:
            del figures["rows"]["noise"]                    # a bench that printed nothing
        return figures

    made = new_study(small, tmp_path, 7)
    study.optimise(small, made, tmp_path, 5, 1, flaky, tables, quiet)
    records = study.trial_records(made)
    assert len(records) == 5
    states = [record["state"] for record in records]
    assert states == ["complete", "fail", "fail", "fail", "complete"]
    assert records[1]["error"] == "layout: no such cell"
    assert records[1]["log"].endswith("0001/trial.log")
    assert records[2]["error"] == "ZeroDivisionError: division by zero"
    assert "ZeroDivisionError" in Path(records[2]["log"]).read_text()
    assert "no figure for noise" in records[3]["error"]
    for record in records[1:4]:
        assert record["record"] is None and record["objective"] == size.FAILED
        assert made.trials[record["number"]].values is None
    assert study.best(records)["number"] in (0, 4)


def dying(specification, sizing_path, folder, jobs, tables_path):
    if Path(folder).name == "0001":
        os._exit(9)                                         # a worker killed mid-trial
    return model_trial(specification, sizing_path, folder, jobs, tables_path)


def test_worker_that_dies_fails_its_trial_and_the_study_goes_on(small, tables, tmp_path):
    made = new_study(small, tmp_path, 7)
    lines = []
    study.optimise(small, made, tmp_path, 4, 2, dying, tables, lines.append)
    records = study.trial_records(made)
    assert len(records) == 4
    assert records[1]["state"] == "fail"
    assert records[1]["error"].startswith("a worker of the pool stopped")
    assert any("failed, a worker of the pool stopped" in line for line in lines)
    assert sum(record["state"] == "complete" for record in records) >= 2


def test_study_of_only_failures_chooses_nothing(small, tables, tmp_path):
    def broken(*arguments):
        raise OdelaError("signoff extract failed with exit 1")

    made = new_study(small, tmp_path, 7)
    study.optimise(small, made, tmp_path, 2, 1, broken, tables, quiet)
    records = study.trial_records(made)
    assert len(records) == 2
    assert study.best(records) is None and study.least_past(records) is None


# ---------------------------------------------------------------- constraints

def figures_of(small, **changes):
    """Figures at tt that meet every target by a margin, with some changed."""
    figures = {"rows": {"noise": {"tt": 250.0}, "delay": {"tt": 3.0}, "energy": {"tt": 0.5},
                        "sense": {"tt": 1.0}, "area": {"layout": 550.0}},
               "model": {"offset_sigma": {"tt": 3.0}},
               "floors": {"gain_int": {f"tt {vcm:g} V": 7.0 for vcm in evaluate.GAIN_LEVELS}},
               "seconds": {}}
    for name, value in changes.items():
        table = "floors" if name == "gain_int" else "model" if name == "offset_sigma" \
            else "rows"
        where = next(iter(figures[table][name]))
        figures[table][name][where] = value
    return figures


# Study targets of tests/cases/study_tt.toml: delay 5 - 0.3 ns, energy
# 1 - 0.1 pJ, area 600 - 0 um2, sense at least 1, offset 6 - 1.3 mV from the
# hand model, gain at least 4.5.
@pytest.mark.parametrize("name, inside, past", [
    ("delay",        4.699,  4.701),
    ("energy",       0.899,  0.901),
    ("area",         599.9,  600.1),
    ("sense",        1.0,    0.999),
    ("offset_sigma", 4.699,  4.701),
    ("gain_int",     4.501,  4.499),
])
def test_trial_just_past_a_target_is_infeasible(small, name, inside, past):
    kept = evaluate.score(small, figures_of(small, **{name: inside}))
    assert kept["feasible"], kept["margins"]
    missed = evaluate.score(small, figures_of(small, **{name: past}))
    assert not missed["feasible"]
    assert missed["margins"][name] < 0
    index = size.constraint_names(small).index(name)
    assert missed["constraints"][index] > 0 and kept["constraints"][index] <= 0


def test_row_is_judged_at_its_worst_corner_in_either_order(small):
    two = copy.deepcopy(small)
    two.study = {"tran_corners": ("tt", "sf"), "noise_corners": ("tt", "sf")}
    for first, second in ((3.0, 4.9), (4.9, 3.0)):
        figures = figures_of(small)
        figures["rows"]["delay"] = {"tt": first, "sf": second}
        figures["rows"]["energy"] = {"tt": 0.5, "sf": 0.5}
        figures["rows"]["sense"] = {"tt": 1.0, "sf": 1.0}
        figures["rows"]["noise"] = {"tt": first * 100, "sf": second * 100}
        figures["floors"]["gain_int"].update({f"sf {vcm:g} V": first + 2
                                              for vcm in evaluate.GAIN_LEVELS})
        record = evaluate.score(two, figures)
        assert record["rows"]["delay"] == 4.9
        assert record["objective"] == pytest.approx(490.0)
        assert record["floors"]["gain_int"] == min(7.0, first + 2)
        assert not record["feasible"]


@pytest.mark.parametrize("table, name, where, value, message", [
    ("rows",   "delay",  "tt",       None,          "no figure for delay"),
    ("rows",   "delay",  "tt",       float("nan"),  "delay at tt is nan"),
    ("rows",   "energy", "tt",       "0.5",         "energy at tt is '0.5'"),
    ("rows",   "noise",  "tt",       None,          "no figure for noise"),
    ("floors", "gain_int", "tt 0.9 V", None,        "no gain_int at tt 0.9 V"),
    ("model",  "offset_sigma", "tt", None,          "no figure for offset_sigma"),
])
def test_missing_or_garbled_figure_fails_the_trial(small, table, name, where, value, message):
    figures = figures_of(small)
    if value is None:
        del figures[table][name][where]
    else:
        figures[table][name][where] = value
    with pytest.raises(OdelaError, match=message):
        evaluate.score(small, figures)


def test_partial_prediction_judges_the_figures_there_are(small):
    figures = figures_of(small)
    del figures["floors"]["gain_int"]["tt 0.9 V"]
    figures["floors"]["gain_int"]["tt 0.3 V"] = 4.0
    del figures["model"]["offset_sigma"]
    with pytest.raises(OdelaError, match="no figure for offset_sigma"):
        evaluate.score(small, figures)
    record = evaluate.score(small, figures, partial=True)
    assert record["floors"]["gain_int"] == 4.0
    assert record["rows"]["offset_sigma"] is None
    assert record["margins"]["offset_sigma"] is None
    assert not record["feasible"]


# ---------------------------------------------------------------- signoff figures

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("body, message", [
    ("delay,tt,2.57,ns,layout\n", "no figure for energy at tt, sense at tt"),
    ("delay,tt,2.57,ns,layout\ndelay,sf,3.1,ns,layout\n", "energy at tt"),
    ("delay,tt,fast,ns,layout\n", "unreadable"),
    ("delay,tt,nan,ns,layout\n", "delay at tt is nan"),
    ("delay,tt,2.57,ns,schematic\n", "from the schematic netlist"),
    ("delay,tt\n", "unreadable"),
])
def test_bad_signoff_figures_fail_the_trial(tmp_path, body, message):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(OdelaError, match=message):
        evaluate.read_values(path, ("delay", "energy", "sense"), ("tt",))


def test_signoff_figures_of_every_corner_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{row},{corner},{value},,layout\n"
                                     for row, value in (("delay", 2.5), ("energy", 0.5))
                                     for corner in ("tt", "sf")))
    figures = evaluate.read_values(path, ("delay", "energy"), ("tt", "sf"))
    assert figures[("delay", "sf")] == 2.5 and len(figures) == 4
    with pytest.raises(OdelaError, match="no figure for delay at ss"):
        evaluate.read_values(path, ("delay",), ("tt", "ss"))
    with pytest.raises(OdelaError, match="no figures"):
        evaluate.read_values(tmp_path / "none.csv", ("delay",), ("tt",))


def test_gain_of_each_corner_is_read_from_the_tran_log(tmp_path):
    log = tmp_path / "tran" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("gain_int_060 = 8.55e+00\ngain_int_030 = 6.92e+00\ngain_int_090 = 8.98e+00\n")
    gains = evaluate.read_gains(tmp_path, ("tt",))
    assert gains == {"tt 0.3 V": 6.92, "tt 0.6 V": 8.55, "tt 0.9 V": 8.98}
    log.write_text("gain_int_060 = 8.55e+00\ngain_int_030 = 6.92e+00\n")
    with pytest.raises(OdelaError, match="no gain_int at i-Vcm 0.9 V"):
        evaluate.read_gains(tmp_path, ("tt",))
    log.write_text("gain_int_060 = 8.55e+00\ngain_int_030 = x\ngain_int_090 = 8.98e+00\n")
    with pytest.raises(OdelaError, match="unreadable gain_int"):
        evaluate.read_gains(tmp_path, ("tt",))
    with pytest.raises(OdelaError, match="no tran log"):
        evaluate.read_gains(tmp_path, ("sf",))


# ---------------------------------------------------------------- objective

def record_of(number, noise, feasible=True, violation=0.0):
    return {"number": number, "objective": noise, "feasible": feasible,
            "record": {"objective": noise, "violation": violation}}


def test_best_is_the_least_feasible_noise_in_either_order():
    for order in ((record_of(0, 300.0), record_of(1, 250.0)),
                  (record_of(1, 250.0), record_of(0, 300.0))):
        assert study.best(list(order))["number"] == 1
    infeasible = [record_of(0, 300.0), record_of(1, 100.0, feasible=False, violation=0.2)]
    assert study.best(infeasible)["number"] == 0


def test_least_past_is_the_least_violation_in_either_order():
    for order in ((record_of(0, 100.0, False, 0.3), record_of(1, 300.0, False, 0.1)),
                  (record_of(1, 300.0, False, 0.1), record_of(0, 100.0, False, 0.3))):
        assert study.best(list(order)) is None
        assert study.least_past(list(order))["number"] == 1


def test_study_choice_start_no_worse(small, tables, tmp_path):
    made = new_study(small, tmp_path, 7)
    study.optimise(small, made, tmp_path, 6, 1, model_trial, tables, quiet)
    records = study.trial_records(made)
    start = records[0]
    assert start["origin"] == "start" and start["feasible"]
    assert sum(record["feasible"] for record in records) >= 3
    chosen = study.best(records)
    assert chosen["record"]["objective"] <= start["record"]["objective"], \
        (f"the study's choice is worse than its start: noise "
         f"{chosen['record']['objective']:.2f} uV at trial {chosen['number']} against "
         f"{start['record']['objective']:.2f} uV")


# ---------------------------------------------------------------- pool and report

def test_pool_of_two_jobs_runs_every_trial_once(small, tables, tmp_path):
    made = new_study(small, tmp_path, 7)
    study.optimise(small, made, tmp_path, 4, 2, evaluate.hand_model, tables, quiet)
    records = study.trial_records(made)
    assert [record["number"] for record in records] == [0, 1, 2, 3]
    assert all(record["state"] == "complete" for record in records)
    folders = sorted(path.name for path in (tmp_path / "trials").iterdir())
    assert folders == ["0000", "0001", "0002", "0003"]


@pytest.fixture(scope="module")
def command_run(tables, tmp_path_factory):
    """odela size's study on the hand model, as the command runs it."""
    out = tmp_path_factory.mktemp("study")
    lines = []
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        small = spec.load(CASE)
        written = study.run(small, out, 3, 7, 2, tables=tables, evaluator=model_trial,
                            progress=lines.append)
    return out, written, lines


def test_command_writes_sizing_report_and_table(command_run):
    out, written, lines = command_run
    assert {path.name for path in written} == {"trials.csv", "sizing.toml", "front.png",
                                               "size_report.md"}
    with open(out / "trials.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["origin"] for row in rows[:2]] == ["start", "committed"]
    assert len(rows) == 3 and len(lines) == 3
    assert sorted(int(line.split()[1]) for line in lines) == [0, 1, 2]
    assert [line.split("(")[1].split(")")[0] for line in lines] == ["1 of 3", "2 of 3", "3 of 3"]
    report = (out / "size_report.md").read_text()
    for heading in ("## 1 Chosen trial", "## 2 Trials", "## 3 Speed", "## 4 Hand model"):
        assert heading in report
    chosen = study.best(study.trial_records(study.open_study(
        spec.load(CASE), study.storage_url(out), 7)))
    assert f"trial {chosen['number']}" in (out / "sizing.toml").read_text()
    assert (out / "front.png").stat().st_size > 0


def test_front_points_are_energy_then_noise(command_run):
    out, _, _ = command_run
    phase = study.open_study(spec.load(CASE), study.storage_url(out), 7).user_attrs["model"]
    with open(out / "front.csv") as stream:
        table = [(float(row["energy_pj"]), float(row["noise_uV"])) for row in csv.DictReader(stream)]
    assert len(phase["front"]) == len(table)
    for point, row in zip(phase["front"], table):
        assert point == pytest.approx(list(row), rel=1e-5)
    assert all(point[0] < 5 < point[1] for point in phase["feasible"])


# ---------------------------------------------------------------- command line

@pytest.mark.parametrize("arguments, message", [
    (["--trials", "1", "--no-check"], "--no-check applies to --trials 0"),
    (["--trials", "0", "--storage", "sqlite:///study.db"], "--storage applies to a study"),
    (["--trials", "2", "--storage", "nokit://nowhere"], "cannot open the study storage"),
    (["--trials", "2", "--lut", "absent"], "no table at absent"),
    (["--trials", "-1"], "at least 0"),
])
def test_bad_study_arguments_give_one_line(odela, tables, tmp_path, arguments, message):
    result = odela("size", "fia-comparator", "--spec", CASE, "--out", tmp_path / "out",
                   *arguments)
    assert one_line_error(result), result.stderr
    assert message in result.stderr
    assert not (tmp_path / "out" / "trials").exists()


# ---------------------------------------------------------------- one extracted trial

# spec/values.csv of `signoff run signoff/comparator.toml --only spec` on the
# committed design, whose area row is the bounding box of the cell.
SIGNOFF_FIGURES = ROOT / "tests" / "fixtures" / "committed_signoff.csv"

# The trial must measure what signoff run measures on the same sizing.
AGREEMENT = 0.01


@pytest.fixture(scope="module")
def extracted_trial(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trial")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        committed = spec.load(ROOT / "specs" / "comparator.toml")
        sizing = folder / "sizing.toml"
        sizing.write_text((ROOT / "design" / "fia_comparator.toml").read_text())
        began = time.monotonic()
        figures = evaluate.extracted(committed, sizing, folder, 1, ROOT / "build" / "lut")
        seconds = time.monotonic() - began
    return committed, figures, seconds


@pytest.mark.trial
def test_extracted_trial_agrees_with_signoff(extracted_trial):
    committed, figures, seconds = extracted_trial
    with open(SIGNOFF_FIGURES) as stream:
        expected = {(line["row"], evaluate.LAYOUT if line["row"] == "area" else line["where"]):
                    float(line["value"]) for line in csv.DictReader(stream)}
    compared = 0
    for row, found in figures["rows"].items():
        for where, value in found.items():
            if (row, where) in expected:
                assert value == pytest.approx(expected[(row, where)], rel=AGREEMENT), \
                    (row, where)
                compared += 1
    assert compared == 4 * 3 + 2 + 1
    record = evaluate.score(committed, figures)
    assert record["rows"]["sense"] == 1
    assert 4.5 < record["floors"]["gain_int"] < 20
    print(f"extracted trial: {seconds:.0f} s, steps "
          + ", ".join(f"{step} {value:.0f} s" for step, value in figures["seconds"].items()))
