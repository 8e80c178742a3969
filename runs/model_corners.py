# ----------------------------------------------------------------------------
# model_corners.py
# Hand-model gain beside the tran bench at the process corners
# ----------------------------------------------------------------------------
# Usage: python3 runs/model_corners.py [TABLES] > runs/model_corners.txt
# Runs benches/tran.sp on build/fia/fia_comparator.spice at each process
# corner and supply of the specification (nominal MIM and resistors, the
# schematic holding no wiring), then the hand model at the bench's latch
# enable for i-Vcm 0.3, 0.6 and 0.9 V. TABLES is the odela lut folder
# (default build/lut, all five corners). Two benches run at a time, each
# ngspice on one thread.

import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from odela import model

ROOT     = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
FIGURE   = re.compile(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)")
POINTS   = {0.3: "030", 0.6: "060", 0.9: "090"}
CORNERS  = (("tt", 1.2), ("ss", 1.2), ("ff", 1.2), ("sf", 1.2), ("fs", 1.2),
            ("ss", 1.08), ("ff", 1.32))
WORKERS  = 2
SOURCES  = ("odela", "benches", "design/fia_comparator.toml")


def source(script, tables):
    """First line of a record, naming the commit and whether the tree differs from it."""

    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()

    head  = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    state = (f"the working tree of {head} (odela, benches or the sizing modified)"
             if git("status", "--porcelain", "--", *SOURCES) else f"commit {head}")
    return f"python3 runs/{script} on {state}, with the tables in {tables}"


def bench(corner, vdd):
    # the last .param wins, as when signoff appends it
    body = (ROOT / "benches/tran.sp").read_text().split("\n", 1)[1]
    body = body.replace("\n.control\n", f"\n.param vdd = {vdd}\n.control\n", 1)
    with tempfile.TemporaryDirectory() as folder:
        shutil.copyfile(COMBINED / "spinit", Path(folder) / ".spiceinit")
        (Path(folder) / "bench.sp").write_text(
            f"* tran bench at {corner} {vdd} V for the hand model\n"
            f".lib {COMBINED}/sky130.lib.spice {corner}\n"
            f".include {ROOT}/build/fia/fia_comparator.spice\n{body}")
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=900)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    needed = ["tclk_p"] + [f"{kind}_{tag}" for tag in POINTS.values()
                           for kind in ("gain_int", "tlat")]
    missing = [name for name in needed if name not in figures]
    if missing:
        sys.exit(f"the tran bench at {corner} {vdd} V gave no {', '.join(missing)}")

    printed = done.stdout + done.stderr
    errors = [line for line in printed.splitlines()
              if re.search(r"(?i)error|too small|aborted", line)]
    if errors or done.returncode != 0:
        sys.exit(f"the tran bench at {corner} {vdd} V failed: {(errors or ['exit'])[0]}")
    return figures


def main():
    tables = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/lut"
    with open(ROOT / "design/fia_comparator.toml", "rb") as handle:
        sizing = tomllib.load(handle)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        measured = list(pool.map(lambda case: bench(*case), CORNERS))

    print(source("model_corners.py", tables) + ", every transient ending without error")
    print("Hand model against benches/tran.sp on the schematic, 27 C, nominal MIM.")
    print()
    header = ("corner", "VDD", "i-Vcm", "T_int bench", "T_int model", "gain bench",
              "gain model", "model/bench")
    print("  ".join(f"{name:>11}" for name in header))
    for (corner, vdd), figures in zip(CORNERS, measured):
        for vcm, tag in POINTS.items():
            t_int = figures[f"tlat_{tag}"] - figures["tclk_p"]
            given = model.conditions(corner=corner, vdd=vdd, vcm=vcm, t_int=t_int)
            fixed = model.integration(sizing, given, tables)
            own   = model.integration(sizing, dict(given, t_int=None), tables)
            gain  = figures[f"gain_int_{tag}"]
            row = (corner, f"{vdd:g} V", f"{vcm:.1f} V", f"{t_int * 1e9:.3f} ns",
                   f"{own['t_int'] * 1e9:.3f} ns", f"{gain:.3f}", f"{fixed['gain']:.3f}",
                   f"{fixed['gain'] / gain:.3f}")
            print("  ".join(f"{item:>11}" for item in row))


if __name__ == "__main__":
    main()
