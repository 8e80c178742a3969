# ----------------------------------------------------------------------------
# one_load_offset.py
# Trip point with one or both outputs loaded
# ----------------------------------------------------------------------------
# Usage: python3 runs/one_load_offset.py OUTP_LOAD OUTN_LOAD [NETLIST]  (e.g. 10f 1a)
# Runs on NETLIST (default build/fia/fia_comparator.spice) at tt, 1.2 V and
# i-Vcm 0.6 V, and prints the noiseless trip point found by bisection.

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "/opt/pdk/sky130A/libs.tech/combined/spinit"
NETLIST = ROOT / "build/fia/fia_comparator.spice"

DECK = """* trip point with loads {outp_load} and {outn_load}
.lib {lib} tt
.include {netlist}
VDD  VDD 0 1.2
VSS  VSS 0 0
VCLK CLK 0 pulse(0 1.2 10n 50p 50p 9.95n 20n)
VP   INP 0 {{0.6+{dvin}/2}}
VN   INN 0 {{0.6-{dvin}/2}}
xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator
CLP  OUTP 0 {outp_load}
CLN  OUTN 0 {outn_load}
.control
set num_threads=1
tran 5p 40n
meas tran outp_end find v(outp) at=39n
meas tran outn_end find v(outn) at=39n
.endc
.end
"""


def decides_high(dvin, outp_load, outn_load, folder):
    deck = DECK.format(lib=PDK_LIB, netlist=NETLIST,
                       dvin=dvin, outp_load=outp_load, outn_load=outn_load)
    (folder / "trip.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "trip.sp"], cwd=folder, capture_output=True, text=True).stdout
    outp = float(re.search(r"outp_end\s+=\s+(\S+)", log).group(1))
    outn = float(re.search(r"outn_end\s+=\s+(\S+)", log).group(1))
    if (outp > 0.6) == (outn > 0.6):
        raise SystemExit(f"no decision at {dvin} V: OUTP {outp} V, OUTN {outn} V")
    return outp > 0.6


def trip_point(outp_load, outn_load):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(Path(SPICEINIT).read_text())
        low, high = -20e-3, 20e-3
        if not decides_high(high, outp_load, outn_load, folder) or decides_high(low, outp_load, outn_load, folder):
            raise SystemExit("trip point outside +-20 mV")

        # 14 halvings of 40 mV leave 2.4 uV
        for _ in range(14):
            middle = (low + high) / 2
            if decides_high(middle, outp_load, outn_load, folder):
                high = middle
            else:
                low = middle
        return (low + high) / 2


if __name__ == "__main__":
    outp_load, outn_load = sys.argv[1], sys.argv[2]
    if len(sys.argv) > 3:
        NETLIST = Path(sys.argv[3]).resolve()
    print(outp_load, outn_load, "trip_mV=%.4f" % (trip_point(outp_load, outn_load) * 1e3))
