# ----------------------------------------------------------------------------
# cm_variants.py
# FIA common-mode figures of one netlist on the schematic
# ----------------------------------------------------------------------------
# Usage: python3 runs/cm_variants.py NETLIST [--jobs N] [--out FOLDER] > runs/cm_NAME.txt
# NETLIST defines the subcircuit fia_comparator with the ports of the block.
# For each corner of the specification it runs benches/tran.sp and a probe
# of three transients (+1 mV at i-Vcm 0.3, 0.6 and 0.9 V), and at sf the
# trip-point search of benches/offset.sp on mismatch seeds 1 to 8. Every run
# is an odela ngspice run, so an aborted transient fails the whole script.

import argparse
import re
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from odela import spice                                        # noqa: E402
from odela.measure import offset                              # noqa: E402

PORTS  = "INP INN CLK OUTP OUTN VDD VSS"
LEVELS = {"030": 0.3, "060": 0.6, "090": 0.9}
SEEDS  = range(1, 9)
MC_CORNER = "sf"

# FIA devices probed for their region, one half of each
FIA = {"P1": ("xmp1a", "pfet"), "N1": ("xmn1a", "nfet"),
       "P2": ("xmp2a", "pfet"), "N2": ("xmn2a", "nfet")}
PARAMS = ("vds", "vdsat", "vgs", "vth")

# Times of the probe: the third rising edge is at 50 ns
PRESET = "49.9n"
PROBE_STOP = "52.01n"

PROBE_CIRCUIT = """\
.param vdd  = {vdd}
.param vcm  = 0.6
.param dvin = 1m
VDD  VDD   0 {{vdd}}
VSS  VSS   0 0
VCLK CLK   0 pulse(0 {{vdd}} 10n 50p 50p 9.95n 20n)
VP   INP   0 {{vcm+dvin/2}}
VN   INN   0 {{vcm-dvin/2}}
xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator
CLP  OUTP  0 10f
CLN  OUTN  0 10f
.option klu
"""


def device(name, kind):
    return f"@m.xdut.{name}.msky130_fd_pr__{kind}_01v8_lvt"


