# ----------------------------------------------------------------------------
# noise_model.py
# Hand model noise terms beside the bench at tt
# ----------------------------------------------------------------------------
#
# python3 runs/noise_model.py > runs/noise_model.md
# The bench figures are read from runs/latch_noise.txt, which
# runs/latch_noise.py writes. The static cases take their bias from the
# schematic netlist, as the hand model describes the schematic.

import math
import re
import sys
from pathlib import Path

from odela import model, netlist, spice
from odela.measure import noise

BENCH = Path("runs/latch_noise.txt")
ROW   = re.compile(r"^(all|FIA|reset|latch)\s+.*?\s+([0-9.]+)\s+([0-9.]+)\s+-?[0-9.]+"
                   r"\s+(\d+)\s+\d+$")
TAU   = re.compile(r"latch tau ([0-9.]+) ps")


def bench_figures(path=BENCH):
    text = path.read_text()
    rows = {match.group(1): (float(match.group(2)) * 1e-6, float(match.group(3)) * 1e-6,
                             int(match.group(4)))
            for match in map(ROW.match, text.splitlines()) if match}
    tau = TAU.search(text)
    if sorted(rows) != sorted(("all", "FIA", "reset", "latch")) or tau is None:
        sys.exit(f"{path}: expected the four groups and the latch tau")
    return rows, float(tau.group(1)) * 1e-12


corner  = spice.load_corners()["tt"]
sizing  = netlist.load_sizing(Path("design/fia_comparator.toml"))
figures = model.evaluate(sizing, model.conditions(), model.TABLES, points=(0.6,))
point, latch, cases, sources = noise.size_sources(corner, noise.SCHEMATIC,
                                                  Path("build/runs/noise_model"))
by_name = {source.name: source for source in sources}
bench, bench_tau = bench_figures()

gain    = figures["gain"]
cx      = figures["cx"]
terms   = figures["noise"]
derived = figures["latch"]
thermal = model.K_B * (corner.temp + model.KELVIN)

# FIA, both gate sources over the window from the CLK edge to the latch enable
gate = by_name["INP"]
fia  = math.sqrt(gate.density / point.t_int)

# reset, kT/Cx scaled by the gate's density over the 4kT g of its channels
halves = [by_name[name] for name in ("MXP", "MYP")]
share  = (sum(half.density for half in halves)
          / (4 * thermal * sum(half.figures[f"{half.name}.gds"] for half in halves)))
reset  = math.sqrt(share * thermal / cx) / gain

print("# Hand model noise beside the noise bench at tt\n")
print(f"`python3 runs/noise_model.py` with the hand model of design/fia_comparator.toml "
      f"on the tables in {model.TABLES}, the bench figures of {BENCH} (written by "
      f"runs/latch_noise.py on {noise.SCHEMATIC}), and the static cases of "
      f"odela/measure/noise.py biased by the noiseless transient of the same netlist "
      f"(t_int {point.t_int * 1e12:.0f} ps, latch tau {point.tau * 1e12:.0f} ps). The "
      f"hand model's gain is {gain:.3f} and its Cx {cx * 1e15:.1f} fF.\n")

print("## 1 Terms\n")
print("The latch is taken at its balanced point with the head on and both inputs at "
      f"the model's output common mode at T_int ({figures['integration']['xcm']:.3f} V). "
      "Its tau is the differential capacitance of lp over the gm of the cross-coupled "
      "pair less its gds. The drain noise of MLPP, MLNP and an input device steering the "
      "branch current in saturation is referred to the input through that device's gm, "
      "over 1/(4 tau), for both branches. The table below gives each term beside the "
      "bench with only that group of sources on, all referred to the comparator's "
      "input.\n")
print("| Term | Hand model | Bench | Bench error | Decisions | Model / bench |")
print("|---|---|---|---|---|---|")
for term, group in (("FIA", "FIA"), ("reset", "reset"), ("latch", "latch"),
                    ("total", "all")):
    value = terms[term.lower()]
    sigma, error, count = bench[group]
    print(f"| {term} | {value * 1e6:.1f} uV | {sigma * 1e6:.1f} uV | {error * 1e6:.1f} uV "
          f"| {count} | {value / sigma:.2f} |")
