# ----------------------------------------------------------------------------
# repair_sweep.py
# Sizing and reset variants of the first cut
# ----------------------------------------------------------------------------
# Usage: python3 runs/repair_sweep.py [JOBS]
# Part 1 builds each sizing variant in a copy of the project under /tmp (make,
# then `signoff run --only pex,drc,lvs`) and runs the measured period of the
# tran bench on its extracted netlist at the points below. Part 2 changes the
# schematic template (reset and connect variants) and runs the schematic
# netlist only. Part 2 holds an ideal source in one variant, so none of it
# is a candidate for the block as it stands.

import copy
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))

from fia_probe import COMBINED                # noqa: E402
from odela import netlist as netlist_module   # noqa: E402

CORNERS = {
    "tt":      ("tt", 1.2, "nom"),
    "ss":      ("ss", 1.2, "nom"),
    "sf":      ("sf", 1.2, "nom"),
    "fs":      ("fs", 1.2, "nom"),
    "ss_1v08": ("ss", 1.08, "high"),
    "ff_1v32": ("ff", 1.32, "low"),
}
POINTS = [("ss_1v08", 0.6), ("tt", 0.6), ("tt", 0.3), ("tt", 0.9),
          ("sf", 0.9), ("fs", 0.3), ("ff_1v32", 0.6)]

# ---------------------------------------------------------------- sizing variants
# The first cut (commit 2c5aadb) differs from the committed sizing in these
# entries, and each variant puts some of the repaired values back.
FIRST_CUT = {
    "MCK1P": {"w": 4.0}, "MCK1N": {"w": 2.0},
    "MCK2P": {"l": 0.6}, "MCK2N": {"l": 0.6},
    "MSP":   {"w": 2.0}, "MSN":   {"w": 1.0},
    "MN1A":  {"w": 5.0}, "MN1B":  {"w": 5.0}, "MN2A": {"w": 5.0}, "MN2B": {"w": 5.0},
    "CSP":   {"w": 4.0, "l": 4.0}, "CSN": {"w": 4.0, "l": 4.0},
}
SWITCHES_3 = {"MSP": {"w": 6.0}, "MSN": {"w": 3.0}}
SWITCHES_5 = {"MSP": {"w": 10.0, "nf": 2}, "MSN": {"w": 5.0, "nf": 2}}
CLOCK_2    = {"MCK1P": {"w": 8.0}, "MCK1N": {"w": 4.0}}
ENABLE_045 = {"MCK2P": {"l": 0.45}, "MCK2N": {"l": 0.45}}
ENABLE_035 = {"MCK2P": {"l": 0.35}, "MCK2N": {"l": 0.35}}
KICK_37    = {"CSP": {"w": 3.7, "l": 3.7}, "CSN": {"w": 3.7, "l": 3.7}}
NMOS_4     = {name: {"w": 4.0} for name in ("MN1A", "MN1B", "MN2A", "MN2B")}
LATCH_INPUT_9 = {"MI1": {"w": 9.0}, "MI2": {"w": 9.0}}
LATCH_HEAD_14 = {"MH": {"w": 14.0}}

SIZING_VARIANTS = [
    ("first cut",               []),
    ("switches x3",             [SWITCHES_3]),
    ("switches x5",             [SWITCHES_5]),
    ("clock driver x2",         [CLOCK_2]),
    ("latch enable L 0.45",     [ENABLE_045]),
    ("latch enable L 0.35",     [ENABLE_035]),
    ("switches x3, enable 0.45, clock x2",
                                [SWITCHES_3, ENABLE_045, CLOCK_2]),
    ("same, kick 3.7 um",       [SWITCHES_3, ENABLE_045, CLOCK_2, KICK_37]),
    ("repaired",                [SWITCHES_3, ENABLE_045, CLOCK_2, KICK_37, NMOS_4]),
    ("repaired, MI 9 um",       [SWITCHES_3, ENABLE_045, CLOCK_2, KICK_37, NMOS_4, LATCH_INPUT_9]),
    ("repaired, MH 14 um",      [SWITCHES_3, ENABLE_045, CLOCK_2, KICK_37, NMOS_4, LATCH_HEAD_14]),
]

