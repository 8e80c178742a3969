# ----------------------------------------------------------------------------
# test_model.py
# Tests of the hand model against hand calculations
# ----------------------------------------------------------------------------

import copy
import math
import re

import pytest

from odela import kit, model
from odela.kit import OdelaError

U_T = 25.85e-3


def _fia_sizing(sizing, pmos_um2, nmos_um2):
    """FIA halves resized so that each device has the given total area."""
    changed = copy.deepcopy(sizing)
    for prefix, total in (("MP", pmos_um2), ("MN", nmos_um2)):
        for side in "12":
            for half in "AB":
                changed["device"][f"{prefix}{side}{half}"].update(w=total / 2 / 0.5, l=0.5)
    return changed


# ---------------------------------------------------------------- gain and noise
# Cres 200 fF, dVs 0.2 V, n 1.3, U_T 25.85 mV, Cx total 100 fF:
#   n U_T          = 33.605 mV
#   A_V            = 2 * 200f * 0.2 / (1.3 * 100f * 25.85m) = 8e-14 / 3.3605e-15 = 23.806
#   sigma_in^2     = q (n U_T)^2 / (Cres dVs) = 1.8093e-22 / 4e-14 = 4.5234e-9 V^2
#   sigma_in       = 67.26 uV

def test_gain_against_hand_value():
    assert model.gain(200e-15, 0.2, 1.3, 100e-15, U_T) == pytest.approx(23.806, rel=0.01)


def test_fia_noise_against_hand_value():
    assert model.fia_noise(200e-15, 0.2, 1.3, U_T) == pytest.approx(67.26e-6, rel=0.01)


def test_thermal_voltage():
    # k * 300.15 K / q
    assert model.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-3)


def test_mim_capacitance():
    # 2 fF/um^2 * 10.15 um * 10.15 um
    assert model.mim_capacitance(10, 10) == pytest.approx(206.05e-15, rel=1e-3)


