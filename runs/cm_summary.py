# ----------------------------------------------------------------------------
# cm_summary.py
# One summary row per common-mode study output
# ----------------------------------------------------------------------------
# Usage: python3 runs/cm_summary.py runs/cm_base.txt runs/cm_NAME_1.txt ...
# Reads outputs of runs/cm_variants.py and prints one table row for each.

import re
import sys
from pathlib import Path

ROW = re.compile(r"^\| (\S+) \| ([0-9.]+) \| ([-0-9.]+) \| ([-0-9.]+) \|")
CORNER_ROW = re.compile(r"^\| (\S+) \| ([0-9.]+) \| ([-0-9.]+) \| ([-0-9.]+) \| ([-0-9.]+) \| ([-+0-9.]+) \|"
                        r"(?: ([0-9.na]+) \| ([-0-9.na]+) \| ([0-9.na]+) \| ([-0-9.na]+) \|)?"
                        r"(?: ([0-9.]+) \| ([-+0-9.]+) \|)?$")
SIGMA = re.compile(r"^i-Vcm ([0-9.]+) V: sigma ([0-9.]+) mV")


def read(path):
    text = Path(path).read_text()
    points, corners, sigmas = {}, {}, {}
    section = 0
    for line in text.splitlines():
        if re.match(r"^\d\. ", line):
            section = int(line[0])
        if section == 1 and (match := ROW.match(line)):
            points[(match.group(1), match.group(2))] = (float(match.group(3)), float(match.group(4)))
        elif section == 2 and (match := CORNER_ROW.match(line)):
            corners[match.group(1)] = [float(match.group(index)) if match.group(index) else None
                                       for index in range(2, 13)]
        elif match := SIGMA.match(line):
            sigmas[match.group(1)] = float(match.group(2))
    if len(points) != 21 or len(corners) != 7 or len(sigmas) != 3:
        sys.exit(f"{path}: expected 21 points, 7 corners and 3 sigmas, found "
                 f"{len(points)}, {len(corners)} and {len(sigmas)}")
    return points, corners, sigmas


def worst_delay(corners):
    """Largest delay over the corners and the three i-Vcm, where measured."""
    if any(row[6] is None for row in corners.values()):
        return "not run"
    delays = [(row[index], name, level) for name, row in corners.items()
              for index, level in ((1, "0.6"), (6, "0.3"), (8, "0.9"))]
    if any(value != value for value, _, _ in delays):
        missing = [f"{name} {level} V" for value, name, level in delays if value != value]
        return "no decision at " + ", ".join(missing)
    value, name, level = max(delays)
    return f"{value:.2f} ({name}, {level} V)"


def memory(corners):
    """Corners where a decision after an opposite one goes wrong."""
    if any(row[9] is None for row in corners.values()):
        return "not run"
    wrong = [name for name, row in corners.items() if row[9] != 1]
    return "right at every corner" if not wrong else "wrong at " + ", ".join(wrong)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: cm_summary.py OUTPUT...")
    head = ("run", "least gain_int", "gain_int tt 0.6 V", "points below 5", "xcm swing tt",
            "delay ss_1v08 ns", "worst delay ns", "energy ff_1v32 pJ", "kickback tt mV",
            "sigma sf 0.3 V mV", "sigma sf 0.9 V mV", "sense after opposite")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for path in sys.argv[1:]:
        points, corners, sigmas = read(path)
        (gain, _), (corner, level) = min((value, key) for key, value in points.items())
        cells = (Path(path).name, f"{gain:.2f} ({corner}, {level} V)",
                 f"{points[('tt', '0.6')][0]:.2f}",
                 str(sum(value[0] < 5 for value in points.values())),
                 f"{points[('tt', '0.9')][1] - points[('tt', '0.3')][1]:+.3f}",
                 f"{corners['ss_1v08'][1]:.2f}", worst_delay(corners), f"{corners['ff_1v32'][2]:.3f}",
                 f"{corners['tt'][3]:.1f}", f"{sigmas['0.3']:.2f}", f"{sigmas['0.9']:.2f}",
                 memory(corners))
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
