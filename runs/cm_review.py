# ----------------------------------------------------------------------------
# cm_review.py
# Review cases of the outputs-to-inputs reset variant
# ----------------------------------------------------------------------------
# Usage: python3 runs/cm_review.py > runs/cm_review.txt
# Runs the cases of the review of runs/cm_variants/follow_3.spice on the
# schematic, beside the committed design and the two cleared resets of
# runs/cm_variants/follow_4.spice and follow_5.spice: the trip point with a
# resistor in series with INN, a decision after a history of -175 mV at the
# slow and cold crossing, the mean input current, and the tap error at the
# fast and hot crossing at low supply.

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from odela import spice                                        # noqa: E402

DESIGNS = {"committed": ROOT / "build/fia/fia_comparator.spice",
           "follow_3":  ROOT / "runs/cm_variants/follow_3.spice",
           "follow_4":  ROOT / "runs/cm_variants/follow_4.spice",
           "follow_5":  ROOT / "runs/cm_variants/follow_5.spice"}
SCRATCH = Path("/tmp/odela_cm_review")

CIRCUIT = """\
.param vdd  = {vdd}
.param vcm  = {vcm}
.param tap  = {vcm}
.param past = 0
.param dvin = 0
.param rn   = 1m
VDD  VDD    0 {{vdd}}
VSS  VSS    0 0
VCLK CLK    0 pulse(0 {{vdd}} 10n 50p 50p 9.95n 20n)
VP   INP    0 pwl(0 {{tap+past}} 40n {{tap+past}} 40.05n {{tap+dvin}})
VN   inn_s  0 {{tap}}
RN   inn_s  INN {{rn}}
xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator
CLP  OUTP   0 10f
CLN  OUTN   0 10f
.option klu
"""

# Bisection of the third decision, the input held from the start
TRIP = """\
.control
set num_threads=1
foreach resistance {resistances}
  alterparam rn = $resistance
  alterparam past = 0
  set low = -30m
  set high = 30m
  let count = 0
  while count lt 11
    let middle = ($low + $high)/2
    alterparam dvin = $&middle
    alterparam past = $&middle
    reset
    tran 20p 56.01n
    meas tran top find v(outp) at=55.5n
    meas tran bottom find v(outn) at=55.5n
    if top gt bottom
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    let count = count + 1
  end
  let trip_mv = ($low + $high)/2*1e3
  echo "odela trip $resistance $&trip_mv"
end
.endc
.end
"""

# Third decision of +1 mV after two of -175 mV or of +1 mV, input stepped as CLK falls
MEMORY = """\
.control
set num_threads=1
alterparam dvin = 1m
foreach history -175m 1m
  alterparam past = $history
  reset
  tran 20p 58.01n
  let vx = (v(xdut.xp)-v(xdut.xn))*1e3
  meas tran vx_39 find vx at=39.9n
  meas tran vx_42 find vx at=42n
  meas tran vx_45 find vx at=45n
  meas tran vx_49 find vx at=49.9n
  meas tran top find v(outp) at=57.5n
  meas tran bottom find v(outn) at=57.5n
  let half = 0.5*v(vdd)[length(v(vdd))-1]
  let decided = (top gt half) + 2*(bottom gt half)
  echo "odela memory $history $&vx_39 $&vx_42 $&vx_45 $&vx_49 $&decided"
end
.endc
.end
"""

# Mean current into each input over the third period
CURRENT = """\
.control
set num_threads=1
alterparam dvin = 1m
alterparam past = 1m
reset
tran 20p 70.01n
meas tran current_p avg i(vp) from=50n to=70n
meas tran current_n avg i(vn) from=50n to=70n
.endc
.end
"""

# Tap through 2 kOhm against a signal far from it, read before CLK rises
TAP = """\
.control
set num_threads=1
alterparam rn = 2k
foreach offset 350m -350m
  alterparam dvin = $offset
  alterparam past = $offset
  reset
  tran 20p 50.01n
  meas tran tap_end find v(inn) at=49.9n
  let error_mv = (tap_end - {tap})*1e3
  echo "odela tap $offset $&error_mv"
end
.endc
.end
"""


def deck(design, corner, vcm, control):
    return (f"* review case of {design} at {corner.name}\n" + spice.header(corner)
            + f".include {DESIGNS[design]}\n"
            + CIRCUIT.format(vdd=f"{corner.vdd:g}", vcm=f"{vcm:g}") + control)


