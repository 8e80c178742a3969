# ----------------------------------------------------------------------------
# test_measure.py
# odela measure: ramp, statistics, corners and bad input
# ----------------------------------------------------------------------------

import csv
import os

import pytest

from conftest import ROOT, fake_ngspice, one_line_error
from odela import measure, spice
from odela.kit import OdelaError
from odela.measure import offset

STANDIN = ROOT / "tests" / "cases" / "offset_standin.spice"


# ---------------------------------------------------------------- switching point

def test_rising_ramp_switches_midway():
    levels = [-0.4e-3, -0.2e-3, 0.0, 0.2e-3, 0.4e-3]
    assert offset.switch_point(levels, [0, 0, 1, 1, 1]) == pytest.approx(-0.1e-3)
    assert offset.switch_point(levels, [0, 0, 0, 0, 1]) == pytest.approx(0.3e-3)


def test_falling_ramp_switches_midway():
    levels = [0.4e-3, 0.2e-3, 0.0, -0.2e-3, -0.4e-3]
    assert offset.switch_point(levels, [1, 1, 0, 0, 0]) == pytest.approx(0.1e-3)
    assert offset.switch_point(levels, [1, 0, 0, 0, 0]) == pytest.approx(0.3e-3)


@pytest.mark.parametrize("decisions", [
    [0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1],
    [1, 1, 0, 0, 0],
    [0, 1, 0, 1, 1],
    [0, 0, 2, 1, 1],
    [0, 1, 1],
])
def test_ramp_without_one_clean_switch_fails(decisions):
    with pytest.raises(OdelaError):
        offset.switch_point([-0.4e-3, -0.2e-3, 0.0, 0.2e-3, 0.4e-3], decisions)


def test_ramp_levels_must_be_monotonic():
    with pytest.raises(OdelaError, match="neither rise nor fall"):
        offset.switch_point([0.0, 0.2e-3, 0.1e-3], [0, 1, 1])


def test_ramp_trip_averages_rising_and_falling():
    offsets = offset.ramp_offsets()
    assert len(offsets) == 14
    assert offsets[:7] == pytest.approx([step * 0.2e-3 for step in range(-3, 4)])
    assert offsets[7:] == offsets[:7][::-1]

    # rising switches between 0 and +0.2 mV, falling between 0 and -0.2 mV
    decisions = [0, 0, 0, 0, 1, 1, 1] + [1, 1, 1, 1, 0, 0, 0]
    assert offset.ramp_trip(5e-3, offsets, decisions) == pytest.approx(5e-3)

    # hysteresis of one step on the falling side
    decisions = [0, 0, 0, 0, 1, 1, 1] + [1, 1, 1, 1, 1, 0, 0]
    assert offset.ramp_trip(0.0, offsets, decisions) == pytest.approx(-0.1e-3)


def test_ramp_span_must_be_whole_steps():
    with pytest.raises(OdelaError, match="whole number"):
        offset.ramp_offsets(span=0.5e-3)


# ---------------------------------------------------------------- ramp output

def _ramp_lines(tag, decisions):
    return [f"ramp {tag} {index} {high}" for index, high in enumerate(decisions, 1)]


def test_ramp_output_is_read_in_order():
    lines = ["noise", *reversed(_ramp_lines("060", [0, 1, 1])), *_ramp_lines("030", [0, 0, 1])]
    found = offset.read_ramp("\n".join(lines), ["030", "060"], 3)
    assert found == {"030": [0, 0, 1], "060": [0, 1, 1]}


@pytest.mark.parametrize("lines", [
    _ramp_lines("060", [0, 1]),
    _ramp_lines("060", [0, 1, 1]) + ["ramp 060 2 1"],
    _ramp_lines("060", [0, 1, 1]) + ["ramp 060 4 1"],
    _ramp_lines("060", [0, 1, 1]) + ["ramp 075 1 1"],
    [],
])
def test_missing_or_garbled_ramp_output_fails(lines):
    with pytest.raises(OdelaError):
        offset.read_ramp("\n".join(lines), ["060"], 3)


# ---------------------------------------------------------------- bench text

