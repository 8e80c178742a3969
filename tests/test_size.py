# ----------------------------------------------------------------------------
# test_size.py
# Hand-model start, front and records of odela size
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from odela import size, spec
from odela.kit import OdelaError

CASE = ROOT / "tests" / "cases" / "size_tt.toml"


@pytest.fixture
def small(monkeypatch):
    monkeypatch.chdir(ROOT)
    return spec.load(CASE)


def test_sizer_is_the_one_under_test():
    # A planted fault patches a copy of the project, so the tests must
    # import that copy and not an installed one.
    assert Path(size.__file__).resolve().is_relative_to(ROOT)


# ---------------------------------------------------------------- start on the model

@pytest.fixture(scope="module")
def known():
    """Point figures of the hand model shared by the tests of this file.

    The hand model is deterministic, so a shared figure changes no choice of
    the searches, which are what the seed steers.
    """
    return {}


def test_start_no_worse_than_committed(small, tables, known):
    with size.Evaluator(small, tables, jobs=2, known=known) as evaluator:
        chosen, committed = size.start(small, evaluator)
    assert committed["feasible"], committed["margins"]
    assert chosen["feasible"], chosen["margins"]
    assert all(value >= 0 for value in chosen["margins"].values()), chosen["margins"]
    assert chosen["objective"] <= committed["objective"], \
        (f"the start is worse than the committed design: noise {chosen['objective']:.2f} uV "
         f"against {committed['objective']:.2f} uV")


@pytest.fixture(scope="module")
def three_runs(tables, tmp_path_factory, known):
    """Runs with seeds 7, 7 and 8."""
    folder, written = tmp_path_factory.mktemp("size"), {}
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        small = spec.load(CASE)
        for name, seed in (("first", 7), ("again", 7), ("other", 8)):
            out = folder / name
            size.run(small, out, seed, jobs=2, tables=tables, check=False, known=known)
            written[name] = out
    return written


def test_same_seed_same_sizing(three_runs):
    def files(name):
        return {file: (three_runs[name] / file).read_text()
                for file in ("sizing.toml", "study.csv", "front.csv")}
    assert files("first") == files("again")
    other = files("other")
    assert other["sizing.toml"].count("=") == files("first")["sizing.toml"].count("=")
    assert other["study.csv"] != files("first")["study.csv"]
    for name in three_runs:
        assert (three_runs[name] / "front.png").stat().st_size > 0
        assert "## 3 Front" in (three_runs[name] / "size_report.md").read_text()


def test_written_sizing_reads_back(small, tables, tmp_path):
    from odela import netlist
    chosen = size.decode(small, np.full(len(small.variables), 0.37))
    path = tmp_path / "sizing.toml"
    path.write_text(size.sizing_text(small, chosen, "test"))
    assert netlist.check_sizing(netlist.load_sizing(path), path) == chosen


# ---------------------------------------------------------------- worst, margins, feasibility

def test_worst_in_both_orders():
    assert size.worst([1.0, 3.0], "max") == size.worst([3.0, 1.0], "max") == 3.0
    assert size.worst([1.0, 3.0], "min") == size.worst([3.0, 1.0], "min") == 1.0
    with pytest.raises(OdelaError):
        size.worst([], "max")


def _outcome(small, noise=240e-6, delay=1.5e-9, energy=0.5e-12, area=590.0, gain=8.0,
             offset=4e-3):
    figures = {"noise": {"total": noise}, "delay": delay, "energy": energy,
               "gain": gain, "offset": {"total": offset}}
    outcome = {point: figures for point in size.points(small)}
    outcome[size.AREA] = {size.AREA: area}
    return outcome


@pytest.mark.parametrize("change, feasible", [
    ({"delay": 3.001e-9}, False), ({"delay": 2.999e-9}, True),
    ({"energy": 0.7501e-12}, False), ({"energy": 0.7499e-12}, True),
    ({"area": 600.01}, False), ({"area": 599.99}, True),
    ({"offset": 4.7001e-3}, False), ({"offset": 4.6999e-3}, True),
    ({"gain": 4.499}, False), ({"gain": 4.501}, True),
    ({"gain": -8.0}, False),
])
def test_each_target_just_past_and_just_inside(small, change, feasible):
    record = size.summarise(small, _outcome(small, **change))
    assert record["feasible"] is feasible, record["margins"]


@pytest.mark.parametrize("failed, message", [
    ("last point", "latb did not fall within 5 ns of the clock edge"),
    ("area", "layout: net XP has unlinked pins on both sides of row 0")])
