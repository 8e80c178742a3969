# ----------------------------------------------------------------------------
# test_noise_sources.py
# Noise sources against .noise on the static cases
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import NETLIST, fake_ngspice
from odela import model, spice
from odela.kit import OdelaError
from odela.measure import noise

# trrandom repeats under the seed, trnoise does not, so the trnoise check runs
# long enough that a chance miss of the 15% limit lies beyond four errors.
LENGTH = {"trnoise": 2e-6, "trrandom": 1e-6}

# Cases that miss the 15% limit or the 4kT gds check at tt on the schematic,
# kept as listed misses. At vds = 0 the PMOS reset halves give 0.62 of 4kT gds
# and the NMOS halves 0.79, because the kit's holistic channel noise (tnoimod
# 1) departs from 4kT gds at rest. Their sources follow .noise.
KNOWN_MISSES = {"trnoise": (), "trrandom": (), "4kT gds": ("MYP", "MYN")}

NAMES = ("INP", "INN", "MXP", "MYP", "MXN", "MYN", "MH", "MI1", "MI2", "MLPP", "MLPN",
         "MLNP", "MLNN")


# ---------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    corner = spice.load_corners()["tt"]
    folder = tmp_path_factory.mktemp("noise")
    point, latch, cases, sources = noise.size_sources(corner, NETLIST, folder / "size",
                                                      schematic=NETLIST)
    devices = noise.instances(NETLIST)
    loads = noise.check_loads(cases, sources, point)
    return SimpleNamespace(corner=corner, folder=folder, point=point, latch=latch,
                           cases=cases, sources=sources, devices=devices, loads=loads)


@pytest.fixture(scope="module")
def checks(sized):
    return {form: noise.check(sized.corner, sized.devices, sized.cases, sized.sources,
                              sized.loads, form, sized.folder / form,
                              step=sized.point.step, length=LENGTH[form])
            for form in LENGTH}


# ---------------------------------------------------------------- sizing

def test_every_noise_path_has_one_source(sized):
    assert tuple(source.name for source in sized.sources) == NAMES
    assert all(source.density > 0 for source in sized.sources)
    for source in sized.sources[2:]:
        device = sized.devices[source.name]
        assert (source.plus, source.minus) == (device.drain, device.source)


def test_latch_balances_at_regeneration(sized):
    assert sized.latch["lp"] == pytest.approx(sized.latch["ln"], abs=1e-6)
    assert 0.2 < sized.latch["lp"] < sized.corner.vdd - 0.2


def test_step_follows_latch_time_constant(sized):
    step = sized.point.step
    assert step <= sized.point.tau / noise.STEP_FRACTION
    assert round(step / noise.STEP_GRID) % 2 == 1


def test_fia_drain_noise_is_shot_noise(sized):
    """In weak inversion each FIA device gives 2qI, so the inverter's drain
    noise is 2q(Ip + In)."""
    source = sized.sources[0]
    current = sum(abs(value) for key, value in source.figures.items()
                  if key.endswith(".id"))
    assert source.figures["drain_density"] == pytest.approx(
        2 * 1.602176634e-19 * current, rel=0.15, abs=0)
    assert source.density * source.figures["gm_total"] ** 2 == pytest.approx(
        source.figures["drain_density"], rel=0.1, abs=0)


@pytest.mark.parametrize("name", noise.SWITCHES)
def test_reset_switch_noise_is_channel_thermal_noise(sized, name):
    source = {source.name: source for source in sized.sources}[name]
    kelvin = sized.corner.temp + model.KELVIN
    thermal = 4 * model.K_B * kelvin * source.figures[f"{name}.gds"]
    if name in KNOWN_MISSES["4kT gds"]:
        pytest.xfail(f"listed miss: {name} at {source.density / thermal:.3f} of 4kT gds")
    assert source.density == pytest.approx(thermal, rel=0.3, abs=0)


def test_reset_gates_join_each_node_to_its_input(sized):
    found = {source.name: source for source in sized.sources}
    levels = {case.name: case.levels for case in sized.cases}
    for node, pin, halves in (("XP", "INP", ("MXP", "MYP")), ("XN", "INN", ("MXN", "MYN"))):
        for name in halves:
            source = found[name]
            assert (source.plus, source.minus, source.channel) == (node, pin, pin)
            assert levels[name][node] == levels[name][pin] == sized.point.vcm
        assert {found[name].gate for name in halves} == {"clkb", "ckb"}


def test_reset_half_is_loaded_by_the_rest_of_its_gate(sized):
    found = {case.name: load for case, load in zip(sized.cases, sized.loads)}
    figures = {source.name: source.figures for source in sized.sources}
    for first, second in (("MXP", "MYP"), ("MYP", "MXP"), ("MXN", "MYN"), ("MYN", "MXN")):
        assert found[first].conductance == figures[second][f"{second}.gds"]
        assert found[first].capacitance == noise.CHECK_CAPACITANCE


