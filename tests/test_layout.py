# ----------------------------------------------------------------------------
# test_layout.py
# Tests of the layout generator
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile

import pytest

from conftest import ROOT, SIZING
from odela.layout import circuit as circuit_module
from odela.layout import geometry
from odela.layout import cell
from odela.layout.cell import MIRROR_DEVICES, MIRROR_NETS, SPLIT_NETS, Layout
from odela.layout.errors import LayoutError

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]


def layout(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "odela.layout", *map(str, arguments)],
                          cwd=ROOT, env=dict(os.environ if env is None else env),
                          capture_output=True, text=True, timeout=300)


def one_line_error(result):
    lines = result.stderr.splitlines()
    return (result.returncode != 0 and len(lines) == 1
            and lines[0].startswith("odela layout: error: ")
            and "Traceback" not in result.stderr)


def fake_magic(tmp_path, body):
    """A magic on PATH that runs body as a shell script, with REAL for the real one."""
    real = shutil.which("magic")
    assert real, "magic is not installed"
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body.replace("REAL", real) + "\n")
    script.chmod(0o755)
    environment = dict(os.environ)
    environment["PATH"] = f"{folder}{os.pathsep}{environment['PATH']}"
    return environment


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fia")
    result = layout(folder)
    assert result.returncode == 0, result.stderr
    return folder


# ---------------------------------------------------------------- bad input

def test_missing_sizing_fails(tmp_path):
    result = layout(tmp_path / "fia", "--sizing", tmp_path / "absent.toml")
    assert one_line_error(result)
    assert "absent.toml" in result.stderr


def test_unknown_device_type_fails(tmp_path, write_sizing):
    def change(sizing):
        sizing["device"]["MCK1P"]["type"] = "nokit"
    result = layout(tmp_path / "fia", "--sizing", write_sizing(change))
    assert one_line_error(result)
    assert "nokit" in result.stderr


def test_missing_pdk_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = layout(tmp_path / "fia", env=environment)
    assert one_line_error(result)
    assert "PDK_ROOT" in result.stderr


def test_failing_magic_fails(tmp_path):
    result = layout(tmp_path / "fia", env=fake_magic(tmp_path, "exit 3"))
    assert one_line_error(result)
    assert "magic" in result.stderr


def test_magic_without_outputs_fails(tmp_path):
    # A drawing run that claims to finish but writes nothing must not pass.
    body = 'case "$*" in *probe.tcl*) exec REAL "$@";; esac\necho ODELA_DONE\nexit 0'
    result = layout(tmp_path / "fia", env=fake_magic(tmp_path, body))
    assert one_line_error(result)
    assert "did not write" in result.stderr


def test_failed_run_keeps_last_layout(tmp_path, built):
    folder = tmp_path / "fia"
    folder.mkdir()
    old = (built / "fia_comparator.gds").read_bytes()
    (folder / "fia_comparator.gds").write_bytes(old)
    # the shapes are read with the real magic, the drawing run fails
    environment = fake_magic(tmp_path, 'case "$*" in *probe.tcl*) exec REAL "$@";; esac\nexit 1')
    result = layout(folder, env=environment)
    assert one_line_error(result)
    assert (folder / "fia_comparator.gds").read_bytes() == old


# ---------------------------------------------------------------- outputs

def test_outputs_are_written(built):
    for suffix in ("tcl", "mag", "gds", "lef"):
        path = built / f"fia_comparator.{suffix}"
        assert path.is_file() and path.stat().st_size > 0


def test_tcl_labels_every_port_in_order(built):
    script = (built / "fia_comparator.tcl").read_text()
    found = re.findall(r"label (\w+) c (metal\d)\nport make (\d+)", script)
    assert [(name, int(index)) for name, _, index in found] == [
        (port, index) for index, port in enumerate(PORTS, start=1)]


