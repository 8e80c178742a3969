# ----------------------------------------------------------------------------
# integration_probe.py
# FIA integration facts of the schematic at tt
# ----------------------------------------------------------------------------
# Usage: python3 runs/integration_probe.py > runs/integration_probe.txt

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
NETLIST  = ROOT / "build/fia/fia_comparator.spice"
SIZING   = "design/fia_comparator.toml"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNER  = "tt"
VDD     = 1.2
DVIN    = 1e-3
VCMS    = (0.3, 0.6, 0.9)
EDGE    = 50.025e-9    # third rising CLK edge through VDD/2
WORKERS = 3
TIMEOUT = 900    # s per ngspice run

# instants in ns after the edge, followed by LE and LE + AFTER
OFFSETS = (-0.10, 0.00, 0.05, 0.10, 0.15, 0.20, 0.30, 0.40, 0.50, 0.60)
AFTER   = 0.10
COUNT   = len(OFFSETS) + 2
LATCH   = len(OFFSETS)

# test charge into XN, times from the edge to the half-amplitude points
PULSE_AMPLITUDE = 1e-6
PULSE_START     = 0.25e-9
PULSE_WIDTH     = 0.10e-9
PULSE_EDGE      = 10e-12    # tanh time constant
PULSE_END       = PULSE_START + PULSE_WIDTH + 3 * PULSE_EDGE
PULSE_LATER     = (0.05e-9, 0.10e-9)

PFET    = "msky130_fd_pr__pfet_01v8_lvt"
NFET    = "msky130_fd_pr__nfet_01v8_lvt"
FIA     = {"mp1a": PFET, "mp1b": PFET, "mn1a": NFET, "mn1b": NFET,
           "mp2a": PFET, "mp2b": PFET, "mn2a": NFET, "mn2b": NFET}
HALF_A  = ("mp1a", "mn1a", "mp2a", "mn2a")
PROBED  = ("id", "gm", "gds", "vgs", "vds", "vbs", "vth", "vdsat")
SWITCH  = {"msp": PFET, "msn": NFET}
DRAINS  = {"mp1a": PFET, "mp1b": PFET, "mn1a": NFET, "mn1b": NFET, "mxn": NFET, "myn": PFET}
XN_SIDE = ("mp1a", "mp1b", "mn1a", "mn1b")

NODES = {
    "xp":   "v(xdut.xp)",
    "xn":   "v(xdut.xn)",
    "xcm":  "(v(xdut.xp)+v(xdut.xn))/2",
    "vx":   "1e3*(v(xdut.xp)-v(xdut.xn))",
    "stop": "v(xdut.stop)",
    "sbot": "v(xdut.sbot)",
    "rtop": "v(xdut.rtop)",
    "rbot": "v(xdut.rbot)",
    "ckb":  "v(xdut.ckb)",
    "clkb": "v(xdut.clkb)",
}

SERIES    = ([f"node_{name}" for name in NODES]
             + [f"{name}_{parameter}" for name in HALF_A for parameter in PROBED]
             + [f"{name}_{parameter}" for name in SWITCH for parameter in ("id", "vds")]
             + ["fia_p", "fia_n", "cres_out"])
INTEGRALS = ("gm_xn", "gm_xp", "gds_xn", "gm_p1", "gm_n1", "id_p1", "id_n1",
             "fia_p", "fia_n", "cres_out", "msp_id", "msn_id")


class ProbeError(Exception):
    pass


def device(name, model, parameter):
    return f"@m.xdut.x{name}.{model}[{parameter}]"


def capacitor(name, parameter):
    return f"@c.xdut.x{name}.c1[{parameter}]"


# ---------------------------------------------------------------- decks

def header(title, vcm, dvin):
    return [f"* {title}, {CORNER}, {VDD} V, i-Vcm {vcm} V, dVin {dvin * 1e3:+g} mV",
            f".lib {COMBINED}/sky130.lib.spice {CORNER}",
            f".include {NETLIST}",
            ".temp 27",
            f"VDD  VDD 0 {VDD}",
            "VSS  VSS 0 0",
            f"VCLK CLK 0 pulse(0 {VDD} 10n 50p 50p 9.95n 20n)",
            f"VP   INP 0 {vcm + dvin / 2}",
            f"VN   INN 0 {vcm - dvin / 2}",
            "xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator",
            "CLP  OUTP 0 10f",
            "CLN  OUTN 0 10f"]