def test_reset_sources_follow_their_own_gates(sized):
    found = {source.name: source for source in sized.sources}
    text = "\n".join(noise.source_lines([found["MXP"], found["MYP"]], "trrandom"))
    assert "BN_mxp xdut.xp INP I = " in text and "(v(xdut.clkb)-v(INP))" in text
    assert "BN_myp xdut.xp INP I = " in text and "(v(INP)-v(xdut.ckb))" in text


def test_inner_nets_exist(sized):
    assert "lp" in noise.check_nets(sized.sources, NETLIST)


def test_missing_net_fails(sized):
    broken = [noise.Source("MLNP", "latch", "lq", "VSS", 1e-24, gate="ln",
                           channel="VSS")]
    with pytest.raises(OdelaError, match="no net lq"):
        noise.check_nets(broken, NETLIST)


# ---------------------------------------------------------------- static checks

@pytest.mark.parametrize("form", LENGTH)
@pytest.mark.parametrize("name", NAMES)
def test_static_case_matches_noise(checks, form, name):
    found = {check.name: check for check in checks[form]}[name]
    if name in KNOWN_MISSES[form]:
        pytest.xfail(f"listed miss: {name} with {form} at {found.ratio:.3f}")
    assert found.passed(), f"{name} with {form}: ratio {found.ratio:.3f}"


@pytest.mark.parametrize("name", NAMES)
def test_forms_agree(checks, name):
    first  = {check.name: check for check in checks["trnoise"]}[name]
    second = {check.name: check for check in checks["trrandom"]}[name]
    assert noise.agree(first, second) and noise.agree(second, first)


def test_halved_power_fails(sized):
    halved = noise.check(sized.corner, sized.devices, sized.cases, sized.sources,
                         sized.loads, "trrandom", sized.folder / "halved", power=0.5,
                         step=sized.point.step, length=0.3e-6)
    assert all(check.ratio < 1 - noise.CHECK_TOLERANCE for check in halved)
    assert not any(check.passed() for check in halved)


# ---------------------------------------------------------------- limits and picks

@pytest.mark.parametrize("ratio, passed", [(1.149, True), (1.151, False),
                                           (0.851, True), (0.849, False)])
def test_check_limit(ratio, passed):
    assert noise.Check("MH", 1.0, ratio, 0.01).passed() is passed


def test_agreement_edge_in_both_orders():
    low, high = noise.Check("MH", 1.0, 1.0, 0.03), noise.Check("MH", 1.0, 1.0, 0.04)
    inside  = noise.Check("MH", 1.0, 1.0 + 4 * 0.05 - 1e-6, 0.04)
    outside = noise.Check("MH", 1.0, 1.0 + 4 * 0.05 + 1e-6, 0.04)
    assert noise.agree(low, inside) and noise.agree(inside, low)
    assert not noise.agree(low, outside) and not noise.agree(outside, low)
    assert noise.agree(low, high) and noise.agree(high, low)
    with pytest.raises(OdelaError, match="cannot compare"):
        noise.agree(low, noise.Check("MI1", 1.0, 1.0, 0.03))
    with pytest.raises(OdelaError, match="no statistical error"):
        noise.agree(noise.Check("MH", 1.0, 1.0, 0.0), noise.Check("MH", 1.0, 1.0, 0.0))


def test_sample_amplitude_keeps_density():
    source = noise.Source("MH", "latch", "tail", "VDD", 2e-24)
    assert source.amplitude(50e-12) == pytest.approx(math.sqrt(2e-24 / 100e-12))
    assert source.scaled(0.5).amplitude(50e-12) == pytest.approx(
        source.amplitude(50e-12) / math.sqrt(2))


@pytest.mark.parametrize("tau, step", [(283e-12, 55e-12), (250e-12, 45e-12),
                                       (20e-12, 5e-12), (653e-12, 125e-12)])
def test_odd_steps(tau, step):
    point = noise.Bias(1.2, 0.6, 0, 1e-9, 1, 0, 0.4, 0.4, 0.5, tau)
    assert point.step == pytest.approx(step)
    assert round(point.form_step("trrandom") / noise.STEP_GRID) % 2 == 1


def test_form_names():
    source = noise.Source("MH", "latch", "tail", "VDD", 2e-24)
    with pytest.raises(OdelaError, match="unknown source form"):
        noise.generator(source, "trnoise2")
    with pytest.raises(OdelaError, match="no delay"):
        noise.generator(source, "trnoise", delay=1e-9)
    with pytest.raises(OdelaError, match="unknown source form"):
        noise.form_step(50e-12, "pwl")
    assert noise.generator(source, "trrandom", 45e-12, 20e-9).startswith(
        "trrandom(2 4.5e-11 2e-08 ")


