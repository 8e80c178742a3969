# ----------------------------------------------------------------------------
# offset_sensitivity.py
# Trip-point shift for 1 fF added at one node
# ----------------------------------------------------------------------------
# Usage: python3 runs/offset_sensitivity.py [NETLIST]
# Adds 1 fF at one node of the schematic (default build/fia/fia_comparator.spice)
# and prints the trip point at tt, 1.2 V and i-Vcm 0.6 V for each case, so
# that the layout can be held to matched wiring where it matters.

import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import one_load_offset

ROOT = Path(__file__).resolve().parents[1]
CASES = {
    "none":        "",
    "A to VSS":    "CADD A VSS 1f",
    "lp to VSS":   "CADD lp VSS 1f",
    "XP to ckb":   "CADD XP ckb 1f",
    "XP to VSS":   "CADD XP VSS 1f",
    "lpb to VSS":  "CADD lpb VSS 1f",
    "INP to stop": "CADD INP stop 1f",
}


def shifted(case, source, folder):
    text = source.read_text().replace(".ends fia_comparator", CASES[case] + "\n.ends fia_comparator")
    netlist = folder / (case.replace(" ", "_") + ".spice")
    netlist.write_text(text)
    one_load_offset.NETLIST = netlist
    return case, one_load_offset.trip_point("10f", "10f")


if __name__ == "__main__":
    source = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/fia/fia_comparator.spice").resolve()
    with tempfile.TemporaryDirectory() as name, ProcessPoolExecutor(4) as pool:
        results = pool.map(shifted, CASES, [source] * len(CASES), [Path(name)] * len(CASES))
        print(f"netlist {source.relative_to(ROOT) if source.is_relative_to(ROOT) else source}")
        for case, trip in results:
            print(f"{case:12s} trip_mV={trip * 1e3:+.4f}")
