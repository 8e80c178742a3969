# ----------------------------------------------------------------------------
# test_guard_check.py
# Tests of the guard-ring check
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from cases.guard_layouts import Group, RingDrawing, write
from conftest import ROOT

RULES = """\
kit  = "{kit}"
cell = "guarded"
contact_pitch_um = 0.5
"""

RING = """
[[ring]]
name     = "{name}"
polarity = "{polarity}"
gates    = ["{gate}"]
tap      = "{tap}"
net      = "{net}"
"""


def rules(tmp_path, rings=(("left", "n", "INP", "p", "VSS"),), kit="sky130A", name="rules.toml"):
    text = RULES.format(kit=kit)
    for ring, polarity, gate, tap, net in rings:
        text += RING.format(name=ring, polarity=polarity, gate=gate, tap=tap, net=net)
    path = tmp_path / name
    path.write_text(text)
    return path


def check(gds, rules_path):
    return subprocess.run([sys.executable, "-m", "odela.layout.guard_check", str(gds),
                           "--rules", str(rules_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def run(tmp_path, *groups, ring_rules=None):
    gds = write(tmp_path / "guarded.gds", list(groups))
    path = rules(tmp_path) if ring_rules is None else rules(tmp_path, ring_rules)
    return check(gds, path)


def verdict(result, name):
    lines = [line for line in result.stdout.splitlines() if line.split()[1:2] == [f"{name}:"]]
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0]


def bad_input(result):
    lines = result.stderr.splitlines()
    return (result.returncode == 2 and len(lines) == 1
            and lines[0].startswith("guard check: error: ") and "Traceback" not in result.stderr)


# ---------------------------------------------------------------- closed rings

def test_closed_ring_passes(tmp_path):
    result = run(tmp_path, Group())
    assert result.returncode == 0, result.stdout + result.stderr
    assert verdict(result, "left").startswith("PASS left: closed p+ tap ring on VSS around 2 gates")
    assert result.stdout.splitlines()[-1] == "guard check: PASS, 1 rings"


def test_pmos_group_in_n_ring_passes(tmp_path):
    group = Group(polarity="p", rings=[RingDrawing(tap="n", net="VDD")])
    result = run(tmp_path, group, ring_rules=[("pair", "p", "INP", "n", "VDD")])
    assert result.returncode == 0, result.stdout + result.stderr


def test_abutting_ring_pieces_pass(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(gap=0)]))
    assert result.returncode == 0, result.stdout + result.stderr


def test_gap_one_grid_step_fails(tmp_path):
    # 5 nm is one step of the Magic grid, the least gap a layout can have.
    result = run(tmp_path, Group(rings=[RingDrawing(gap=5)]))
    assert result.returncode == 1
    assert "p+ tap around it is open" in verdict(result, "left")


def test_missing_ring_fails(tmp_path):
    result = run(tmp_path, Group(rings=[]))
    assert result.returncode == 1
    assert "no closed p+ tap ring around the group (missing)" in verdict(result, "left")


def test_li_gap_fails(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(li_gap=5)]))
    assert result.returncode == 1
    assert "li1 on the ring is open" in verdict(result, "left")


# ---------------------------------------------------------------- tap type

def test_wrong_tap_type_fails(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(tap="n")]))
    assert result.returncode == 1
    assert "is n+ tap, not p+ (wrong type)" in verdict(result, "left")


@pytest.mark.parametrize("inner, outer", [("p", "n"), ("n", "p")])
def test_nested_rings_pass_in_either_order(tmp_path, inner, outer):
    rings = [RingDrawing(tap=inner, net="VSS" if inner == "p" else "VDD"),
             RingDrawing(tap=outer, net="VSS" if outer == "p" else "VDD", margin=1500)]
    result = run(tmp_path, Group(rings=rings))
    assert result.returncode == 0, result.stdout + result.stderr


# ---------------------------------------------------------------- contacts

def test_pitch_at_limit_passes(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(pitch=500)]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "widest contact pitch 0.500 um" in verdict(result, "left")


def test_pitch_just_over_limit_fails(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(pitch=505)]))
    assert result.returncode == 1
    assert "contact pitch 0.505 um" in verdict(result, "left")


@pytest.mark.parametrize("side, edge", [("left", "(-1.000, "), ("right", "(3.000, ")])
def test_widest_side_is_reported_either_way(tmp_path, side, edge):
    ring = RingDrawing(side_pitch={side: 700, "left" if side == "right" else "right": 450})
    line = verdict(run(tmp_path, Group(rings=[ring])), "left")
    assert "contact pitch 0.700 um along the side from " + edge in line


def test_uncontacted_ring_fails(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(contacts=False)]))
    assert result.returncode == 1
    assert "(uncontacted)" in verdict(result, "left")


# ---------------------------------------------------------------- net

