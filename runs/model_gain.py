# ----------------------------------------------------------------------------
# model_gain.py
# Hand-model gain beside the tran bench on the schematic
# ----------------------------------------------------------------------------
# Usage: python3 runs/model_gain.py [TABLES] > runs/model_gain.txt
# Runs benches/tran.sp on build/fia/fia_comparator.spice at tt through the
# bench runner of runs/model_corners.py, then the hand model at the bench's
# latch enable and at its own, for i-Vcm 0.3, 0.6 and 0.9 V. The gain and
# charge decks of runs/integration_probe.py at i-Vcm 0.6 V then give the
# schematic's node figures beside the model's, two ngspice runs at a time.
# TABLES is the odela lut folder (default build/lut).

import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import integration_probe as probe
from model_corners import POINTS, ROOT, WORKERS, bench, source
from odela import model

PROBE_VCM = 0.6


def schematic_nodes():
    """Node figures of the schematic at tt and PROBE_VCM from the integration probe decks."""
    jobs = [(f"gain run at i-Vcm {PROBE_VCM} V", probe.gain_deck(PROBE_VCM), ("margins.txt",)),
            (f"pulse run at i-Vcm {PROBE_VCM} V",
             probe.charge_deck(PROBE_VCM, probe.PULSE_AMPLITUDE), ()),
            (f"reference run at i-Vcm {PROBE_VCM} V", probe.charge_deck(PROBE_VCM, 0), ())]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            gain_run, pulse_run, reference_run = pool.map(probe.simulate, jobs)
        figure = probe.integration(PROBE_VCM, gain_run)
        charge = probe.node_charge(PROBE_VCM, pulse_run, reference_run)
    except probe.ProbeError as error:
        sys.exit(f"model_gain: {error}")

    values = figure["values"]
    edge, latch = probe.OFFSETS.index(0.0), probe.LATCH
    return {
        "t_int":   figure["t_int"],
        "cx":      charge["c_net"],
        "stop":    values[f"node_stop_{edge}"],
        "domain":  values[f"node_stop_{latch}"] - values[f"node_sbot_{latch}"],
        "xcm":     values[f"node_xcm_{latch}"],
        "current": values[f"fia_p_{latch}"],
        "gain":    figure["gain"],
    }


def main():
    tables = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/lut"
    with open(ROOT / "design/fia_comparator.toml", "rb") as handle:
        sizing = tomllib.load(handle)
    measured = bench("tt", 1.2)
    probed   = schematic_nodes()

    # ------------------------------------------------ gain
    print(source("model_gain.py", tables))
    print()
    print("1. Gain")
    print()
    print("Hand model against benches/tran.sp on the schematic, tt, 1.2 V, 27 C. "
          "The bench latch enable is measured from the third CLK edge.")
    print()
    header = ("i-Vcm", "T_int bench", "gain bench", "gain model", "model/bench",
              "T_int model", "gain model own", "xcm model", "domain model", "seconds")
    print("  ".join(f"{name:>14}" for name in header))
    for vcm, tag in POINTS.items():
        t_int = measured[f"tlat_{tag}"] - measured["tclk_p"]
        start = time.perf_counter()
        fixed = model.integration(sizing, model.conditions(vcm=vcm, t_int=t_int), tables)
        own   = model.integration(sizing, model.conditions(vcm=vcm), tables)
        spent = time.perf_counter() - start
        gain  = measured[f"gain_int_{tag}"]
        row = (f"{vcm:.1f} V", f"{t_int * 1e9:.3f} ns", f"{gain:.3f}", f"{fixed['gain']:.3f}",
               f"{fixed['gain'] / gain:.3f}", f"{own['t_int'] * 1e9:.3f} ns",
               f"{own['gain']:.3f}", f"{fixed['xcm']:.3f} V", f"{fixed['domain']:.3f} V",
               f"{spent:.1f}")
        print("  ".join(f"{item:>14}" for item in row))

    # ------------------------------------------------ node figures
    given = model.conditions(vcm=PROBE_VCM, t_int=probed["t_int"])
    hand  = model.integration(sizing, given, tables)
    rows = (
        ("latch enable after CLK (ns)",     probed["t_int"] * 1e9, hand["latch_enable"] * 1e9),
        ("XN node capacitance (fF)",        probed["cx"] * 1e15,   hand["cx"] * 1e15),
        ("stop at the CLK edge (V)",        probed["stop"],        hand["stop_reset"]),
        ("domain stop - sbot at LE (V)",    probed["domain"],      hand["domain"]),
        ("output common mode at LE (V)",    probed["xcm"],         hand["xcm"]),
        ("FIA PMOS current at LE (uA)",     probed["current"] * 1e6, hand["current"] * 1e6),
        ("gain at LE",                      probed["gain"],        hand["gain"]),
    )
    print()
    print(f"2. Node figures at i-Vcm {PROBE_VCM} V")
    print()
    print("The schematic column comes from the gain and charge decks of "
          "runs/integration_probe.py at tt and 1.2 V, the gain deck at dVin +1 mV and "
          "the charge decks at dVin 0, with LE the latch enable of the gain deck. Its "
          "XN capacitance is the net capacitance that a 0.1 ns current pulse into XN "
          "finds 0.25 ns after the edge, and the model's the mean XN node capacitance "
          "up to LE. The model's stop is its level at the end of reset, and its latch "
          "enable its own. The other model figures are taken at the schematic's LE.")
    print()
    print(f"{'figure':<32}{'schematic':>12}{'model':>12}{'model/schematic':>18}"
          f"{'model-schematic':>18}")
    for label, schematic, hand_value in rows:
        print(f"{label:<32}{schematic:>12.4g}{hand_value:>12.4g}"
              f"{hand_value / schematic:>18.3f}{hand_value - schematic:>+18.4f}")


if __name__ == "__main__":
    main()
