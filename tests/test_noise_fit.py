# ----------------------------------------------------------------------------
# test_noise_fit.py
# Probit fit and placement of the noise bench
# ----------------------------------------------------------------------------

import math
import tomllib

import numpy as np
import pytest
from scipy import stats

from conftest import ROOT
from odela import spice
from odela.kit import OdelaError
from odela.measure import decisions, probit
from odela.measure.noise import Source

SIGMA = 250e-6                                              # V
MU    = -40e-6                                              # V


def comparator(sigma=SIGMA, mu=MU, seed=3, inverted=False):
    """Synthetic decisions of a comparator with Gaussian input noise."""
    generator = np.random.default_rng(seed)

    def decide(levels):
        noise = generator.normal(0.0, sigma, len(levels))
        high = [level - mu + value > 0 for level, value in zip(levels, noise)]
        bits = [int(not bit if inverted else bit) for bit in high]
        return bits, [0.6 if bit else -0.6 for bit in bits]

    return decide


def noise_limit(row):
    with open(ROOT / "signoff" / "comparator.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    return next(spec["max"] for spec in table["spec"] if spec["name"] == row)


# ---------------------------------------------------------------- recovery

def test_plan_recovers_sigma_within_its_stated_error():
    outcome, _ = decisions.plan(comparator(), trip=0.0)
    assert outcome.fit.decisions == decisions.decision_count()
    assert abs(outcome.fit.sigma - SIGMA) < 3 * outcome.fit.sigma_error
    assert abs(outcome.fit.mu - MU) < 3 * outcome.fit.mu_error


def test_stated_error_matches_the_spread_of_repeated_plans():
    found = [decisions.plan(comparator(seed=seed), trip=0.0)[0].fit for seed in range(200)]
    sigmas = np.array([fit.sigma for fit in found])
    stated = np.mean([fit.sigma_error for fit in found])
    assert abs(np.std(sigmas) / stated - 1) < 0.25
    assert abs(np.median(sigmas) / SIGMA - 1) < 0.05
    assert abs(decisions.expected_error(SIGMA) / np.std(sigmas) - 1) < 0.25


def test_fisher_error_of_two_levels_matches_the_hand_calculation():
    # Two levels at mu +- sigma, 50 decisions each: the weight at z = 1 is
    # phi(1)^2 / (Phi(1) (1 - Phi(1))) = 0.43863, and sigma's error is
    # sigma / sqrt(2 n w z^2) = 0.15099 sigma.
    _, error = probit.expected_errors([-SIGMA, SIGMA], [50, 50], 0.0, SIGMA)
    assert error / SIGMA == pytest.approx(0.15099, abs=2e-4)


def test_fit_of_exact_probabilities_returns_the_curve():
    levels = np.linspace(-3, 3, 13) * SIGMA + MU
    trials = 10_000
    steps = [probit.Step(float(level), trials,
                         int(round(trials * stats.norm.cdf((level - MU) / SIGMA))))
             for level in levels]
    fit = probit.fit(steps)
    assert fit.sigma == pytest.approx(SIGMA, rel=2e-3)
    assert fit.mu == pytest.approx(MU, abs=2e-3 * SIGMA)
    assert fit.probability(MU) == pytest.approx(0.5, abs=1e-3)


# ---------------------------------------------------------------- sense

def test_inverted_stand_in_fails():
    with pytest.raises(OdelaError, match="inverted"):
        decisions.plan(comparator(inverted=True), trip=0.0)


def test_decisions_that_fall_cleanly_fail_as_inverted():
    steps = [probit.Step(-1e-3, 4, 4), probit.Step(1e-3, 4, 0)]
    with pytest.raises(OdelaError, match="inverted"):
        probit.fit(steps)


def test_overlapping_but_falling_decisions_fail_as_inverted():
    steps = [probit.Step(-1e-3, 10, 8), probit.Step(0.0, 10, 5), probit.Step(1e-3, 10, 2)]
    with pytest.raises(OdelaError, match="inverted"):
        probit.fit(steps)


# ---------------------------------------------------------------- bad decisions

@pytest.mark.parametrize("ones, match", [(0, "every decision is 0"),
                                         (1, "every decision is 1")])
def test_decisions_all_alike_fail(ones, match):
    steps = [probit.Step(level, 8, 8 * ones) for level in (-2e-4, 0.0, 2e-4)]
    with pytest.raises(OdelaError, match=match):
        probit.fit(steps)


def test_empty_step_list_fails():
    with pytest.raises(OdelaError, match="no decisions"):
        probit.fit([])


def test_clean_switch_fails_because_sigma_is_below_the_step():
    steps = [probit.Step(-2e-4, 8, 0), probit.Step(0.0, 8, 3), probit.Step(2e-4, 8, 8)]
    with pytest.raises(OdelaError, match="switch cleanly"):
        probit.fit(steps)


@pytest.mark.parametrize("step", [probit.Step(0.0, 4, 5), probit.Step(0.0, 0, 0),
                                  probit.Step(float("nan"), 4, 2),
                                  probit.Step(0.0, 4, -1)])
def test_impossible_step_fails(step):
    good = [probit.Step(-1e-3, 4, 1), probit.Step(1e-3, 4, 3)]
    with pytest.raises(OdelaError):
        probit.fit(good + [step])


def test_grouping_rejects_a_decision_that_is_not_a_bit():
    with pytest.raises(OdelaError, match="0 or 1"):
        probit.steps([0.0, 1e-4], [1, 2])
    with pytest.raises(OdelaError, match="levels for"):
        probit.steps([0.0], [1, 0])


def test_grouping_counts_decisions_by_level():
    grouped = probit.steps([1e-4, -1e-4, 1e-4, -1e-4, 1e-4], [1, 0, 0, 1, 1])
    assert grouped == [probit.Step(-1e-4, 2, 1), probit.Step(1e-4, 3, 2)]


# ---------------------------------------------------------------- records

RECORDS = ["odela decision 1 -0.0002 -1.19", "odela decision 2 0.0002 1.18"]


def test_records_give_the_sign_of_each_decision():
    bits, splits = decisions.read_decisions("\n".join(["noise", *RECORDS]), [-2e-4, 2e-4])
    assert bits == [0, 1]
    assert splits == [-1.19, 1.18]


@pytest.mark.parametrize("records, match", [
    (["odela decision 1 -0.0002 -1.19", "odela decision 2 0.0002 x"], "unreadable"),
    (["odela decision 1 -0.0002"], "unreadable"),
    (RECORDS[:1], "1 of 2"),
    (RECORDS + ["odela decision 2 0.0002 1.18"], "unexpected"),
    (["odela decision 1 -0.0003 -1.19", RECORDS[1]], "was taken at"),
    (["odela decision 1 -0.0002 0", RECORDS[1]], "no sign"),
    (["odela decision 1 -0.0002 nan", RECORDS[1]], "no sign"),
    ([], "0 of 2"),
])
def test_garbled_records_fail(records, match):
    with pytest.raises(OdelaError, match=match):
        decisions.read_decisions("\n".join(records), [-2e-4, 2e-4])


@pytest.mark.parametrize("output, match", [
    ("odela error: 1 at the lower end of the bracket", "lower end"),
    ("odela search 1 -0.01 0", "no trip point"),
    ("odela trip x", "printed the trip point"),
    ("odela trip 0.5", "outside the bracket"),
])
def test_bad_search_output_fails(output, match):
    with pytest.raises(OdelaError, match=match):
        decisions.read_trip(output)


# ---------------------------------------------------------------- coarse estimate

def test_coarse_sigma_of_a_clean_switch_is_half_the_gap_in_either_order():
    steps = [probit.Step(-3e-4, 4, 0), probit.Step(-1e-4, 4, 0),
             probit.Step(1e-4, 4, 4), probit.Step(3e-4, 4, 4)]
    assert decisions.coarse_sigma(steps) == pytest.approx(1e-4)
    assert decisions.coarse_sigma(steps[::-1]) == pytest.approx(1e-4)


def test_coarse_sigma_is_held_inside_its_range_on_both_sides():
    low, high = decisions.COARSE_RANGE
    narrow = [probit.Step(-1e-6, 4, 0), probit.Step(1e-6, 4, 4)]
    assert decisions.coarse_sigma(narrow) == pytest.approx(low * decisions.PRIOR)
    flat = [probit.Step(-1e-4, 400, 199), probit.Step(1e-4, 400, 201)]
    assert decisions.coarse_sigma(flat) == pytest.approx(high * decisions.PRIOR)


# ---------------------------------------------------------------- printed figure

@pytest.mark.parametrize("row", ["noise", "noise_stretch"])
def test_sigma_just_past_the_limit_is_printed_past_it(row):
    limit = noise_limit(row)
    for value, past in ((limit * (1 + 1e-12), True), (limit * (1 - 1e-12), False)):
        printed = spice.figures(probit.figure_line("irn_uv", value))["irn_uv"]
        assert (printed > limit) is past
        assert printed == value


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(OdelaError):
        probit.figure_line("irn_uv", float("nan"))


# ---------------------------------------------------------------- timing

def test_read_is_taken_after_the_latch_time_constants_and_never_late():
    class Point:
        t_edge, t_int, tau, step = 21.025e-9, 1.0e-9, 0.3e-9, 55e-12
    timing = decisions.Timing.of(Point)
    assert timing.delay == pytest.approx(27.5e-12)
    assert timing.read_after == pytest.approx(Point.t_edge - 21e-9 + 1.0e-9
                                              + decisions.READ_TAUS * 0.3e-9)
    assert timing.start == pytest.approx(21e-9 - decisions.LEAD)

    Point.tau = 1e-9
    late = decisions.Timing.of(Point)
    assert late.read_after == pytest.approx(Point.t_edge - 21e-9 + decisions.LATEST_READ)


def test_decision_deck_never_resets_and_delays_the_sources():
    class Point:
        t_edge, t_int, tau, step = 21.025e-9, 1.0e-9, 0.3e-9, 55e-12
    timing = decisions.Timing.of(Point)
    gate = Source("INP", "gate", "INP", "VSS", 1e-17)
    other = Source("INN", "gate", "INN", "VSS", 1e-17)
    deck = decisions.decision_deck(spice.load_corners()["tt"], ROOT / "design" /
                                   "fia_comparator.spice", "* header\n", [gate, other],
                                   timing, [-1e-4, 1e-4])
    control = deck[deck.index(".control"):]
    assert "reset" not in control.split()
    assert sum(line.startswith("tran ") for line in control.splitlines()) == 2
    assert f"trrandom(2 7.5e-11 {timing.start:.6g}" in deck
    assert "VP INP 0 dc {vcm+dvin/2} trrandom" in deck


# ---------------------------------------------------------------- noiseless search

class SchematicPoint:
    """Bias of the schematic at tt (runs/noise_model.md)."""
    t_edge, t_int, tau, step = 21.025e-9, 0.662e-9, 0.168e-9, 35e-12


def search(netlist, folder):
    corner = spice.load_corners()["tt"]
    timing = decisions.Timing.of(SchematicPoint)
    done = spice.run(decisions.search_deck(corner, netlist, spice.header(corner), timing),
                     folder)
    return decisions.read_trip(done.output)


def test_search_finds_the_trip_point_of_the_schematic(tmp_path):
    from conftest import NETLIST
    trip = search(NETLIST, tmp_path / "search")
    assert abs(trip) < 1e-3


def test_search_fails_on_an_inverted_stand_in(tmp_path):
    from conftest import NETLIST
    text = NETLIST.read_text()
    swapped = text.replace(".subckt fia_comparator INP INN ", ".subckt fia_comparator INN INP ")
    assert swapped != text
    stand_in = tmp_path / "inverted.spice"
    stand_in.write_text(swapped)
    with pytest.raises(OdelaError):
        search(stand_in, tmp_path / "search")
    log = (tmp_path / "search" / "run.log").read_text()
    assert "odela error: 1 at the lower end of the bracket" in log


# ---------------------------------------------------------------- signoff command

def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.mark.parametrize("changes, match", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_CORNER": "nocorner"}, "not a corner"),
    ({"SIGNOFF_VDD": "1.08"}, "differs from the specification"),
    ({"SIGNOFF_PROCESS": "ss"}, "differs from the specification"),
    ({"SIGNOFF_VDD": "x"}, "must be numbers"),
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "cannot read"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no netlist"),
])
def test_command_refuses_a_wrong_environment(tmp_path, changes, match):
    with pytest.raises(OdelaError, match=match):
        decisions.command(environment(tmp_path, **changes))


