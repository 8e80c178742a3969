# ----------------------------------------------------------------------------
# offset_timing.py
# Offset bench trip points against warm-up and step
# ----------------------------------------------------------------------------
# Usage: python3 runs/offset_timing.py [--jobs N]
# Runs the search of benches/offset.sp on build/extracted/fia_comparator.spice
# for one mismatch sample (seed 2) at three corners, in these variants:
#   first   the decision straight from the operating point (one period)
#   bench   the bench as committed (one warm-up period, 50 ps step)
#   third   the decision after two warm-up periods
#   12.5 ps and 100 ps   the bench at other largest steps
# and prints the trip points at the five i-Vcm with the run time of each.

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from odela import spice                                     # noqa: E402
from odela.measure import offset                            # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "fia_comparator.spice"
CORNERS = ("ff_1v32", "sf", "ss_1v08")
SEED    = 2


def variant(bench, name):
    """The bench with its read time or step changed."""
    control = bench.control
    if name == "first":
        control = control.replace("set tread = 29n", "set tread = 9n")
    elif name == "third":
        control = control.replace("set tread = 29n", "set tread = 49n")
    elif name.endswith(" ps"):
        control = control.replace("set tstep = 50p", f"set tstep = {name[:-3]}p")
    if name != "bench" and control == bench.control:
        sys.exit(f"offset_timing: the bench has no line for the variant {name}")
    return offset.Bench(bench.title, bench.circuit, control, bench.step, bench.read)


def one(job):
    corner, name, folder = job
    bench  = variant(offset.Bench.load(), name)
    start  = time.monotonic()
    result = spice.run(offset.search_deck(bench, corner, NETLIST, SEED), folder)
    trips, count = offset.read_search(result)
    return corner.name, name, trips, count, time.monotonic() - start


def main(arguments):
    jobs = int(arguments[arguments.index("--jobs") + 1]) if "--jobs" in arguments else 2
    corners = spice.load_corners()
    names = ("first", "bench", "third", "12.5 ps", "100 ps")
    work = Path("/tmp") / "odela_offset_timing"
    tasks = [(corners[corner], name, work / corner / re.sub(r"\W", "_", name))
             for corner in CORNERS for name in names]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, tasks))

    print(f"python3 runs/offset_timing.py on {NETLIST.relative_to(ROOT)}, seed {SEED}, "
          f"{jobs} runs at a time")
    print("| Corner | Variant | " + " | ".join(f"vos at {offset.LEVELS[tag]:.2f} V"
                                                for tag in offset.LEVELS)
          + " | decisions | run time |")
    print("|---|---|" + "---|" * (len(offset.LEVELS) + 2))
    for corner, name, trips, count, seconds in results:
        print(f"| {corner} | {name} | "
              + " | ".join(f"{trips[tag] * 1e3:.3f} mV" for tag in offset.LEVELS)
              + f" | {count} | {seconds:.0f} s |")


if __name__ == "__main__":
    main(sys.argv[1:])