def test_mim_constants_equal_the_kit():
    text = (kit.kit_root() / "libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    ca = float(re.search(r"sw_cap_mim_ca = \{([0-9.e+-]+)\+", text).group(1))
    dw = float(re.search(r"sw_cap_mim_dw = \{([0-9.e+-]+)\+", text).group(1))
    assert model.MIM_DENSITY * 1e-12 == pytest.approx(ca, rel=1e-9)
    assert model.MIM_EDGE == pytest.approx(dw, rel=1e-9)


def test_droop_against_hand_value():
    # I0 100 uA, T 2 ns, Cres 200 fF: x = 2e-13 / (2 * 200f * 33.605m) = 14.879
    # dVs = 33.605 mV * ln(15.879) = 92.92 mV
    assert model.droop(100e-6, 2e-9, 200e-15, 1.3, U_T) == pytest.approx(92.92e-3, rel=0.01)
    # Short integration falls back to I0 T / (2 Cres)
    assert model.droop(1e-6, 1e-12, 200e-15, 1.3, U_T) == pytest.approx(2.5e-6, rel=1e-3)


def test_reset_noise_against_hand_value():
    # sqrt(k * 300.15 / 100 fF) = 203.57 uV, over a gain of 10
    assert model.reset_noise(100e-15, 10, 27) == pytest.approx(20.357e-6, rel=0.01)


def test_total_noise_is_root_sum_square():
    assert model.root_sum_square(3e-6, 4e-6) == pytest.approx(5e-6)


# ---------------------------------------------------------------- offset

def test_offset_of_the_review_sizes(sizing):
    # 5 um^2 per PMOS and 2.5 um^2 per NMOS give 4.2 mV for the FIA alone
    assert model.fia_offset(_fia_sizing(sizing, 5.0, 2.5)) * 1e3 == pytest.approx(4.2, abs=0.1)
    # 2 um^2 devices give 6.1 mV, over the limit
    assert model.fia_offset(_fia_sizing(sizing, 2.0, 2.0)) * 1e3 == pytest.approx(6.1, abs=0.1)


def test_offset_from_the_pair_mismatches():
    sigma_n = model.pair_sigma(kit.avt("nfet_01v8_lvt"), 2.5, 2.5)
    sigma_p = model.pair_sigma(kit.avt("pfet_01v8_lvt"), 5.0, 5.0)
    assert sigma_n == pytest.approx(math.sqrt(2) * 5.456e-3 / math.sqrt(2.5), rel=1e-6)
    assert model.inverter_offset(sigma_n, sigma_p) == pytest.approx(
        math.hypot(sigma_n, sigma_p) / 2, rel=1e-9)
    assert model.inverter_offset(sigma_n, sigma_p, gm_n=3, gm_p=1) == pytest.approx(
        math.hypot(3 * sigma_n, sigma_p) / 4, rel=1e-9)


def test_latch_offset_is_divided_by_the_gain(sizing):
    conditions = model.conditions()
    figures = model.evaluate(sizing, conditions)
    assert figures["offset"]["latch"] == pytest.approx(
        model.latch_offset(sizing) / figures["gain"], rel=1e-9)


# ---------------------------------------------------------------- energy, delay, area

def test_energy_against_hand_value():
    # 1.2 V * (2 * 200 fF * 0.1 V + 100 fC + 50 fC) = 228 fJ
    assert model.energy(1.2, 200e-15, 0.1, 100e-15, 50e-15) == pytest.approx(228e-15, rel=1e-6)


def test_delay_against_hand_value():
    # 2 ns + 150 ps * ln(1.2 / (2 * 10 * 1 mV)) = 2 ns + 150 ps * 4.0943
    assert model.delay(2e-9, 150e-12, 1.2, 10, 1e-3) == pytest.approx(2.6141e-9, rel=1e-3)


def test_delay_at_the_half_supply_limit():
    at_limit = 1.2 / (2 * 10)
    assert model.delay(2e-9, 150e-12, 1.2, 10, at_limit) == pytest.approx(2e-9)
    assert model.delay(2e-9, 150e-12, 1.2, 10, at_limit * 1.01) == pytest.approx(2e-9)
    assert model.delay(2e-9, 150e-12, 1.2, 10, at_limit * 0.99) > 2e-9


def test_device_area():
    # w 1 um, l 0.5 um, one finger: 0.5 um^2 of gate and two 0.5 um strips
    device = {"w": 1e-6, "l": 0.5e-6, "nf": 1}
    assert model.device_area(device) == pytest.approx(1.5e-12)


# ---------------------------------------------------------------- operating region

def test_saturation_edge():
    # Overdrive 0.2 V sets the edge
    assert model.saturated(0.7, 0.2, 0.5, U_T)
    assert not model.saturated(0.7, 0.199, 0.5, U_T)
    # Below threshold 4 U_T sets it
    assert model.saturated(0.4, 4 * U_T * 1.001, 0.5, U_T)
    assert not model.saturated(0.4, 4 * U_T * 0.999, 0.5, U_T)


def test_region_of_each_device():
    sources = {0.6: (1.15, 0.0)}
    middle = model.operating_region(0.5, sources, 0.45, 0.4, U_T)[0.6]
    assert middle["nmos"] and middle["pmos"]
    low = model.operating_region(0.1, sources, 0.45, 0.4, U_T)[0.6]
    assert not low["nmos"] and low["pmos"]
    high = model.operating_region(1.05, sources, 0.45, 0.4, U_T)[0.6]
    assert high["nmos"] and not high["pmos"]


def test_committed_sizing_saturated_at_every_vcm(sizing):
    region = model.region_at_reset(sizing, model.conditions())
    assert sorted(region) == [0.3, 0.6, 0.9]
    for vcm, entry in region.items():
        assert entry["nmos"] and entry["pmos"], vcm


def test_floating_domain_balances(sizing):
    stop, sbot, current = model.floating_sources(sizing, 0.6, model.conditions())
    assert stop - sbot == pytest.approx(1.2, abs=1e-6)
    assert sbot < 0.6 < stop
    assert current > 0


# ---------------------------------------------------------------- worst picks

def test_larger_integration_node_sets_the_gain(sizing):
    big, small = copy.deepcopy(sizing), copy.deepcopy(sizing)
    big["capacitor"]["CXP"].update(w=6.0, l=6.0)
    small["capacitor"]["CXN"].update(w=6.0, l=6.0)
    first  = model.worst_integration_capacitance(big)["total"]
    second = model.worst_integration_capacitance(small)["total"]
    assert first == pytest.approx(second)
    assert first > model.worst_integration_capacitance(sizing)["total"]


def test_region_needs_both_sides(sizing):
    results = []
    for side in ("CSP", "CSN"):
        changed = copy.deepcopy(sizing)
        changed["capacitor"][side].update(w=2.0, l=2.0)
        region = model.region_at_reset(changed, model.conditions())
        results.append({vcm: (entry["nmos"], entry["pmos"]) for vcm, entry in region.items()})
    assert results[0] == results[1]
    assert not all(nmos for nmos, _ in results[0].values())


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("change, message", [
    (lambda sizing: sizing["capacitor"].pop("CRES"), "CRES"),
    (lambda sizing: sizing["capacitor"]["CXP"].update(w=0.0), "positive"),
    (lambda sizing: sizing["capacitor"]["CXP"].update(w=-2.0), "positive"),
    (lambda sizing: sizing["capacitor"]["CXP"].update(w="big"), "number"),
    (lambda sizing: sizing["device"]["MI1"].pop("w"), "lacks w"),
    (lambda sizing: sizing["device"]["MN1A"].update(nf=1.5), "nf"),
    (lambda sizing: sizing["device"]["MN1A"].update(type="nofet"), "unknown device"),
    (lambda sizing: sizing.pop("device"), r"\[device\]"),
])
def test_bad_sizing_fails(sizing, change, message):
    change(sizing)
    with pytest.raises(OdelaError, match=message):
        model.evaluate(sizing, model.conditions())


@pytest.mark.parametrize("change, message", [
    (lambda given: given.pop("vdd"), "lack vdd"),
    (lambda given: given.update(vdd="1.2"), "number"),
    (lambda given: given.update(vdd=0.0), "positive"),
    (lambda given: given.update(latch_noise=float("nan")), "number"),
    (lambda given: given.update(corner="nokit"), "corner"),
    (lambda given: given.update(i0=-1e-6), "positive"),
])
def test_bad_conditions_fail(sizing, change, message):
    given = dict(model.DEFAULT_CONDITIONS)
    change(given)
    with pytest.raises(OdelaError, match=message):
        model.evaluate(sizing, given)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.2, 1.3, 100e-15, U_T),
    (200e-15, 0.2, 1.3, -100e-15, U_T),
    (200e-15, 0.0, 1.3, 100e-15, U_T),
])
def test_gain_rejects_bad_values(arguments):
    with pytest.raises(OdelaError):
        model.gain(*arguments)


# ---------------------------------------------------------------- records

def test_operating_point_record_matches_its_run(root):
    printed = {}
    for line in (root / "tests/cases/fia_vth.txt").read_text().splitlines():
        match = re.match(r"(\w+)\s+@m\.xm([np])\.\S+\[(vth|id)\] = (\S+)", line)
        if match:
            corner, kind, quantity, value = match.groups()
            printed[(corner, kind, quantity)] = float(value)
    for corner, (vth_n, id_n, vth_p, id_p) in model.OP_RECORD.items():
        assert printed[(corner, "n", "vth")] == vth_n
        assert printed[(corner, "n", "id")] == id_n
        assert printed[(corner, "p", "vth")] == vth_p
        assert printed[(corner, "p", "id")] == id_p
    assert sorted(model.OP_RECORD) == sorted(kit.CORNERS)


def test_committed_sizing_evaluates(sizing):
    figures = model.evaluate(sizing, model.conditions())
    for key in ("gain", "dvs", "i0", "energy", "delay", "area"):
        assert math.isfinite(figures[key]) and figures[key] > 0
    assert figures["noise"]["total"] >= max(figures["noise"]["fia"], figures["noise"]["latch"])
