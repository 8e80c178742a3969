# ----------------------------------------------------------------------------
# crossings.py
# Tran bench at the corner crossings outside CI
# ----------------------------------------------------------------------------
# Usage: python3 runs/crossings.py NETLIST [JOBS]
# Runs benches/tran.sp at every crossing of process (ss, ff, sf, fs), supply
# (1.08, 1.32 V) and MIM capacitance (low, high) at 27 C, which is the only
# temperature of the specification. Resistors are not used in fia_comparator,
# so the resistor corner is not varied.

import itertools
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
FIGURES = ["sense", "delay_ns", "energy_pj", "gain_int_030", "gain_int_060", "gain_int_090"]


def run(point):
    netlist, process, vdd, cap = point
    body = (ROOT / "benches/tran.sp").read_text().split("\n", 1)[1]

    # the bench's own vdd comes first, so the crossing's .param must follow it
    deck = (f"* tran bench at {process} {vdd} V cap {cap}\n"
            f".lib {COMBINED}/sky130.lib.spice {process}\n"
            f".include {COMBINED}/continuous/parameters_cap_{cap}.spice\n"
            f".include {netlist}\n{body}\n.param vdd={vdd}\n")
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text((COMBINED / "spinit").read_text())
        (folder / "bench.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True).stdout
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    return point, {name: float(values[name]) for name in FIGURES if name in values}


def main(netlist, jobs):
    points = [(netlist, process, vdd, cap)
              for process, vdd, cap in itertools.product(["ss", "ff", "sf", "fs"], [1.08, 1.32], ["low", "high"])]
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(run, points))

    print("| Process | VDD | MIM | " + " | ".join(FIGURES) + " |")
    print("|---|---|---|" + "---|" * len(FIGURES))
    for (_, process, vdd, cap), values in results:
        cells = [f"{values[name]:.3g}" if name in values else "none" for name in FIGURES]
        print(f"| {process} | {vdd} | {cap} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve(), int(sys.argv[2]) if len(sys.argv) > 2 else 4)
