# ----------------------------------------------------------------------------
# tran_stop.py
# Stop time of the tran bench against timestep aborts
# ----------------------------------------------------------------------------
# Usage: python3 runs/tran_stop.py > runs/tran_stop.txt
# Runs the first transient of benches/tran.sp on build/fia/fia_comparator.spice
# at ss with stop times from 69.95 to 70.05 ns in 2 ps, and prints for each
# whether ngspice aborted and how far the last accepted time point lies from
# the stop.

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
STOPS    = [round(69.95 + 0.002 * k, 3) for k in range(51)]


def first_transient(stop_ns):
    text = (ROOT / "benches/tran.sp").read_text()
    body = text.split("\n", 1)[1].split("\n* ---------------------------------------------------------------- -1 mV")[0]
    body = body.replace("tran $tstep $tstop", f"tran $tstep {stop_ns}n", 1)
    return body + ("\nset numdgt=16\nlet last = time[length(time)-1]\nprint last\n"
                   f"let gap = {stop_ns}e-9 - last\nprint gap\n.endc\n.end\n")


def run(stop_ns):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copyfile(COMBINED / "spinit", Path(folder) / ".spiceinit")
        (Path(folder) / "stop.sp").write_text(
            f"* first tran transient at ss, stop {stop_ns} ns\n"
            f".lib {COMBINED}/sky130.lib.spice ss\n"
            f".include {ROOT}/build/fia/fia_comparator.spice\n{first_transient(stop_ns)}")
        done = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=300)
    log = done.stdout + done.stderr
    abort = re.search(r"Timestep too small; time = (\S+), timestep = (\S+):", log)
    gap = re.search(r"(?m)^gap = (\S+)", done.stdout)
    gain = re.search(r"(?m)^gain_int_060 = (\S+)", done.stdout)
    return (stop_ns, done.returncode, abort.group(2).rstrip(",") if abort else "-",
            gap.group(1) if gap else "?", gain.group(1) if gain else "?")


def main():
    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(run, STOPS))
    print("First transient of benches/tran.sp (+1 mV, i-Vcm 0.6 V, 20 ps largest step)")
    print("on the schematic at ss, for each stop time. 'abort step' is the step at")
    print("which ngspice gave up with 'timestep too small', and 'gap' the stop less")
    print("the last accepted time point.")
    print()
    print(f"{'stop ns':>8}  {'exit':>4}  {'abort step':>10}  {'gap s':>12}  {'gain_int_060':>12}")
    for stop_ns, code, step, gap, gain in rows:
        print(f"{stop_ns:>8.3f}  {code:>4}  {step:>10}  {gap:>12}  {gain:>12}")
    failed = [f"{row[0]:.3f}" for row in rows if row[1] != 0]
    print()
    print(f"aborted at {len(failed)} of {len(rows)} stops: {', '.join(failed) or 'none'}")


if __name__ == "__main__":
    main()