# ---------------------------------------------------------------- template variants
FIA_NMOS = ("MN1A", "MN1B", "MN2A", "MN2B")
LATE_CONNECT = [
    ('fet("MSP", "stop", "clkb", "rtop", "VDD")', 'fet("MSP", "stop", "ckbb", "rtop", "VDD")'),
    ('fet("MSN", "sbot", "CLK", "rbot", "VSS")', 'fet("MSN", "sbot", "ckb", "rbot", "VSS")'),
    ('{{ fet("MCK4N", "ckb", "clkb", "VSS", "VSS") }}',
     '{{ fet("MCK4N", "ckb", "clkb", "VSS", "VSS") }}\n'
     '{{ fet("MCK5P", "ckbb", "ckb", "VDD", "VDD") }}\n{{ fet("MCK5N", "ckbb", "ckb", "VSS", "VSS") }}'),
]
IDEAL_LEVEL = [
    ('fet("MXP", "XP", "clkb", "VSS", "VSS")', 'fet("MXP", "XP", "clkb", "xref", "VSS")'),
    ('fet("MXN", "XN", "clkb", "VSS", "VSS")', 'fet("MXN", "XN", "clkb", "xref", "VSS")'),
    ('mim("CSP", "XP", "ckb")', 'mim("CSP", "XP", "VSS")'),
    ('mim("CSN", "XN", "ckb")', 'mim("CSN", "XN", "VSS")'),
    ('.ends', 'Vref xref VSS 0.6\n.ends'),
]
SPLIT_DRAINS = [
    ('fet("MN1A", "XN"', 'fet("MN1A", "XNn"'), ('fet("MN1B", "XN"', 'fet("MN1B", "XNn"'),
    ('fet("MN2A", "XP"', 'fet("MN2A", "XPn"'), ('fet("MN2B", "XP"', 'fet("MN2B", "XPn"'),
    ('mim("CSP", "XP", "ckb")', 'mim("CSP", "XPn", "VSS")'),
    ('mim("CSN", "XN", "ckb")', 'mim("CSN", "XNn", "VSS")'),
    ('{{ fet("MXN", "XN", "clkb", "VSS", "VSS") }}',
     '{{ fet("MXN", "XN", "clkb", "VSS", "VSS") }}\n'
     '{{ fet("MYP", "XPn", "CLK", "VDD", "VDD") }}\n{{ fet("MYN", "XNn", "CLK", "VDD", "VDD") }}\n'
     '{{ fet("MJPN", "XP", "CLK", "XPn", "VSS") }}\n{{ fet("MJNN", "XN", "CLK", "XNn", "VSS") }}\n'
     '{{ fet("MJPP", "XP", "clkb", "XPn", "VDD") }}\n{{ fet("MJNP", "XN", "clkb", "XNn", "VDD") }}'),
]
EXTRA = {
    "late connect":  {"MCK5P": ("pfet_01v8_lvt", 2.0), "MCK5N": ("nfet_01v8_lvt", 1.0)},
    "ideal level":   {},
    "split drains":  {"MYP": ("pfet_01v8_lvt", 1.0), "MYN": ("pfet_01v8_lvt", 1.0),
                      "MJPN": ("nfet_01v8_lvt", 2.0), "MJNN": ("nfet_01v8_lvt", 2.0),
                      "MJPP": ("pfet_01v8_lvt", 2.0), "MJNP": ("pfet_01v8_lvt", 2.0)},
}
TEMPLATE_VARIANTS = [
    ("first cut",     [],           [], []),
    ("late connect",  LATE_CONNECT, [], []),
    ("ideal level",   IDEAL_LEVEL,  [{"CSP": {"w": 2.0, "l": 2.0}, "CSN": {"w": 2.0, "l": 2.0}}], []),
    ("split drains",  SPLIT_DRAINS, [SWITCHES_3, {"CSP": {"w": 2.0, "l": 2.0}, "CSN": {"w": 2.0, "l": 2.0}}], []),
]
TEMPLATE_POINTS = [(corner, vcm) for corner in ("tt", "ss_1v08") for vcm in (0.3, 0.6, 0.9)]


def committed_sizing():
    with open(ROOT / "design" / "fia_comparator.toml", "rb") as handle:
        return tomllib.load(handle)


def changed(sizing, *changes):
    result = copy.deepcopy(sizing)
    for change in changes:
        for name, values in change.items():
            table = "capacitor" if name.startswith("C") else "device"
            result[table][name] = {**result[table][name], **values}
    return result


def toml_text(sizing):
    lines = []
    for table, entries in sizing.items():
        lines.append(f"[{table}]")
        for name, value in entries.items():
            if isinstance(value, dict):
                fields = ", ".join(f'{key} = "{item}"' if isinstance(item, str) else f"{key} = {item}"
                                   for key, item in value.items())
                lines.append(f"{name} = {{ {fields} }}")
            elif isinstance(value, list):
                lines.append(f"{name} = [" + ", ".join(f'"{item}"' for item in value) + "]")
            else:
                lines.append(f'{name} = "{value}"')
        lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------- simulation
