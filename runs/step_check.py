# ----------------------------------------------------------------------------
# step_check.py
# Tran bench figures at several largest steps
# ----------------------------------------------------------------------------
# Usage: python3 runs/step_check.py NETLIST STEP_PS... [--corner tt]
# Runs benches/tran.sp on NETLIST at each largest step and prints every
# figure with its ratio to the figure at the smallest step, and the run time.

import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
STEP     = re.compile(r"(?m)^set tstep = \S+$")
FIGURES  = ["sense", "delay_ns", "energy_pj", "kickback_mv", "gain_int_030", "gain_int_060",
            "gain_int_090", "dom_060", "xcm_060"]


def run(job):
    netlist, corner, step = job
    body = (ROOT / "benches/tran.sp").read_text().split("\n", 1)[1]
    if not STEP.search(body):
        sys.exit("step_check: benches/tran.sp has no 'set tstep' line")
    deck = (f"* tran bench at a {step} ps step\n.lib {COMBINED}/sky130.lib.spice {corner}\n"
            f".include {netlist}\n" + STEP.sub(f"set tstep = {step}p", body))
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text((COMBINED / "spinit").read_text())
        (folder / "bench.sp").write_text(deck)
        start = time.monotonic()
        log = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True).stdout
        seconds = time.monotonic() - start
    values = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log)}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        sys.exit(f"step_check: no {', '.join(missing)} at {step} ps")
    return step, values, seconds


def main(arguments):
    corner = "tt"
    if "--corner" in arguments:
        index = arguments.index("--corner")
        corner = arguments[index + 1]
        del arguments[index:index + 2]
    netlist, steps = Path(arguments[0]).resolve(), sorted(float(step) for step in arguments[1:])
    with ProcessPoolExecutor(len(steps)) as pool:
        results = list(pool.map(run, [(netlist, corner, f"{step:g}") for step in steps]))
    reference = results[0][1]

    print(f"benches/tran.sp on {netlist} at {corner}, one ngspice run a step, run at the same time")
    print("| Figure | " + " | ".join(f"{step} ps" for step, _, _ in results) + " | largest deviation |")
    print("|---|" + "---|" * (len(results) + 1))
    for name in FIGURES:
        cells = [f"{values[name]:.4g}" for _, values, _ in results]
        deviation = max(abs(values[name] / reference[name] - 1) if reference[name] else 0.0
                        for _, values, _ in results)
        print(f"| {name} | " + " | ".join(cells) + f" | {100 * deviation:.2f}% |")
    print("| run time | " + " | ".join(f"{seconds:.1f} s" for _, _, seconds in results) + " | |")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: step_check.py NETLIST STEP_PS... [--corner CORNER]")
    main(sys.argv[1:])
