# ----------------------------------------------------------------------------
# offset_cost.py
# Run time of one offset sample on one core
# ----------------------------------------------------------------------------
# Usage: python3 runs/offset_cost.py [--runs 3] [--cpu 0]
# Times the search of benches/offset.sp (seed 1, tt) on the extracted netlist
# as a whole ngspice process pinned to one CPU, several times, then one
# sample of odela measure (search and ramp, seed 5) on the same CPU.

import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from odela import spice                                     # noqa: E402
from odela.measure import offset                            # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "fia_comparator.spice"
FOLDER  = Path("/tmp") / "odela_offset_cost"


def timed(command, cwd):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start  = time.monotonic()
    done   = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    wall   = time.monotonic() - start
    after  = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        sys.exit(f"offset_cost: {' '.join(command)} failed:\n{done.stderr[-2000:]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu, done.stdout


def main(arguments):
    runs = int(arguments[arguments.index("--runs") + 1]) if "--runs" in arguments else 3
    cpu  = arguments[arguments.index("--cpu") + 1] if "--cpu" in arguments else "0"
    corner = spice.load_corners()["tt"]
    deck = offset.search_deck(offset.Bench.load(), corner, NETLIST, seed=1)

    # the deck and .spiceinit as odela measure writes them, then timed under taskset
    FOLDER.mkdir(parents=True, exist_ok=True)
    result = spice.run(deck, FOLDER)
    count = int(result.figures["decisions"])

    print(f"python3 runs/offset_cost.py --runs {runs} --cpu {cpu} on "
          f"{NETLIST.relative_to(ROOT)}")
    walls, cpus = [], []
    for _ in range(runs):
        wall, used, _ = timed(["taskset", "-c", cpu, spice.ngspice(), "-b", "run.sp"], FOLDER)
        walls.append(wall)
        cpus.append(used)
    print(f"search, seed 1, tt: {count} decisions, wall {statistics.median(walls):.1f} s "
          f"median of {runs} ({min(walls):.1f} to {max(walls):.1f} s), "
          f"CPU {statistics.median(cpus):.1f} s median")

    wall, used, _ = timed(["taskset", "-c", cpu, sys.executable, "-m", "odela", "measure",
                           "build/fia", "--mc", "1", "--seed", "5", "--jobs", "1",
                           "--out", str(FOLDER / "measure")], ROOT)
    print(f"odela measure, search and ramp, seed 5, tt: wall {wall:.1f} s, CPU {used:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
