# ----------------------------------------------------------------------------
# test_model.py
# Tests of the hand model against hand calculations
# ----------------------------------------------------------------------------

import copy
import math
import re
import tomllib

import pytest

from conftest import SIZING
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
#   sigma_in^2     = 4 q / ((gm/I)^2 Cres dVs), gm/I = 1 / (n U_T) = 29.757 /V
#                  = 4 * 1.8093e-22 / 4e-14 = 1.8094e-8 V^2
#   sigma_in       = 134.5 uV

def test_gain_against_hand_value():
    assert model.gain(200e-15, 0.2, 1.3, 100e-15, U_T) == pytest.approx(23.806, rel=0.01)


def test_fia_noise_against_hand_value():
    assert model.fia_noise(200e-15, 0.2, 1 / (1.3 * U_T)) == pytest.approx(134.5e-6, rel=0.01)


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


# ---------------------------------------------------------------- energy, delay, area

def test_clock_charge_counts_every_capacitor_on_latb(sizing):
    # four 2 x 2 um MIM capacitors on latb, each 2 fF/um^2 over 2.15 x 2.15 um
    gates = model.switched_charge(sizing, 1.2, 0.0)["clock"]
    for name in ("CXP", "CXN", "CSP", "CSN"):
        sizing["capacitor"][name]["w"] = sizing["capacitor"][name]["l"] = 4.0
    larger = model.switched_charge(sizing, 1.2, 0.0)["clock"]
    added = 4 * (4.15 ** 2 - 2.15 ** 2) * 1e-12 * 2.0e-3 * 1.2
    assert larger - gates == pytest.approx(added, rel=1e-6)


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


# ---------------------------------------------------------------- schematic and tables

def test_circuit_reads_the_rendered_schematic(sizing):
    devices, capacitors = model.circuit(sizing)
    assert len(devices) == len(sizing["device"])
    assert len(capacitors) == len(sizing["capacitor"])
    named = {device["name"]: device for device in devices}
    assert named["MSP"]["nodes"] == ["stop", "clkb", "rtop", "VDD"]
    assert named["MN1A"]["finger"] == pytest.approx(2.0)
    assert named["MN1A"]["fingers"] == 2
    assert ("rtop", "rbot", pytest.approx(model.mim(sizing, "CRES"))) in capacitors


def test_missing_tables_fail(sizing, tmp_path):
    with pytest.raises(OdelaError, match="run odela lut first"):
        model.Transient(sizing, model.conditions(), tmp_path)


def test_length_outside_the_tables_fails(sizing, tables):
    sizing["device"]["MRP"].update(l=2.0)
    with pytest.raises(OdelaError, match="length 2 um lies outside the table"):
        model.Transient(sizing, model.conditions(), tables)


@pytest.fixture(scope="module")
def reset_and_run(tables):
    with open(SIZING, "rb") as handle:
        sizing = tomllib.load(handle)
    transient = model.Transient(sizing, model.conditions(), tables)
    start = transient.reset()
    return transient, start, transient.compare(None, start)


def test_reset_leaves_the_reservoir_charged(reset_and_run):
    transient, start, _ = reset_and_run
    level = dict(zip(model.FREE_NODES, start))
    assert level["rtop"] - level["rbot"] == pytest.approx(1.2, abs=5e-3)
    # the reset gates hold XP and XN at the inputs, i-Vcm 0.6 V, no longer at VSS
    assert level["XP"] == pytest.approx(0.6, abs=5e-3)
    assert level["XN"] == pytest.approx(0.6, abs=5e-3)
    assert level["clkb"] == pytest.approx(1.2, abs=5e-3)

    # The FIA PMOS has drained stop towards i-Vcm plus its threshold.
    assert 0.6 < level["stop"] < 1.0


def test_integration_node_holds_its_capacitors(sizing, reset_and_run):
    transient, _, _ = reset_and_run
    node = transient.matrix[transient.free["XN"], transient.free["XN"]]
    capacitors = model.mim(sizing, "CXN") + model.mim(sizing, "CSN")
    assert capacitors < node < capacitors + 25e-15


def test_comparison_rises_to_the_latch_enable(reset_and_run):
    _, _, run = reset_and_run
    assert 0.3e-9 < run.latch_enable < 1.5e-9
    early, late = run.at(run.latch_enable / 4), run.at(run.latch_enable)
    assert 0 < early["gain"] < late["gain"]
    assert late["nodes"]["latb"] == pytest.approx(0.6, abs=1e-3)
    assert late["switch_drop"] == pytest.approx(late["res"] - late["domain"], abs=1e-9)
    assert late["current"] > 0 and late["gm_id_n"] > 0 and late["gm_id_p"] > 0


def test_comparison_holds_at_a_tighter_tolerance(sizing, tables, monkeypatch):
    # The capacitances follow the state, so the floating domain must not
    # drift with the solver tolerance.
    given = model.conditions(t_int=0.85e-9)
    loose = model.integration(sizing, given, tables)
    monkeypatch.setattr(model, "TOLERANCE", model.TOLERANCE / 100)
    tight = model.integration(sizing, given, tables)
    assert tight["gain"] == pytest.approx(loose["gain"], rel=2e-3)
    for key in ("res", "domain", "xcm"):
        assert tight[key] == pytest.approx(loose[key], abs=1e-3)


