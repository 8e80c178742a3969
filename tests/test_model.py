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


# ---------------------------------------------------------------- EKV relations
# n 1.3, U_T 25.85 mV, so 2 n U_T = 67.21 mV and 1/(n U_T) = 29.757 /V

def test_gm_over_id_limits():
    assert model.gm_over_id(-0.4, 1.3, U_T) == pytest.approx(1 / (1.3 * U_T), rel=0.01)
    # strong inversion, 2 / 0.5 V
    assert model.gm_over_id(0.5, 1.3, U_T) == pytest.approx(4.0, rel=0.01)


def test_ekv_overdrive_inverts_the_level():
    # ln(1 + e^0)^2 = ln(2)^2
    assert model.ekv_overdrive(math.log(2) ** 2, 1.3, U_T) == pytest.approx(0.0, abs=1e-12)
    for overdrive in (-0.3, 0.05, 0.6):
        level = model.ekv_level(overdrive, 1.3, U_T)
        assert model.ekv_overdrive(level, 1.3, U_T) == pytest.approx(overdrive, abs=1e-9)


def test_triode_resistance_against_hand_value():
    # strong inversion: 2 n U_T^2 / (spec * overdrive)
    #   = 2 * 1.3 * 25.85m^2 / (10u * 0.6) = 289.6 Ohm
    assert model.triode_resistance(10e-6, 0.6, 1.3, U_T) == pytest.approx(289.6, rel=0.01)


WIDE = {"w": 10e-6, "l": 0.35e-6}


def test_gate_source_capacitance_against_hand_value():
    # W L Cox = 8.3m * 10u * 0.35u = 29.05 fF. Level 2 is q = 1, which gives
    # q (2q + 3) / (3 (q + 1)^2) = 5/12 of it, 12.10 fF.
    at_one = model.ekv_overdrive(2.0, 1.3, U_T)
    assert model.gate_source_capacitance(WIDE, at_one, 1.3, U_T) == pytest.approx(
        12.10e-15, rel=0.01)
    # 2/3 W L Cox in strong inversion
    assert model.gate_source_capacitance(WIDE, 5.0, 1.3, U_T) == pytest.approx(
        19.37e-15, rel=0.01)


def test_source_node_capacitance_adds_the_junction():
    # 12.10 fF of gate-source and 10 um at 1 fF/um
    at_one = model.ekv_overdrive(2.0, 1.3, U_T)
    assert model.source_node_capacitance([WIDE], at_one, 1.3, U_T) == pytest.approx(
        22.10e-15, rel=0.01)


# ---------------------------------------------------------------- connect edge

def test_switch_drop_against_hand_value():
    # 30 uA through 1.2 kOhm and 0.6 kOhm
    assert model.switch_drop(30e-6, 1.2e3, 0.6e3) == pytest.approx(54e-3, rel=1e-9)


def test_reservoir_after_sharing_against_hand_value():
    # 50 fF * 0.3 V + 20 fF * 0.05 V = 16 fC out of 200 fF
    assert model.reservoir_after_sharing(200e-15, 1.2, 50e-15, 0.3, 20e-15, 0.05) == \
        pytest.approx(1.12, rel=1e-9)


def test_stop_at_reset_against_hand_value():
    # 1 uA * 10 ns / (100 fF * 33.605 mV) = 2.9757, 33.605 mV * ln(3.9757) = 46.38 mV
    assert model.stop_at_reset(0.6, 0.336, 1e-6, 100e-15, 10e-9, 1.3, U_T) == \
        pytest.approx(0.936 - 46.38e-3, abs=0.1e-3)


def test_domain_point_takes_up_the_reservoir(sizing):
    bias = model.fia_bias(sizing, model.conditions())
    point = model.domain_point(bias, 1.1, 0.6)
    assert point["domain"] + point["drop"] == pytest.approx(1.1, abs=1e-6)
    assert point["drop"] == pytest.approx(
        model.switch_drop(point["current"], point["r_top"], point["r_bottom"]))
    assert point["current"] == pytest.approx(
        bias["spec_n"] * model.ekv_level(point["overdrive_n"], bias["n"], bias["u_t"]))
    assert point["current"] == pytest.approx(
        bias["spec_p"] * model.ekv_level(point["overdrive_p"], bias["n"], bias["u_t"]))


