# ----------------------------------------------------------------------------
# noise_read.py
# Decision signs read at several times after the latch enable
# ----------------------------------------------------------------------------
#
# python3 runs/noise_read.py CORNER [NETLIST] > runs/noise_read_CORNER.txt
# Noisy decisions of the short noise bench, each read at several multiples
# of the latch time constant after the latch enable edge and at the latest
# read. A sign that differs from the latest one is a decision that the
# earlier read would have got wrong.

import sys
from dataclasses import replace
from pathlib import Path

from odela import spice
from odela.measure import decisions, noise, offset

CORNER  = sys.argv[1]
NETLIST = Path(sys.argv[2] if len(sys.argv) > 2 else "build/extracted/fia_comparator.spice")
OUT     = Path("build/runs/noise_read") / CORNER
TAUS    = (4, 5, 7, 10, 14)
LEVELS  = (-1.6, -1.0, -0.5, 0.5, 1.0, 1.6)                 # in SCALE about the trip point
SCALE   = 200e-6                                            # V
REPEATS = 10

corner = spice.load_corners()[CORNER]
point, _, _, sources = noise.size_sources(corner, NETLIST, OUT / "size")
timing = decisions.Timing.of(point)
latest = point.t_edge + timing.delay + decisions.LATEST_READ
last = replace(timing, read=latest, stop=latest + 0.1e-9)
reads = {f"{taus} tau": min(point.t_int + taus * point.tau, decisions.LATEST_READ)
         for taus in TAUS}

trip = decisions.read_trip(spice.run(decisions.search_deck(corner, NETLIST, spice.header(corner),
                                                           timing), OUT / "search").output)
levels = decisions.repeated([trip + SCALE * z for z in LEVELS], REPEATS)
deck = decisions.decision_deck(corner, NETLIST, spice.header(corner), sources, last, levels)

# Each decision also prints lp - ln at the earlier reads
extra = []
for name, after in reads.items():
    time = point.t_edge + timing.delay + after
    tag = name.split()[0]
    extra += [f"meas tran lp_{tag} find v(xdut.lp) at={time:.6g}",
              f"meas tran ln_{tag} find v(xdut.ln) at={time:.6g}",
              f"let early_{tag} = lp_{tag} - ln_{tag}",
              f"echo odela early {tag} $&early_{tag}"]
deck = deck.replace("let split = lp_read - ln_read", "\n".join(extra + ["let split = lp_read - ln_read"]))
run = spice.run(deck, OUT / "decisions")
bits, splits = decisions.read_decisions(run.output, levels)

early = {name.split()[0]: [] for name in reads}
for line in run.output.splitlines():
    if line.startswith("odela early "):
        _, _, tag, value = line.split()
        early[tag].append(float(value))

print(f"python3 runs/noise_read.py {CORNER} {NETLIST}, i-Vcm {decisions.VCM} V, "
      f"{len(levels)} decisions at the trip point {trip * 1e6:+.1f} uV plus "
      f"{', '.join(f'{z:g}' for z in LEVELS)} x {SCALE * 1e6:g} uV, ngspice {spice.version(spice.ngspice())}")
print(f"t_int {point.t_int * 1e12:.0f} ps, tau {point.tau * 1e12:.0f} ps, latest read "
      f"{decisions.LATEST_READ * 1e9:g} ns after the edge, ones {sum(bits)} of {len(bits)}")
print(f"{'read':>8s} {'after edge':>11s} {'signs unlike the latest':>24s} {'|lp - ln| under vdd/2':>22s}")
for name, after in reads.items():
    tag = name.split()[0]
    values = early[tag]
    unlike = sum((value > 0) != bit for value, bit in zip(values, bits))
    small = sum(abs(value) < corner.vdd / 2 for value in values)
    print(f"{name:>8s} {after * 1e9:9.2f} ns {unlike:24d} {small:22d}")
