# ----------------------------------------------------------------------------
# lut_points.py
# Table points against independent ngspice decks
# ----------------------------------------------------------------------------
# Usage: python3 runs/lut_points.py [TABLES] > runs/lut_points.txt
# Runs the decks of tests/cases (lut_point_*, lut_ft_nfet, lut_noise_nfet)
# at tt and sets their figures beside the table of make lut (default
# build/lut), then prints the thermal density against 2 q ID in weak
# inversion at every corner.

import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from odela import kit, lut

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
FIGURE  = re.compile(r"(?m)^([\w.]+)\s+=\s+([-+0-9.eE]+)\s*$")
Q       = 1.602176634e-19
K_T     = 1.380649e-23 * 300.15


def run_case(name):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copyfile(kit.spinit(), Path(folder) / ".spiceinit")
        (Path(folder) / "case.sp").write_text(f"* {name} at tt\n.lib {kit.model_library()} tt\n"
                                              + (CASES / f"{name}.sp").read_text())
        done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=300)
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or not figures:
        sys.exit(f"{name} gave no figure")
    return figures


def point(table, vgs, vds, vsb, width, length=0.35):
    def index(axis, value):
        where = np.flatnonzero(np.isclose(table[axis], value, atol=1e-9))
        if where.size != 1:
            sys.exit(f"{axis} {value} is not on the grid")
        return int(where[0])
    return (index("l", length), index("w", width), index("vsb", vsb), index("vds", vds),
            index("vgs", vgs))


def main():
    tables = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/lut"
    shown = tables.relative_to(ROOT) if tables.is_relative_to(ROOT) else tables
    print(f"python3 runs/lut_points.py on the tables in {shown}, 27 C.")
    print()
    print("1. Operating point at |VGS| 0.6 V, |VDS| 0.6 V, VSB 0.3 V, W 5 um, L 0.35 um")
    print(f"   {'device':<15}{'quantity':<10}{'table':>14}{'deck':>14}{'ratio':>10}")
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        table = lut.load(tables / device / "tt.npz")
        where = point(table, 0.6, 0.6, 0.3, 5.0)
        case  = run_case(f"lut_point_{device[:4]}")
        for quantity in ("id", "gm"):
            print(f"   {device:<15}{quantity:<10}{table[quantity][where]:>14.6e}"
                  f"{case[quantity]:>14.6e}{table[quantity][where] / case[quantity]:>10.5f}")

    table = lut.load(tables / "nfet_01v8_lvt" / "tt.npz")
    where = point(table, 0.6, 0.6, 0.0, 5.0)
    print()
    print("2. ft of nfet_01v8_lvt at VGS 0.6 V, VDS 0.6 V, VSB 0, W 5 um, L 0.35 um")
    case = run_case("lut_ft_nfet")
    intrinsic = table["cgg"][where] - (table["cgg"][where] - table["cgs"][where]
                                       - table["cgd"][where])
    print(f"   table gm / (2 pi Cgg)          {table['ft'][where]:.4e} Hz")
    print(f"   unity current gain of the AC   {case['ft']:.4e} Hz")
    print(f"   ratio                          {table['ft'][where] / case['ft']:.4f}")
    print(f"   Cgg {table['cgg'][where] * 1e15:.3f} fF, of which gate-source and gate-drain "
          f"{intrinsic * 1e15:.3f} fF")
    bare = case["gm"] / (2 * math.pi * case["cgg_intrinsic"])
    print(f"   with ngspice's intrinsic cgg of {case['cgg_intrinsic'] * 1e15:.3f} fF alone "
          f"{bare:.4e} Hz, ratio {bare / case['ft']:.4f}")

    print()
    print("3. Thermal density of the same point against a resistor-loaded .noise run")
    case = run_case("lut_noise_nfet")
    node = 1 / (1 / 10e3 + case["gds"])
    channel = (case["onoise.m.xdut.msky130_fd_pr__nfet_01v8_lvt.id"] / node) ** 2
    resistor = math.sqrt(4 * K_T / 10e3) * node
    print(f"   drain of the deck              {case['vds']:.5f} V")
    print(f"   load noise, deck / 4kT/R hand  {case['onoise_rl'] / resistor:.5f}")
    print(f"   table thermal density          {table['sth'][where]:.4e} A^2/Hz")
    print(f"   deck thermal density           {channel:.4e} A^2/Hz")
    print(f"   ratio                          {table['sth'][where] / channel:.4f}")

    print()
    print("4. Thermal density over 2 q ID at |VGS| 0.2 V, |VDS| 0.6 V, VSB 0, W 5 um, L 0.35 um")
    print(f"   {'device':<15}" + "".join(f"{corner:>8}" for corner in kit.CORNERS))
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        ratios = []
        for corner in kit.CORNERS:
            table = lut.load(tables / device / f"{corner}.npz")
            where = point(table, 0.2, 0.6, 0.0, 5.0)
            ratios.append(table["sth"][where] / (2 * Q * table["id"][where]))
        print(f"   {device:<15}" + "".join(f"{ratio:>8.3f}" for ratio in ratios))

    print()
    print("5. ID/W of a 2 um finger over that of a 5 um finger, |VDS| 0.6 V, VSB 0, L 0.35 um, tt")
    print(f"   {'device':<15}" + "".join(f"{vgs:>8.2f}" for vgs in (0.3, 0.45, 0.6, 0.8)))
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        table = lut.load(tables / device / "tt.npz")
        ratios = [table["id_w"][point(table, vgs, 0.6, 0.0, 2.0)]
                  / table["id_w"][point(table, vgs, 0.6, 0.0, 5.0)]
                  for vgs in (0.3, 0.45, 0.6, 0.8)]
        print(f"   {device:<15}" + "".join(f"{ratio:>8.3f}" for ratio in ratios))


if __name__ == "__main__":
    main()
