# ----------------------------------------------------------------------------
# tran_table.py
# Table of tran bench figures from signoff run logs
# ----------------------------------------------------------------------------
# Usage: python3 runs/tran_table.py RUN_FOLDER
# RUN_FOLDER holds one folder per corner with the run.log that ngspice wrote,
# for example build/signoff/comparator.sim.tran/spec/tran after `signoff sim`.

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs", "ss_1v08", "ff_1v32"]
FIGURES = ["sense", "delay_ns", "delay_030_ns", "delay_060_ns", "delay_090_ns", "energy_pj", "kickback_mv", "gain_int_030", "gain_int_060", "gain_int_090",
           "dom_030", "dom_060", "dom_090", "xcm_030", "xcm_060", "xcm_090",
           "rtop_max_030", "rtop_max_090", "rbot_min_030", "rbot_min_090",
           "stop_max_090", "sbot_min_030", "sbot_max_090"]


def figures(log):
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log.read_text()):
        values[name] = float(value)
    return values


def main(folder):
    found = {corner: figures(folder / corner / "run.log") for corner in CORNERS if (folder / corner / "run.log").exists()}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"no run.log for {', '.join(missing)} under {folder}")

    print(f"python3 runs/tran_table.py {folder}")
    print()
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name in FIGURES:
        cells = [f"{found[corner][name]:.3g}" if name in found[corner] else "none" for corner in CORNERS]
        print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