groups = math.sqrt(sum(bench[group][0] ** 2 for group in ("FIA", "reset", "latch")))
print(f"\nThe three groups of the bench add in root-sum-square to {groups * 1e6:.1f} uV, "
      f"beside {bench['all'][0] * 1e6:.1f} uV with every source on.\n")

print("## 2 Latch\n")
print("The table below gives the model's latch figures beside the bench and the static "
      "cases.\n")
print("| Figure | Hand model | Simulation | Simulated figure from |")
print("|---|---|---|---|")
print(f"| tau | {figures['tau_latch'] * 1e12:.1f} ps | {bench_tau * 1e12:.1f} ps | growth of "
      f"lp - ln from 10 to 100 mV in the noiseless decision, {BENCH} |")
print(f"| cross-coupled gm less gds | {derived['gm_cross'] * 1e6:.1f} uS | "
      f"{(sum(by_name[name].figures[name + '.gm'] - by_name[name].figures[name + '.gds'] for name in ('MLPP', 'MLNP'))) * 1e6:.1f} uS "
      f"| static latch case |")
print(f"| lp node capacitance | {derived['capacitance'] * 1e15:.2f} fF | not simulated | |")
print(f"| input device gm | {derived['gm_input'] * 1e6:.1f} uS in saturation | "
      f"{by_name['MI1'].figures['MI1.gm'] * 1e6:.1f} uS in triode | static latch case |")
print(f"| latch noise at its input | {figures['latch_input_noise'] * 1e3:.2f} mV | "
      f"{bench['latch'][0] * gain * 1e3:.2f} mV | bench latch group times the model's "
      f"gain |")

print("\n## 3 Static cases\n")
print("The table below gives the figures that the static cases alone give for the FIA "
      "and reset terms.\n")
print("| Term | Hand model | Static cases | Static figure from |")
print("|---|---|---|---|")
print(f"| FIA | {terms['fia'] * 1e6:.1f} uV | {fia * 1e6:.1f} uV | both gate sources of "
      f"{gate.density ** 0.5 * 1e9:.2f} nV/sqrt(Hz), integrated over t_int |")
print(f"| reset | {terms['reset'] * 1e6:.1f} uV | {reset * 1e6:.1f} uV | kT/Cx scaled by "
      f"the density of both halves of the reset gate over 4kT of their gds "
      f"({share:.3f}), over the model's gain |")

u_t = model.thermal_voltage(corner.temp)
current = sum(abs(value) for key, value in gate.figures.items() if key.endswith(".id"))
print("\n## 4 Reading\n")
ratios = {term: terms[term.lower()] / bench[group][0]
          for term, group in (("FIA", "FIA"), ("reset", "reset"), ("latch", "latch"),
                              ("total", "all"))}
print(f"The latch term is {ratios['latch']:.2f} of the bench's latch group and the total "
      f"{ratios['total']:.2f} of the bench with every source on. The model's tau is "
      f"{figures['tau_latch'] / bench_tau:.2f} of the measured growth, which starts "
      f"before the NMOS pair conducts fully and so runs slower than the balanced point. "
      f"The FIA term is {ratios['FIA']:.2f} of the bench. It takes the shot noise "
      f"2q(Ip + In) of each inverter, with gm over the branch current from the tables at "
      f"mid integration ({figures['integration']['gm_over_i']:.1f} /V), where the static "
      f"inverter gives {2 * gate.figures['gm_total'] / current:.1f} /V (gm over the mean "
      f"of Ip and In). The weak-inversion form q (n U_T)^2 / (Cres dVs) of the plan "
      f"reads a quarter of that variance, about half the bench in rms, and the static "
      f"gate case gives {fia / bench['FIA'][0]:.2f} of the bench. The reset term is "
      f"{ratios['reset']:.2f} of the bench, whose reset group leaves many decisions "
      f"unresolved at the read time because its noise is small.")
