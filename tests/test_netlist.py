# ----------------------------------------------------------------------------
# test_netlist.py
# Tests of the sizing checks and the netlist
# ----------------------------------------------------------------------------

import re

import pytest

from odela import kit, netlist
from odela.kit import OdelaError


@pytest.fixture
def rendered(root, sizing):
    checked = netlist.check_sizing(sizing, "design/fia_comparator.toml")
    return netlist.render(checked, "design/fia_comparator.toml")


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def _set(table, name, **values):
    def change(sizing):
        sizing[table][name].update(values)
    return change


# ---------------------------------------------------------------- rendering

def test_no_multiplier(rendered):
    assert not re.search(r"\bm\s*=", rendered, re.IGNORECASE)


def test_port_order(rendered, sizing):
    header = next(line for line in rendered.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["fia_comparator", *netlist.PORTS]
    assert list(netlist.PORTS) == ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
    assert sizing["cell"]["ports"] == list(netlist.PORTS)


def test_every_device_from_the_kit(rendered, sizing):
    instances = _instances(rendered)
    assert len(instances) == len(sizing["device"]) + len(sizing["capacitor"])
    for fields in instances:
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        assert kit.device(model).model == model


def test_sizes_reach_the_netlist(rendered, sizing):
    line = next(fields for fields in _instances(rendered) if fields[0] == "XMI2")
    entry = sizing["device"]["MI2"]
    assert line[1:6] == ["B", "XN", "tail", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
    assert line[6:] == [f"w={entry['w']}", f"l={entry['l']}", f"nf={entry['nf']}"]


def test_source_is_the_relative_path(rendered):
    assert "Generated from design/fia_comparator.toml " in rendered


def test_committed_netlist_is_current(root, rendered):
    # Absence of the committed copy must fail here, never skip.
    committed = root / "design" / "fia_comparator.spice"
    assert committed.read_text() == rendered


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("change, passes", [
    (_set("device", "MXP", w=0.41), False),
    (_set("device", "MXP", w=0.42), True),
    (_set("device", "MCK1P", w=0.83, nf=2), False),
    (_set("device", "MCK1P", w=0.84, nf=2), True),
    (_set("device", "MXP", l=0.34), False),
    (_set("device", "MXP", l=0.35), True),
    (_set("device", "MRN", l=0.14), False),
    (_set("device", "MRN", l=0.15), True),
    (_set("capacitor", "CXP", w=1.99), False),
    (_set("capacitor", "CXP", l=1.99), False),
    (_set("capacitor", "CXP", w=2.0, l=2.0), True),
])
def test_minimum_sizes(write_sizing, change, passes):
    path = write_sizing(change)
    if passes:
        netlist.check_sizing(netlist.load_sizing(path), path)
    else:
        with pytest.raises(OdelaError, match="minimum"):
            netlist.check_sizing(netlist.load_sizing(path), path)


@pytest.mark.parametrize("change, message", [
    (_set("device", "MXP", nf=0), "nf"),
    (_set("device", "MXP", nf=1.5), "nf"),
    (_set("device", "MXP", nf=True), "nf"),
    (_set("device", "MXP", w="wide"), "number"),
    (_set("device", "MXP", type="nofet_01v8"), "unknown device"),
    (_set("device", "MXP", type="cap_mim_m3_1"), "not a transistor"),
    (_set("device", "MXP", m=2), "unknown key"),
    (lambda sizing: sizing["device"]["MXP"].pop("l"), "lacks l"),
    (lambda sizing: sizing["device"].pop("MXP"), "MXP missing"),
    (lambda sizing: sizing["capacitor"].pop("CRES"), "CRES missing"),
    (lambda sizing: sizing["capacitor"]["CXN"].pop("w"), "lacks w"),
    (lambda sizing: sizing["device"].update(MEXTRA=dict(sizing["device"]["MXP"])),
     "not in the template"),
    (lambda sizing: sizing.pop("capacitor"), r"\[capacitor\]"),
])
def test_missing_or_garbled_entry_fails(write_sizing, change, message):
    path = write_sizing(change)
    with pytest.raises(OdelaError, match=message):
        netlist.check_sizing(netlist.load_sizing(path), path)


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[device\nMXP = { w = 0.42,\n")
    with pytest.raises(OdelaError, match="not valid TOML"):
        netlist.load_sizing(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OdelaError, match="not found"):
        netlist.load_sizing(tmp_path / "absent.toml")


# ---------------------------------------------------------------- writing

def test_build_writes_the_netlist(tmp_path, root):
    path = netlist.build(root / "design" / "fia_comparator.toml", tmp_path / "fia")
    assert path == tmp_path / "fia" / "fia_comparator.spice"
    assert path.read_text().startswith("* ---")
    assert list(path.parent.iterdir()) == [path]


def test_error_keeps_the_old_netlist(tmp_path, write_sizing):
    out = tmp_path / "fia"
    out.mkdir()
    old = out / "fia_comparator.spice"
    old.write_text("previous netlist\n")
    path = write_sizing(_set("device", "MXP", w=0.1))
    with pytest.raises(OdelaError):
        netlist.build(path, out)
    assert old.read_text() == "previous netlist\n"
    assert list(out.iterdir()) == [old]
