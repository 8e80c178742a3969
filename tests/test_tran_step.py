# ----------------------------------------------------------------------------
# test_tran_step.py
# Tran bench figures at its step and at a quarter of it
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import BENCH, run_tran_bench

STEP_LINE = re.compile(r"(?m)^set tstep = (\d+(?:\.\d+)?)p$")
COMPARED  = ["sense", "delay_ns", "energy_pj", "gain_int_030", "gain_int_060",
             "gain_int_090", "dom_060", "xcm_060", "kickback_mv"]


def bench_step():
    match = STEP_LINE.search(BENCH.read_text())
    if match is None:
        pytest.fail("benches/tran.sp has no 'set tstep = Np' line")
    return float(match.group(1))


def run_at(folder, step_ps):
    body = STEP_LINE.sub(f"set tstep = {step_ps:g}p", BENCH.read_text().split("\n", 1)[1])
    return run_tran_bench(folder, COMPARED, body, f"tran bench at a {step_ps:g} ps step")


def test_quarter_step_gives_the_same_figures(tmp_path):
    step = bench_step()
    chosen = run_at(tmp_path / "chosen", step)
    fine = run_at(tmp_path / "quarter", step / 4)
    for name in COMPARED:
        assert chosen[name] == pytest.approx(fine[name], rel=0.02), \
            f"{name}: {chosen[name]:g} at {step:g} ps, {fine[name]:g} at {step / 4:g} ps"
