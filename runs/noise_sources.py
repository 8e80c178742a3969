# ----------------------------------------------------------------------------
# noise_sources.py
# Source sizes and static checks at the seven corners
# ----------------------------------------------------------------------------
#
# python3 runs/noise_sources.py [NETLIST] > runs/noise_sources.md

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from odela import model, spice
from odela.measure import noise

NETLIST = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/fia_comparator.spice")
OUT     = Path("build/runs/noise_sources")
FORMS   = ("trnoise", "trrandom")
WORKERS = 3


def corner_run(corner):
    folder = OUT / corner.name
    started = time.time()
    point, latch, cases, sources = noise.size_sources(corner, NETLIST, folder / "size")
    devices = noise.instances(noise.SCHEMATIC)
    loads = noise.check_loads(cases, sources, point)
    checks = {form: noise.check(corner, devices, cases, sources, loads, form,
                                folder / form, step=point.step)
              for form in FORMS}
    return corner, point, latch, sources, checks, time.time() - started


corners = list(spice.load_corners().values())
with ThreadPoolExecutor(max_workers=WORKERS) as pool:
    done = list(pool.map(corner_run, corners))

print("# Noise sources at the seven corners\n")
print(f"`python3 runs/noise_sources.py {NETLIST}`, with the bias transient on that "
      f"netlist and the static cases built from {noise.SCHEMATIC}. "
      f"ngspice {spice.version(spice.ngspice())}.\n")

print("## 1 Bias\n")
print("The table below gives the levels of the noiseless transient at i-Vcm 0.6 V and "
      "dVin 1 mV: mid integration is halfway between the CLK edge and the latch enable "
      "edge, and tau is the growth of lp - ln from 10 to 100 mV.\n")
print("| Corner | t_int | tau | step | stop | sbot | XP, XN | xcm at enable | "
      "tail | A, B | lp, ln |")
print("|---|---|---|---|---|---|---|---|---|---|---|")
for corner, point, latch, sources, checks, seconds in done:
    print(f"| {corner.name} | {point.t_int * 1e12:.0f} ps | {point.tau * 1e12:.0f} ps | "
          f"{point.step * 1e12:.0f} ps | {point.stop:.3f} V | {point.sbot:.3f} V | "
          f"{point.xp:.3f} V | {point.xcm:.3f} V | {latch['tail']:.3f} V | "
          f"{latch['a']:.3f} V | {latch['lp']:.3f} V |")

print("\n## 2 Sizes\n")
print("The table below gives the one-sided density of each source, in nV/sqrt(Hz) for "
      "the gate sources and pA/sqrt(Hz) for the channel sources, with the flicker share "
      "at 100 MHz in parentheses where it is above 0.5%.\n")
names = [source.name for source in done[0][3]]
print("| Corner | " + " | ".join(names) + " |")
print("|---|" + "---|" * len(names))
for corner, point, latch, sources, checks, seconds in done:
    cells = []
    for source in sources:
        scale = 1e9 if source.kind == "gate" else 1e12
        cell = f"{source.density ** 0.5 * scale:.2f}"
        if source.flicker > 0.005:
            cell += f" ({source.flicker * 100:.1f}%)"
        cells.append(cell)
    print(f"| {corner.name} | " + " | ".join(cells) + " |")

print("\n## 3 Static checks\n")
print("The table below gives the transient variance of each case over its .noise "
      "integral, with trnoise then trrandom, each from 1 us of transient at the "
      f"corner's step. The limit is {noise.CHECK_TOLERANCE:.0%}.\n")
print("| Corner | Form | " + " | ".join(names) + " | misses |")
print("|---|---|" + "---|" * len(names) + "---|")
for corner, point, latch, sources, checks, seconds in done:
    for form in FORMS:
        misses = [check.name for check in checks[form] if not check.passed()]
        print(f"| {corner.name} | {form} | "
              + " | ".join(f"{check.ratio:.3f}" for check in checks[form])
              + f" | {', '.join(misses) or 'none'} |")

print("\n## 4 Form agreement\n")
print("The table below gives, for each case, the difference of the trnoise and trrandom "
      "variances in combined standard errors, and the cases beyond four.\n")
print("| Corner | " + " | ".join(names) + " | beyond 4 |")
print("|---|" + "---|" * len(names) + "---|")
for corner, point, latch, sources, checks, seconds in done:
    cells, beyond = [], []
    for first, second in zip(checks["trnoise"], checks["trrandom"]):
        spread = abs(first.measured - second.measured) / (first.error ** 2 + second.error ** 2) ** 0.5
        cells.append(f"{spread:.1f}")
        if not noise.agree(first, second):
            beyond.append(first.name)
    print(f"| {corner.name} | " + " | ".join(cells) + f" | {', '.join(beyond) or 'none'} |")

print("\n## 5 Reset gates\n")
print("The table below gives each half of the reset gates at its static case, closed with "
      "its node and input at i-Vcm, as gds, gate overdrive over the threshold with body "
      "effect, and density over 4kT gds. Both sides are alike, so XP alone is shown.\n")
print("| Corner | MXP gds | MXP overdrive | MXP / 4kT gds | MYP gds | MYP overdrive | "
      "MYP / 4kT gds | gate gds |")
print("|---|---|---|---|---|---|---|---|")
for corner, point, latch, sources, checks, seconds in done:
    kelvin = corner.temp + model.KELVIN
    found = {source.name: source for source in sources}
    cells, total = [], 0.0
    for name in ("MXP", "MYP"):
        gds = found[name].figures[f"{name}.gds"]
        total += gds
        cells += [f"{gds * 1e6:.1f} uS", f"{found[name].overdrive * 1e3:.0f} mV",
                  f"{found[name].density / (4 * model.K_B * kelvin * gds):.3f}"]
    print(f"| {corner.name} | " + " | ".join(cells) + f" | {total * 1e6:.1f} uS |")

print(f"\nRun times, sizing and both checks, {WORKERS} corners at a time: "
      + ", ".join(f"{corner.name} {seconds:.0f} s" for corner, *_, seconds in done) + ".")
