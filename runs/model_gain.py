# ----------------------------------------------------------------------------
# model_gain.py
# Hand-model gain beside the tran bench on the schematic
# ----------------------------------------------------------------------------
# Usage: python3 runs/model_gain.py [TABLES]
# Runs benches/tran.sp on build/fia/fia_comparator.spice at tt through the
# bench runner of runs/model_corners.py, then the hand model at the bench's
# latch enable and at its own, for i-Vcm 0.3, 0.6 and 0.9 V. TABLES is the
# odela lut folder (default build/lut).

import sys
import time
import tomllib
from pathlib import Path

from model_corners import POINTS, ROOT, bench
from odela import model


def main():
    tables = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/lut"
    with open(ROOT / "design/fia_comparator.toml", "rb") as handle:
        sizing = tomllib.load(handle)
    measured = bench("tt", 1.2)

    print("Hand model against benches/tran.sp on the schematic, tt, 1.2 V, 27 C.")
    print(f"Tables: {tables}. Bench latch enable measured from the third CLK edge.")
    print()
    header = ("i-Vcm", "T_int bench", "gain bench", "gain model", "model/bench",
              "T_int model", "gain model own", "xcm model", "domain model", "seconds")
    print("  ".join(f"{name:>14}" for name in header))
    for vcm, tag in POINTS.items():
        t_int = measured[f"tlat_{tag}"] - measured["tclk_p"]
        start = time.perf_counter()
        fixed = model.integration(sizing, model.conditions(vcm=vcm, t_int=t_int), tables)
        own   = model.integration(sizing, model.conditions(vcm=vcm), tables)
        spent = time.perf_counter() - start
        gain  = measured[f"gain_int_{tag}"]
        row = (f"{vcm:.1f} V", f"{t_int * 1e9:.3f} ns", f"{gain:.3f}", f"{fixed['gain']:.3f}",
               f"{fixed['gain'] / gain:.3f}", f"{own['t_int'] * 1e9:.3f} ns",
               f"{own['gain']:.3f}", f"{fixed['xcm']:.3f} V", f"{fixed['domain']:.3f} V",
               f"{spent:.1f}")
        print("  ".join(f"{item:>14}" for item in row))


if __name__ == "__main__":
    main()