def test_ring_on_wrong_net_fails(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(net="VDD")]))
    assert result.returncode == 1
    assert "the ring is on VDD, not on VSS" in verdict(result, "left")


def test_unlabelled_ring_fails(tmp_path):
    result = run(tmp_path, Group(rings=[RingDrawing(net="")]))
    assert result.returncode == 1
    assert "an unlabelled net, not on VSS" in verdict(result, "left")


# ---------------------------------------------------------------- groups

@pytest.mark.parametrize("order", [("left", "right"), ("right", "left")])
def test_two_groups_in_both_orders(tmp_path, order):
    entries = {"left": ("left", "n", "INP", "p", "VSS"), "right": ("right", "n", "INN", "p", "VSS")}
    groups = [Group(gate_net="INP"), Group(gate_net="INN", x=8000, rings=[])]
    result = run(tmp_path, *groups, ring_rules=[entries[name] for name in order])
    assert result.returncode == 1
    assert verdict(result, "left").startswith("PASS")
    assert verdict(result, "right").startswith("FAIL")
    assert result.stdout.splitlines()[-1] == "guard check: FAIL, 1 of 2 rings (right)"


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_foreign_transistor_in_the_ring_fails(tmp_path, polarity):
    groups = [Group(rings=[RingDrawing(margin=3000)]), Group(gate_net="CLK", polarity=polarity, x=3500, rings=[])]
    result = run(tmp_path, *groups)
    assert result.returncode == 1
    assert "holds transistors with gates on CLK (not its own ring)" in verdict(result, "left")


def test_dummy_on_the_ring_net_passes(tmp_path):
    groups = [Group(rings=[RingDrawing(margin=3000)]), Group(gate_net="VSS", x=3500, rings=[])]
    result = run(tmp_path, *groups)
    assert result.returncode == 0, result.stdout + result.stderr


def test_group_without_labelled_gates_fails(tmp_path):
    result = run(tmp_path, Group(gate_net="CLK"))
    assert result.returncode == 1
    assert "no n-type transistor has its gate on INP" in verdict(result, "left")


def test_group_of_other_polarity_is_not_taken(tmp_path):
    result = run(tmp_path, Group(), ring_rules=[("left", "p", "INP", "p", "VSS")])
    assert result.returncode == 1
    assert "no p-type transistor" in verdict(result, "left")


# ---------------------------------------------------------------- bad input

def test_missing_gds_fails(tmp_path):
    assert bad_input(check(tmp_path / "absent.gds", rules(tmp_path)))


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    assert bad_input(check(gds, rules(tmp_path)))


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    assert bad_input(check(gds, rules(tmp_path)))


def test_gds_without_the_cell_fails(tmp_path):
    gds = write(tmp_path / "other.gds", [Group()], cell_name="other")
    result = check(gds, rules(tmp_path))
    assert bad_input(result)
    assert "no cell guarded" in result.stderr


def test_missing_rules_fail(tmp_path):
    gds = write(tmp_path / "guarded.gds", [Group()])
    assert bad_input(check(gds, tmp_path / "absent.toml"))


def test_garbled_rules_fail(tmp_path):
    gds = write(tmp_path / "guarded.gds", [Group()])
    path = tmp_path / "rules.toml"
    path.write_text("kit = sky130A\n[[ring\n")
    assert bad_input(check(gds, path))


def test_unknown_kit_fails(tmp_path):
    gds = write(tmp_path / "guarded.gds", [Group()])
    result = check(gds, rules(tmp_path, kit="nokit"))
    assert bad_input(result)
    assert "nokit" in result.stderr


@pytest.mark.parametrize("line, word", [("polarity = \"n\"", "polarity"), ("tap      = \"p\"", "tap"),
                                        ("net      = \"VSS\"", "net"), ("gates    = [\"INP\"]", "gates")])
def test_ring_without_a_key_fails(tmp_path, line, word):
    gds = write(tmp_path / "guarded.gds", [Group()])
    path = rules(tmp_path)
    path.write_text(path.read_text().replace(line + "\n", ""))
    result = check(gds, path)
    assert bad_input(result)
    assert word in result.stderr


def test_rules_without_rings_fail(tmp_path):
    gds = write(tmp_path / "guarded.gds", [Group()])
    result = check(gds, rules(tmp_path, rings=()))
    assert bad_input(result)
    assert "no [[ring]]" in result.stderr


# ---------------------------------------------------------------- comparator

def test_comparator_rings_pass(tmp_path):
    built = subprocess.run([sys.executable, "-m", "odela.layout", str(tmp_path / "fia")],
                           cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr
    result = check(tmp_path / "fia" / "fia_comparator.gds", ROOT / "design" / "fia_comparator.guard.toml")
    assert result.returncode == 0, result.stdout + result.stderr
    assert [line.split()[:2] for line in result.stdout.splitlines()[:-1]] == [
        ["PASS", "fia_nmos:"], ["PASS", "fia_pmos:"]]
