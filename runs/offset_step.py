# ----------------------------------------------------------------------------
# offset_step.py
# Offset search at three largest steps
# ----------------------------------------------------------------------------
# Usage: python3 runs/offset_step.py > runs/offset_step.txt
# Runs the search of benches/offset.sp at tt with mismatch seed 3, the sample
# of tests/test_offset_bench.py, at 50, 25 and 12.5 ps on the schematic and
# on the extracted netlist.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from odela import spice                                       # noqa: E402
from odela.measure import offset                              # noqa: E402

NETLISTS = {"schematic": ROOT / "build/fia/fia_comparator.spice",
            "extracted": ROOT / "build/extracted/fia_comparator.spice"}
STEPS    = ("50p", "25p", "12.5p")
SEED     = 3
FOLDER   = ROOT / "build/runs/offset_step"


def search(name, step):
    bench = offset.Bench.load()
    bench = offset.Bench(bench.title, bench.circuit,
                         bench.control.replace(f"set tstep = {bench.step}", f"set tstep = {step}"),
                         step, bench.read)
    corner = spice.load_corners()["tt"]
    found = spice.run(offset.search_deck(bench, corner, NETLISTS[name], SEED), FOLDER / f"{name}_{step}")
    return {tag: found.figures[offset.figure_name(tag)] for tag in offset.LEVELS}


def main():
    jobs = [(name, step) for name in NETLISTS for step in STEPS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(zip(jobs, pool.map(lambda job: search(*job), jobs)))

    print("python3 runs/offset_step.py")
    print()
    print(f"Trip points in mV at tt, mismatch seed {SEED}, by netlist and largest step, and")
    print("the largest difference from the 12.5 ps figures.")
    print()
    print("| Netlist | Step | " + " | ".join(f"{tag}" for tag in offset.LEVELS) + " | Largest difference |")
    print("|---|---|" + "---|" * (len(offset.LEVELS) + 1))
    for name, step in jobs:
        trips = results[(name, step)]
        fine = results[(name, STEPS[-1])]
        worst = max(abs(trips[tag] - fine[tag]) for tag in offset.LEVELS)
        print(f"| {name} | {step} | " + " | ".join(f"{trips[tag]:+.3f}" for tag in offset.LEVELS)
              + f" | {worst:.3f} |")


if __name__ == "__main__":
    main()
