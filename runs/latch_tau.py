# ----------------------------------------------------------------------------
# latch_tau.py
# Latch time constant and output edge at three corners
# ----------------------------------------------------------------------------
# Usage: python3 runs/latch_tau.py NETLIST
# Runs the clock and inputs of benches/tran.sp at i-Vcm 0.6 V and dVin +1 mV
# with a 5 ps step and prints, for the last decision, the time constant of
# the growth of lp - ln (10 to 100 mV and 100 to 300 mV) and the 10-90% rise
# of OUTP.

import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS  = [("ff_1v32", "ff", 1.32, "low"), ("tt", "tt", 1.2, "nom"), ("ss_1v08", "ss", 1.08, "high")]


def run(job):
    netlist, (label, process, vdd, cap) = job
    deck = "\n".join([
        f"* latch time constant at {label}",
        f".lib {COMBINED}/sky130.lib.spice {process}",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
        f".include {netlist}",
        f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VCLK CLK 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)",
        "VP INP 0 0.6005", "VN INN 0 0.5995",
        "xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator", "CLP OUTP 0 10f", "CLN OUTN 0 10f",
        ".control", "set num_threads=1", "option klu", "tran 5p 70n",
        "let split = abs(v(xdut.lp)-v(xdut.ln))",
        "meas tran t10 when split=0.01 rise=last", "meas tran t100 when split=0.1 rise=last",
        "meas tran t300 when split=0.3 rise=last",
        f"meas tran r10 when v(outp)={0.1 * vdd} rise=last", f"meas tran r90 when v(outp)={0.9 * vdd} rise=last",
        ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text((COMBINED / "spinit").read_text())
        (folder / "tau.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "tau.sp"], cwd=folder, capture_output=True, text=True).stdout
    values = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log)}
    if any(key not in values for key in ("t10", "t100", "t300", "r10", "r90")):
        sys.exit(f"latch_tau: no crossing at {label}:\n{log[-1500:]}")
    return label, values


def main(netlist):
    with ProcessPoolExecutor(len(CORNERS)) as pool:
        results = list(pool.map(run, [(netlist, corner) for corner in CORNERS]))
    print(f"python3 runs/latch_tau.py on {netlist}, 5 ps step, i-Vcm 0.6 V, dVin +1 mV")
    print("| Corner | tau, 10 to 100 mV | tau, 100 to 300 mV | OUTP rise 10-90% |")
    print("|---|---|---|---|")
    for label, v in results:
        first = (v["t100"] - v["t10"]) / math.log(10)
        second = (v["t300"] - v["t100"]) / math.log(3)
        print(f"| {label} | {first * 1e12:.0f} ps | {second * 1e12:.0f} ps | {(v['r90'] - v['r10']) * 1e12:.0f} ps |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: latch_tau.py NETLIST")
    main(Path(sys.argv[1]).resolve())
