# ----------------------------------------------------------------------------
# fault_model.py
# Hand model of the planted noise faults
# ----------------------------------------------------------------------------
#
# python3 runs/fault_model.py > runs/fault_model.txt
# Each fault patch is applied to a copy of design/ in a scratch folder, and
# the hand model is evaluated at tt and i-Vcm 0.6 V on the tables in build/lut.

import subprocess
import tempfile
from pathlib import Path

from odela import model, netlist

FAULTS = ("half_width", "cres_quarter")


def figures(path):
    sizing = netlist.load_sizing(path)
    return model.evaluate(sizing, model.conditions(), model.TABLES, points=())


commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                        text=True, check=True).stdout.strip()
print(f"python3 runs/fault_model.py at {commit}, hand model at tt, 1.2 V, i-Vcm 0.6 V\n")
print(f"{'sizing':<14}{'gain':>8}{'FIA uV':>10}{'latch uV':>10}{'total uV':>10}{'ratio':>8}")

base = figures(Path("design/fia_comparator.toml"))
rows = [("committed", base)]
with tempfile.TemporaryDirectory() as scratch:
    for fault in FAULTS:
        copy = Path(scratch) / fault
        copy.mkdir()
        subprocess.run(["cp", "-r", "design", str(copy)], check=True)
        subprocess.run(["patch", "-s", "-p1", "-i", str(Path.cwd() / "tests/faults" / f"{fault}.patch")],
                       cwd=copy, check=True)
        rows.append((fault, figures(copy / "design" / "fia_comparator.toml")))

for name, result in rows:
    noise = result["noise"]
    print(f"{name:<14}{result['gain']:>8.3f}{noise['fia'] * 1e6:>10.1f}{noise['latch'] * 1e6:>10.1f}"
          f"{noise['total'] * 1e6:>10.1f}{noise['total'] / base['noise']['total']:>8.3f}")
