# ----------------------------------------------------------------------------
# test_tran_bench.py
# Transient bench against hand-calculated stand-ins
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import run_tran_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tran.sp"
CASES = ROOT / "tests" / "cases"


def run_bench(standin, folder, parameters=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    body = BENCH.read_text().split("\n", 1)[1]
    deck = f"* tran bench on {standin}\n.include {CASES / standin}\n{parameters}\n{body}"
    (folder / "bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return figures, done.stdout + done.stderr


# ---------------------------------------------------------------- known answers
def test_delay_energy_and_gain_match_hand_calculation(tmp_path):
    figures, log = run_bench("tran_standin.spice", tmp_path)

    # 2 ns line delay, both edges measured at VDD/2
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.01), log

    # 1.2 V squared over 144 kOhm for one 20 ns period
    assert figures["energy_pj"] == pytest.approx(0.2, rel=0.01), log

    assert figures["sense"] == 1
    for level in ("030", "060", "090"):
        assert figures[f"gain_int_{level}"] == pytest.approx(5.0, rel=0.01), log


# The delay row takes the worst of both signs at i-Vcm 0.3, 0.6 and 0.9 V.
@pytest.mark.parametrize("d030, d060, d090, dneg, worst", [
    (3.0, 2.0, 2.5, 0.0, 3.0),
    (2.5, 2.0, 3.0, 0.0, 3.0),
    (2.0, 3.0, 2.5, 0.0, 3.0),
    (2.0, 2.0, 2.0, 0.7, 2.7),
])
def test_delay_is_the_worst_over_sign_and_common_mode(tmp_path, d030, d060, d090, dneg, worst):
    figures, log = run_bench("tran_standin_delays.spice", tmp_path,
                             f".param d030={d030}n d060={d060}n d090={d090}n dneg={dneg}n")
    assert figures["delay_ns"] == pytest.approx(worst, abs=0.01), log
    for level, delay in (("030", d030), ("060", d060), ("090", d090)):
        assert figures[f"delay_{level}_ns"] == pytest.approx(delay + dneg, abs=0.01), log
    assert figures["sense"] == 1


def test_no_decision_at_one_common_mode_leaves_no_delay(tmp_path):
    figures, log = run_bench("tran_standin_delays.spice", tmp_path, ".param d090=100n")
    assert "delay_ns" not in figures, log
    assert figures["sense"] == 0, log
    assert "decision p_090 never rose" in log


def test_decision_after_the_clock_falls_is_slow_and_wrong(tmp_path):
    figures, log = run_bench("tran_standin_delays.spice", tmp_path, ".param d090=12n")
    assert figures["delay_ns"] == pytest.approx(12.0, abs=0.01), log
    assert figures["sense"] == 0, log


def test_swapped_outputs_give_sense_zero(tmp_path):
    figures, log = run_bench("tran_standin_inverted.spice", tmp_path)
    assert figures["sense"] == 0, log


def test_no_decision_leaves_no_delay(tmp_path):
    figures, log = run_bench("tran_standin_stuck.spice", tmp_path)
    assert "delay_ns" not in figures, log
    assert "energy_pj" in figures or "Error" in log


# ---------------------------------------------------------------- schematic at ss
def bench_figures():
    text = BENCH.read_text()
    measured = re.findall(r"(?m)^meas tran (\w+)", text)
    printed = [name for line in re.findall(r"(?m)^\s*print (.+)$", text) for name in line.split()]
    return sorted(set(measured + printed))


def test_schematic_bench_at_ss_ends_cleanly(tmp_path):
    names = bench_figures()
    assert {"delay_ns", "energy_pj", "gain_int_090", "kickback_mv", "sense"} <= set(names)
    run_tran_bench(tmp_path, names, title="tran bench on the schematic at ss", corner="ss")
