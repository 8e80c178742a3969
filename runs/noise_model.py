# ----------------------------------------------------------------------------
# noise_model.py
# Hand model noise terms beside the static cases at tt
# ----------------------------------------------------------------------------
#
# python3 runs/noise_model.py > runs/noise_model.md
# The static cases take their bias from the schematic netlist, as the hand
# model describes the schematic.

import math
from pathlib import Path

from odela import model, netlist, spice
from odela.measure import noise

corner  = spice.load_corners()["tt"]
sizing  = netlist.load_sizing(Path("design/fia_comparator.toml"))
figures = model.evaluate(sizing, model.conditions(), model.TABLES)
point, latch, cases, sources = noise.size_sources(corner, noise.SCHEMATIC,
                                                  Path("build/runs/noise_model"))
by_name = {source.name: source for source in sources}

gain    = figures["gain"]
cx      = figures["cx"]
kelvin  = corner.temp + model.KELVIN
thermal = model.K_B * kelvin

# FIA: both gate sources, integrated over the window from the CLK edge to the
# latch enable edge of the schematic transient
gate  = by_name["INP"]
fia   = math.sqrt(gate.density / point.t_int)

# Reset: the gate's density over the 4kT g of its channels at rest scales kT/C
halves = [by_name[name] for name in ("MXP", "MYP")]
share  = (sum(half.density for half in halves)
          / (4 * thermal * sum(half.figures[f"{half.name}.gds"] for half in halves)))
reset  = math.sqrt(share * thermal / cx) / gain

# Latch: the input pair alone, referred to its gates over 1/(4 tau)
pair  = by_name["MI1"]
gm    = pair.figures["MI1.gm"]
latch_input = math.sqrt(2 * pair.density / gm ** 2 / (4 * point.tau))

print("# Hand model noise beside the static cases at tt\n")
print(f"`python3 runs/noise_model.py` with the hand model of design/fia_comparator.toml "
      f"on the tables in {model.TABLES}, and the static cases of odela/measure/noise.py "
      f"biased by the noiseless transient of {noise.SCHEMATIC} (t_int "
      f"{point.t_int * 1e12:.0f} ps, latch tau {point.tau * 1e12:.0f} ps). The hand "
      f"model's gain is {gain:.3f} and its Cx {cx * 1e15:.1f} fF.\n")

print("## 1 Terms\n")
print("The table below gives each term of the hand model beside the figure of the "
      "static cases that stands for it, both referred to the comparator's input.\n")
print("| Term | Hand model | Static cases | Static figure from |")
print("|---|---|---|---|")
print(f"| FIA | {figures['noise']['fia'] * 1e6:.1f} uV | {fia * 1e6:.1f} uV | both gate "
      f"sources of {gate.density ** 0.5 * 1e9:.2f} nV/sqrt(Hz), integrated over t_int |")
print(f"| reset | {figures['noise']['reset'] * 1e6:.1f} uV | {reset * 1e6:.1f} uV | kT/Cx "
      f"scaled by the density of both halves of the reset gate over 4kT of their gds "
      f"({share:.3f}), over the model's gain |")
print(f"| latch | {figures['noise']['latch'] * 1e6:.1f} uV | {latch_input / gain * 1e6:.1f} uV "
      f"| the input pair alone at the balanced latch, {pair.density ** 0.5 * 1e12:.2f} "
      f"pA/sqrt(Hz) over gm {gm * 1e6:.1f} uS, over 1/(4 tau) and the model's gain |")
print(f"| latch at its input | {model.DEFAULT_CONDITIONS['latch_noise'] * 1e3:.2f} mV "
      f"(a fixed starting value) | {latch_input * 1e3:.2f} mV | as above, before the gain |")

print("\n## 2 Densities\n")
print("The table below gives the static densities with their operating points. The "
      "drain density of the FIA inverter is beside 2q(Ip + In), the weak-inversion "
      "shot noise that the hand model's FIA term assumes.\n")
print("| Source | Density | Bias |")
print("|---|---|---|")
current = sum(abs(value) for key, value in gate.figures.items() if key.endswith(".id"))
print(f"| INP, INN | {gate.density ** 0.5 * 1e9:.2f} nV/sqrt(Hz) | gm {gate.figures['gm_total'] * 1e6:.0f} uS; "
      f"drain {gate.figures['drain_density'] ** 0.5 * 1e12:.2f} pA/sqrt(Hz) against "
      f"2q(Ip + In) {math.sqrt(2 * 1.602176634e-19 * current) * 1e12:.2f} pA/sqrt(Hz) |")
for source in sources[2:]:
    name = source.name
    print(f"| {name} | {source.density ** 0.5 * 1e12:.2f} pA/sqrt(Hz) | "
          f"id {abs(source.figures[name + '.id']) * 1e6:.2f} uA, "
          f"gm {source.figures[name + '.gm'] * 1e6:.1f} uS, "
          f"gds {source.figures[name + '.gds'] * 1e6:.1f} uS, overdrive "
          f"{source.overdrive * 1e3:.0f} mV |")

u_t = model.thermal_voltage(corner.temp)
print("\n## 3 Reading\n")
print(f"The FIA term of the hand model takes both FIA devices in weak inversion, with "
      f"gm/I = 1/(n U_T) = {1 / (model.DEFAULT_CONDITIONS['n'] * u_t):.1f} /V. At mid "
      f"integration the static inverter gives gm/I = {gate.figures['gm_total'] / current:.1f} /V "
      f"(gm {gate.figures['gm_total'] * 1e6:.0f} uS over Ip + In {current * 1e6:.1f} uA), "
      f"and its drain noise is the shot noise 2q(Ip + In), so the input-referred "
      f"density is higher than the model's by the square of that ratio. The integration "
      f"over t_int alone leaves out the FIA's integration during regeneration, which "
      f"lowers the static figure. The latch figure uses the input pair only, in triode "
      f"at the balanced point, and none of the regeneration, so it is an order of "
      f"magnitude and not a model. The noise bench gives the figure that both must "
      f"follow.")
