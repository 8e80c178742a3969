# ----------------------------------------------------------------------------
# offset_samples.py
# signoff's offset samples beside odela measure's
# ----------------------------------------------------------------------------
# Usage: python3 runs/offset_samples.py SIGNOFF_SPEC_DIR OFFSET_CSV
# SIGNOFF_SPEC_DIR holds offset/tt_sample_N/run.log from signoff run or
# signoff sim; OFFSET_CSV is the offset.csv of odela measure at tt. Prints
# the search figures of each seed from both, and the largest difference.

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from odela import spice                                     # noqa: E402
from odela.measure import offset                            # noqa: E402


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: offset_samples.py SIGNOFF_SPEC_DIR OFFSET_CSV")
    runs, table = Path(arguments[0]) / "offset", Path(arguments[1])
    with open(table) as handle:
        rows = {int(row["seed"]): row for row in csv.DictReader(handle)
                if row["corner"] == "tt" and row["seed"]}

    print(f"python3 runs/offset_samples.py {arguments[0]} {arguments[1]}")
    print("| Seed | vos_mv, signoff | vos_mv, odela measure | largest difference at five i-Vcm |")
    print("|---|---|---|---|")
    largest, count = 0.0, 0
    for seed in sorted(rows):
        log = runs / f"tt_sample_{seed}" / "run.log"
        if not log.is_file():
            continue
        printed = spice.figures(log.read_text())
        ours = {offset.figure_name(tag): float(rows[seed][f"search_{tag}_mv"])
                for tag in offset.LEVELS}
        if set(ours) - set(printed):
            sys.exit(f"offset_samples: {log} lacks {sorted(set(ours) - set(printed))}")
        difference = max(abs(printed[name] - ours[name]) for name in ours)
        largest = max(largest, difference)
        count += 1
        print(f"| {seed} | {printed['vos_mv']:.3f} | {ours['vos_mv']:.3f} | {difference:.4f} mV |")
    if count == 0:
        sys.exit("offset_samples: no sample found in both")
    print(f"{count} samples, largest difference {largest:.4f} mV")


if __name__ == "__main__":
    main(sys.argv[1:])
