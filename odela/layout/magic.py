# ----------------------------------------------------------------------------
# magic.py
# Batch runs of Magic with the sky130A setup
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from .errors import LayoutError

TIMEOUT_S = 600


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no sky130A magicrc under PDK_ROOT ({rcfile})")
    return Path(root)


def run(script, cwd, log):
    """Run one Tcl script in Magic and keep its output in log."""
    rcfile = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic timed out after {TIMEOUT_S} s on {script}")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"magic exited with status {result.returncode} on {script}, see {log}")

    # Magic keeps going after a Tcl error in a batch script, so the script
    # prints a closing marker and its absence counts as a failure.
    if "ODELA_DONE" not in result.stdout:
        raise LayoutError(f"magic stopped before the end of {script}, see {log}")
    return result.stdout
