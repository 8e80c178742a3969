# ----------------------------------------------------------------------------
# noise_bench_step.py
# Noisy decisions at two largest steps
# ----------------------------------------------------------------------------
#
# python3 runs/noise_bench_step.py [CORNER] [NETLIST] > runs/noise_bench_step.txt
# The same decisions of the short noise bench, with the same trrandom
# sequence, at the bench's largest step and at 50 ps.

import sys
from pathlib import Path

from odela import spice
from odela.measure import decisions, noise

CORNER  = sys.argv[1] if len(sys.argv) > 1 else "tt"
NETLIST = Path(sys.argv[2] if len(sys.argv) > 2 else "build/extracted/fia_comparator.spice")
OUT     = Path("build/runs/noise_bench_step") / CORNER
STEPS   = (decisions.MAX_STEP, "50p")
LEVELS  = (-1.6, -1.0, -0.5, 0.5, 1.0, 1.6)                 # in SCALE about the trip point
SCALE   = 200e-6                                            # V
REPEATS = 4

corner = spice.load_corners()[CORNER]
header = spice.header(corner)
point, _, _, sources = noise.size_sources(corner, NETLIST, OUT / "size")
timing = decisions.Timing.of(point)

results = {}
for step in STEPS:
    decisions.MAX_STEP = step
    trip = decisions.read_trip(spice.run(decisions.search_deck(corner, NETLIST, header, timing),
                                         OUT / f"search_{step}").output)
    levels = decisions.repeated([trip + SCALE * z for z in LEVELS], REPEATS)
    run = spice.run(decisions.decision_deck(corner, NETLIST, header, sources, timing, levels),
                    OUT / f"decisions_{step}")
    results[step] = (trip, *decisions.read_decisions(run.output, levels))

first, second = (results[step] for step in STEPS)
print(f"python3 runs/noise_bench_step.py {CORNER} {NETLIST}, {len(first[1])} decisions at the "
      f"trip point plus {', '.join(f'{z:g}' for z in LEVELS)} x {SCALE * 1e6:g} uV, "
      f"ngspice {spice.version(spice.ngspice())}")
print(f"{'largest step':>13s} {'trip point':>11s} {'ones':>5s}")
for step in STEPS:
    trip, bits, _ = results[step]
    print(f"{step:>13s} {trip * 1e6:8.2f} uV {sum(bits):5d}")
differ = sum(a != b for a, b in zip(first[1], second[1]))
print(f"decisions that differ: {differ} of {len(first[1])}, each pair at levels that differ "
      f"by the difference of the trip points, {abs(first[0] - second[0]) * 1e6:.2f} uV "
      f"(the search closes to {decisions.SEARCH_WIDTH * 1e6:g} uV)")