def probe_control():
    saved = " ".join(f"{device(name, kind)}[{param}]" for name, kind in FIA.values()
                     for param in PARAMS)
    lines = [".control", "set num_threads=1"]
    for tag, level in LEVELS.items():
        # reset drops the saved device parameters
        lines += [f"alterparam vcm={level}", "reset", f"save all {saved}",
                  f"tran 20p {PROBE_STOP}",
                  "let half = 0.5*v(vdd)[length(v(vdd))-1]",
                  f"meas tran tlat_{tag} when v(xdut.latb)=$&half fall=3"]
        for node in ("stop", "sbot", "rtop", "rbot", "xp", "xn"):
            lines.append(f"meas tran {node}_pre_{tag} find v(xdut.{node}) at={PRESET}")
        for node in ("stop", "sbot", "rtop", "rbot", "xp", "xn"):
            lines.append(f"meas tran {node}_lat_{tag} find v(xdut.{node}) at=$&tlat_{tag}")
        for label, (name, kind) in FIA.items():
            for param in PARAMS:
                vector = f"op_{label.lower()}_{param}"
                lines += [f"let {vector} = {device(name, kind)}[{param}]",
                          f"meas tran {label.lower()}_{param}_{tag} find {vector} at=$&tlat_{tag}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck(corner, netlist):
    body = (ROOT / "benches/tran.sp").read_text().split("\n", 1)[1]
    body = body.replace("\n.control\n", f"\n.param vdd = {corner.vdd:g}\n.control\n", 1)
    return (f"* tran bench at {corner.name} for the common-mode study\n"
            + spice.header(corner) + f".include {netlist}\n" + body)


def delay_deck(corner, netlist, level):
    """The two decisions of the tran bench, moved to another i-Vcm."""
    body = (ROOT / "benches/tran.sp").read_text().split("\n", 1)[1]
    first = body.index("* ---------------------------------------------------------------- +1 mV at 0.3 V")
    last  = body.index("* ---------------------------------------------------------------- figures")
    body = body[:first] + body[last:]
    body = body.replace("\n.control\n", f"\n.param vdd = {corner.vdd:g}\n.param vcm = {level:g}\n.control\n", 1)
    return (f"* tran decisions at {corner.name} and i-Vcm {level:g} V for the common-mode study\n"
            + spice.header(corner) + f".include {netlist}\n" + body)


MEMORY_CONTROL = """\
.control
set num_threads=1
foreach sign 1 -1
  alterparam swing = $sign
  reset
  tran 20p 70.01n
  let half = 0.5*v(vdd)[length(v(vdd))-1]
  let vx = v(xdut.xp)-v(xdut.xn)
  meas tran vx_reset find vx at=49.9n
  meas tran outp_end find v(outp) at=59n
  meas tran outn_end find v(outn) at=59n
  let third = $sign
  let wins = ((outp_end gt half)*(outn_end lt half)*(third gt 0)) + ((outn_end gt half)*(outp_end lt half)*(third lt 0))
  let vx_mv = vx_reset*1e3
  if $sign = 1
    set wins_p = "$&wins"
    set vx_p = "$&vx_mv"
  else
    set wins_n = "$&wins"
    set vx_n = "$&vx_mv"
  end
end
let memory_wins_p = $wins_p
let memory_wins_n = $wins_n
let memory_vx_p = $vx_p
let memory_vx_n = $vx_n
print memory_wins_p
print memory_wins_n
print memory_vx_p
print memory_vx_n
.endc
.end
"""


def memory_deck(corner, netlist):
    """Third decision of +-1 mV after two of -+50 mV, at i-Vcm 0.6 V."""
    circuit = PROBE_CIRCUIT.format(vdd=f"{corner.vdd:g}")
    for name, pin, sign in (("VP", "INP", "+"), ("VN", "INN", "-")):
        line = f"{name:<4} {pin:<5} 0 {{vcm{sign}dvin/2}}"
        if line not in circuit:
            sys.exit(f"probe circuit lacks {line!r}")
        other = "-" if sign == "+" else "+"
        level = (f"pwl(0 {{vcm{other}25m*swing}} 45n {{vcm{other}25m*swing}} "
                 f"45.05n {{vcm{sign}0.5m*swing}})")
        circuit = circuit.replace(line, f"{name:<4} {pin:<5} 0 {level}")
    return (f"* decision after an opposite one at {corner.name}\n" + spice.header(corner)
            + f".include {netlist}\n.param swing = 1\n" + circuit + MEMORY_CONTROL)


def probe_deck(corner, netlist):
    return (f"* common-mode probe at {corner.name}\n" + spice.header(corner)
            + f".include {netlist}\n" + PROBE_CIRCUIT.format(vdd=f"{corner.vdd:g}")
            + probe_control())


# ---------------------------------------------------------------- runs

def check_netlist(path):
    text = path.read_text()
    if not re.search(rf"(?mi)^\.subckt\s+fia_comparator\s+{PORTS}\s*$", text):
        sys.exit(f"{path}: no .subckt fia_comparator {PORTS}")
    if re.search(r"(?mi)^x\S*\s.*\bm\s*=", text):
        sys.exit(f"{path}: an instance carries m=")


def run_corner(corner, netlist, folder):
    tran  = spice.run(tran_deck(corner, netlist), folder / corner.name / "tran")
    probe = spice.run(probe_deck(corner, netlist), folder / corner.name / "probe")
    edges = {}
    for tag in ("030", "090"):
        found = spice.run(delay_deck(corner, netlist, LEVELS[tag]), folder / corner.name / f"delay_{tag}")
        edges[f"delay_ns_{tag}"] = found.figures.get("delay_ns", float("nan"))
        edges[f"sense_{tag}"] = found.figures.get("sense", float("nan"))
    memory = spice.run(memory_deck(corner, netlist), folder / corner.name / "memory")
    return {**tran.figures, **probe.figures, **edges, **memory.figures}


def run_sample(seed, netlist, folder, bench, corner):
    found = spice.run(offset.search_deck(bench, corner, netlist, seed),
                      folder / "offset" / f"seed_{seed}")
    return {tag: found.figures.get(offset.figure_name(tag)) for tag in offset.LEVELS}


def region(figures, label, tag):
    vds, vdsat, vgs, vth = (figures[f"{label.lower()}_{param}_{tag}"] for param in PARAMS)
    state = "sat" if abs(vds) >= abs(vdsat) else "lin"
    if abs(vgs) < abs(vth):
        state += ",weak"
    return f"{state} {1e3 * (abs(vds) - abs(vdsat)):+.0f}"


# ---------------------------------------------------------------- report

def report(netlist, corners, measured, trips):
    print(f"python3 runs/cm_variants.py {netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist}")
    print("Schematic netlist at the corners of the specification, each with its resistor")
    print("and MIM corner, 27 C. Figures come from benches/tran.sp and from a probe")
    print("of the third clock period (+1 mV). Presets are taken at 49.9 ns, 0.1 ns before")
    print("CLK rises, and the rest at the latch enable edge (latb falling through VDD/2).")
    print("xcm is the mean of XP and XN, dom is stop - sbot. A region gives sat or lin")
    print("and |vds| - |vdsat| in mV, with weak where |vgs| < |vth|.")
    print()
    print("1. Figures at the 21 points")
    print()
    head = ("corner", "i-Vcm", "gain_int", "xcm", "dom", "stop pre", "sbot pre", "xcm pre",
            "stop lat", "sbot lat", "MP1", "MN1", "MP2", "MN2")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    gains = []
    for corner, figures in zip(corners, measured):
        for tag, level in LEVELS.items():
            gain = figures[f"gain_int_{tag}"]
            gains.append((gain, corner.name, level))
            pre_cm = (figures[f"xp_pre_{tag}"] + figures[f"xn_pre_{tag}"]) / 2
            row = (corner.name, f"{level:.1f}", f"{gain:.3f}", f"{figures[f'xcm_{tag}']:.3f}",
                   f"{figures[f'dom_{tag}']:.3f}", f"{figures[f'stop_pre_{tag}']:.3f}",
                   f"{figures[f'sbot_pre_{tag}']:.3f}", f"{pre_cm:.3f}",
                   f"{figures[f'stop_lat_{tag}']:.3f}", f"{figures[f'sbot_lat_{tag}']:.3f}",
                   *(region(figures, label, tag) for label in FIA))
            print("| " + " | ".join(row) + " |")
    least = min(gains)
    print()
    print(f"least gain_int {least[0]:.3f} at {least[1]}, i-Vcm {least[2]:.1f} V; "
          f"gain_int at tt and 0.6 V {measured[0]['gain_int_060']:.3f}; "
          f"points below 5: {sum(gain < 5 for gain, _, _ in gains)} of {len(gains)}")
    print()
    print("2. Figures of each corner")
    print()
    print("Sense and delay at i-Vcm 0.6 V come from the bench, at 0.3 and 0.9 V from its")
    print("two decisions (+1 and -1 mV) run at that i-Vcm. A delay of nan is no decision.")
    print("After an opposite decision, a third decision of +1 mV follows two of -50 mV,")
    print("and one of -1 mV two of +50 mV, at i-Vcm 0.6 V with the input stepped 5 ns")
    print("before the edge. Its sense is 1 when both third decisions are right, and XP - XN")
    print("is read 0.1 ns before the edge of the +1 mV decision.")
    print()
    head = ("corner", "sense", "delay_ns", "energy_pj", "kickback_mv", "xcm 0.9 - 0.3",
            "sense 0.3 V", "delay_ns 0.3 V", "sense 0.9 V", "delay_ns 0.9 V",
            "sense after opposite", "XP - XN at reset mV")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for corner, figures in zip(corners, measured):
        row = (corner.name, f"{figures['sense']:g}", f"{figures['delay_ns']:.3f}",
               f"{figures['energy_pj']:.4f}", f"{figures['kickback_mv']:.1f}",
               f"{figures['xcm_090'] - figures['xcm_030']:+.3f}",
               f"{figures['sense_030']:g}", f"{figures['delay_ns_030']:.3f}",
               f"{figures['sense_090']:g}", f"{figures['delay_ns_090']:.3f}",
               f"{figures['memory_wins_p'] * figures['memory_wins_n']:g}",
               f"{figures['memory_vx_p']:+.3f}")
        print("| " + " | ".join(row) + " |")
    print()
    print(f"3. Trip points at {MC_CORNER}, mismatch seeds {SEEDS[0]} to {SEEDS[-1]}")
    print()
    print("Trip points of the search of benches/offset.sp in mV (0.1 mV bracket).")
    print()
    head = ("seed", "0.3 V", "0.6 V", "0.9 V", "0.9 - 0.3 V")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for seed, trip in zip(SEEDS, trips):
        shift = (f"{trip['090'] - trip['030']:+.2f}"
                 if None not in (trip["030"], trip["090"]) else "-")
        cells = [f"{trip[tag]:+.2f}" if trip[tag] is not None else "none"
                 for tag in ("030", "060", "090")]
        print("| " + " | ".join([str(seed), *cells, shift]) + " |")
    for tag in ("030", "060", "090"):
        values = [trip[tag] for trip in trips if trip[tag] is not None]
        sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
        print(f"i-Vcm {LEVELS[tag]:.1f} V: sigma {sigma:.2f} mV, mean {statistics.mean(values):+.2f} mV "
              f"over {len(values)} samples")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()

    netlist = args.netlist.resolve()
    if not netlist.is_file():
        sys.exit(f"{netlist}: no such netlist")
    check_netlist(netlist)
    corners = list(spice.load_corners(ROOT / spice.LIMITS).values())
    by_name = {corner.name: corner for corner in corners}
    bench = offset.Bench.load()

    with tempfile.TemporaryDirectory() as scratch:
        folder = args.out or Path(scratch)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            pending = [pool.submit(run_corner, corner, netlist, folder) for corner in corners]
            samples = [pool.submit(run_sample, seed, netlist, folder, bench, by_name[MC_CORNER])
                       for seed in SEEDS]
            measured = [job.result() for job in pending]
            trips = [job.result() for job in samples]
    report(netlist, corners, measured, trips)


if __name__ == "__main__":
    main()