def transient(saves):
    return [".option klu",
            ".control",
            "set num_threads=1",
            "save all " + " ".join(saves),
            "tran 10p 70n",
            f"let half = {VDD / 2}",
            "meas tran tclk when v(clk)=$&half rise=3",
            "meas tran tlat when v(xdut.latb)=$&half fall=3"]


def gain_deck(vcm):
    saves = [device(name, model, parameter) for name, model in FIA.items()
             for parameter in PROBED]
    saves += [device(name, model, parameter) for name, model in SWITCH.items()
              for parameter in ("id", "vds")]
    saves += [capacitor("cres", "i"), capacitor("cres", "capacitance")]
    lines = header("FIA integration probe", vcm, DVIN) + transient(saves)

    for name, model in FIA.items():
        for parameter in PROBED:
            lines.append(f"let {name}_{parameter} = {device(name, model, parameter)}")
    for name, model in SWITCH.items():
        for parameter in ("id", "vds"):
            lines.append(f"let {name}_{parameter} = {device(name, model, parameter)}")
    for name, expression in NODES.items():
        lines.append(f"let node_{name} = {expression}")

    # sums for the gm integral and the FIA current
    lines += ["let gm_xn = mp1a_gm+mp1b_gm+mn1a_gm+mn1b_gm",
              "let gm_xp = mp2a_gm+mp2b_gm+mn2a_gm+mn2b_gm",
              "let gds_xn = mp1a_gds+mp1b_gds+mn1a_gds+mn1b_gds",
              "let gm_p1 = mp1a_gm+mp1b_gm",
              "let gm_n1 = mn1a_gm+mn1b_gm",
              "let id_p1 = mp1a_id+mp1b_id",
              "let id_n1 = mn1a_id+mn1b_id",
              "let fia_p = mp1a_id+mp1b_id+mp2a_id+mp2b_id",
              "let fia_n = mn1a_id+mn1b_id+mn2a_id+mn2b_id",
              f"let cres_out = -{capacitor('cres', 'i')}"]

    # saturation margins
    for name in HALF_A:
        lines += [f"let {name}_vgt = {name}_vds-({name}_vgs-{name}_vth)",
                  f"let {name}_vsat = {name}_vds-{name}_vdsat"]

    # instants
    for index, offset in enumerate(OFFSETS):
        lines.append(f"let at_{index} = tclk+{offset}e-9")
    lines += [f"let at_{LATCH} = tlat",
              f"let at_{LATCH + 1} = tlat+{AFTER}e-9"]
    for index in range(COUNT):
        for vector in SERIES:
            lines.append(f"meas tran {vector}_{index} find {vector} at=$&at_{index}")

    # integrals from the edge to LE
    for vector in INTEGRALS:
        lines.append(f"meas tran q_{vector} integ {vector} from=$&tclk to=$&tlat")
    lines += [f"meas tran cres find {capacitor('cres', 'capacitance')} at=$&tclk",
              "meas tran vx_edge find node_vx at=$&tclk",
              "meas tran vx_latch find node_vx at=$&tlat",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata margins.txt " + " ".join(f"{name}_vgt {name}_vsat" for name in HALF_A),
              ".endc", ".end", ""]
    return "\n".join(lines)


