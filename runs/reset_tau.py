# ----------------------------------------------------------------------------
# reset_tau.py
# Time constant of the reset gates on XP
# ----------------------------------------------------------------------------
# Usage: python3 runs/reset_tau.py [NETLIST] > runs/reset_tau.txt
# With CLK held low, INP steps by 10 mV at 5 ns from i-Vcm 0.6 V, and the time
# constant is the time XP takes to cover 63.2% of the step.

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from odela import spice                                       # noqa: E402

NETLIST = ROOT / "build/extracted/fia_comparator.spice"
STEP    = 10e-3
START   = 5e-9

CIRCUIT = """\
VDD  VDD 0 {vdd:g}
VSS  VSS 0 0
VCLK CLK 0 0
VP   INP 0 pwl(0 0.6 {start:g} 0.6 {edge:g} {high:g})
VN   INN 0 0.6
xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator
CLP  OUTP 0 10f
CLN  OUTN 0 10f
.option klu
.control
set num_threads=1
tran 10p 30n
meas tran xp_start find v(xdut.xp) at={start:g}
meas tran xp_end find v(xdut.xp) at=30n
let target = xp_start + 0.632*(xp_end-xp_start)
meas tran t_63 when v(xdut.xp)=$&target rise=1
let tau_ns = (t_63-{start:g})*1e9
let settled = (xp_end-xp_start)/{step:g}
print tau_ns
print settled
.endc
.end
"""


def deck(corner, netlist):
    circuit = CIRCUIT.format(vdd=corner.vdd, start=START, edge=START + 10e-12, high=0.6 + STEP, step=STEP)
    return (f"* reset time constant at {corner.name}\n" + spice.header(corner)
            + f".include {netlist}\n" + circuit)


def main(arguments):
    netlist = Path(arguments[0]).resolve() if arguments else NETLIST
    corners = list(spice.load_corners().values())
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {corner.name: pool.submit(spice.run, deck(corner, netlist), Path(scratch) / corner.name)
                for corner in corners}
        results = {name: job.result().figures for name, job in jobs.items()}

    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    print(f"python3 runs/reset_tau.py {shown}")
    print()
    print("Time constant of the reset gates (MXP and MYP) on XP with CLK low, i-Vcm 0.6 V,")
    print("and the share of the 10 mV step that XP has reached 25 ns after it.")
    print()
    print("| Corner | tau ns | settled |")
    print("|---|---|---|")
    for corner in corners:
        figures = results[corner.name]
        print(f"| {corner.name} | {figures['tau_ns']:.3f} | {figures['settled']:.4f} |")
    worst = max(corners, key=lambda corner: results[corner.name]["tau_ns"])
    print()
    print(f"Largest: {results[worst.name]['tau_ns']:.3f} ns at {worst.name}, "
          f"three time constants {3 * results[worst.name]['tau_ns']:.2f} ns.")


if __name__ == "__main__":
    main(sys.argv[1:])