def test_source_selection():
    gate    = noise.Source("INP", "gate", "INP", "VSS", 4e-17)
    switch  = noise.Source("MXP", "switch", "XP", "INP", 6e-25)
    channel = noise.Source("MH", "latch", "tail", "VDD", 2e-24)
    chosen = noise.select([gate, switch, channel], ["latch"])
    assert [source.name for source in chosen] == ["INP", "MH"]
    assert chosen[0].density == 0.0 and chosen[1].density == 2e-24
    assert noise.select([gate, switch, channel], noise.KINDS) == [gate, switch, channel]
    assert noise.select([gate, switch], ["gate"]) == [gate]
    for kinds in ([], ["latches"], ["gate", "nokind"]):
        with pytest.raises(OdelaError, match="unknown source kinds"):
            noise.select([gate, channel], kinds)


# ---------------------------------------------------------------- statistics

def test_expected_variance_of_white_noise():
    frequency = np.logspace(0, 4, 200)
    assert noise.expected_variance(frequency, np.full(200, 2.0), 10, 1000) == \
        pytest.approx(2.0 * 990)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1.0]),
    ([1.0, 1e4, 1e3], [1.0, 1.0, 1.0]),
    ([1.0, 1e4], [1.0, float("nan")]),
    ([1.0, 1e4], [1.0, -1.0]),
    ([20.0, 1e4], [1.0, 1.0]),
    ([1.0, 500.0], [1.0, 1.0])])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(OdelaError):
        noise.expected_variance(frequency, density, 10, 1000)


def test_variance_of_known_noise():
    generator = np.random.default_rng(7)
    time = np.arange(0, 1e-6, 1e-11)
    values = generator.normal(0, 2e-3, len(time))
    measured, error = noise.variance(time, values, 1e-11, start=0)
    assert measured == pytest.approx(4e-6, rel=0.03)
    assert 0 < error < 0.1 * measured


@pytest.mark.parametrize("time, values", [
    (np.arange(0, 1e-8, 1e-11), np.zeros(1000)),
    (np.arange(0, 1e-6, 1e-11), np.full(100000, np.nan)),
    (np.arange(0, 1e-6, 1e-11), np.zeros(10))])
def test_short_or_garbled_transient_fails(time, values):
    with pytest.raises(OdelaError):
        noise.variance(time, values, 1e-11, start=0)


# ---------------------------------------------------------------- failed runs

def test_bias_without_latch_enable_fails(tmp_path):
    time = np.arange(19e-9, 26e-9, 1e-11)
    rising = np.where(time > 21e-9, 1.2, 0.0)
    columns = [rising, np.full_like(time, 1.2)] + [np.zeros_like(time)] * 6
    np.savetxt(tmp_path / "bias.txt", np.column_stack([time] + columns))
    with pytest.raises(OdelaError, match="latb never falls"):
        noise.read_bias(tmp_path / "bias.txt", 1.2, 0.6)


def test_garbled_bias_fails(tmp_path):
    (tmp_path / "bias.txt").write_text("time clk\n0 0\n")
    with pytest.raises(OdelaError, match="cannot read the bias"):
        noise.read_bias(tmp_path / "bias.txt", 1.2, 0.6)


def test_unbalanced_latch_fails(tmp_path):
    printed = "v(tail) = 1.19\nv(a) = 1.16\nv(b) = 1.16\nv(lp) = 1.1\nv(ln) = 0.1\n"
    result = spice.Result(tmp_path, printed, {})
    with pytest.raises(OdelaError, match="off balance"):
        noise.read_latch(result)
    with pytest.raises(OdelaError, match="printed no v\\(a\\)"):
        noise.read_latch(spice.Result(tmp_path, "v(tail) = 1.19\n", {}))


def test_sizing_without_noise_figures_fails(sized, tmp_path):
    result = spice.Result(tmp_path, "odela op all\n", {})
    with pytest.raises(OdelaError, match="printed no noise for the INP case"):
        noise.size(sized.cases, sized.devices, result, 27.0)


def test_failed_noise_run_is_one_line(sized, tmp_path):
    deck = noise.sizing_deck(sized.corner, sized.devices, sized.cases).replace(" ac 1", "")
    with pytest.raises(OdelaError) as raised:
        spice.run(deck, tmp_path)
    assert "\n" not in str(raised.value) and "run.log" in str(raised.value)


def test_run_without_waveforms_fails(sized, tmp_path, monkeypatch):
    stand_in = fake_ngspice(tmp_path / "bin", 'echo "no waveforms"\n')
    with pytest.raises(OdelaError, match="wrote no waveforms"):
        noise.bias(sized.corner, NETLIST, tmp_path / "bias", program=str(stand_in / "ngspice"))
    with pytest.raises(OdelaError, match="wrote no transient"):
        noise.check(sized.corner, sized.devices, sized.cases, sized.sources, sized.loads,
                    "trrandom", tmp_path / "check", program=str(stand_in / "ngspice"))
