# ----------------------------------------------------------------------------
# test_model_gain.py
# Integrated hand-model gain against the tran bench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from odela import model

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches" / "tran.sp"
NETLIST = ROOT / "build" / "fia" / "fia_comparator.spice"
SIZING  = ROOT / "design" / "fia_comparator.toml"

FIGURE  = re.compile(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)")
NEEDED  = ["gain_int_060", "tlat_060", "tclk_p"]


def run_bench(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    combined = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        pytest.fail(f"no sky130 library under PDK_ROOT ({combined})")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; run make first")

    deck = ("* tran bench at tt for the hand model gain\n"
            f".lib {combined}/sky130.lib.spice tt\n"
            f".include {NETLIST}\n"
            + BENCH.read_text().split("\n", 1)[1])
    (folder / ".spiceinit").write_text((combined / "spinit").read_text())
    (folder / "bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    missing = [name for name in NEEDED if name not in figures]
    if done.returncode != 0 or missing:
        pytest.fail(f"tran bench gave no {', '.join(missing) or 'clean exit'}:\n"
                    + (done.stdout + done.stderr)[-3000:])
    return figures


# The model's integration node (91 fF) and stop node (92 fF) estimates are
# well above the schematic's, which holds about 60 fF and 27 fF, so the
# hand model misses on the schematic.
@pytest.mark.xfail(strict=False, raises=AssertionError,
                   reason="listed miss: the hand model gives a gain of 3.46 at tt, i-Vcm 0.6 V "
                          "and T_int 0.66 ns, and the tran bench on the schematic gives "
                          "gain_int_060 = 5.59, so the model is 38% low")
def test_integrated_gain_within_a_quarter_of_the_bench(tmp_path):
    figures = run_bench(tmp_path)
    t_int = figures["tlat_060"] - figures["tclk_p"]
    assert 0 < t_int < 5e-9, f"latch enable {t_int:g} s after the clock edge"

    with open(SIZING, "rb") as handle:
        sizing = tomllib.load(handle)
    given = model.conditions(corner="tt", vdd=1.2, vcm=0.6, t_int=t_int)
    hand  = model.integrated_gain(sizing, given)["gain"]
    bench = figures["gain_int_060"]
    assert hand == pytest.approx(bench, rel=0.25), \
        f"hand model {hand:.3g} against bench {bench:.3g} at T_int {t_int * 1e9:.3g} ns"
