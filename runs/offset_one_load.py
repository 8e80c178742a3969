# ----------------------------------------------------------------------------
# offset_one_load.py
# Nominal trip points with one or both outputs loaded
# ----------------------------------------------------------------------------
# Usage: python3 runs/offset_one_load.py
# Runs odela measure's offset sample with nominal devices at tt on the
# extracted netlist, once with the bench's 10 fF on both outputs and once
# with OUTN's load cut to 1 aF, and prints the search and ramp trip points.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from odela import spice                                     # noqa: E402
from odela.measure import offset                            # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "fia_comparator.spice"
CASES   = {"10 fF on both": {}, "10 fF on OUTP only": {"cloadn": "1a"}}


def one(case):
    name, params = case
    folder = Path("/tmp") / "odela_offset_one_load" / ("both" if not params else "outp")
    return name, offset.measure_sample(offset.Bench.load(), spice.load_corners()["tt"],
                                       NETLIST, folder, None, params)


def main():
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, CASES.items()))
    print(f"python3 runs/offset_one_load.py on {NETLIST.relative_to(ROOT)}, tt, nominal devices")
    print("| Loads | " + " | ".join(f"search at {level:.2f} V" for level in offset.LEVELS.values())
          + " | ramp at 0.60 V |")
    print("|---|" + "---|" * (len(offset.LEVELS) + 1))
    for name, sample in results:
        print(f"| {name} | "
              + " | ".join(f"{sample.search[tag] * 1e3:.3f} mV" for tag in offset.LEVELS)
              + f" | {sample.ramp['060'] * 1e3:.3f} mV |")


if __name__ == "__main__":
    main()