def lef_directions(text):
    """PIN name to DIRECTION of a LEF macro, failing on a pin without one."""
    directions = {}
    for name, body in re.findall(r"(?ms)^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text):
        found = re.findall(r"(?m)^\s*DIRECTION (\w+) ;", body)
        assert len(found) == 1, f"pin {name} has {len(found)} DIRECTION lines"
        directions[name] = found[0]
    return directions


def test_lef_pins_have_their_directions(built):
    directions = lef_directions((built / "fia_comparator.lef").read_text())
    assert directions == {"INP": "INPUT", "INN": "INPUT", "CLK": "INPUT",
                          "OUTP": "OUTPUT", "OUTN": "OUTPUT",
                          "VDD": "INOUT", "VSS": "INOUT"}


def small_layout(*fets):
    circuit = circuit_module.Circuit("small", ["A", "Y", "VDD", "VSS"])
    for name, drain, gate, source in fets:
        supply = "VSS" if name.startswith("MN") else "VDD"
        circuit.fets[name] = circuit_module.Fet(name, "nfet_01v8_lvt", 1.0, 0.35, 1,
                                                drain, gate, source, supply)
    return Layout(circuit)


def test_output_that_feeds_a_gate_stays_an_output():
    small = small_layout(("MN1", "Y", "A", "VSS"), ("MN2", "VSS", "Y", "X"))
    assert small.port_class("Y") == ("signal", "output")
    assert small.port_class("A") == ("signal", "input")


def test_driver_on_its_source_side_is_found():
    small = small_layout(("MP1", "VDD", "A", "Y"))
    assert small.port_class("Y") == ("signal", "output")


def test_input_that_feeds_a_pass_device_stays_an_input():
    small = small_layout(("MN1", "X", "A", "VSS"), ("MN2", "X", "B", "A"), ("MN3", "A", "B", "X"))
    assert small.port_class("A") == ("signal", "input")


def test_port_on_no_gate_and_no_driver_fails(drawn):
    with pytest.raises(LayoutError, match="no gate and no driver"):
        drawn.port_class("NC")
    small = small_layout(("MN1", "Y", "B", "X"))
    with pytest.raises(LayoutError, match="no gate and no driver"):
        small.port_class("Y")


def test_sizes_come_from_the_sizing(tmp_path, write_sizing):
    def change(sizing):
        sizing["device"]["MH"]["w"] = 3.0
        sizing["capacitor"]["CRES"] = {"w": 9.0, "l": 9.0}
    folder = tmp_path / "fia"
    result = layout(folder, "--sizing", write_sizing(change))
    assert result.returncode == 0, result.stderr
    script = (folder / "fia_comparator.tcl").read_text()
    assert "sky130_fd_pr__pfet_01v8_lvt w 3.0 l 0.35 nf 1 " in script
    assert "sky130_fd_pr__cap_mim_m3_1 w 9.0 l 9.0" in script


def test_small_reservoir_is_reached_by_a_jog(tmp_path, write_sizing):
    # Cres at a quarter of its area is the planted noise fault, and its
    # contact strip no longer spans the rbot track.
    def change(sizing):
        sizing["capacitor"]["CRES"] = {"w": 5.0, "l": 5.0}
    folder = tmp_path / "fia"
    result = layout(folder, "--sizing", write_sizing(change))
    assert result.returncode == 0, result.stderr
    assert "sky130_fd_pr__cap_mim_m3_1 w 5.0 l 5.0" in (folder / "fia_comparator.tcl").read_text()


# ---------------------------------------------------------------- symmetry

@pytest.fixture(scope="module")
def drawn():
    circuit = circuit_module.load(SIZING)
    layout = Layout(circuit)
    fets = layout.floorplan_fets()
    with tempfile.TemporaryDirectory(prefix="odela_test_") as work:
        layout.shapes = geometry.probe(fets, circuit.mims.values(), work)
    return layout.build()


def test_mirrored_devices_sit_at_mirrored_places(drawn):
    places = {device.fet.name: device for row in drawn.rows for device in row.devices}
    for left, right in MIRROR_DEVICES:
        if left in places:
            a, b = places[left], places[right]
            assert a.x + b.x == 2 * drawn.axis and a.y == b.y
            assert {a.gate, b.gate} == {"left", "right"}
        else:
            (_, (xa, ya), flipped_a), (_, (xb, yb), flipped_b) = drawn.caps[left], drawn.caps[right]
            assert xa + xb == 2 * drawn.axis and ya == yb and flipped_b and not flipped_a


def test_mirrored_pins_carry_mirrored_nets(drawn):
    places = {device.fet.name: device for row in drawn.rows for device in row.devices}
    swap = dict(MIRROR_NETS + [(b, a) for a, b in MIRROR_NETS])
    for left, right in MIRROR_DEVICES:
        if left not in places:
            continue
        image = {(2 * drawn.axis - x, swap.get(net, net)) for x, net, _ in places[left].pins()}
        assert image == {(x, net) for x, net, _ in places[right].pins()}


def test_differential_tracks_are_mirror_images(drawn):
    # The crossover at the axis differs by design, so only the far ends count.
    def far_ends(segments, mirrored):
        ends = set()
        for index, x0, x1 in segments:
            end = x0 if abs(x0 - drawn.axis) > abs(x1 - drawn.axis) else x1
            ends.add((index, 2 * drawn.axis - end if mirrored else end))
        return ends

    for row in drawn.rows:
        for first, second in MIRROR_NETS:
            if first not in row.tracks:
                assert second not in row.tracks
                continue
            assert far_ends(row.tracks[first], True) == far_ends(row.tracks[second], False)


def test_rail_shields_are_mirrored(drawn):
    for row in drawn.rows:
        shields = set(row.shields)
        assert {(index, 2 * drawn.axis - x1, 2 * drawn.axis - x0) for index, x0, x1 in shields} == shields


def test_latch_nets_keep_a_shield_between_them(drawn):
    for row in drawn.rows:
        if "lp" not in row.tracks:
            continue
        lp = {index for index, _, _ in row.tracks["lp"]}
        ln = {index for index, _, _ in row.tracks["ln"]}
        shielded = {index for index, _, _ in row.shields}
        assert lp == ln and all(abs(a - b) > 1 for a in lp for b in lp if a != b)
        assert all(index in shielded for index in range(min(lp) + 1, max(lp)))


def test_trunks_are_mirrored(drawn):
    swap = dict(MIRROR_NETS + [(b, a) for a, b in MIRROR_NETS])
    trunks = set(drawn.trunks)
    assert {(swap.get(net, net), 2 * drawn.axis - x) for net, x in trunks} == trunks


def test_unequal_mirror_devices_fail(tmp_path, write_sizing):
    def change(sizing):
        sizing["device"]["MI2"]["w"] = sizing["device"]["MI1"]["w"] + 1.0
    result = layout(tmp_path / "fia", "--sizing", write_sizing(change))
    assert one_line_error(result)
    assert "MI1" in result.stderr and "MI2" in result.stderr


def test_split_tracks_are_mirrored_halves(drawn):
    for index, nets in SPLIT_NETS.items():
        row = next(row for row in drawn.rows if row.index == index)
        for net in nets:
            (first, a0, a1), (second, b0, b1) = sorted(row.tracks[net], key=lambda segment: segment[1])
            assert first == second
            assert a1 < drawn.axis < b0
            assert (a0, a1) == (2 * drawn.axis - b1, 2 * drawn.axis - b0)


def test_split_track_needs_mirrored_pins(drawn):
    row = next(row for row in drawn.rows if row.index in SPLIT_NETS)
    axis = drawn.axis
    assert drawn.split_span(row, "ckb", [axis - 800, axis + 800]) == (axis - 800 - 46, axis - 800 + 46)
    with pytest.raises(LayoutError, match="no mirrored pins"):
        drawn.split_span(row, "ckb", [axis - 800, axis + 810])
    with pytest.raises(LayoutError, match="no mirrored pins"):
        drawn.split_span(row, "ckb", [axis + 800])
    with pytest.raises(LayoutError, match="meet at the axis"):
        drawn.split_span(row, "ckb", [axis - 20, axis + 20])


def test_jumper_pin_beyond_its_reach_fails(drawn, monkeypatch):
    monkeypatch.setattr(cell, "JUMPER_REACH", 0)
    again = Layout(drawn.circuit)
    again.floorplan_fets()
    again.shapes = drawn.shapes
    with pytest.raises(LayoutError, match="beyond the stub"):
        again.build()


# ---------------------------------------------------------------- sizing ranges

def draw(sizing_path):
    circuit = circuit_module.load(sizing_path)
    layout = Layout(circuit)
    fets = layout.floorplan_fets()
    with tempfile.TemporaryDirectory(prefix="odela_test_") as work:
        layout.shapes = geometry.probe(fets, circuit.mims.values(), work)
    return layout.build()


def test_committed_pairs_keep_their_left_anchors(drawn):
    assert all(device.reach == 0 for row in drawn.rows for device in row.devices)


@pytest.mark.parametrize("fets", [("MN1A", "MN1B", "MN2A", "MN2B"), ("MP1A", "MP1B", "MP2A", "MP2B")])
def test_unequal_fia_lengths_still_link_the_rings(write_sizing, fets):
    # The rows under CRES cannot cross, so every drain and gate of the FIA
    # ring must meet its partner in the other ring.
    def change(sizing):
        for name in fets:
            sizing["device"][name]["l"] = 0.5
    layout = draw(write_sizing(change))
    lower, upper = layout.pairs[0]
    ring = {"MN1A", "MN1B", "MN2A", "MN2B", "MP1A", "MP1B", "MP2A", "MP2B"}
    for row in (lower, upper):
        for device in row.devices:
            if device.fet.name in ring:
                for x, net, _ in device.pins():
                    if net not in ("stop", "sbot"):
                        assert (row.index, x, net) in layout.linked, (device.fet.name, net)

        # dummies included, each ring stays a mirror image of itself
        places = sorted(device.x for device in row.devices
                        if device.fet.name in ring or device.fet.name.startswith("DUMMY_"))
        assert places == sorted(2 * layout.axis - x for x in places)
    assert any(device.reach for device in lower.devices + upper.devices)


def test_cells_saved_in_lambda_units_are_scaled(tmp_path):
    # Magic leaves out magscale when every edge is on 10 nm.
    lambda_units = tmp_path / "lambda.mag"
    lambda_units.write_text("magic\ntech sky130A\n<< poly >>\nrect -19 -85 19 54\n<< end >>\n")
    half_units = tmp_path / "half.mag"
    half_units.write_text("magic\ntech sky130A\nmagscale 1 2\n<< poly >>\nrect -38 -170 38 108\n<< end >>\n")
    assert geometry.read_mag(lambda_units)["poly"] == geometry.read_mag(half_units)["poly"] == [(-38, -170, 38, 108)]


@pytest.mark.xfail(strict=True, reason="the kit's generator centres the gate on the cell origin and Magic snaps "
                                       "each edge to 5 nm, so a length on an odd 5 nm step is drawn 5 nm longer")
def test_length_on_an_odd_step_is_drawn_as_sized(tmp_path):
    fet = circuit_module.Fet("M", "nfet_01v8_lvt", 1.4, 0.355, 1, "d", "g", "s", "b")
    geometry.probe([(fet, False)], [], tmp_path)
    gate = geometry.read_mag(tmp_path / "fet0.mag")["nmoslvt"]
    assert [x1 - x0 for x0, _, x1, _ in gate] == [round(0.355 / geometry.UNIT)]
