# ----------------------------------------------------------------------------
# offset_corners.py
# Offset tables of a recorded odela measure run
# ----------------------------------------------------------------------------
# Usage: python3 runs/offset_corners.py OFFSET_CSV [--png FILE]
# Renders the report of odela measure again from its offset.csv, with the
# corners in the order of the specification, and draws the histogram.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from odela import measure, spice                            # noqa: E402


def main(arguments):
    png = None
    if "--png" in arguments:
        index = arguments.index("--png")
        png = Path(arguments[index + 1])
        del arguments[index:index + 2]
    if len(arguments) != 1:
        sys.exit("usage: offset_corners.py OFFSET_CSV [--png FILE]")

    samples, label = measure.read_offset_table(arguments[0])
    table   = spice.load_corners()
    corners = [table[name] for name in table if any(sample.corner == name for sample in samples)]
    results = {corner.name: [sample for sample in samples if sample.corner == corner.name]
               for corner in corners}
    seeds   = sorted({sample.seed for sample in samples})
    version = spice.version(spice.ngspice())
    print(f"python3 runs/offset_corners.py {' '.join(sys.argv[1:])}\n")
    print(measure.offset_report(corners, results, label, version, seeds, {}), end="")
    if png is not None:
        measure.offset_histogram(png, corners, results, label)


if __name__ == "__main__":
    main(sys.argv[1:])