def test_wide_switches_give_the_floating_sources(sizing):
    for name in ("MSP", "MSN"):
        sizing["device"][name].update(w=1e6)
    given = model.conditions()
    point = model.domain_point(model.fia_bias(sizing, given), 1.2, 0.6)
    stop, sbot, current = model.floating_sources(sizing, 0.6, given)
    assert point["current"] == pytest.approx(current, rel=0.01)
    assert point["stop"] == pytest.approx(stop, abs=1e-3)
    assert point["sbot"] == pytest.approx(sbot, abs=1e-3)


def test_connect_edge_conserves_charge(sizing):
    bias = model.fia_bias(sizing, model.conditions())
    cres = model.mim(sizing, "CRES")
    edge = model.connect_edge(bias, 0.6, cres)
    point = model.domain_point(bias, edge["res_shared"], 0.6)
    given = cres * (bias["vdd"] - edge["res_shared"])
    taken = (edge["c_stop"] * (point["stop"] - edge["stop_reset"])
             + edge["c_sbot"] * (edge["sbot_reset"] - point["sbot"]))
    assert given == pytest.approx(taken, rel=1e-6)
    assert edge["stop_reset"] < 0.6 + bias["vth_p"]
    assert edge["res_shared"] < bias["vdd"]


def test_integrated_gain_in_weak_inversion_is_the_droop_formula(sizing):
    # With both thresholds at 1 V the FIA is deep in weak inversion, where
    # gm/ID is 1/(n U_T) and the gain is Cres dV(res) / (n U_T Cx).
    bias = model.fia_bias(sizing, model.conditions())
    bias.update(vth_n=1.0, vth_p=1.0)
    run = model.integrate_gain(bias, 0.6, 1.2, 200e-15, 100e-15, 1e-6, steps=50)
    fall = 1.2 - run["res_end"]
    assert fall > 0
    assert run["gain"] == pytest.approx(
        model.gain(200e-15, fall / 2, bias["n"], 100e-15, bias["u_t"]), rel=0.01)


def test_integrated_gain_settles_with_the_step_count(sizing):
    bias = model.fia_bias(sizing, model.conditions())
    coarse = model.integrate_gain(bias, 0.6, 1.1, 206e-15, 97e-15, 0.66e-9, steps=10)
    fine = model.integrate_gain(bias, 0.6, 1.1, 206e-15, 97e-15, 0.66e-9, steps=400)
    assert coarse["gain"] == pytest.approx(fine["gain"], rel=0.005)


def test_committed_sizing_integrates(sizing):
    figures = model.evaluate(sizing, model.conditions(t_int=0.66e-9))["integration"]
    assert 0 < figures["domain"] < figures["res"] < figures["res_shared"] < 1.2
    assert figures["switch_drop"] == pytest.approx(figures["res"] - figures["domain"],
                                                   abs=1e-6)
    assert 1 / (1.3 * U_T) > figures["gm_id_n"] > 0
    assert 1 / (1.3 * U_T) > figures["gm_id_p"] > 0
    assert figures["gain"] > 0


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
    (lambda sizing: sizing["device"].pop("MSP"), "lacks device MSP"),
    (lambda sizing: sizing["device"]["MSN"].update(type="nfet_01v8"), "MSN must be"),
    (lambda sizing: sizing["device"]["MSN"].update(w="wide"), "number"),
    (lambda sizing: sizing["device"]["MSP"].update(l=0.0), "positive"),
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
    (lambda given: given.update(t_reset=0.0), "positive"),
    (lambda given: given.pop("t_reset"), "lack t_reset"),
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


