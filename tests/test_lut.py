# ----------------------------------------------------------------------------
# test_lut.py
# gm/ID tables against independent ngspice runs
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, fake_ngspice, one_line_error
from odela import kit, lut
from odela.kit import OdelaError

CASES   = ROOT / "tests" / "cases"
K_T     = 1.380649e-23 * (27 + 273.15)
FIGURE  = re.compile(r"(?m)^([\w.]+)\s+=\s+([-+0-9.eE]+)\s*$")

# A small grid that holds the points of the independent decks
SMALL = ["--vdd", "1.2", "--l", "0.35", "--w", "2,5", "--step", "0.1",
         "--vsb", "0,0.3", "--corners", "tt"]


def _environment(**changes):
    environment = dict(os.environ)
    environment.update(changes)
    return environment


def _sweep(odela, out, *devices, env=None):
    done = odela("lut", *devices, *SMALL, "--jobs", "2", "--out", out, env=env)
    assert done.returncode == 0, done.stderr
    return done


@pytest.fixture(scope="module")
def small_tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut") / "tables"
    done = subprocess.run([sys.executable, "-m", "odela",
                           "lut", "nfet_01v8_lvt", "pfet_01v8_lvt", *SMALL, "--jobs", "2",
                           "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env=_environment())
    if done.returncode != 0:
        pytest.fail(f"odela lut failed:\n{done.stderr}")
    return out


def _point(table, vgs, vds, vsb, width, length=0.35):
    """Indices of one grid point, which must lie on the grid."""
    def index(axis, value):
        where = np.flatnonzero(np.isclose(table[axis], value, atol=1e-9))
        assert where.size == 1, f"{axis} {value} is not on the grid"
        return int(where[0])
    return (index("l", length), index("w", width), index("vsb", vsb),
            index("vds", vds), index("vgs", vgs))


def _run_case(folder, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spinit(), folder / ".spiceinit")
    (folder / "case.sp").write_text(f"* {name} at tt\n.lib {kit.model_library()} tt\n"
                                    + (CASES / f"{name}.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or not figures:
        pytest.fail(f"{name} gave no figure:\n{(done.stdout + done.stderr)[-2000:]}")
    return figures


# ---------------------------------------------------------------- table against simulation

@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_table_point_matches_an_independent_operating_point(small_tables, tmp_path, device):
    table = lut.load(small_tables / device / "tt.npz")
    where = _point(table, vgs=0.6, vds=0.6, vsb=0.3, width=5)
    case  = _run_case(tmp_path, f"lut_point_{device[:4]}")

    assert table["id"][where] == pytest.approx(case["id"], rel=0.01)
    assert table["gm"][where] == pytest.approx(case["gm"], rel=0.01)
    assert table["id_w"][where] == pytest.approx(case["id"] / 5, rel=0.01)
    assert table["gm_id"][where] == pytest.approx(case["gm"] / case["id"], rel=0.01)


def test_pmos_tables_use_source_referred_magnitudes(small_tables, tmp_path):
    table = lut.load(small_tables / "pfet_01v8_lvt" / "tt.npz")
    on    = _point(table, vgs=0.6, vds=0.6, vsb=0.0, width=5)
    more  = _point(table, vgs=0.8, vds=0.6, vsb=0.0, width=5)
    back  = _point(table, vgs=0.6, vds=0.6, vsb=0.3, width=5)
    assert table["kind"] == "pfet"
    assert table["id"][on] > 0 and table["gm"][on] > 0 and table["vth"][on] > 0
    assert table["id"][more] > table["id"][on]

    # Reverse bias of the n-well raises the threshold and lowers the current.
    assert table["vth"][back] > table["vth"][on]
    assert table["id"][back] < table["id"][on]

    # The drain current of the deck flows out of its drain into VD.
    case = _run_case(tmp_path, "lut_point_pfet")
    assert case["terminal"] > 0
    assert table["id"][back] == pytest.approx(case["terminal"], rel=0.01)


def test_ft_matches_the_unity_current_gain_of_an_ac_sweep(small_tables, tmp_path):
    table = lut.load(small_tables / "nfet_01v8_lvt" / "tt.npz")
    where = _point(table, vgs=0.6, vds=0.6, vsb=0.0, width=5)
    case  = _run_case(tmp_path, "lut_ft_nfet")

    # gm / (2 pi Cgg) leaves out the drain transcapacitance, which the AC
    # sweep keeps, so the two agree to several percent, not to one.
    assert table["ft"][where] == pytest.approx(case["ft"], rel=0.15)
    assert table["ft"][where] == pytest.approx(
        table["gm"][where] / (2 * math.pi * table["cgg"][where]), rel=1e-9)


def test_thermal_density_matches_a_noise_run_across_a_load(small_tables, tmp_path):
    table = lut.load(small_tables / "nfet_01v8_lvt" / "tt.npz")
    where = _point(table, vgs=0.6, vds=0.6, vsb=0.0, width=5)
    case  = _run_case(tmp_path, "lut_noise_nfet")
    assert case["vds"] == pytest.approx(0.6, abs=0.005)

    # The load and the output conductance share the drain node.
    node = 1 / (1 / 10e3 + case["gds"])
    assert case["onoise_rl"] == pytest.approx(math.sqrt(4 * K_T / 10e3) * node, rel=0.01)
    channel = (case["onoise.m.xdut.msky130_fd_pr__nfet_01v8_lvt.id"] / node) ** 2
    assert table["sth"][where] == pytest.approx(channel, rel=0.03, abs=0)
    assert table["sth_w"][where] == pytest.approx(channel / 5, rel=0.03, abs=0)


def test_flicker_density_falls_with_gate_area(small_tables):
    table = lut.load(small_tables / "nfet_01v8_lvt" / "tt.npz")
    narrow = _point(table, vgs=0.6, vds=0.6, vsb=0.0, width=2)
    wide   = _point(table, vgs=0.6, vds=0.6, vsb=0.0, width=5)
    assert table["flicker_frequency"] == 1.0
    assert table["sfl"][narrow] > 0 and table["sfl"][wide] > 0
    assert table["sfl"][wide] / table["id"][wide] ** 2 \
        < table["sfl"][narrow] / table["id"][narrow] ** 2


def test_same_grid_gives_the_same_bytes(small_tables, odela, tmp_path):
    _sweep(odela, tmp_path / "again", "nfet_01v8_lvt")
    first  = (small_tables / "nfet_01v8_lvt" / "tt.npz").read_bytes()
    second = (tmp_path / "again" / "nfet_01v8_lvt" / "tt.npz").read_bytes()
    assert first == second


def test_table_reads_with_numpy_alone(small_tables):
    with np.load(small_tables / "nfet_01v8_lvt" / "tt.npz", allow_pickle=False) as archive:
        assert archive["gm_id"].shape == (1, 2, 2, 13, 13)
        assert str(archive["device"]) == "nfet_01v8_lvt"
        assert archive["vgs"][-1] == pytest.approx(1.2)


# ---------------------------------------------------------------- bad inputs

def _no_table(out):
    return not out.exists() or not any(out.rglob("*.npz"))


@pytest.mark.parametrize("arguments, message", [
    (["nokit"],                                   "unknown device 'nokit'"),
    (["cap_mim_m3_1"],                            "is not a transistor"),
    (["nfet_01v8_lvt", "--l", "0.349"],           "below the minimum 0.35 um"),
    (["nfet_01v8_lvt", "--w", "0.419"],           "below the minimum 0.42 um"),
    (["nfet_01v8_lvt", "--l", ""],                "--l needs numbers"),
    (["nfet_01v8_lvt", "--l", "0.35,,0.5"],       "--l needs numbers"),
    (["nfet_01v8_lvt", "--l", "0.35;0.5"],        "--l needs numbers"),
    (["nfet_01v8_lvt", "--vdd", ""],              "--vdd"),
    (["nfet_01v8_lvt", "--vdd", "1.2V"],          "--vdd"),
    (["nfet_01v8_lvt", "--vdd", "-1.2"],          "--vdd"),
    (["nfet_01v8_lvt", "--step", "0.07"],         "must divide VDD"),
    (["nfet_01v8_lvt", "--vsb", "1.3"],           "outside +-VDD"),
    (["nfet_01v8_lvt", "--corners", "tt,nokit"],  "unknown corner"),
    (["nfet_01v8_lvt", "--kit", "nokit"],         "unknown kit 'nokit'"),
])
def test_bad_input_is_one_line_and_leaves_no_table(odela, tmp_path, arguments, message):
    out  = tmp_path / "tables"
    done = odela("lut", *arguments, "--out", out)
    assert one_line_error(done), done.stderr
    assert message in done.stderr
    assert _no_table(out)


def test_length_at_the_minimum_is_taken():
    grid = lut.Grid(1.2, [0.35], widths=[0.42], step=0.6, vsb=[0])
    grid.check_device(kit.device("nfet_01v8_lvt"))
    with pytest.raises(OdelaError, match="below the minimum"):
        lut.Grid(1.2, [0.349], step=0.6).check_device(kit.device("nfet_01v8_lvt"))

    # VSB may reach VDD either way, and no further
    assert lut.Grid(1.2, [0.35], step=0.6, vsb=[-1.2, 1.2]).vsb == [-1.2, 1.2]
    with pytest.raises(OdelaError, match="outside"):
        lut.Grid(1.2, [0.35], step=0.6, vsb=[-1.21])


def test_missing_pdk_root_fails(odela, tmp_path):
    environment = _environment()
    environment.pop("PDK_ROOT", None)
    out  = tmp_path / "tables"
    done = odela("lut", "nfet_01v8_lvt", *SMALL, "--out", out, env=environment)
    assert one_line_error(done) and "PDK_ROOT is not set" in done.stderr
    assert _no_table(out)


def test_missing_ngspice_fails(odela, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    out  = tmp_path / "tables"
    done = odela("lut", "nfet_01v8_lvt", *SMALL, "--out", out,
                 env=_environment(PATH=str(empty)))
    assert one_line_error(done) and "ngspice is not on PATH" in done.stderr
    assert _no_table(out)


def _fake_ngspice(folder, body):
    return _environment(PATH=f"{fake_ngspice(folder, body)}:{os.environ.get('PATH', '')}")


@pytest.mark.parametrize("body, message", [
    ('echo "Error: no such model" >&2\nexit 1\n', "ngspice failed"),
    ("exit 0\n",                                  "wrote no DC sweep"),
    ('echo garbage > dc_0.raw\necho garbage > dc_1.raw\nexit 0\n',
                                                  "not a binary ngspice raw file"),
])
def test_failed_or_silent_ngspice_leaves_no_table(odela, tmp_path, body, message):
    environment = _fake_ngspice(tmp_path / "bin", body)
    out  = tmp_path / "tables"
    done = odela("lut", "nfet_01v8_lvt", "pfet_01v8_lvt", *SMALL, "--out", out,
                 env=environment)
    assert one_line_error(done), done.stderr
    assert message in done.stderr
    assert _no_table(out)
    assert not any(out.glob(".lut-*"))


# ---------------------------------------------------------------- parsers

def test_noise_figures_must_cover_the_grid():
    grid = lut.Grid(1.2, [0.35], widths=[5], step=0.6, vsb=[0])
    lines = []
    for point in range(9):
        lines.append(f"odela point {point}")
        for part in ("id", "1overf"):
            lines.append(f"noise1.onoise.m.x0_0.msky130_fd_pr__nfet_01v8_lvt.{part} = 2e-12")
    sth, sfl = lut._noise_values("\n".join(lines), grid)
    assert sth[0, 0, 0, 2, 2] == pytest.approx(4e-24, abs=0)
    assert sfl.shape == grid.shape

    with pytest.raises(OdelaError, match="no noise figure for 1 table entries, the first at L 0.35 um, W 5 um, VSB 0 V, VDS 1.2 V, VGS 1.2 V"):
        lut._noise_values("\n".join(lines[:-1]), grid)
    with pytest.raises(OdelaError, match="unreadable noise figure"):
        lut._noise_values("\n".join(lines[:-1] + [lines[-1].replace("2e-12", "2e-1x2")]),
                          grid)


def test_truncated_raw_file_fails(tmp_path):
    header = ("Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
              "Variables:\n\t0\tv-sweep\tvoltage\n\t1\ti(@m.x0_0.m[id])\tcurrent\nBinary:\n")
    good = tmp_path / "good.raw"
    good.write_bytes(header.encode() + np.arange(4, dtype="<f8").tobytes())
    names, values = lut.read_raw(good)
    assert names == ["v-sweep", "i(@m.x0_0.m[id])"] and values[1, 1] == 3

    short = tmp_path / "short.raw"
    short.write_bytes(header.encode() + np.arange(3, dtype="<f8").tobytes())
    with pytest.raises(OdelaError, match="data bytes"):
        lut.read_raw(short)


def test_ratios_are_empty_where_no_current_flows():
    grid = lut.Grid(1.2, [0.35], widths=[1], step=0.6, vsb=[0])
    shape = grid.shape
    raw = {value: np.ones(shape) for value in lut.OP_VALUES}
    raw["id"] = np.zeros(shape)
    raw["id"][..., 1, 1] = 2e-6
    table = lut.tabulate(kit.device("nfet_01v8_lvt"), grid, raw,
                         np.ones(shape), np.ones(shape))
    assert np.isnan(table["gm_id"][0, 0, 0, 0, 0])
    assert table["gm_id"][0, 0, 0, 1, 1] == pytest.approx(1 / 2e-6)


def test_nan_noise_is_kept_only_where_no_drain_voltage_is_applied():
    grid = lut.Grid(1.2, [0.35], widths=[5], step=0.6, vsb=[0])

    def printed(nan_at):
        lines = []
        for point in range(9):
            lines.append(f"odela point {point}")
            flicker = "-nan" if point == nan_at else "2e-12"
            lines.append(f"noise1.onoise.m.x0_0.msky130_fd_pr__pfet_01v8_lvt.id = 2e-12")
            lines.append(f"noise1.onoise.m.x0_0.msky130_fd_pr__pfet_01v8_lvt.1overf = {flicker}")
        return "\n".join(lines)

    # points 0 to 2 lie at VDS = 0, point 3 at VDS 0.6 V
    _, sfl = lut._noise_values(printed(2), grid)
    assert np.isnan(sfl[0, 0, 0, 0, 2]) and sfl[0, 0, 0, 1, 0] == pytest.approx(4e-24, abs=0)
    with pytest.raises(OdelaError, match="nan for 1 table entries with VDS above 0"):
        lut._noise_values(printed(3), grid)


# ---------------------------------------------------------------- lookup

def _synthetic(step=0.1):
    """A table of two lengths and widths whose current doubles every 0.1 V of VGS."""
    vgs = np.round(np.arange(4) * step, 9)
    shape = (2, 2, 2, 4, 4)
    table = {"device": "nfet_01v8_lvt", "kind": "nfet", "l": np.array([0.35, 0.5]),
             "w": np.array([1.0, 2.0]), "vsb": np.array([0.0, 0.3]), "vgs": vgs, "vds": vgs}
    width = table["w"][None, :, None, None, None]
    current = 1e-9 * 2.0 ** (vgs / 0.1) * np.ones(shape) * width
    current[..., 0, :] = 0.0
    table["id"] = current
    table["gm"] = current * math.log(2) / 0.1
    for name in lut.LOOKUP_VALUES[2:]:
        table[name] = np.ones(shape) * width
    return table


def test_lookup_is_exact_on_the_grid_and_geometric_between():
    values = lut.LookupSet([lut.Lookup(_synthetic(), 2.0, 0.35)])
    on   = values(np.array([0.2]), np.array([0.2]), np.array([0.0]))[0]
    half = values(np.array([0.15]), np.array([0.2]), np.array([0.0]))[0]
    assert on[0] == pytest.approx(4e-9 * 2)
    assert half[0] == pytest.approx(math.sqrt(2e-9 * 4e-9) * 2)

    # half way to VDS = 0, where the current is zero, the current is halved
    drain = values(np.array([0.2]), np.array([0.05]), np.array([0.0]))[0]
    assert drain[0] == pytest.approx(4e-9)


def test_lookup_scales_per_width_between_widths():
    table  = _synthetic()
    single = lut.LookupSet([lut.Lookup(table, 1.5, 0.35)])
    value  = single(np.array([0.3]), np.array([0.3]), np.array([0.0]))[0]
    assert value[0] == pytest.approx(8e-9 * 1.5)
    assert value[lut.LOOKUP_VALUES.index("cgg")] == pytest.approx(1.5)


def test_lookup_below_zero_gate_voltage_falls_at_its_slope():
    values = lut.LookupSet([lut.Lookup(_synthetic(), 1.0, 0.35)])
    below = values(np.array([-0.1]), np.array([0.3]), np.array([0.0]))[0]
    assert below[0] == pytest.approx(1e-9 * math.exp(-0.1 * math.log(2) / 0.1))


def test_lookup_outside_the_table_fails():
    with pytest.raises(OdelaError, match="length 0.3 um lies outside the table"):
        lut.Lookup(_synthetic(), 1.0, 0.3)
    with pytest.raises(OdelaError, match="finger width 2.5 um lies outside the table"):
        lut.Lookup(_synthetic(), 2.5, 0.35)


def test_lookups_on_different_grids_fail():
    first  = lut.Lookup(_synthetic(0.1), 1.0, 0.35)
    second = lut.Lookup(_synthetic(0.2), 1.0, 0.35)
    with pytest.raises(OdelaError, match="different bias grids"):
        lut.LookupSet([first, second])