def test_weak_inversion_gain_is_far_above_the_transient(sizing, tables):
    figures = model.evaluate(sizing, model.conditions(), tables)
    assert figures["gain_weak"] > 2 * figures["gain"]
    assert figures["offset"]["latch"] == pytest.approx(
        model.latch_offset(sizing) / figures["gain"], rel=1e-9)
    for key in ("gain", "dvs", "energy", "delay", "area", "cx"):
        assert math.isfinite(figures[key]) and figures[key] > 0
    assert sorted(figures["region"]) == [0.3, 0.6, 0.9]
    assert figures["noise"]["total"] >= max(figures["noise"]["fia"], figures["noise"]["latch"])


# ---------------------------------------------------------------- latch at regeneration
# The noise bench on the schematic at tt, runs/latch_noise.txt: the latch
# sources alone give 204.1 uV (error 17.1 uV) at the comparator input, and lp
# - ln grows from 10 to 100 mV in 146.9 ps. The model's latch term sits at
# about 0.9 of the bench and its tau at about 0.6, because the bench's growth
# starts before the NMOS pair conducts fully. Each band leaves out half and
# twice the model's figure.
BENCH_LATCH_NOISE = 204.1e-6
BENCH_LATCH_TAU   = 146.9e-12
LATCH_NOISE_BAND  = (0.65, 1.4)
LATCH_TAU_BAND    = (0.45, 1.0)

# The same bench with only the FIA gate sources on gives 193.2 uV (error
# 13.2 uV), and with every source on 254.6 uV (error 17.3 uV).
BENCH_FIA_NOISE   = 193.2e-6
BENCH_TOTAL_NOISE = 254.6e-6
NOISE_BAND        = (0.75, 1.4)


@pytest.fixture(scope="module")
def evaluated(tables):
    with open(SIZING, "rb") as handle:
        sizing = tomllib.load(handle)
    return model.evaluate(sizing, model.conditions(), tables, points=(0.6,))


def _inside(value, band):
    return band[0] < value < band[1]


def test_latch_term_against_the_bench(evaluated):
    ratio = evaluated["noise"]["latch"] / BENCH_LATCH_NOISE
    assert _inside(ratio, LATCH_NOISE_BAND)
    assert not _inside(ratio / 2, LATCH_NOISE_BAND)
    assert not _inside(ratio * 2, LATCH_NOISE_BAND)


@pytest.mark.parametrize("term, bench", [("fia", BENCH_FIA_NOISE), ("total", BENCH_TOTAL_NOISE)])
def test_noise_terms_against_the_bench(evaluated, term, bench):
    ratio = evaluated["noise"][term] / bench
    assert _inside(ratio, NOISE_BAND)
    assert not _inside(ratio / 2, NOISE_BAND)
    assert not _inside(ratio * 2, NOISE_BAND)


def test_latch_tau_against_the_bench(evaluated):
    ratio = evaluated["tau_latch"] / BENCH_LATCH_TAU
    assert _inside(ratio, LATCH_TAU_BAND)
    assert not _inside(ratio / 2, LATCH_TAU_BAND)
    assert not _inside(ratio * 2, LATCH_TAU_BAND)


def test_latch_figures_follow_their_definition(evaluated):
    latch = evaluated["latch"]
    assert latch["tau"] == pytest.approx(latch["capacitance"] / latch["gm_cross"], rel=1e-12)
    assert latch["input_noise"] == pytest.approx(
        math.sqrt(2 * latch["branch_noise"] / (4 * latch["tau"])) / latch["gm_input"],
        rel=1e-12)
    assert evaluated["noise"]["latch"] == pytest.approx(
        latch["input_noise"] / evaluated["gain"], rel=1e-12)
    levels = latch["levels"]
    assert levels["A"] == levels["B"] and levels["lp"] == levels["ln"]
    assert 0 < levels["lp"] < levels["A"] < levels["tail"] < 1.2


def test_latch_follows_its_devices(sizing, tables):
    base = model.Latch(sizing, model.conditions(), tables).regeneration(0.15)
    for name in ("MI1", "MI2"):
        sizing["device"][name]["w"] *= 2
    wider = model.Latch(sizing, model.conditions(), tables).regeneration(0.15)
    assert wider["gm_input"] > base["gm_input"]
    assert wider["input_noise"] < base["input_noise"]


def test_latch_overrides_take_the_given_value(sizing, tables):
    given = model.conditions(tau_latch=150e-12, latch_noise=2e-3)
    figures = model.evaluate(sizing, given, tables, points=(0.6,))
    assert figures["tau_latch"] == 150e-12
    assert figures["noise"]["latch"] == pytest.approx(2e-3 / figures["gain"], rel=1e-12)
    assert figures["delay"] == pytest.approx(
        model.delay(figures["integration"]["t_int"], 150e-12, 1.2, figures["gain"], 1e-3))


def test_latch_device_outside_the_tables_fails(sizing, tables):
    sizing["device"]["MI2"]["l"] = 2.0
    with pytest.raises(OdelaError, match="length 2 um lies outside the table"):
        model.Latch(sizing, model.conditions(), tables)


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
    (lambda given: given.update(latch_noise=0.0), "positive"),
    (lambda given: given.update(tau_latch=-1e-12), "positive"),
    (lambda given: given.update(tau_latch="fast"), "number"),
    (lambda given: given.update(corner="nokit"), "corner"),
    (lambda given: given.update(t_int=-1e-9), "positive"),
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
