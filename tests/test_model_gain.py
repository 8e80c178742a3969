# ----------------------------------------------------------------------------
# test_model_gain.py
# Hand-model gain against the tran bench at three i-Vcm
# ----------------------------------------------------------------------------

import tomllib

import pytest

from conftest import SIZING, run_tran_bench
from odela import model

POINTS = {0.3: "030", 0.6: "060", 0.9: "090"}
NEEDED = ["tclk_p"] + [f"{kind}_{tag}" for tag in POINTS.values()
                       for kind in ("gain_int", "tlat")]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_tran_bench(tmp_path_factory.mktemp("gain"), NEEDED,
                          title="tran bench at tt for the hand model gain")


@pytest.fixture(scope="module")
def committed():
    with open(SIZING, "rb") as handle:
        return tomllib.load(handle)


def _t_int(bench, tag):
    t_int = bench[f"tlat_{tag}"] - bench["tclk_p"]
    assert 0 < t_int < 5e-9, f"latch enable {t_int:g} s after the clock edge"
    return t_int


@pytest.mark.parametrize("vcm", sorted(POINTS))
def test_gain_within_a_quarter_of_the_bench(bench, committed, tables, vcm):
    tag   = POINTS[vcm]
    given = model.conditions(corner="tt", vdd=1.2, vcm=vcm, t_int=_t_int(bench, tag))
    hand  = model.integration(committed, given, tables)["gain"]
    measured = bench[f"gain_int_{tag}"]
    assert hand == pytest.approx(measured, rel=0.25), \
        f"hand model {hand:.3g} against bench {measured:.3g} at i-Vcm {vcm} V"


def test_latch_enable_within_a_tenth_of_the_bench(bench, committed, tables):
    given = model.conditions(corner="tt", vdd=1.2, vcm=0.6)
    hand  = model.integration(committed, given, tables)["latch_enable"]
    assert hand == pytest.approx(_t_int(bench, "060"), rel=0.1)


# Figures of the integration probe decks on the schematic at tt, i-Vcm 0.6 V
# (runs/model_gain.txt, section 2): XN node 32.7 fF by charge injection, stop
# 0.747 V at the clock edge, and at the latch enable (0.915 ns) a domain of
# 0.969 V, outputs at 0.159 V and 29.13 uA through the FIA PMOS. The values
# of runs/integration_probe.txt belong to the reset of XP and XN to VSS, and
# these replace them for the reset to the inputs with CXP and CXN on latb.
PROBE_060 = {"t_int": 0.915e-9, "cx": 32.67e-15, "stop_reset": 0.747, "domain": 0.969,
             "xcm": 0.159, "current": 29.13e-6}


def test_model_nodes_follow_the_schematic_probe(committed, tables):
    given = model.conditions(corner="tt", vdd=1.2, vcm=0.6, t_int=PROBE_060["t_int"])
    hand  = model.integration(committed, given, tables)
    assert hand["cx"] == pytest.approx(PROBE_060["cx"], rel=0.25)
    assert hand["current"] == pytest.approx(PROBE_060["current"], rel=0.25)
    assert hand["stop_reset"] == pytest.approx(PROBE_060["stop_reset"], abs=0.03)
    assert hand["domain"] == pytest.approx(PROBE_060["domain"], abs=0.05)
    assert hand["xcm"] == pytest.approx(PROBE_060["xcm"], abs=0.1)
