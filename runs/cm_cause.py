# ----------------------------------------------------------------------------
# cm_cause.py
# Charge drawn from XP and XN by the domain's move
# ----------------------------------------------------------------------------
# Usage: python3 runs/cm_cause.py [TABLES] > runs/cm_cause.txt
# Runs the probe of runs/cm_variants.py on build/fia/fia_comparator.spice at
# the seven corners, then estimates from a charge balance what the floating
# domain (rtop, stop, rbot, sbot) takes from XP and XN between the preset
# before CLK rises and the latch enable edge. Each capacitance comes from the
# odela lut tables of the corner's process, as the mean of its values at the
# two bias points, and the extracted wiring of the domain nets from
# runs/net_caps.txt. TABLES defaults to build/lut.

import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))

import cm_variants                                            # noqa: E402
from odela import lut, spice                                  # noqa: E402

NETLIST = ROOT / "build/fia/fia_comparator.spice"
SIZING  = ROOT / "design/fia_comparator.toml"

# Integration node parts at tt from the current pulse of runs/integration_probe.txt
C_X_MIM   = 9.24e-15
C_KICK    = 29.65e-15
C_MI_GATE = 1.5e-15

# Extracted wiring of the repaired layout (runs/net_caps.txt, commit 50fdd80)
WIRING = {"rtop": 17.511e-15, "rbot": 26.803e-15, "stop": 18.437e-15,
          "sbot": 9.689e-15, "xp": 17.032e-15}
# Output common mode of the extracted layout at i-Vcm 0.3 and 0.9 V (runs/repair.md, section 3)
EXTRACTED_XCM = {"tt": (0.652, 0.306), "ss": (0.654, 0.308), "ff": (0.640, 0.307),
                 "sf": (0.632, 0.301), "fs": (0.650, 0.333), "ss_1v08": (0.599, 0.301),
                 "ff_1v32": (0.679, 0.313)}
NODES   = ("stop", "sbot", "rtop", "rbot", "xp", "xn")
COLUMNS = {name: index for index, name in enumerate(lut.LOOKUP_VALUES)}


def device(sizing, name, tables, process):
    entry = sizing["device"][name]
    fingers = int(entry["nf"])
    found = lut.lookup(tables, entry["type"], process, entry["w"] / fingers, entry["l"])
    return lut.LookupSet([found]), fingers


def capacitance(part, bias, names):
    """Sum of the named table capacitances at one source-referred bias."""
    lookup, fingers = part
    vgs, vds, vsb = bias
    values = lookup([vgs], [max(vds, 0.0)], [min(max(vsb, -0.3), 0.6)])[0]
    return fingers * sum(sign * values[COLUMNS[name]] for sign, name in names)


# Terminal capacitances: the gate part sees the gate's own swing
SOURCE = ((1, "cgs"),), ((1, "css"), (-1, "cgs"))
DRAIN  = ((1, "cgd"),), ((1, "cdd"), (-1, "cgd"))
SWITCH = ((1, "cgg"),), ((1, "cdd"), (-1, "cgd"), (1, "css"), (-1, "cgs"))


def bias(levels, vin, vdd):
    """Source-referred bias of each part at one instant."""
    stop, sbot, rtop, rbot = (levels[node] for node in ("stop", "sbot", "rtop", "rbot"))
    xcm = (levels["xp"] + levels["xn"]) / 2
    gate = levels["clock"]
    return {
        "fia_p": (stop - vin, stop - xcm, vdd - stop),
        "fia_n": (vin - sbot, xcm - sbot, sbot),
        "msp":   (rtop - (vdd - gate), abs(rtop - stop), vdd - rtop),
        "msn":   (gate - min(sbot, rbot), abs(sbot - rbot), min(sbot, rbot)),
        "mrp":   (vdd - gate, vdd - rtop, 0.0),
        "mrn":   (vdd - gate, rbot, 0.0),
        "drain_p": (stop - vin, stop - xcm, vdd - stop),
        "drain_n": (vin - sbot, xcm - sbot, sbot),
        "mxn":   (vdd - gate, xcm, 0.0),
    }


# Part: devices, gate swing sign against CLK, node
def parts(sizing, tables, process):
    def each(*names):
        return [device(sizing, name, tables, process) for name in names]
    return {
        "fia_p":   (each("MP1A", "MP1B", "MP2A", "MP2B"), SOURCE, 0, "stop"),
        "fia_n":   (each("MN1A", "MN1B", "MN2A", "MN2B"), SOURCE, 0, "sbot"),
        "msp":     (each("MSP"), SWITCH, -1, "stop"),
        "msn":     (each("MSN"), SWITCH, +1, "sbot"),
        "mrp":     (each("MRP"), DRAIN, +1, "rtop"),
        "mrn":     (each("MRN"), DRAIN, -1, "rbot"),
        "drain_p": (each("MP1A", "MP1B"), DRAIN, 0, "x"),
        "drain_n": (each("MN1A", "MN1B"), DRAIN, 0, "x"),
        "mxn":     (each("MXN"), DRAIN, -1, "x"),
    }


def mean_capacitance(devices, names, before, after):
    return sum((capacitance(part, before, names) + capacitance(part, after, names)) / 2
               for part in devices)