@pytest.mark.parametrize("change", [
    lambda text: text.replace(".control", "* no control"),
    lambda text: text.replace("set tstep = 50p", "set tstep"),
    lambda text: text.replace("set tread = 29n", "set tread = 29"),
    lambda text: text.replace("pulse(0 {vdd} 1n 50p 50p 9.95n 20n)",
                              "pulse(0 {vdd} 1n 50p 50p 4.95n 10n)"),
    lambda text: text.replace("VN   INN   0 {vcm-dvin/2}", "VN   INN   0 {vcm}"),
])
def test_garbled_bench_fails(tmp_path, change):
    path = tmp_path / "offset.sp"
    path.write_text(change(offset.BENCH.read_text()))
    with pytest.raises(OdelaError):
        offset.Bench.load(path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(OdelaError, match="cannot read"):
        offset.Bench.load(tmp_path / "absent.sp")


def test_ramp_deck_replaces_both_inputs():
    bench = offset.Bench.load()
    corner = spice.load_corners()["tt"]
    deck = offset.ramp_deck(bench, corner, STANDIN, {"060": 1e-3}, seed=None)
    assert deck.count(" pwl(") == 2
    assert "{vcm+dvin/2}" not in deck and "{vcm-dvin/2}" not in deck
    assert "alterparam center = 1.000000e-03" in deck
    # a warm-up level and fourteen changes, each of two points
    line = next(line for line in deck.splitlines() if line.startswith("VP   INP   0 pwl("))
    assert line.count("n {") == 29


# ---------------------------------------------------------------- statistics

def _sample(values):
    trips = {tag: value * 1e-3 for tag, value in zip(offset.LEVELS, values)}
    return offset.Sample("tt", 1, trips, dict(trips), 10)


def test_sigma_uses_n_minus_one():
    assert offset.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)
    with pytest.raises(OdelaError):
        offset.sigma([1.0])


@pytest.mark.parametrize("first, second", [((1, 2, 3, 5, 9), (0, 0, 0, 0, 0)),
                                           ((0, 0, 0, 0, 0), (1, 2, 3, 5, 9))])
def test_shift_is_the_higher_level_less_the_lower(first, second):
    figures = offset.summary([_sample(first), _sample(second)])
    assert figures["shift_030_090"] == pytest.approx(4.0)
    assert figures["shift_075_090"] == pytest.approx(2.0)
    assert figures["shift_030_045"] == pytest.approx(0.5)
    assert figures["mean"] == pytest.approx(1.5)
    assert figures["sigma"] == pytest.approx(2 ** 0.5 * 1.5)
    assert figures["shift_030_090_error"] == pytest.approx(4.0)


def test_summary_reports_the_largest_ramp_search_difference():
    low, high = _sample((0, 0, 0, 0, 0)), _sample((0, 0, 0, 0, 0))
    low.ramp["045"] += 0.1e-3
    high.ramp["090"] -= 0.3e-3
    for order in ([low, high], [high, low]):
        assert offset.summary(order)["difference"] == pytest.approx(0.3)


# ---------------------------------------------------------------- corners

def test_specification_corners_are_read():
    corners = spice.load_corners()
    assert list(corners) == ["tt", "ss", "ff", "sf", "fs", "ss_1v08", "ff_1v32"]
    assert corners["ss_1v08"] == spice.Corner("ss_1v08", "ss", 1.08, 27, "high", "high")


def test_supplies_add_the_corners_at_them():
    chosen = spice.select_corners(["tt", "ss", "ff", "sf", "fs"], [1.08, 1.32])
    assert [corner.name for corner in chosen] == ["tt", "ss", "ff", "sf", "fs",
                                                  "ss_1v08", "ff_1v32"]


@pytest.mark.parametrize("names, supplies", [(["nokit"], []), (["tt", "tt"], []),
                                             (["tt"], [1.5])])
def test_unknown_or_repeated_corner_fails(names, supplies):
    with pytest.raises(OdelaError):
        spice.select_corners(names, supplies)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'x'\n", "[[corner]\n",
                                  "[[corner]]\nname = 'x'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 27\n"])
def test_garbled_specification_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(OdelaError):
        spice.load_corners(path)


