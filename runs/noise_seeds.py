# ----------------------------------------------------------------------------
# noise_seeds.py
# Short noise bench at one corner under several seeds
# ----------------------------------------------------------------------------
#
# python3 runs/noise_seeds.py CORNER FIRST COUNT [NETLIST] > runs/noise_seeds_CORNER.txt
# The seed of the trrandom sequence is the kit header's .option seed. Each
# seed runs in its own process pinned to its own core, six at a time.

import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNER  = sys.argv[1]
SEEDS   = list(range(int(sys.argv[2]), int(sys.argv[2]) + int(sys.argv[3])))
NETLIST = sys.argv[4] if len(sys.argv) > 4 else "build/extracted/fia_comparator.spice"
OUT     = Path("build/runs/noise_seeds") / CORNER
WORKERS = 6

ONE = """
import sys
from pathlib import Path
from odela import spice
from odela.measure import decisions
corner = spice.load_corners()[sys.argv[1]]
header = spice.header(corner, seed=int(sys.argv[4]))
outcome = decisions.short(corner, Path(sys.argv[2]), Path(sys.argv[3]), header)
for name, value in outcome.figures().items():
    print(f"{name} = {value!r}")
"""


def run(indexed):
    index, seed = indexed
    started = time.time()
    done = subprocess.run(["taskset", "-c", str(index % WORKERS), sys.executable, "-c", ONE,
                           CORNER, NETLIST, str(OUT / f"seed_{seed}"), str(seed)],
                          capture_output=True, text=True)
    figures = dict((line.split(" = ")[0], float(line.split(" = ")[1]))
                   for line in done.stdout.splitlines() if " = " in line)
    if done.returncode != 0:
        figures["error"] = done.stderr.strip().splitlines()[-1]
    return seed, time.time() - started, figures


with ThreadPoolExecutor(max_workers=WORKERS) as pool:
    results = list(pool.map(run, enumerate(SEEDS)))

print(f"python3 runs/noise_seeds.py {CORNER} {SEEDS[0]} {len(SEEDS)} {NETLIST}, "
      f"{WORKERS} seeds at a time, each pinned to its own core")
print(f"{'seed':>5s} {'time':>7s} {'irn_uv':>8s} {'error':>7s} {'mu_uv':>8s} {'coarse_uv':>9s}")
good = []
for seed, took, figures in results:
    if "error" in figures:
        print(f"{seed:5d} {took:6.1f}s failed: {figures['error']}")
        continue
    good.append(figures)
    print(f"{seed:5d} {took:6.1f}s {figures['irn_uv']:8.1f} {figures['irn_error_uv']:7.1f} "
          f"{figures['mu_uv']:8.1f} {figures['coarse_uv']:9.1f}")
if len(good) > 1:
    sigmas = [figures["irn_uv"] for figures in good]
    print(f"mean {statistics.mean(sigmas):.1f} uV, spread (n - 1) {statistics.stdev(sigmas):.1f} uV, "
          f"mean stated error {statistics.mean(f['irn_error_uv'] for f in good):.1f} uV, "
          f"{len(good)} seeds")
