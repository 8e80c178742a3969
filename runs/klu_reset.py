# ----------------------------------------------------------------------------
# klu_reset.py
# Tran bench time with KLU kept across reset or not
# ----------------------------------------------------------------------------
# Usage: python3 runs/klu_reset.py NETLIST
# Runs benches/tran.sp at tt as committed (.option klu in the circuit) and
# with KLU chosen once in .control instead, which reset drops, and prints the
# analysis time and time points of every transient and the bench figures of
# both runs.

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
FIGURES  = ["delay_ns", "energy_pj", "gain_int_030", "gain_int_060", "gain_int_090", "kickback_mv"]


def run(job):
    netlist, label = job
    body = (ROOT / "benches/tran.sp").read_text().split("\n", 1)[1]
    if label == "in .control only":
        if body.count(".option klu\n") != 1 or body.count("\nreset\n") != 4:
            sys.exit("klu_reset: the bench has no single .option klu and four resets")
        body = body.replace(".option klu\n", "").replace("set num_threads=1\n",
                                                          "set num_threads=1\noption klu\n", 1)
    body = body.replace("tran $tstep 70n", "tran $tstep 70n\nprint length(time)\nrusage time")
    deck = f"* tran bench with KLU {label}\n.lib {COMBINED}/sky130.lib.spice tt\n.include {netlist}\n{body}"
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text((COMBINED / "spinit").read_text())
        (folder / "bench.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True).stdout
    points = [float(value) for value in re.findall(r"(?m)^length\(time\) = (\S+)", log)]
    seconds = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", log)]
    values = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log)}
    if len(points) != 5 or len(seconds) != 5 or any(name not in values for name in FIGURES):
        sys.exit(f"klu_reset: the {label} run printed no figures:\n{log[-1500:]}")
    return label, points, seconds, values


def main(netlist):
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(run, [(netlist, ".option klu"), (netlist, "in .control only")]))
    print(f"python3 runs/klu_reset.py on {netlist} at tt, both runs at the same time")
    print("| KLU | " + " | ".join(f"transient {n}" for n in range(1, 6)) + " | "
          + " | ".join(FIGURES) + " |")
    print("|---|" + "---|" * (5 + len(FIGURES)))
    for label, points, seconds, values in results:
        cells = [f"{s:.1f} s, {p:.0f} points" for p, s in zip(points, seconds)]
        cells += [f"{values[name]:.4g}" for name in FIGURES]
        print(f"| {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: klu_reset.py NETLIST")
    main(Path(sys.argv[1]).resolve())