def balance(sizing, tables, process, pre, lat, vin, vdd):
    """Island charge taken from the outputs, and the predicted output common
    mode at the latch enable edge from the charge balance of one output."""
    before = bias({**pre, "clock": 0.0}, vin, vdd)
    after  = bias({**lat, "clock": vdd}, vin, vdd)
    found  = parts(sizing, tables, process)
    island = 0.0
    totals = {}
    for key, (devices, (gate_names, other_names), swing, node) in found.items():
        if node == "x":
            continue
        gate  = mean_capacitance(devices, gate_names, before[key], after[key])
        other = mean_capacitance(devices, other_names, before[key], after[key])
        change = lat[node] - pre[node]
        totals[key] = gate + other
        island += gate * (change - swing * vdd) + other * change

    # One output: the kick through CS, CX, the MXN gate, the FIA drains and
    # MI's gate take its charge, and the island takes half of its draw.
    drains = sum(mean_capacitance(devices, gate_names + other_names, before[key], after[key])
                 for key, (devices, (gate_names, other_names), _, _) in found.items()
                 if key in ("drain_p", "drain_n"))
    devices, (gate_names, _), _, _ = found["mxn"]
    mxn_gate = mean_capacitance(devices, gate_names, before["mxn"], after["mxn"])
    fixed = C_X_MIM + C_KICK + mxn_gate + drains + C_MI_GATE
    xcm_pre = (pre["xp"] + pre["xn"]) / 2
    rise = (C_KICK * vdd - mxn_gate * vdd - island / 2) / fixed
    totals["x_fixed"] = fixed
    return island, xcm_pre + rise, totals


def main():
    tables = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/lut"
    with open(SIZING, "rb") as handle:
        sizing = tomllib.load(handle)
    corners = list(spice.load_corners(ROOT / spice.LIMITS).values())
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(max_workers=4) as pool:
        measured = list(pool.map(lambda corner: cm_variants.run_corner(corner, NETLIST, Path(scratch)),
                                 corners))

    print("python3 runs/cm_cause.py on build/fia/fia_comparator.spice (schematic of the repaired sizing)")
    print()
    print("Each capacitance comes from the odela lut tables of the corner's process, as the")
    print("mean of its values at the preset bias (0.1 ns before CLK rises) and at the latch")
    print("enable edge, with the levels of the probe of runs/cm_variants.py. The island")
    print("(rtop, stop, rbot, sbot) faces fixed nodes through the FIA sources (gate and")
    print("junction), the connect switches MSP and MSN (gate and junctions) and the drains")
    print("of the off charge switches MRP and MRN. A gate part sees its own clock swing.")
    print("Q is the charge that the island takes from XP and XN together.")
    print()
    print("The output common mode is predicted from the charge balance of one output: the")
    print("kick of CS (29.65 fF, ckb rising by VDD), CX (9.24 fF), the gate of MXN (clkb")
    print("falling by VDD), the FIA drains, 1.5 fF for the gate of the latch input (both")
    print("from runs/integration_probe.txt at tt) and half of Q. Capacitances in fF.")
    print()
    head = ("corner", "i-Vcm", "C fia_p", "C fia_n", "C msp", "C msn", "C mrp", "C mrn", "C out",
            "d stop", "d sbot", "d rtop", "d rbot", "Q fC", "xcm predicted", "xcm measured")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    rows = {}
    for corner, figures in zip(corners, measured):
        for tag, vin in cm_variants.LEVELS.items():
            pre = {node: figures[f"{node}_pre_{tag}"] for node in NODES}
            lat = {node: figures[f"{node}_lat_{tag}"] for node in NODES}
            q, xcm, totals = balance(sizing, tables, corner.process, pre, lat, vin, corner.vdd)
            wiring_q = sum(WIRING[node] * (lat[node] - pre[node]) for node in ("stop", "sbot", "rtop", "rbot"))
            shift = -(wiring_q / 2) / (totals["x_fixed"] + WIRING["xp"])
            shrink = (xcm - (pre["xp"] + pre["xn"]) / 2) * WIRING["xp"] / (totals["x_fixed"] + WIRING["xp"])
            rows[(corner.name, tag)] = (xcm, figures[f"xcm_{tag}"], xcm + shift - shrink)
            cells = [corner.name, f"{vin:.1f}"]
            cells += [f"{1e15 * totals[key]:.1f}" for key in ("fia_p", "fia_n", "msp", "msn", "mrp", "mrn", "x_fixed")]
            cells += [f"{lat[node] - pre[node]:+.3f}" for node in ("stop", "sbot", "rtop", "rbot")]
            cells += [f"{1e15 * q:+.2f}", f"{xcm:.3f}", f"{figures[f'xcm_{tag}']:.3f}"]
            print("| " + " | ".join(cells) + " |")

    print()
    print("The swing of the output common mode from i-Vcm 0.3 to 0.9 V on the schematic,")
    print("measured and predicted, and on the extracted layout, measured by signoff")
    print("(runs/repair.md, section 3) and predicted with the domain and XP wiring of")
    print("runs/net_caps.txt added to the same balance at the schematic's levels.")
    print()
    head = ("corner", "schematic measured V", "schematic predicted V",
            "extracted measured V", "extracted predicted V")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for corner in corners:
        low, high = rows[(corner.name, "030")], rows[(corner.name, "090")]
        extracted = EXTRACTED_XCM[corner.name]
        print(f"| {corner.name} | {high[1] - low[1]:+.3f} | {high[0] - low[0]:+.3f} | "
              f"{extracted[1] - extracted[0]:+.3f} | {high[2] - low[2]:+.3f} |")


if __name__ == "__main__":
    main()