def run(design, corner, vcm, control, name):
    return spice.run(deck(design, corner, vcm, control), SCRATCH / f"{name}_{design}").output


def main(command="python3 runs/cm_review.py", compared=("committed", "follow_3")):
    corners = spice.load_corners(ROOT / spice.LIMITS)
    tt = corners["tt"]
    cold = spice.Corner("ss_1v08_m40", "ss", 1.08, -40.0, "high", "high")
    hot  = spice.Corner("ff_1v08_85", "ff", 1.08, 85.0, "low", "low")
    resistances = "1m 1k 2k"

    with ThreadPoolExecutor(max_workers=4) as pool:
        trips = {design: pool.submit(run, design, tt, 0.6, TRIP.format(resistances=resistances), "trip")
                 for design in compared}
        memory = {design: pool.submit(run, design, cold, 0.6, MEMORY, "memory") for design in DESIGNS}
        current = {(design, vcm): pool.submit(run, design, tt, vcm, CURRENT, f"current_{vcm}")
                   for design in DESIGNS for vcm in (0.3, 0.6, 0.9)}
        taps = {(design, vcm): pool.submit(run, design, hot, vcm, TAP.format(tap=vcm), f"tap_{vcm}")
                for design in compared for vcm in (0.425, 0.775)}

        print(f"{command} on the netlists below")
        for design, path in DESIGNS.items():
            print(f"  {design}: {path.relative_to(ROOT)}")
        print()
        print("1. Trip point with a resistor in series with INN, tt, i-Vcm 0.6 V")
        print()
        print("Bisection of the third decision to 0.03 mV, the input held from the start.")
        print()
        print("| design | 1 mOhm | 1 kOhm | 2 kOhm |")
        print("|---|---|---|---|")
        for design, job in trips.items():
            found = dict(re.findall(r"(?m)^odela trip (\S+) (\S+)$", job.result()))
            print(f"| {design} | " + " | ".join(f"{float(found[value]):+.2f} mV"
                                                for value in resistances.split()) + " |")
        print()
        print("2. Third decision of +1 mV after two of -175 mV or of +1 mV, ss, 1.08 V, -40 C,")
        print("MIM high, the input stepped as CLK falls at 40 ns")
        print()
        print("The decision is read 7.5 ns after the edge, an output above VDD/2 counting as high.")
        print()
        print("| design | history | XP - XN at 39.9 ns | 42 ns | 45 ns | 49.9 ns | decision |")
        print("|---|---|---|---|---|---|---|")
        for design, job in memory.items():
            for history, *values, decided in re.findall(r"(?m)^odela memory (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$",
                                                         job.result()):
                cells = [f"{float(value):+.2f} mV" for value in values]
                state = {1: "OUTP, right", 2: "OUTN, wrong", 0: "none by 7.5 ns"}.get(round(float(decided)), "both high")
                print(f"| {design} | {history}V | " + " | ".join(cells) + f" | {state} |")
        print()
        print("3. Mean input current over one period at tt, +1 mV, into each input")
        print()
        print("| design | INP 0.3 V | INN 0.3 V | INP 0.6 V | INN 0.6 V | INP 0.9 V | INN 0.9 V |")
        print("|---|---|---|---|---|---|---|")
        for design in DESIGNS:
            cells = []
            for vcm in (0.3, 0.6, 0.9):
                found = dict(re.findall(r"(?m)^(current_[pn])\s+=\s+(\S+)", current[(design, vcm)].result()))
                # the source current is positive into its + node
                cells += [f"{-1e9 * float(found[name]):.1f} nA" for name in ("current_p", "current_n")]
            print(f"| {design} | " + " | ".join(cells) + " |")
        print()
        print("4. Tap through 2 kOhm before CLK rises, ff, 1.08 V, 85 C, MIM low")
        print()
        print("The tap error is v(INN) less the tap 0.1 ns before CLK rises, with the signal")
        print("on INP held 350 mV above or below the tap from the start.")
        print()
        print("| design | tap | signal +350 mV | signal -350 mV |")
        print("|---|---|---|---|")
        for (design, vcm), job in taps.items():
            found = dict(re.findall(r"(?m)^odela tap (\S+) (\S+)$", job.result()))
            print(f"| {design} | {vcm:g} V | {float(found['350m']):+.3f} mV | {float(found['-350m']):+.3f} mV |")


if __name__ == "__main__":
    main()