def test_header_takes_the_corner_files():
    corners = spice.load_corners()
    text = spice.header(corners["ss_1v08"], seed=7, mismatch=True)
    for part in ("parameters_fet_ss.spice", "parameters_res_high.spice",
                 "parameters_cap_high.spice", "rescap/res_high__cap_high.spice",
                 ".option seed=7", ".param MC_MM_SWITCH=1", ".temp 27"):
        assert part in text
    assert ".param MC_MM_SWITCH=0" in spice.header(corners["tt"])
    with pytest.raises(OdelaError):
        spice.header(corners["tt"], kit_name="nokit")


def test_printed_figures_are_read():
    text = "vos_mv = 1.5e+00\nvos_mv = 2.5\nnoise = nan\ngarbage =\nx = y\n  decisions = 40\n"
    assert spice.figures(text) == {"vos_mv": 2.5, "decisions": 40.0}


# ---------------------------------------------------------------- stand-in through the ramp

def test_ramp_agrees_with_the_search_on_a_stand_in(tmp_path):
    corner = spice.load_corners()["tt"]
    sample = offset.measure_sample(offset.Bench.load(), corner, STANDIN, tmp_path,
                                   params={"standin_vos": "5m", "standin_slope": "-4m"})
    for tag, level in offset.LEVELS.items():
        expected = 5e-3 - 4e-3 * (level - 0.6)
        assert sample.search[tag] == pytest.approx(expected, abs=0.06e-3), tag
        assert sample.ramp[tag] == pytest.approx(expected, abs=0.16e-3), tag


# ---------------------------------------------------------------- command line

@pytest.mark.parametrize("arguments", [
    ["measure"],
    ["measure", "build/fia", "--benches", "bogus"],
    ["measure", "build/fia", "--benches", "offset,offset"],
    ["measure", "build/fia", "--corners", "nokit"],
    ["measure", "build/fia", "--corners", "tt,"],
    ["measure", "build/fia", "--vdd", "1.5"],
    ["measure", "build/fia", "--mc", "-1"],
    ["measure", "build/fia", "--param", "cloadn"],
    ["measure", "build/fia", "--param", "cloadn=1a", "--param", "cloadn=2a"],
    ["measure", "build/fia", "--netlist", "schematic", "--param", "cloadm=1a"],
    ["measure", "build/fia", "--netlist", "schematic", "--param", "vdd=1.0"],
    ["measure", "build/fia", "--kit", "nokit"],
    ["measure", "build/fia", "--benches", "noise", "--netlist", "schematic",
     "--param", "cloadn=1a"],
])
def test_bad_measure_input_gives_one_line(odela, arguments):
    assert one_line_error(odela(*arguments))


def test_missing_extracted_netlist_fails(odela, tmp_path):
    build = tmp_path / "fia"
    build.mkdir()
    result = odela("measure", build, "--mc", "0", cwd=tmp_path)
    assert one_line_error(result)
    assert "no extracted netlist" in result.stderr


def test_stale_extracted_netlist_fails(odela, tmp_path):
    build = tmp_path / "fia"
    build.mkdir()
    extracted = tmp_path / "build" / "extracted" / "fia_comparator.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text("* old\n")
    layout = build / "fia_comparator.gds"
    layout.write_text("")
    os.utime(extracted, (1_000_000, 1_000_000))
    result = odela("measure", build, "--mc", "0", cwd=tmp_path)
    assert one_line_error(result)
    assert "older than" in result.stderr


def test_missing_schematic_fails(odela, tmp_path):
    result = odela("measure", tmp_path, "--netlist", "schematic", "--mc", "0")
    assert one_line_error(result)
    assert "no schematic netlist" in result.stderr


@pytest.mark.parametrize("body, message", [
    ("echo 'Circuit: nothing'\n", "printed no vos_030_mv"),
    ("echo 'vos_mv = 1'\nexit 1\n", "exit 1"),
    ("echo 'error: no trip point within 100 mV at i-Vcm 0.3 V'\nexit 1\n",
     "exit 1): no trip point within 100 mV at i-Vcm 0.3 V"),
    ("echo 'odela error: 1 at the lower end of the bracket'\nexit 1\n",
     "exit 1): 1 at the lower end of the bracket"),
    ("echo 'doAnalyses: TRAN:  Timestep too small; time = 2.9e-08'\necho 'vos_mv = 1'\n",
     "aborted a transient"),
])
def test_run_without_figures_names_its_log(odela, tmp_path, body, message):
    folder = fake_ngspice(tmp_path / "bin", body)
    environment = {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}
    result = odela("measure", "build/fia", "--netlist", STANDIN, "--mc", "0",
                   "--out", tmp_path / "out", env=environment)
    assert one_line_error(result)
    assert message in result.stderr
    assert "run.log" in result.stderr