def measured_period(netlist_text, corner, vcm):
    process, vdd, cap = CORNERS[corner]
    deck = "\n".join([
        f"* measured period at {corner} i-Vcm {vcm}",
        f".lib {COMBINED}/sky130.lib.spice {process}",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
        netlist_text,
        f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VCLK CLK 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)",
        f"VP INP 0 {vcm + 0.5e-3}", f"VN INN 0 {vcm - 0.5e-3}",
        "xdut INP INN CLK OUTP OUTN VDD VSS fia_comparator", "CLP OUTP 0 10f", "CLN OUTN 0 10f",
        ".control", "set num_threads=1", "option klu", "tran 20p 70n", f"let half = {vdd / 2}",
        "meas tran tclk when v(clk)=$&half rise=3",
        "meas tran tlat when v(xdut.latb)=$&half fall=3",
        "let vdiff = v(outp)-v(outn)", "meas tran tdec when vdiff=$&half rise=last",
        "let vx = v(xdut.xp)-v(xdut.xn)", "meas tran vxlat find vx at=$&tlat",
        "let vcmx = (v(xdut.xp)+v(xdut.xn))/2", "meas tran xcm find vcmx at=$&tlat",
        "meas tran charge integ i(VDD) from=50n to=70n",
        "let delay_ns = (tdec-tclk)*1e9", "let gain_int = vxlat/1m",
        f"let energy_pj = -charge*{vdd}*1e12", "print delay_ns gain_int energy_pj",
        ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text((COMBINED / "spinit").read_text())
        (folder / "period.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "period.sp"], cwd=folder,
                             capture_output=True, text=True).stdout
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log))
    return {key: float(values[key]) for key in ("delay_ns", "gain_int", "energy_pj", "xcm") if key in values}


def build_variant(job):
    label, sizing = job
    folder = Path(tempfile.mkdtemp(prefix="odela-variant-"))
    shutil.copytree(ROOT, folder / "odela-copy",
                    ignore=shutil.ignore_patterns("build", ".git", "*.egg-info", "__pycache__"))
    copy_root = folder / "odela-copy"
    (copy_root / "design" / "fia_comparator.toml").write_text(toml_text(sizing))
    environment = dict(os.environ, PYTHONPATH=str(copy_root))
    built = subprocess.run("make && make design/fia_comparator.spice", shell=True, cwd=copy_root,
                           env=environment, capture_output=True, text=True)
    if built.returncode != 0:
        return label, None, "build failed: " + built.stderr.strip().splitlines()[-1]
    checked = subprocess.run(["signoff", "run", "signoff/comparator.toml", "--only", "pex,drc,lvs"],
                             cwd=copy_root, env=environment, capture_output=True, text=True)
    area = re.search(r"area_um2=(\S+)", checked.stdout)
    verdicts = " ".join(line.split()[0] + " " + line.split()[1]
                        for line in checked.stdout.splitlines() if re.match(r"^(PASS|FAIL) ", line))
    extracted = copy_root / "build/signoff/comparator/netlists/fia_comparator.spice"
    note = f"{verdicts}, area {area.group(1) if area else 'none'} um2"
    return label, extracted.read_text() if extracted.exists() else None, note


def run_point(job):
    label, text, corner, vcm = job
    return label, corner, vcm, measured_period(text, corner, vcm)


def table(results, points):
    print("| Variant | " + " | ".join(f"{c} {v}" for c, v in points) + " |")
    print("|---|" + "---|" * len(points))
    for label in dict.fromkeys(label for label, *_ in results):
        cells = []
        for corner, vcm in points:
            values = next(v for l, c, x, v in results if (l, c, x) == (label, corner, vcm))
            if "gain_int" not in values:
                cells.append("no figure")
                continue
            delay = f"{values['delay_ns']:.2f} ns, " if "delay_ns" in values else "no decision, "
            cells.append(delay + f"{values['gain_int']:.2f}, X {values.get('xcm', float('nan')):.2f}")
        print(f"| {label} | " + " | ".join(cells) + " |")


def main(jobs):
    committed = committed_sizing()
    first_cut = changed(committed, FIRST_CUT)

    print("Part 1: sizing variants on their extracted netlists")
    print("Each cell gives the delay, gain_int and the output common mode X at the latch enable edge.")
    print()
    builds = [(label, changed(first_cut, *changes)) for label, changes in SIZING_VARIANTS]
    with ProcessPoolExecutor(jobs) as pool:
        built = list(pool.map(build_variant, builds))
    for label, _, note in built:
        print(f"- {label}: {note}")
    print()
    runs = [(label, text, corner, vcm) for label, text, _ in built if text for corner, vcm in POINTS]
    with ProcessPoolExecutor(jobs) as pool:
        table(list(pool.map(run_point, runs)), POINTS)

    print()
    print("Part 2: reset and connect variants on the schematic netlist")
    print()
    template = netlist_module.TEMPLATE.read_text()
    runs = []
    for label, edits, changes, _ in TEMPLATE_VARIANTS:
        text = template
        for old, new in edits:
            if old not in text:
                raise SystemExit(f"template has no {old!r}")
            text = text.replace(old, new)
        sizing = changed(first_cut, *changes)
        for name, (kind, width) in EXTRA[label].items() if label in EXTRA else []:
            sizing["device"][name] = {"type": kind, "w": width, "l": 0.35, "nf": 1}
        with tempfile.NamedTemporaryFile("w", suffix=".j2", delete=False) as handle:
            handle.write(text)
        rendered = netlist_module.render(sizing, "repair_sweep", template=Path(handle.name))
        runs += [(label, rendered, corner, vcm) for corner, vcm in TEMPLATE_POINTS]
    with ProcessPoolExecutor(jobs) as pool:
        table(list(pool.map(run_point, runs)), TEMPLATE_POINTS)


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 4)