def test_failed_point_is_never_a_zero(small, failed, message):
    outcome = _outcome(small)
    outcome[size.points(small)[-1] if failed == "last point" else size.AREA] = message
    record = size.summarise(small, outcome)
    assert not record["feasible"]
    assert record["objective"] == math.inf
    assert message in record["error"]


def test_choice_takes_least_noise_among_feasible():
    records = [{"index": 0, "objective": 230.0, "feasible": False, "error": None, "violation": 1},
               {"index": 1, "objective": 250.0, "feasible": True, "error": None, "violation": 0},
               {"index": 2, "objective": 240.0, "feasible": True, "error": None, "violation": 0}]
    assert size.choose(records)["index"] == 2
    assert size.choose(records[::-1])["index"] == 2
    infeasible = [dict(record, feasible=False, violation=record["index"] + 1.0)
                  for record in records]
    assert size.choose(infeasible)["index"] == 0
    with pytest.raises(OdelaError):
        size.choose([dict(records[0], error="failed")])


# ---------------------------------------------------------------- front

def test_front_is_non_dominated_in_both_orders():
    points = [(200.0, 0.6), (210.0, 0.5), (205.0, 0.7), (220.0, 0.45), (200.0, 0.6)]
    kept = size.non_dominated(points)
    assert sorted(points[index] for index in kept) == [(200.0, 0.6), (210.0, 0.5), (220.0, 0.45)]
    reversed_points = points[::-1]
    kept = size.non_dominated(reversed_points)
    assert sorted(reversed_points[index] for index in kept) == \
        [(200.0, 0.6), (210.0, 0.5), (220.0, 0.45)]
    assert size.non_dominated([(1.0, 2.0), (2.0, 1.0)]) == [0, 1]
    assert size.non_dominated([(1.0, 1.0), (2.0, 2.0)]) == [0]
    assert size.non_dominated([(2.0, 2.0), (1.0, 1.0)]) == [1]


def test_written_front_has_no_dominated_point(three_runs):
    lines = (three_runs["other"] / "front.csv").read_text().splitlines()[1:]
    points = [(float(line.split(",")[2]), float(line.split(",")[1])) for line in lines]
    assert points
    assert all(not size.dominates(a, b) for a in points for b in points)


# ---------------------------------------------------------------- grid

@pytest.mark.parametrize("path", [CASE, ROOT / "specs" / "comparator.toml"])
def test_decoded_values_stay_on_grid_and_in_range(monkeypatch, path):
    monkeypatch.chdir(ROOT)
    loaded = spec.load(path)
    for share in (0.0, 0.123, 0.5, 0.987, 1.0):
        sizing = size.decode(loaded, np.full(len(loaded.variables), share))
        for variable in loaded.variables:
            for member in variable.members:
                entry = sizing[variable.table][member]
                value = entry["w"] if variable.field == "side" else entry[variable.field]
                assert variable.low - 1e-9 <= value <= variable.high + 1e-9
                step = {"w": loaded.grid * entry.get("nf", 1), "l": loaded.length_grid,
                        "side": loaded.grid, "nf": 1}[variable.field]
                assert abs(value / step - round(value / step)) < 1e-6, (variable.name, value)


@pytest.mark.parametrize("path", [CASE, ROOT / "specs" / "comparator.toml"])
def test_committed_point_decodes_within_a_grid_step(monkeypatch, path):
    monkeypatch.chdir(ROOT)
    loaded  = spec.load(path)
    decoded = size.decode(loaded, size.encode(loaded, loaded.sizing))
    for table in ("device", "capacitor"):
        for name, entry in loaded.sizing[table].items():
            for key, value in entry.items():
                if isinstance(value, float):
                    step = loaded.grid * entry.get("nf", 1)
                    assert abs(decoded[table][name][key] - value) <= step / 2 + 1e-9
                else:
                    assert decoded[table][name][key] == value


def test_start_takes_the_committed_sizing_itself(small, tables, known):
    with size.Evaluator(small, tables, jobs=1, known=known) as evaluator:
        _, committed = size.start(small, evaluator, evaluations=len(small.variables) + 2)
        with pytest.raises(OdelaError, match="at least 6 evaluations"):
            size.start(small, evaluator, evaluations=5)
    assert committed["sizing"] == small.sizing


# ---------------------------------------------------------------- areas

def test_frame_encloses_the_drawn_outline():
    from odela import layout
    gds = ROOT / "build" / "fia" / "fia_comparator.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; run make first")
    frame   = layout.frame_area(ROOT / "design" / "fia_comparator.toml")
    outline = size.gds_area(gds)
    assert outline <= frame <= 1.02 * outline


def test_unreadable_layout_has_no_area(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(OdelaError):
        size.gds_area(garbled)
    with pytest.raises(OdelaError):
        size.gds_area(tmp_path / "none.gds")
