# ----------------------------------------------------------------------------
# test_tran_step.py
# Tran bench figures at its step and at a quarter of it
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches" / "tran.sp"
NETLIST = ROOT / "build" / "fia" / "fia_comparator.spice"

STEP_LINE = re.compile(r"(?m)^set tstep = (\d+(?:\.\d+)?)p$")
FIGURE    = re.compile(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)")
COMPARED  = ["sense", "delay_ns", "energy_pj", "gain_int_030", "gain_int_060",
             "gain_int_090", "dom_060", "xcm_060", "kickback_mv"]


def bench_step():
    match = STEP_LINE.search(BENCH.read_text())
    if match is None:
        pytest.fail("benches/tran.sp has no 'set tstep = Np' line")
    return float(match.group(1))


def run_bench(folder, step_ps):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    combined = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        pytest.fail(f"no sky130 library under PDK_ROOT ({combined})")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; run make first")

    body = STEP_LINE.sub(f"set tstep = {step_ps:g}p", BENCH.read_text().split("\n", 1)[1])
    deck = (f"* tran bench at a {step_ps:g} ps step\n"
            f".lib {combined}/sky130.lib.spice tt\n"
            f".include {NETLIST}\n{body}")
    folder.mkdir()
    (folder / ".spiceinit").write_text((combined / "spinit").read_text())
    (folder / "bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=900)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    missing = [name for name in COMPARED if name not in figures]
    if done.returncode != 0 or missing:
        pytest.fail(f"bench at {step_ps:g} ps gave no {', '.join(missing) or 'clean exit'}:\n"
                    + (done.stdout + done.stderr)[-3000:])
    return figures


def test_quarter_step_gives_the_same_figures(tmp_path):
    step = bench_step()
    chosen = run_bench(tmp_path / "chosen", step)
    fine = run_bench(tmp_path / "quarter", step / 4)
    for name in COMPARED:
        assert chosen[name] == pytest.approx(fine[name], rel=0.02), \
            f"{name}: {chosen[name]:g} at {step:g} ps, {fine[name]:g} at {step / 4:g} ps"
