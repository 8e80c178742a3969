# ----------------------------------------------------------------------------
# noise_bench.py
# Short noise bench at each corner, timed on one core
# ----------------------------------------------------------------------------
#
# python3 runs/noise_bench.py [NETLIST] [CORNER ...] > runs/noise_bench.txt
# Each corner runs in its own process pinned to its own core, three at a time,
# with the model header that odela writes for the corner.

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

NETLIST = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/fia_comparator.spice"
CORNERS = sys.argv[2:] or ["tt", "ss", "ff", "sf", "fs", "ss_1v08", "ff_1v32"]
OUT     = Path("build/runs/noise_bench")
WORKERS = 3

# First of the cores the runs are pinned to, to keep clear of another job.
FIRST_CORE = int(os.environ.get("NOISE_BENCH_FIRST_CORE", "0"))

ONE = """
import sys
from pathlib import Path
from odela import spice
from odela.measure import decisions
corner = spice.load_corners()[sys.argv[1]]
outcome = decisions.short(corner, Path(sys.argv[2]), Path(sys.argv[3]))
for name, value in outcome.figures().items():
    print(f"{name} = {value!r}")
"""


def run(indexed):
    index, corner = indexed
    core = str(FIRST_CORE + index % WORKERS)
    started = time.time()
    done = subprocess.run(["taskset", "-c", core, sys.executable, "-c", ONE, corner, NETLIST,
                           str(OUT / corner)], capture_output=True, text=True)
    took = time.time() - started
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    if done.returncode != 0:
        figures["error"] = done.stderr.strip().splitlines()[-1]
    return corner, took, figures


with ThreadPoolExecutor(max_workers=WORKERS) as pool:
    results = list(pool.map(run, enumerate(CORNERS)))

version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
version = next((word for word in version.split() if word.startswith("ngspice-")), "ngspice")
print(f"python3 runs/noise_bench.py {NETLIST}, {WORKERS} corners at a time, each pinned "
      f"to its own core, {version}")
print(f"{'corner':8s} {'time':>7s} {'irn_uv':>8s} {'error':>7s} {'mu_uv':>8s} {'trip_uv':>8s} "
      f"{'coarse_uv':>9s} {'decisions':>9s} {'unresolved':>10s}")
for corner, took, figures in results:
    if "error" in figures:
        print(f"{corner:8s} {took:6.1f}s failed: {figures['error']}")
        continue
    print(f"{corner:8s} {took:6.1f}s {figures['irn_uv']:8.1f} {figures['irn_error_uv']:7.1f} "
          f"{figures['mu_uv']:8.1f} {figures['trip_uv']:8.1f} {figures['coarse_uv']:9.1f} "
          f"{figures['decisions']:9.0f} {figures['unresolved']:10.0f}")