def test_decision_count_and_its_stated_error_hold():
    # The comment on the short form states 96 decisions and an error of
    # 32.3 uV at sf, the corner of least margin (213.9 uV).
    assert decisions.decision_count() == 96
    assert decisions.expected_error(213.9e-6) * 1e6 == pytest.approx(32.3, abs=0.05)


# ---------------------------------------------------------------- full form

def test_full_form_step_takes_one_decision_a_period(tmp_path):
    from conftest import NETLIST
    corner = spice.load_corners()["tt"]
    setup = decisions.prepare(corner, NETLIST, tmp_path, schematic=NETLIST)
    assert abs(setup.trip) < 1e-3
    level = setup.trip + 5e-3
    deck = decisions.full_deck(corner, NETLIST, setup.header, setup.sources, setup.timing,
                               level, 3, setup.bench)
    assert "trnoise(" in deck and "trrandom(" not in deck
    run = spice.run(deck, tmp_path / "step")
    bits, _ = decisions.read_decisions(run.output, [level] * 3)
    assert bits == [1, 1, 1]


def test_full_form_levels_are_whole_steps_about_the_trip_point():
    levels = decisions.full_levels(-4e-5)
    assert len(levels) == 71
    assert levels[0] == pytest.approx(-7.04e-3) and levels[-1] == pytest.approx(6.96e-3)
    with pytest.raises(OdelaError, match="whole number"):
        decisions.full_levels(0.0, step=0.3e-3, span=7e-3)
