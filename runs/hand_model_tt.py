# ----------------------------------------------------------------------------
# hand_model_tt.py
# Hand model figures at tt with the integrated gain
# ----------------------------------------------------------------------------
# Usage: python3 runs/hand_model_tt.py > runs/hand_model_tt.txt
# Prints `python -m odela model` as is, then the connect edge and integrated
# gain of odela.model.integrated_gain, which the command does not print.

import subprocess
import sys
import tomllib
from pathlib import Path

from odela import model

ROOT   = Path(__file__).resolve().parents[1]
SIZING = "design/fia_comparator.toml"

# Latch enable of the schematic at tt, 1.2 V, i-Vcm 0.6 V (tlat_060 - tclk_p
# of benches/tran.sp), beside the default t_int of the model.
T_INT = (model.DEFAULT_CONDITIONS["t_int"], 0.661e-9)

ROWS = [
    ("stop before connect",     "stop_reset",  1,    "V"),
    ("stop capacitance",        "c_stop",      1e15, "fF"),
    ("sbot capacitance",        "c_sbot",      1e15, "fF"),
    ("reservoir after sharing", "res_shared",  1,    "V"),
    ("reservoir at T_int",      "res",         1,    "V"),
    ("domain at T_int",         "domain",      1,    "V"),
    ("switch drop at T_int",    "switch_drop", 1e3,  "mV"),
    ("FIA current at T_int",    "current",     1e6,  "uA"),
    ("MSP resistance",          "r_msp",       1e-3, "kOhm"),
    ("MSN resistance",          "r_msn",       1e-3, "kOhm"),
    ("mean gm/ID NMOS",         "gm_id_n",     1,    "1/V"),
    ("mean gm/ID PMOS",         "gm_id_p",     1,    "1/V"),
    ("integrated gain",         "gain",        1,    ""),
]


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()


def main():
    head    = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", SIZING)
    state   = f"the working tree of {head}, {SIZING} modified" if changed else f"commit {head}"
    print(f"python3 runs/hand_model_tt.py on {state}. It prints `python -m odela model` "
          "as is, then odela.model.integrated_gain at two integration times.")

    done = subprocess.run([sys.executable, "-m", "odela", "model", "--sizing", SIZING],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(done.stderr.strip())
    print(done.stdout, end="")

    with open(ROOT / SIZING, "rb") as handle:
        sizing = tomllib.load(handle)
    runs = [model.integrated_gain(sizing, model.conditions(t_int=t_int)) for t_int in T_INT]

    width = max(len(name) for name, _, _, _ in ROWS)
    print(f"integrated gain at tt, 1.2 V, 27 C, i-Vcm 0.6 V, "
          f"{model.INTEGRATION_STEPS} midpoint steps")
    print(f"  {'T_int':<{width}}  " + "".join(f"{t_int * 1e9:>10.3g}" for t_int in T_INT)
          + " ns")
    for name, key, scale, unit in ROWS:
        values = "".join(f"{run[key] * scale:>10.4g}" for run in runs)
        print(f"  {name:<{width}}  {values} {unit}".rstrip())


if __name__ == "__main__":
    main()
