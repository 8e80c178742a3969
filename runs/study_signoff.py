# ----------------------------------------------------------------------------
# study_signoff.py
# A study trial's figures against signoff run on its sizing
# ----------------------------------------------------------------------------
#
# python3 runs/study_signoff.py TRIAL_FOLDER SIGNOFF_VALUES
#
# TRIAL_FOLDER is trials/NNNN of an odela size study, SIGNOFF_VALUES the
# spec/values.csv of `signoff run signoff/comparator.toml --only spec` in a
# copy of the project whose committed sizing is the trial's.

import csv
import sys
from pathlib import Path

from odela import size

NAMED = [("delay", "tt"), ("delay", "ss_1v08"), ("energy", "ff_1v32"), ("noise", "tt")]
AGREEMENT = 0.01


def read(path):
    with open(path) as stream:
        return {(line["row"], "layout" if line["row"] == "area" else line["where"]):
                float(line["value"]) for line in csv.DictReader(stream)}


def main(trial, signoff):
    trial = Path(trial)
    found = {}
    for bench in ("tran", "noise"):
        found.update(read(trial / "build" / "trial" / bench / "spec" / "values.csv"))
    found[("area", "layout")] = size.gds_area(trial / "build" / "fia" / "fia_comparator.gds")
    expected = read(signoff)
    common = sorted(key for key in found if key in expected)
    if not common:
        print("no figure in common")
        return 1
    print(f"{'row':<10} {'where':<10} {'trial':>12} {'signoff run':>12} {'apart':>9}")
    worst = 0.0
    for key in common:
        apart = found[key] / expected[key] - 1 if expected[key] else found[key]
        worst = max(worst, abs(apart))
        mark = "  named" if key in NAMED else ""
        print(f"{key[0]:<10} {key[1]:<10} {found[key]:12.6g} {expected[key]:12.6g} "
              f"{100 * apart:+8.3f}%{mark}")
    missing = [key for key in NAMED if key not in common]
    if missing:
        print(f"not compared: {missing}")
        return 1
    named = max(abs(found[key] / expected[key] - 1) for key in NAMED)
    print(f"\n{len(common)} figures compared, the furthest {100 * worst:.3f}% apart; "
          f"the four named figures at most {100 * named:.3f}% apart "
          f"({'within' if named <= AGREEMENT else 'outside'} {100 * AGREEMENT:g}%)")
    return 0 if named <= AGREEMENT else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: study_signoff.py TRIAL_FOLDER SIGNOFF_VALUES")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