def charge_deck(vcm, amplitude):
    delay = EDGE + PULSE_START
    saves = [capacitor(name, "capacitance") for name in ("cxn", "csn")]
    saves += [device(name, model, "capbd") for name, model in DRAINS.items()]
    saves += [device(name, FIA[name], "id") for name in XN_SIDE]
    saves.append("@binj[i]")
    lines = header("XN charge probe", vcm, 0.0)

    # The test current is a behavioural source with tanh edges. An independent
    # pulse or pwl source on XN, even at zero amplitude, made ngspice abort with
    # a timestep too small at the falling CLK edge at 60 ns whenever dVin = 0.
    # The reference run keeps the source at zero amplitude.
    lines.append(f"BINJ 0 xdut.xn i = {amplitude / 2}*(tanh((time-{delay})/{PULSE_EDGE})"
                 f"-tanh((time-{delay + PULSE_WIDTH})/{PULSE_EDGE}))")
    lines += transient(saves)
    instants = {"start": f"tclk+{PULSE_START}", "end": f"tclk+{PULSE_END}"}
    for index, later in enumerate(PULSE_LATER):
        instants[f"later{index}"] = f"tclk+{PULSE_END + later}"
    instants["latch"] = "tlat"
    for name, expression in instants.items():
        lines.append(f"let at_{name} = {expression}")
        for node in ("xn", "xp", "stop", "sbot", "latb"):
            lines.append(f"meas tran {node}_{name} find v(xdut.{node}) at=$&at_{name}")

    # channel current into XN, PMOS minus NMOS
    for name in XN_SIDE:
        lines.append(f"let {name}_id = {device(name, FIA[name], 'id')}")
    lines.append("let channel = mp1a_id+mp1b_id-mn1a_id-mn1b_id")
    lines += ["meas tran charge integ @binj[i] from=$&tclk to=$&at_end",
              "meas tran channel_end integ channel from=$&tclk to=$&at_end",
              f"meas tran c_cxn find {capacitor('cxn', 'capacitance')} at=$&at_end",
              f"meas tran c_csn find {capacitor('csn', 'capacitance')} at=$&at_end"]
    for name, model in DRAINS.items():
        lines.append(f"meas tran capbd_{name} find {device(name, model, 'capbd')} at=$&at_end")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

