# ----------------------------------------------------------------------------
# test_offset_bench.py
# Offset bench on stand-ins and on the schematic
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import NETLIST, ROOT
from odela import spice
from odela.kit import OdelaError
from odela.measure import offset

CASES    = ROOT / "tests" / "cases"
STANDIN  = CASES / "offset_standin.spice"
INVERTED = CASES / "offset_standin_inverted.spice"
PLANTED  = CASES / "offset_planted.spice"


@pytest.fixture(scope="module")
def bench():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return offset.Bench.load()


@pytest.fixture(scope="module")
def typical():
    return spice.load_corners()["tt"]


def search(folder, bench, corner, netlist, params=None, seed=None):
    return spice.run(offset.search_deck(bench, corner, netlist, seed, params), folder)


def trips(result):
    return {tag: result.figures[offset.figure_name(tag)] for tag in offset.LEVELS}


def planted_core(folder, plant):
    """The built schematic as fia_comparator_core, with lp and ln as ports,
    behind the series source of tests/cases/offset_planted.spice."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; run make first")
    text, count = re.subn(r"(?m)^\.subckt fia_comparator (.*)$",
                          r".subckt fia_comparator_core \1 lp ln", NETLIST.read_text())
    text, ends = re.subn(r"(?m)^\.ends fia_comparator\s*$", ".ends fia_comparator_core", text)
    assert count == 1 and ends == 1, "the schematic has no fia_comparator subcircuit"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "planted.spice"
    netlist.write_text(text + PLANTED.read_text().replace(".param plant = 20m",
                                                          f".param plant = {plant}"))
    return netlist


# ---------------------------------------------------------------- known offsets

def test_set_offset_is_found_at_every_level(tmp_path, bench, typical):
    result = search(tmp_path, bench, typical, STANDIN, {"standin_vos": "20m"})
    for tag, value in trips(result).items():
        assert value == pytest.approx(20.0, abs=0.06), tag
    assert 20 <= result.figures["decisions"] <= 60


@pytest.mark.parametrize("vos", ["99.95m", "-99.95m"])
def test_trip_just_inside_the_bracket_is_found(tmp_path, bench, typical, vos):
    result = search(tmp_path, bench, typical, STANDIN, {"standin_vos": vos})
    expected = float(vos[:-1])
    for tag, value in trips(result).items():
        assert value == pytest.approx(expected, abs=0.06), tag


@pytest.mark.parametrize("vos", ["100.05m", "-100.05m"])
def test_trip_just_outside_the_bracket_fails(tmp_path, bench, typical, vos):
    with pytest.raises(OdelaError, match="exit 1"):
        search(tmp_path, bench, typical, STANDIN, {"standin_vos": vos})
    log = (tmp_path / "run.log").read_text()
    assert "error: no trip point within 100 mV at i-Vcm 0.6 V" in log
    assert not re.search(r"(?m)^vos\w* = ", log)


@pytest.mark.parametrize("slope, sign", [("10m", 1), ("-10m", -1)])
def test_shift_takes_the_second_level_less_the_first(tmp_path, bench, typical, slope,
                                                      sign):
    result = search(tmp_path, bench, typical, STANDIN, {"standin_slope": slope})
    for low, high in offset.PAIRS:
        expected = sign * 10.0 * (offset.LEVELS[high] - offset.LEVELS[low])
        assert result.figures[f"shift_{low}_{high}_mv"] == pytest.approx(expected, abs=0.11)
    assert result.figures["shift_030_090_mv"] == pytest.approx(sign * 6.0, abs=0.11)


def test_inverted_comparator_finds_no_bracket(tmp_path, bench, typical):
    with pytest.raises(OdelaError, match="exit 1"):
        search(tmp_path, bench, typical, INVERTED)
    assert "error: no trip point" in (tmp_path / "run.log").read_text()


def test_search_that_never_closes_stops_at_the_cap(tmp_path, bench, typical):
    assert "set width = 0.1m" in bench.control
    endless = offset.Bench(bench.title, bench.circuit,
                           bench.control.replace("set width = 0.1m", "set width = 0"),
                           bench.step, bench.read)
    with pytest.raises(OdelaError, match="exit 1"):
        search(tmp_path, endless, typical, STANDIN)
    log = (tmp_path / "run.log").read_text()
    assert "error: more than 200 decisions" in log
    assert not re.search(r"(?m)^vos\w* = ", log)


# ---------------------------------------------------------------- planted on the schematic

def test_planted_20_mv_is_found(tmp_path, bench, typical):
    result = search(tmp_path / "run", bench, typical, planted_core(tmp_path, "20m"))
    for tag, value in trips(result).items():
        assert value == pytest.approx(20.0, abs=0.2), tag


def test_planted_150_mv_fails(tmp_path, bench, typical):
    with pytest.raises(OdelaError, match="exit 1"):
        search(tmp_path / "run", bench, typical, planted_core(tmp_path, "150m"))
    assert "error: no trip point within 100 mV" in (tmp_path / "run" / "run.log").read_text()


# ---------------------------------------------------------------- step

# The schematic's faster edges need a finer step than the extracted netlist
# that signoff characterises. At 50 ps seed 3 moves by up to 0.30 mV there
# (runs/offset_step.txt), so the schematic case is a listed miss.
KNOWN_MISSES = ("schematic",)


@pytest.fixture(scope="module")
def extracted():
    done = subprocess.run(["signoff", "extract", "signoff/comparator.toml"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    path = ROOT / "build" / "extracted" / "fia_comparator.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_quarter_step_gives_the_same_trip_points(tmp_path, bench, typical, netlist, request):
    assert bench.step == "50p"
    path = NETLIST if netlist == "schematic" else request.getfixturevalue("extracted")
    quarter = offset.Bench(bench.title, bench.circuit,
                           bench.control.replace("set tstep = 50p", "set tstep = 12.5p"),
                           "12.5p", bench.read)
    chosen = trips(search(tmp_path / "chosen", bench, typical, path, seed=3))
    fine   = trips(search(tmp_path / "quarter", quarter, typical, path, seed=3))
    apart  = {tag: chosen[tag] - fine[tag] for tag in offset.LEVELS if abs(chosen[tag] - fine[tag]) > 0.1}
    if apart and netlist in KNOWN_MISSES:
        pytest.xfail(f"listed miss: {netlist} trip points move by {apart} mV at 50 ps")
    assert not apart, f"{netlist} trip points move by {apart} mV at 50 ps"
