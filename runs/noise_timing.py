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
from odela.measure import noise, offset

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


bench = offset.Bench.load()
clock = offset.CLOCK_LINE.replace(" 1n ", f" {1e-9 + delay:.6g} ")


def deck(sources_text, label):
    """The offset bench's circuit with its clock delayed by half a step and,
    for a noisy deck, its input sources carrying the gate noise."""
    circuit = bench.circuit.replace(offset.CLOCK_LINE, clock)
    if sources_text:
        circuit = offset.SOURCE_LINE.sub("", circuit) + "\n".join(sources_text) + "\n"
    control = "\n".join([
        ".control", "set num_threads=1", "save xdut.lp xdut.ln",
        f"tran 50p {29.1e-9 + delay:.6g}",
        "let points = length(time)", "print points",
        f"meas tran lp_read find v(xdut.lp) at={29e-9 + delay:.6g}",
        f"meas tran ln_read find v(xdut.ln) at={29e-9 + delay:.6g}",
        ".endc", ""])
    return (f"* fia_comparator one noisy decision, {label}\n"
            + spice.header(corner) + f".include {NETLIST.resolve()}\n"
            + circuit + control
            + offset.parameter_lines(corner, {"dvin": "0.2m"}) + ".end\n")


held = point.form_step("trrandom")
variants = [
    ("noiseless", deck(None, "noiseless")),
    ("trnoise, both periods", deck(noise.source_lines(sources, "trnoise", step,
                                                      drivers=drivers), "trnoise")),
    ("trrandom, from 3 ns before the second edge",
     deck(noise.source_lines(sources, "trrandom", held, 18e-9, drivers), "trrandom")),
]

print(f"python3 runs/noise_timing.py {NETLIST}, tt, i-Vcm 0.6 V, dVin 0.2 mV, "
      f"{len(sources)} sources, trnoise at {step * 1e12:.0f} ps and trrandom at "
      f"{held * 1e12:.0f} ps, tran max step 50 ps, "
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
