# ----------------------------------------------------------------------------
# follow_review.py
# Review cases on the laid-out reset to the inputs
# ----------------------------------------------------------------------------
# Usage: python3 runs/follow_review.py > runs/follow_review.txt
# Runs the cases of runs/cm_review.py (trip point with 1 and 2 kOhm on INN,
# history at the slow and cold crossing, input current, tap error at the
# fast and hot crossing) on the committed schematic and on its extraction.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))

import cm_review                                              # noqa: E402

cm_review.DESIGNS = {"schematic": ROOT / "build/fia/fia_comparator.spice",
                     "extracted": ROOT / "build/extracted/fia_comparator.spice"}
cm_review.SCRATCH = Path("/tmp/odela_follow_review")

if __name__ == "__main__":
    cm_review.main("python3 runs/follow_review.py", tuple(cm_review.DESIGNS))
