# ----------------------------------------------------------------------------
# test_model_gain.py
# Integrated hand-model gain against the tran bench
# ----------------------------------------------------------------------------

import tomllib

import pytest

from conftest import SIZING, run_tran_bench
from odela import model

NEEDED = ["gain_int_060", "tlat_060", "tclk_p"]


# The model's integration node estimate (91 fF) is the first suspect for
# the miss. No recorded run has measured that node on the schematic.
@pytest.mark.xfail(strict=False, raises=AssertionError,
                   reason="listed miss: the hand model gives a gain of 3.46 at tt, i-Vcm 0.6 V "
                          "and T_int 0.66 ns, and the tran bench on the schematic gives "
                          "gain_int_060 = 5.59, so the model is 38% low")
def test_integrated_gain_within_a_quarter_of_the_bench(tmp_path):
    figures = run_tran_bench(tmp_path, NEEDED, title="tran bench at tt for the hand model gain")
    t_int = figures["tlat_060"] - figures["tclk_p"]
    assert 0 < t_int < 5e-9, f"latch enable {t_int:g} s after the clock edge"

    with open(SIZING, "rb") as handle:
        sizing = tomllib.load(handle)
    given = model.conditions(corner="tt", vdd=1.2, vcm=0.6, t_int=t_int)
    hand  = model.integrated_gain(sizing, given)["gain"]
    bench = figures["gain_int_060"]
    assert hand == pytest.approx(bench, rel=0.25), \
        f"hand model {hand:.3g} against bench {bench:.3g} at T_int {t_int * 1e9:.3g} ns"
