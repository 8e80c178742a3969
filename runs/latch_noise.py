# ----------------------------------------------------------------------------
# latch_noise.py
# Noise bench figure of each source group at tt
# ----------------------------------------------------------------------------
# Usage: python3 runs/latch_noise.py [netlist] > runs/latch_noise.txt

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from odela import spice
from odela.measure import decisions, noise, probit

FOLDER = Path("build/runs/latch_noise")
JOBS   = 4

# Each group pools the short form's two passes under several seeds, six of
# 96 decisions, so that its sigma carries about a 6% error against 15% for
# one short form. Every deck has its own seed, because decks that share a
# seed draw the same trrandom sequence.
SEEDS = range(1, 7)

# The prior places the coarse pass, which then finds its own width
GROUPS = {
    "all":   (noise.KINDS,  200e-6),
    "FIA":   (("gate",),    150e-6),
    "reset": (("switch",),   50e-6),
    "latch": (("latch",),   150e-6),
}


def one(corner, netlist, setup, group, seed):
    kinds, prior = GROUPS[group]
    sources = noise.select(setup.sources, kinds)
    passes = []

    def decide(levels):
        header = spice.header(corner, seed=100 * seed + len(passes))
        run = spice.run(decisions.decision_deck(corner, netlist, header, sources,
                                                setup.timing, levels, setup.bench),
                        FOLDER / group / f"seed_{seed}_pass_{len(passes) + 1}")
        passes.append(run)
        return decisions.read_decisions(run.output, levels)

    # the short form's two passes, with the fit left to the pooled decisions
    first = decisions.repeated([setup.trip + prior * z for z in decisions.COARSE],
                               decisions.COARSE_REPEATS)
    bits, splits = decide(first)
    coarse = decisions.coarse_sigma(probit.steps(first, bits), prior)
    second = decisions.repeated([setup.trip + coarse * z for z in decisions.FINE],
                                decisions.FINE_REPEATS)
    more, more_splits = decide(second)
    found = probit.steps(first + second, bits + more)
    return group, found, sum(abs(split) < corner.vdd / 2 for split in splits + more_splits)


def main():
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else noise.SCHEMATIC
    corner  = spice.load_corners()["tt"]
    started = time.time()
    setup   = decisions.prepare(corner, netlist, FOLDER / "prepare")

    tasks = [(group, seed) for group in GROUPS for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = list(pool.map(lambda task: one(corner, netlist, setup, *task), tasks))

    print(f"python3 runs/latch_noise.py {netlist}, tt, i-Vcm {decisions.VCM:g} V, "
          f"short form with {len(SEEDS)} seeds a group, trrandom sources of "
          f"odela/measure/noise.py, {JOBS} at a time, ngspice "
          f"{spice.version(spice.ngspice())}, {time.time() - started:.0f} s")
    print(f"bias: t_int {setup.bias.t_int * 1e12:.0f} ps, latch tau "
          f"{setup.bias.tau * 1e12:.1f} ps, xcm at enable {setup.bias.xcm * 1e3:.1f} mV, "
          f"trip {setup.trip * 1e6:.1f} uV")
    print(f"{'group':<8}{'kinds':<22}{'irn_uv':>8}{'error':>8}{'mu_uv':>9}"
          f"{'decisions':>11}{'unresolved':>12}")
    for group, (kinds, _) in GROUPS.items():
        pooled = {}
        for name, found, _ in done:
            for step in found if name == group else ():
                trials, ones = pooled.get(step.level, (0, 0))
                pooled[step.level] = (trials + step.trials, ones + step.ones)
        unresolved = sum(count for name, _, count in done if name == group)
        fit = probit.fit([probit.Step(level, *pooled[level]) for level in sorted(pooled)])
        print(f"{group:<8}{' '.join(kinds):<22}{fit.sigma * 1e6:>8.1f}"
              f"{fit.sigma_error * 1e6:>8.1f}{fit.mu * 1e6:>9.1f}{fit.decisions:>11d}"
              f"{unresolved:>12d}")


if __name__ == "__main__":
    main()
