# ----------------------------------------------------------------------------
# hand_model_tt.py
# Hand model figures at tt
# ----------------------------------------------------------------------------
# Usage: python3 runs/hand_model_tt.py > runs/hand_model_tt.txt
# Prints `python -m odela model` at tt with the tables of make lut.

import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
SIZING = "design/fia_comparator.toml"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()


def main():
    head    = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "odela", SIZING)
    state   = f"the working tree of {head}, odela or the sizing modified" if changed \
        else f"commit {head}"
    print(f"python3 runs/hand_model_tt.py on {state}, with the tables of make lut in "
          "build/lut. It prints `python -m odela model` as is.")

    done = subprocess.run([sys.executable, "-m", "odela", "model", "--sizing", SIZING],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(done.stderr.strip())
    print(done.stdout, end="")


if __name__ == "__main__":
    main()