@pytest.mark.parametrize("call", [
    lambda: model.gm_over_id(0.1, 0.0, U_T),
    lambda: model.gm_over_id(0.1, 1.3, -U_T),
    lambda: model.gm_over_id("low", 1.3, U_T),
    lambda: model.ekv_overdrive(0.0, 1.3, U_T),
    lambda: model.ekv_overdrive(-1e-3, 1.3, U_T),
    lambda: model.triode_resistance(0.0, 0.6, 1.3, U_T),
    lambda: model.triode_resistance(-1e-6, 0.6, 1.3, U_T),
    lambda: model.gate_source_capacitance(WIDE, 0.1, 0.0, U_T),
    lambda: model.switch_drop(30e-6, 0.0, 600.0),
    lambda: model.switch_drop(30e-6, 1200.0, -600.0),
    lambda: model.switch_drop(0.0, 1200.0, 600.0),
    lambda: model.switch_drop(-30e-6, 1200.0, 600.0),
    lambda: model.reservoir_after_sharing(0.0, 1.2, 50e-15, 0.3, 20e-15, 0.05),
    lambda: model.reservoir_after_sharing(200e-15, 1.2, -50e-15, 0.3, 20e-15, 0.05),
    lambda: model.reservoir_after_sharing(200e-15, 1.2, 50e-15, 0.3, 0.0, 0.05),
    lambda: model.stop_at_reset(0.6, 0.336, 1e-6, 0.0, 10e-9, 1.3, U_T),
    lambda: model.stop_at_reset(0.6, 0.336, 1e-6, 100e-15, -10e-9, 1.3, U_T),
    lambda: model.stop_at_reset(0.6, 0.336, 0.0, 100e-15, 10e-9, 1.3, U_T),
])
def test_new_relations_reject_bad_values(call):
    with pytest.raises(OdelaError):
        call()


@pytest.mark.parametrize("steps, cres, cx_total, t_int", [
    (0,   206e-15, 97e-15, 0.66e-9),
    (-1,  206e-15, 97e-15, 0.66e-9),
    (1.5, 206e-15, 97e-15, 0.66e-9),
    (True, 206e-15, 97e-15, 0.66e-9),
    (10,  0.0,     97e-15, 0.66e-9),
    (10,  206e-15, -97e-15, 0.66e-9),
    (10,  206e-15, 97e-15, 0.0),
])
def test_integration_rejects_bad_values(sizing, steps, cres, cx_total, t_int):
    bias = model.fia_bias(sizing, model.conditions())
    with pytest.raises(OdelaError):
        model.integrate_gain(bias, 0.6, 1.1, cres, cx_total, t_int, steps=steps)


@pytest.mark.parametrize("change, message", [
    (lambda sizing: sizing["device"].pop("MSN"), "lacks device MSN"),
    (lambda sizing: sizing["device"]["MSP"].update(type="nfet_01v8_lvt"), "MSP must be"),
    (lambda sizing: sizing["device"]["MSP"].update(w="wide"), "number"),
    (lambda sizing: sizing["device"]["MSN"].pop("l"), "lacks l"),
    (lambda sizing: sizing["device"]["MP1A"].update(l=-0.35), "positive"),
    (lambda sizing: sizing["capacitor"]["CRES"].update(l="big"), "number"),
])
def test_integrated_gain_rejects_bad_sizing(sizing, change, message):
    change(sizing)
    with pytest.raises(OdelaError, match=message):
        model.integrated_gain(sizing, model.conditions())


def test_reservoir_below_any_bias_fails(sizing):
    bias = model.fia_bias(sizing, model.conditions())
    with pytest.raises(OdelaError, match="no FIA bias"):
        model.domain_point(bias, -5.0, 0.6)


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
    for key in ("res_shared", "domain", "switch_drop", "gm_id_n", "gm_id_p", "gain"):
        assert math.isfinite(figures["integration"][key]) and figures["integration"][key] > 0
    assert figures["noise"]["total"] >= max(figures["noise"]["fia"], figures["noise"]["latch"])