def test_search_and_ramp_agree_on_one_sample(odela, tmp_path):
    result = odela("measure", "build/fia", "--netlist", "schematic", "--mc", "1",
                   "--seed", "3", "--jobs", "1", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "offset.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 1 and rows[0]["netlist"].startswith("schematic")
    for tag in offset.LEVELS:
        search, ramp = float(rows[0][f"search_{tag}_mv"]), float(rows[0][f"ramp_{tag}_mv"])
        assert abs(ramp - search) <= 0.2, tag
    assert "Netlist: schematic" in (tmp_path / "offset.md").read_text()


# ---------------------------------------------------------------- tables

def test_offset_table_reads_back(tmp_path):
    samples = [_sample((1, 2, 3, 5, 9)), _sample((0, -1, -2, 0, 4))]
    samples[1].seed = None
    path = tmp_path / "offset.csv"
    path.write_text(measure.offset_table(samples, "schematic (x.spice)"))
    found, label = measure.read_offset_table(path)
    assert label == "schematic (x.spice)"
    assert [sample.seed for sample in found] == [1, None]
    for before, after in zip(samples, found):
        for tag in offset.LEVELS:
            assert after.ramp[tag] == pytest.approx(before.ramp[tag])
            assert after.search[tag] == pytest.approx(before.search[tag])


@pytest.mark.parametrize("change", [
    lambda text: text.replace(",9.0000", ",nine", 1),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: text.replace("search_060_mv", "search_06_mv"),
    lambda text: text + "tt,3,other (y.spice),10" + ",0" * 10 + "\n",
])
def test_garbled_offset_table_fails(tmp_path, change):
    path = tmp_path / "offset.csv"
    path.write_text(change(measure.offset_table([_sample((1, 2, 3, 5, 9))], "x")))
    with pytest.raises(OdelaError):
        measure.read_offset_table(path)


def test_report_gives_the_sigma_at_each_level():
    corner = spice.load_corners()["tt"]
    samples = [_sample((1, 2, 3, 5, 9)), _sample((0, 0, 0, 0, 0))]
    text = measure.offset_report([corner], {"tt": samples}, "x", "45", [1, 2], {})
    assert "| 0.90 V | 6.364 |" in text
    assert "| 0.30 to 0.90 V | 4.000 ± 4.000 |" in text


# ---------------------------------------------------------------- noise report

def noise_results():
    from types import SimpleNamespace
    from odela.measure import decisions, probit
    steps = [probit.Step(-3e-4, 10, 1), probit.Step(0.0, 10, 5), probit.Step(3e-4, 10, 9)]
    outcome = decisions.Outcome(-4e-5, float("nan"), probit.fit(steps), steps, 3)
    return {"tt": (outcome, SimpleNamespace(step=55e-12), SimpleNamespace(read_after=3.1e-9))}


def test_noise_report_gives_each_corner_or_its_failure(tmp_path):
    corners = spice.load_corners()
    report = measure.noise_report([corners["tt"], corners["ss"]], noise_results(),
                                  "extracted (x)", "45")
    fit = noise_results()["tt"][0].fit
    assert f"| tt | {fit.sigma * 1e6:.1f} | {fit.sigma_error * 1e6:.1f} |" in report
    assert "| ss | failed |" in report
    table = measure.noise_table([corners["tt"]], noise_results(), "x")
    assert table.splitlines()[1:] == ["tt,x,-0.3000,10,1", "tt,x,0.0000,10,5",
                                      "tt,x,0.3000,10,9"]
    assert measure.noise_plot(tmp_path / "noise.png", [corners["tt"]], noise_results(),
                              "x").is_file()
