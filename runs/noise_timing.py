# ----------------------------------------------------------------------------
# noise_timing.py
# Time of one noisy decision on the extracted netlist
# ----------------------------------------------------------------------------
#
# python3 runs/noise_timing.py [NETLIST] > runs/noise_timing.txt
# One decision is the offset bench's two clock periods, read 8 ns after the
# second rising edge. Each deck runs three times, pinned to one core.

import statistics
import subprocess
import sys
import time
from pathlib import Path

from odela import spice
from odela.measure import noise

NETLIST = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/fia_comparator.spice")
OUT     = Path("build/runs/noise_timing")
CORE    = "0"
REPEATS = 3

corner = spice.load_corners()["tt"]
point, latch, cases, sources = noise.size_sources(corner, NETLIST, OUT / "size")
noise.check_nets(sources, NETLIST)
step = point.step
delay = step / 2
drivers = {"INP": ("VP", "{vcm+dvin/2}"), "INN": ("VN", "{vcm-dvin/2}")}


def deck(lines, label):
    return "\n".join([
        f"* fia_comparator one noisy decision, {label}",
        spice.header(corner).rstrip("\n"),
        f".include {NETLIST.resolve()}",
        ".param vdd = 1.2", ".param vcm = 0.6", ".param dvin = 0.2m",
        "VDD  VDD  0 {vdd}", "VSS  VSS  0 0",
        f"VCLK CLK  0 pulse(0 {{vdd}} {1e-9 + delay:.6g} 50p 50p 9.95n 20n)",
        *lines,
        "xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator",
        "CLP  OUTP 0 10f", "CLN  OUTN 0 10f",
        ".option klu",
        ".control", "set num_threads=1", "save xdut.lp xdut.ln",
        f"tran 50p {29.1e-9 + delay:.6g}",
        "let points = length(time)", "print points",
        f"meas tran lp_read find v(xdut.lp) at={29e-9 + delay:.6g}",
        f"meas tran ln_read find v(xdut.ln) at={29e-9 + delay:.6g}",
        ".endc", ".end", ""])


plain = ["VP   INP  0 {vcm+dvin/2}", "VN   INN  0 {vcm-dvin/2}"]
variants = [
    ("noiseless", deck(plain, "noiseless")),
    ("trnoise, both periods", deck(noise.source_lines(sources, "trnoise", step,
                                                      drivers=drivers), "trnoise")),
    ("trrandom, from 3 ns before the second edge",
     deck(noise.source_lines(sources, "trrandom", step, 18e-9, drivers), "trrandom")),
]

print(f"python3 runs/noise_timing.py {NETLIST}, tt, i-Vcm 0.6 V, dVin 0.2 mV, "
      f"{len(sources)} sources at a {step * 1e12:.0f} ps step, tran max step 50 ps, "
      f"taskset -c {CORE}, {REPEATS} runs each, ngspice {spice.version(spice.ngspice())}")
print(f"{'deck':45s} {'median':>8s} {'runs':>22s} {'points':>7s}")
for label, text in variants:
    folder = OUT / label.split(",")[0]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text((OUT / "size" / "bias" / ".spiceinit").read_text())
    times, points = [], None
    for _ in range(REPEATS):
        started = time.time()
        done = subprocess.run(["taskset", "-c", CORE, spice.ngspice(), "-b", "run.sp"],
                              cwd=folder, capture_output=True, text=True)
        times.append(time.time() - started)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        found = spice.figures(done.stdout)
        if done.returncode != 0 or "lp_read" not in found:
            sys.exit(f"{label}: the decision failed, see {folder / 'run.log'}")
        points = int(found["points"])
    print(f"{label:45s} {statistics.median(times):7.2f}s "
          f"{' '.join(f'{value:.2f}' for value in times):>22s} {points:7d}")
