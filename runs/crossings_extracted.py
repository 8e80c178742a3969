# ----------------------------------------------------------------------------
# crossings_extracted.py
# Tran bench and history check at the crossings
# ----------------------------------------------------------------------------
# Usage: python3 runs/crossings_extracted.py [NETLIST] [JOBS] > runs/crossings_extracted.txt
# Runs benches/tran.sp and the decision after an opposite history of
# runs/cm_variants.py on one netlist (default the extracted layout) at every
# crossing of process (ss, ff, sf, fs), supply (1.08, 1.32 V), MIM and
# resistor corner (low, high) and temperature (-40, 27, 85 C).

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

NETLIST   = ROOT / "build/extracted/fia_comparator.spice"
PROCESSES = ("ss", "ff", "sf", "fs")
SUPPLIES  = (1.08, 1.32)
MIMS      = ("low", "high")
TEMPS     = (-40.0, 27.0, 85.0)
LIMIT_NS  = 5.0


def crossing(process, vdd, mim, temp):
    name = f"{process}_{vdd:g}_{mim}_{temp:g}"
    return spice.Corner(name, process, vdd, temp, mim, mim)


def run(netlist, corner, folder):
    # A failed transient leaves its figures out, and the table shows none.
    figures = {}
    for name, deck in (("tran", cm_variants.tran_deck(corner, netlist)),
                       ("memory", cm_variants.memory_deck(corner, netlist))):
        try:
            figures.update(spice.run(deck, folder / corner.name / name).figures)
        except spice.OdelaError as error:
            figures[f"{name}_error"] = str(error).splitlines()[0]
    return figures


def cell(value, digits=2):
    return "none" if value is None or value != value else f"{value:.{digits}f}"


def main(arguments):
    netlist = Path(arguments[0]).resolve() if arguments else NETLIST
    jobs = int(arguments[1]) if len(arguments) > 1 else 4
    cm_variants.check_netlist(netlist)
    points = [crossing(*values) for values in itertools.product(PROCESSES, SUPPLIES, MIMS, TEMPS)]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(run, netlist, corner, Path(scratch)) for corner in points}
        results = {name: future.result() for name, future in futures.items()}

    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    print(f"python3 runs/crossings_extracted.py {shown}")
    print()
    print("Each row is one crossing, resistor and MIM corner alike. The delay is the")
    print("worst of +-1 mV at i-Vcm 0.3, 0.6 and 0.9 V and the sense their product, both")
    print("from benches/tran.sp, the gain the least of gain_int at the three i-Vcm, and")
    print("the energy at 0.6 V. History is the decision of +-1 mV at i-Vcm 0.6 V after")
    print("two of -+50 mV (1 when both signs are right), with XP - XN at the end of its")
    print("reset in mV for +1 mV and -1 mV.")
    print()
    print("| process | VDD | MIM | temp | sense | delay ns | energy pJ | least gain_int | history | XP - XN at reset mV |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    misses = []
    for corner in points:
        figures = results[corner.name]
        gain = min(figures.get(f"gain_int_{tag}", math.nan) for tag in ("030", "060", "090"))
        history = figures.get("memory_wins_p", math.nan) * figures.get("memory_wins_n", math.nan)
        reset = f"{cell(figures.get('memory_vx_p'), 3)}, {cell(figures.get('memory_vx_n'), 3)}"
        delay = figures.get("delay_ns")
        print(f"| {corner.process} | {corner.vdd:g} | {corner.cap} | {corner.temp:g} | "
              f"{cell(figures.get('sense'), 0)} | {cell(delay)} | {cell(figures.get('energy_pj'), 3)} | "
              f"{cell(gain)} | {cell(history, 0)} | {reset} |")
        if figures.get("sense") != 1 or delay is None or delay > LIMIT_NS or history != 1:
            misses.append(f"{corner.process} {corner.vdd:g} V MIM {corner.cap} {corner.temp:g} C")
        for key in ("tran_error", "memory_error"):
            if key in figures:
                print(f"|  | {corner.name} | {key} | {figures[key]} |||||||")
    print()
    print(f"Crossings with a wrong decision, a wrong decision after the history or a delay "
          f"above {LIMIT_NS:g} ns: {len(misses)} of {len(points)}"
          + (": " + "; ".join(misses) if misses else ""))


if __name__ == "__main__":
    main(sys.argv[1:])