def simulate(job):
    label, text, outputs = job
    with tempfile.TemporaryDirectory(prefix="integration_probe_") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text((COMBINED / "spinit").read_text())
        (folder / "probe.sp").write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder,
                                  capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ProbeError(f"{label}: ngspice ran longer than {TIMEOUT} s") from None
        files = {output: (folder / output).read_text()
                 for output in outputs if (folder / output).exists()}
    log = done.stdout + done.stderr
    values = {key: float(value) for key, value
              in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s", log)}
    failed = [line.strip() for line in log.splitlines()
              if "failed!" in line or "no such vector" in line]
    missing = [output for output in outputs if output not in files]
    if done.returncode != 0 or failed or missing:
        reasons = failed[:6] + [f"no {output} written" for output in missing]
        if done.returncode != 0:
            reasons.append(f"ngspice exit status {done.returncode}")
        raise ProbeError(f"{label}: " + "; ".join(reasons) + f"\n{log[-1500:]}")
    return {"label": label, "values": values, "files": files}


def require(run, keys):
    missing = [key for key in keys if key not in run["values"]]
    if missing:
        raise ProbeError(f"{run['label']}: ngspice printed no value for "
                         + ", ".join(missing[:10]) + (" ..." if len(missing) > 10 else ""))
    return run["values"]


def margins(label, text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise ProbeError(f"{label}: margins.txt holds no samples")
    names = rows[0][1:]
    times = [float(row[0]) for row in rows[1:]]
    columns = {name: [float(row[index + 1]) for row in rows[1:]]
               for index, name in enumerate(names)}
    return times, columns


def excursions(times, margin, start, stop):
    """Intervals in [start, stop] where the margin is below zero, with linear crossings."""
    spans, entered = [], None
    points = [(t, m) for t, m in zip(times, margin) if start <= t <= stop]
    if not points:
        raise ProbeError("no saturation margin sample inside the window")
    if points[0][1] < 0:
        entered = points[0][0]
    for (t0, m0), (t1, m1) in zip(points, points[1:]):
        if m0 >= 0 > m1:
            entered = t0 + (t1 - t0) * m0 / (m0 - m1)
        elif m0 < 0 <= m1:
            spans.append((entered, t0 + (t1 - t0) * m0 / (m0 - m1)))
            entered = None
    if entered is not None:
        spans.append((entered, None))
    return spans, min(m for _, m in points)


# ---------------------------------------------------------------- figures

def integration(vcm, run):
    keys = [f"{vector}_{index}" for vector in SERIES for index in range(COUNT)]
    keys += [f"q_{vector}" for vector in INTEGRALS]
    keys += ["tclk", "tlat", "cres", "vx_edge", "vx_latch"]
    values = require(run, keys)
    if abs(values["tclk"] - EDGE) > 1e-12:
        raise ProbeError(f"{run['label']}: CLK edge at {values['tclk'] * 1e9:.4f} ns, "
                         f"not {EDGE * 1e9:.3f} ns")

    tclk, tlat = values["tclk"], values["tlat"]
    figure = {"vcm": vcm, "values": values, "tclk": tclk, "tlat": tlat,
              "t_int": tlat - tclk,
              "gain": values["vx_latch"] * 1e-3 / DVIN}
    if figure["gain"] <= 0:
        raise ProbeError(f"{run['label']}: XP-XN at the latch enable is not positive")
    figure["c_eff_xn"] = values["q_gm_xn"] / figure["gain"]
    figure["c_eff_xp"] = values["q_gm_xp"] / figure["gain"]
    figure["gm_id_p"]  = values["q_gm_p1"] / values["q_id_p1"]
    figure["gm_id_n"]  = values["q_gm_n1"] / values["q_id_n1"]
    edge = OFFSETS.index(0.0)
    figure["res_drop"] = ((values[f"node_rtop_{edge}"] - values[f"node_rbot_{edge}"])
                          - (values[f"node_rtop_{LATCH}"] - values[f"node_rbot_{LATCH}"]))

    times, columns = margins(run["label"], run["files"]["margins.txt"])
    figure["saturation"] = {}
    for name in HALF_A:
        for criterion in ("vgt", "vsat"):
            vector = f"{name}_{criterion}"
            if vector not in columns:
                raise ProbeError(f"{run['label']}: margins.txt lacks {vector}")
            figure["saturation"][vector] = excursions(times, columns[vector],
                                                      tclk + OFFSETS[0] * 1e-9,
                                                      tlat + AFTER * 1e-9)
    return figure


def node_charge(vcm, pulse, reference):
    names = ["tclk", "tlat", "charge", "channel_end", "c_cxn", "c_csn"]
    names += [f"capbd_{name}" for name in DRAINS]
    instants = ["start", "end"] + [f"later{index}" for index in range(len(PULSE_LATER))] + ["latch"]
    names += [f"{node}_{instant}" for node in ("xn", "xp", "stop", "sbot", "latb") for instant in instants]
    with_pulse = require(pulse, names)
    without = require(reference, names)

    def step(node, instant):
        return with_pulse[f"{node}_{instant}"] - without[f"{node}_{instant}"]

    dv_end = step("xn", "end")
    if dv_end <= 0:
        raise ProbeError(f"XN charge probe at i-Vcm {vcm} V: the pulse did not raise XN")
    charge = with_pulse["charge"]
    # The FIA channels return part of the test charge while XN is raised, so that
    # part is taken back out before dividing by the step.
    returned = without["channel_end"] - with_pulse["channel_end"]
    c_end = charge / dv_end

    # CXN and CSN sit on latb, whose driver lets it follow a short pulse a
    # little, so the charge they would hold with latb still is added back.
    held = (with_pulse["c_cxn"] + with_pulse["c_csn"]) * step("latb", "end")
    c_net = (charge - returned + held) / dv_end
    junctions = sum(with_pulse[f"capbd_{name}"] for name in DRAINS)
    return {"vcm": vcm, "charge": charge, "returned": returned, "dv_end": dv_end,
            "dv_later": [step("xn", f"later{index}") for index in range(len(PULSE_LATER))],
            "dv_latch": step("xn", "latch"), "c_end": c_end, "c_net": c_net, "held": held,
            "xp_end": step("xp", "end"), "stop_end": step("stop", "end"),
            "sbot_end": step("sbot", "end"),
            "cxn": with_pulse["c_cxn"], "csn": with_pulse["c_csn"], "junctions": junctions,
            "rest": c_net - with_pulse["c_cxn"] - with_pulse["c_csn"] - junctions}


# ---------------------------------------------------------------- report

def table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def instant_label(figure, index):
    if index < LATCH:
        return f"{OFFSETS[index]:.2f}"
    if index == LATCH:
        return f"{figure['t_int'] * 1e9:.3f} LE"
    return f"{figure['t_int'] * 1e9 + AFTER:.3f}"


def span_text(spans, start, stop, tclk):
    if not spans:
        return "saturated"
    parts = []
    for enter, leave in spans:
        if enter <= start and leave is None:
            parts.append("throughout")
        elif enter <= start:
            parts.append(f"until {(leave - tclk) * 1e9:.3f}")
        elif leave is None:
            parts.append(f"from {(enter - tclk) * 1e9:.3f} on")
        else:
            parts.append(f"{(enter - tclk) * 1e9:.3f} to {(leave - tclk) * 1e9:.3f}")
    return ", ".join(parts)


def source():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    if git("status", "--porcelain", "--", SIZING):
        return f"the working tree of {head}, {SIZING} modified"
    return f"commit {head}"


def report(state, figures, charges):
    out = [f"python3 runs/integration_probe.py on the schematic of {SIZING} at {CORNER} "
           f"(build/fia/fia_comparator.spice, {state}), {VDD} V, 27 C, "
           f"dVin {DVIN * 1e3:+g} mV, third clock period", ""]

    out += ["1. Integration summary", "",
            "Times are taken from the rising CLK edge through VDD/2 (LE marks the latch "
            "enable, latb falling through VDD/2). The gain is XP-XN at LE over dVin, as "
            "gain_int of benches/tran.sp. Integrals run from the edge to LE, and a gm "
            "integral over the gain is the effective capacitance of one integration node.", ""]
    rows = []
    for figure in figures:
        values = figure["values"]
        rows.append([f"{figure['vcm']:.1f}", f"{figure['t_int'] * 1e9:.3f}", f"{figure['gain']:.3f}",
                     f"{values['vx_edge']:+.3f}", f"{values['q_gm_xn'] * 1e15:.1f}",
                     f"{values['q_gm_xp'] * 1e15:.1f}", f"{values['q_gds_xn'] * 1e15:.1f}",
                     f"{figure['c_eff_xn'] * 1e15:.1f}",
                     f"{figure['c_eff_xp'] * 1e15:.1f}",
                     f"{values['q_gm_xn'] / figure['t_int'] * 1e6:.0f}",
                     f"{figure['gm_id_p']:.1f}", f"{figure['gm_id_n']:.1f}"])
    out += ["The gain and the gm integrals are listed below. MP1A, MP1B, MN1A and MN1B "
            "drive XN, and MP2A, MP2B, MN2A and MN2B drive XP.", "",
            table(["i-Vcm (V)", "LE (ns)", "gain", "XP-XN at edge (mV)",
                   "int gm XN (fF)", "int gm XP (fF)", "int gds XN (fF)",
                   "C_eff XN (fF)", "C_eff XP (fF)",
                   "mean gm XN (uS)", "gm/ID MP1 (1/V)", "gm/ID MN1 (1/V)"], rows), ""]

    rows = []
    for probe in charges:
        rows.append([f"{probe['vcm']:.1f}", f"{probe['charge'] * 1e18:.1f}",
                     f"{probe['returned'] * 1e18:.1f}", f"{probe['dv_end'] * 1e3:.3f}",
                     f"{probe['c_end'] * 1e15:.1f}", f"{probe['c_net'] * 1e15:.1f}"]
                    + [f"{value * 1e3:.3f}" for value in probe["dv_later"]]
                    + [f"{probe['dv_latch'] * 1e3:.3f}", f"{probe['xp_end'] * 1e3:+.3f}",
                       f"{probe['stop_end'] * 1e3:+.3f}", f"{probe['sbot_end'] * 1e3:+.3f}"])
    out += [f"A current pulse of {PULSE_AMPLITUDE * 1e6:g} uA, {PULSE_WIDTH * 1e9:.2f} ns wide "
            f"at half amplitude with tanh edges of {PULSE_EDGE * 1e12:g} ps, was injected "
            f"into XN from {PULSE_START * 1e9:.2f} ns with dVin = 0. Every step is the "
            "difference from a run with the source at zero. Q is the injected charge up to "
            f"the pulse end ({PULSE_END * 1e9:.2f} ns), and the returned charge is the extra "
            "net channel current of MP1 and MN1 out of XN over the same time. The gross "
            "capacitance is Q over the XN step at the pulse end, and the net capacitance "
            "uses Q less the returned charge.", "",
            table(["i-Vcm (V)", "Q (aC)", "returned (aC)", "dXN at end (mV)",
                   "C gross (fF)", "C net (fF)"]
                  + [f"dXN at +{later * 1e9:.2f} ns (mV)" for later in PULSE_LATER]
                  + ["dXN at LE (mV)", "dXP at end (mV)", "dstop at end (mV)",
                     "dsbot at end (mV)"], rows), ""]

    rows = []
    for probe in charges:
        rows.append([f"{probe['vcm']:.1f}", f"{probe['cxn'] * 1e15:.2f}", f"{probe['csn'] * 1e15:.2f}",
                     f"{probe['junctions'] * 1e15:.2f}", f"{probe['rest'] * 1e15:.2f}",
                     f"{probe['c_net'] * 1e15:.2f}"])
    out += ["The pulse capacitance covers every capacitance on XN to a node held by a source "
            "or a large capacitance: CXN and CSN (to latb, driven by MCK3, with the charge that "
            "latb's move takes from them added back), the drain junctions and "
            "gate-drain capacitances of MP1A, MP1B, MN1A, MN1B, MXN and MYN, and the gate of the "
            "latch input MI2. The schematic holds no wiring. The parts that the simulator "
            "reports directly at the pulse end are split out of the net capacitance below, "
            "and the remainder is the gate-drain and MI2 gate part.", "",
            table(["i-Vcm (V)", "CXN (fF)", "CSN (fF)", "drain junctions (fF)",
                   "remainder (fF)", "C net (fF)"], rows), ""]

    rows = []
    for figure in figures:
        values = figure["values"]
        current = [values[f"fia_p_{OFFSETS.index(offset)}"] for offset in (0.00, 0.10, 0.30)]
        current.append(values[f"fia_p_{LATCH}"])
        rows.append([f"{figure['vcm']:.1f}"] + [f"{value * 1e6:.2f}" for value in current]
                    + [f"{values['q_fia_p'] * 1e15:.1f}", f"{values['q_fia_n'] * 1e15:.1f}",
                       f"{values['q_msp_id'] * 1e15:.1f}", f"{values['q_msn_id'] * 1e15:.1f}",
                       f"{values['q_cres_out'] * 1e15:.1f}",
                       f"{figure['res_drop'] * 1e3:.1f}", f"{values['cres'] * 1e15:.1f}",
                       f"{values[f'node_stop_{LATCH}'] - values[f'node_sbot_{LATCH}']:.3f}",
                       f"{values[f'node_xcm_{LATCH}']:.3f}"])
    out += ["The FIA current is the sum of the four PMOS halves (MP1A, MP1B, MP2A, MP2B), "
            "and the NMOS sum is given beside it. Charges run from the edge to LE, and the "
            "Cres charge is the integral of the current out of its top plate. Note that the "
            "switch currents also charge stop and sbot at the connect edge, so they exceed "
            "the FIA sums.", "",
            table(["i-Vcm (V)", "I edge (uA)", "I 0.1 ns (uA)", "I 0.3 ns (uA)", "I LE (uA)",
                   "Q PMOS (fC)", "Q NMOS (fC)", "Q MSP (fC)", "Q MSN (fC)",
                   "Q out of Cres (fC)",
                   "Cres drop (mV)", "Cres (fF)", "domain at LE (V)", "XP/XN mean at LE (V)"],
                  rows), ""]

    rows = []
    for figure in figures:
        for name in HALF_A:
            vgt_spans, vgt_min = figure["saturation"][f"{name}_vgt"]
            sat_spans, sat_min = figure["saturation"][f"{name}_vsat"]
            window = (figure["tclk"] + OFFSETS[0] * 1e-9, figure["tlat"] + AFTER * 1e-9, figure["tclk"])
            rows.append([f"{figure['vcm']:.1f}", name.upper(),
                         span_text(vgt_spans, *window), f"{vgt_min * 1e3:.0f}",
                         span_text(sat_spans, *window), f"{sat_min * 1e3:.0f}"])
    out += ["Saturation is checked from 0.10 ns before the edge to "
            f"{AFTER:.2f} ns after LE against two limits, vgs - vth and the BSIM vdsat. "
            "An entry gives the times (ns after the edge) during which vds is below the limit, "
            "so the device is out of saturation, and the margin is the lowest vds minus limit "
            "in the window. PMOS voltages are sign-reversed by the model, so vgs, vds and vth "
            "are source-referred magnitudes and vbs is below zero under reverse body bias.", "",
            table(["i-Vcm (V)", "device", "vds < vgs-vth", "min margin (mV)",
                   "vds < vdsat", "min margin (mV)"], rows), ""]

    for number, figure in enumerate(figures, start=2):
        values = figure["values"]
        out += [f"{number}. Time series at i-Vcm {figure['vcm']:.1f} V", "",
                f"The latch enable falls {figure['t_int'] * 1e9:.3f} ns after the edge. Node "
                "voltages are in V and XP-XN in mV.", ""]
        rows = [[instant_label(figure, index)]
                + [f"{values[f'node_{name}_{index}']:.3f}" for name in NODES]
                for index in range(COUNT)]
        out += [table(["t (ns)", "XP", "XN", "mean", "XP-XN (mV)", "stop", "sbot", "rtop",
                       "rbot", "ckb", "clkb"], rows), ""]
        for name in HALF_A:
            rows = [[instant_label(figure, index),
                     f"{values[f'{name}_id_{index}'] * 1e6:.2f}",
                     f"{values[f'{name}_gm_{index}'] * 1e6:.1f}",
                     f"{values[f'{name}_gds_{index}'] * 1e6:.2f}",
                     f"{values[f'{name}_vgs_{index}']:.3f}",
                     f"{values[f'{name}_vds_{index}']:.3f}",
                     f"{values[f'{name}_vbs_{index}']:.3f}",
                     f"{values[f'{name}_vth_{index}']:.3f}",
                     f"{values[f'{name}_vdsat_{index}']:.3f}",
                     f"{values[f'{name}_vds_{index}'] - values[f'{name}_vgs_{index}'] + values[f'{name}_vth_{index}']:+.3f}"]
                    for index in range(COUNT)]
            out += [f"{name.upper()} (one half) is listed below.", "",
                    table(["t (ns)", "id (uA)", "gm (uS)", "gds (uS)", "vgs", "vds", "vbs",
                           "vth", "vdsat", "vds-(vgs-vth)"], rows), ""]
        rows = [[instant_label(figure, index),
                 f"{values[f'msp_id_{index}'] * 1e6:.2f}", f"{values[f'msp_vds_{index}']:.3f}",
                 f"{values[f'msn_id_{index}'] * 1e6:.2f}", f"{values[f'msn_vds_{index}']:.3f}",
                 f"{values[f'fia_p_{index}'] * 1e6:.2f}", f"{values[f'fia_n_{index}'] * 1e6:.2f}",
                 f"{values[f'cres_out_{index}'] * 1e6:.2f}"]
                for index in range(COUNT)]
        out += ["The switches and the FIA current are listed below.", "",
                table(["t (ns)", "MSP id (uA)", "MSP vds", "MSN id (uA)", "MSN vds",
                       "FIA PMOS sum (uA)", "FIA NMOS sum (uA)", "out of Cres (uA)"], rows), ""]
    return "\n".join(out).rstrip() + "\n"


# ---------------------------------------------------------------- main

def main():
    if shutil.which("ngspice") is None:
        sys.exit("integration_probe: ngspice is not on PATH")
    for path in (NETLIST, COMBINED / "spinit", COMBINED / "sky130.lib.spice"):
        if not path.exists():
            sys.exit(f"integration_probe: {path} is missing")

    jobs = []
    for vcm in VCMS:
        jobs += [(f"gain run at i-Vcm {vcm} V", gain_deck(vcm), ("margins.txt",)),
                 (f"pulse run at i-Vcm {vcm} V", charge_deck(vcm, PULSE_AMPLITUDE), ()),
                 (f"reference run at i-Vcm {vcm} V", charge_deck(vcm, 0), ())]
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(simulate, jobs))
        figures, charges = [], []
        for index, vcm in enumerate(VCMS):
            gain_run, pulse_run, reference_run = runs[3 * index: 3 * index + 3]
            figures.append(integration(vcm, gain_run))
            charges.append(node_charge(vcm, pulse_run, reference_run))
    except ProbeError as error:
        sys.exit(f"integration_probe: {error}")

    print(report(source(), figures, charges), end="")


if __name__ == "__main__":
    main()
