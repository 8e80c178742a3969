# ----------------------------------------------------------------------------
# fia_probe.py
# FIA nodes against time in the measured clock period
# ----------------------------------------------------------------------------
# Usage: python3 runs/fia_probe.py NETLIST [CORNER VDD CAP VCM]
# Runs the clock and inputs of benches/tran.sp at dVin +1 mV with a 10 ps
# step and prints the FIA nodes at fixed times after the third rising CLK
# edge, then the latch enable time, gain_int, delay and energy of that period.
# CORNER is a process of the combined library (default tt), CAP the MIM
# corner (nom, low or high).

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
TIMES = (-0.1, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.5, 2.0)
NODES = {
    "stop":  "v(xdut.stop)",
    "sbot":  "v(xdut.sbot)",
    "res":   "v(xdut.rtop)-v(xdut.rbot)",
    "dom":   "v(xdut.stop)-v(xdut.sbot)",
    "ckb":   "v(xdut.ckb)",
    "xcm":   "(v(xdut.xp)+v(xdut.xn))/2",
    "vx_mv": "1e3*(v(xdut.xp)-v(xdut.xn))",
}
EDGE = 50.025    # ns, third CLK edge through VDD/2


def deck(netlist, corner, vdd, cap, vcm):
    lines = [f"* FIA probe at {corner} {vdd} V cap {cap} i-Vcm {vcm} V",
             f".lib {COMBINED}/sky130.lib.spice {corner}",
             f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
             f".include {netlist}",
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VCLK CLK 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)",
             f"VP INP 0 {vcm + 0.5e-3}", f"VN INN 0 {vcm - 0.5e-3}",
             "xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator",
             "CLP OUTP 0 10f", "CLN OUTN 0 10f",
             ".control", "set num_threads=1", "option klu", "tran 10p 70n",
             f"let half = {vdd / 2}",
             "meas tran tclk when v(clk)=$&half rise=3",
             "meas tran tlat when v(xdut.latb)=$&half fall=3",
             "let vdiff = v(outp)-v(outn)",
             "meas tran tdec when vdiff=$&half rise=last",
             "let vx = v(xdut.xp)-v(xdut.xn)",
             "meas tran vxlat find vx at=$&tlat",
             "meas tran charge integ i(VDD) from=50n to=70n",
             "let latch_ns = (tlat-tclk)*1e9", "let delay_ns = (tdec-tclk)*1e9",
             "let gain_int = vxlat/1m", f"let energy_pj = -charge*{vdd}*1e12",
             "print latch_ns delay_ns gain_int energy_pj"]
    for name, expression in NODES.items():
        lines.append(f"let node_{name} = {expression}")
    for index, time in enumerate(TIMES):
        for name in NODES:
            lines.append(f"meas tran {name}_{index} find node_{name} at={EDGE + time:.3f}n")
    return "\n".join(lines + [".endc", ".end", ""])


def main(netlist, corner="tt", vdd="1.2", cap="nom", vcm="0.6"):
    text = deck(Path(netlist).resolve(), corner, float(vdd), cap, float(vcm))
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text((COMBINED / "spinit").read_text())
        (folder / "probe.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder,
                              capture_output=True, text=True)
    values = {key: float(value) for key, value
              in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout)}
    summary = ("latch_ns", "delay_ns", "gain_int", "energy_pj")
    if done.returncode != 0 or any(key not in values for key in summary):
        sys.exit(f"fia_probe: ngspice printed no figures:\n{(done.stdout + done.stderr)[-2000:]}")

    print(f"{netlist} at {corner}, {vdd} V, MIM {cap}, i-Vcm {vcm} V, dVin +1 mV")
    print("  ".join(f"{key} {values[key]:.3f}" for key in summary))
    print("| t (ns) | " + " | ".join(NODES) + " |")
    print("|---" * (len(NODES) + 1) + "|")
    for index, time in enumerate(TIMES):
        cells = [f"{values[f'{name}_{index}']:.3f}" for name in NODES]
        print(f"| {time:.1f} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 6):
        sys.exit(__doc__ if __doc__ else "usage: fia_probe.py NETLIST [CORNER VDD CAP VCM]")
    main(*sys.argv[1:])
