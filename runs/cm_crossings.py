# ----------------------------------------------------------------------------
# cm_crossings.py
# Tran bench of two schematics at the crossings
# ----------------------------------------------------------------------------
# Usage: python3 runs/cm_crossings.py [JOBS] > runs/cm_crossings.txt
# Runs benches/tran.sp and its two decisions at i-Vcm 0.3 and 0.9 V (as
# runs/cm_variants.py does) on the committed schematic and on the chosen
# common-mode variant, at every crossing of process (ss, ff, sf, fs), supply
# (1.08, 1.32 V), MIM corner (low, high) and temperature (-40, 27, 85 C).

import itertools
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))

import cm_variants                                            # noqa: E402
from odela import spice                                       # noqa: E402

DESIGNS = {"committed": ROOT / "build/fia/fia_comparator.spice",
           "follow_3":  ROOT / "runs/cm_variants/follow_3.spice"}
PROCESSES = ("ss", "ff", "sf", "fs")
SUPPLIES  = (1.08, 1.32)
MIMS      = ("low", "high")
TEMPS     = (-40.0, 27.0, 85.0)


def crossing(process, vdd, mim, temp):
    name = f"{process}_{vdd:g}_{mim}_{temp:g}"
    return spice.Corner(name, process, vdd, temp, mim, mim)


def run(design, corner, folder):
    netlist = DESIGNS[design]
    tran = spice.run(cm_variants.tran_deck(corner, netlist), folder / design / corner.name / "tran")
    figures = dict(tran.figures)
    for tag in ("030", "090"):
        found = spice.run(cm_variants.delay_deck(corner, netlist, cm_variants.LEVELS[tag]),
                          folder / design / corner.name / f"delay_{tag}")
        figures[f"delay_ns_{tag}"] = found.figures.get("delay_ns", math.nan)
        figures[f"sense_{tag}"] = found.figures.get("sense", math.nan)
    return figures


def cell(value, digits=2):
    return "none" if value is None or value != value else f"{value:.{digits}f}"


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    points = [crossing(*values) for values in itertools.product(PROCESSES, SUPPLIES, MIMS, TEMPS)]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(max_workers=jobs) as pool:
        jobs_by = {(design, corner.name): pool.submit(run, design, corner, Path(scratch))
                   for design in DESIGNS for corner in points}
        results = {key: job.result() for key, job in jobs_by.items()}

    print("python3 runs/cm_crossings.py on the schematic netlists below")
    for design, path in DESIGNS.items():
        print(f"  {design}: {path.relative_to(ROOT)}")
    print()
    print("Each row is one crossing, resistor and MIM corner alike. Sense is the product")
    print("of the senses at i-Vcm 0.3, 0.6 and 0.9 V, the delay the largest of the three")
    print("(none where a decision was not made), and the gain the least of gain_int at the")
    print("three i-Vcm. Energy is at 0.6 V.")
    print()
    for design in DESIGNS:
        print(f"## {design}")
        print()
        print("| process | VDD | MIM | temp | sense | worst delay ns | energy pJ | least gain_int |")
        print("|---|---|---|---|---|---|---|---|")
        misses = []
        for corner in points:
            figures = results[(design, corner.name)]
            delays = [figures.get(name, math.nan) for name in ("delay_ns", "delay_ns_030", "delay_ns_090")]
            senses = [figures.get(name, math.nan) for name in ("sense", "sense_030", "sense_090")]
            sense = math.prod(senses)
            delay = None if any(value != value for value in delays) else max(delays)
            gain = min(figures.get(f"gain_int_{tag}", math.nan) for tag in ("030", "060", "090"))
            print(f"| {corner.process} | {corner.vdd:g} | {corner.cap} | {corner.temp:g} | "
                  f"{cell(sense, 0)} | {cell(delay)} | {cell(figures.get('energy_pj'), 3)} | {cell(gain)} |")
            if sense != 1 or delay is None or delay > 5.0:
                misses.append(f"{corner.process} {corner.vdd:g} V MIM {corner.cap} {corner.temp:g} C")
        print()
        print(f"Crossings without a right decision at every i-Vcm or with a delay above 5 ns "
              f"on the schematic: {len(misses)} of {len(points)}"
              + (": " + "; ".join(misses) if misses else ""))
        print()


if __name__ == "__main__":
    main()
