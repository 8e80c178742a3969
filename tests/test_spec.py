# ----------------------------------------------------------------------------
# test_spec.py
# Sizing specification and the bad inputs of odela size
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT, one_line_error
from odela import spec
from odela.kit import OdelaError

CASE = ROOT / "tests" / "cases" / "size_tt.toml"
MAIN = ROOT / "specs" / "comparator.toml"


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def variant(tmp_path, old, new, name="spec.toml"):
    text = CASE.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------- good files

def test_committed_specification_loads(in_root):
    loaded = spec.load(MAIN)
    assert loaded.objective.name == "noise"
    assert loaded.objective.high == 450
    assert {item.row.name for item in loaded.constraints} == \
        {"delay", "energy", "area", "sense", "offset_sigma"}
    assert [floor.name for floor in loaded.floors] == ["gain_int"]
    assert loaded.study == {"tran_corners": ("tt", "sf", "ss_1v08", "ff_1v32"),
                            "noise_corners": ("tt", "ss_1v08")}


def test_limits_are_read_from_the_limits_file(in_root, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "comparator.limits.toml").read_text()
                      .replace("max    = 1\nunit   = \"pJ\"", "max    = 0.8\nunit   = \"pJ\""))
    path = variant(tmp_path, 'limits = "signoff/comparator.limits.toml"', f'limits = "{limits}"')
    energy = next(item for item in spec.load(path).constraints if item.row.name == "energy")
    assert energy.row.high == 0.8
    assert energy.row.target(energy.model_margin) == ("max", pytest.approx(0.55))


def test_margins_tighten_both_senses():
    high = spec.Row("delay", None, 5.0, "ns")
    low  = spec.Row("sense", 1.0, None, "")
    assert high.target(0.3) == ("max", pytest.approx(4.7))
    assert low.target(0.5) == ("min", pytest.approx(1.5))


# ---------------------------------------------------------------- bad files

BAD = {
    "garbled":          ("[objective]", "[objective", "not valid TOML"),
    "unknown_key":      ("grid   = 0.005", "grid   = 0.005\nspeed  = 3", "unknown key"),
    "unknown_device":   ('devices = ["MI1", "MI2"]', 'devices = ["MI1", "MZ9"]', "unknown device"),
    "unknown_field":    ('field   = "w"\nrange   = [4.0, 12.0]', 'field   = "m"\nrange   = [4.0, 12.0]', "is not one of"),
    "width_below_kit":  ("range   = [5.0, 16.0]", "range   = [0.8, 16.0]", "outside the kit"),
    "length_below_kit": ('field   = "w"\nrange   = [4.0, 12.0]', 'field   = "l"\nrange   = [0.3, 0.5]', "outside the kit"),
    "side_below_kit":   ("range      = [2.0, 3.5]", "range      = [1.5, 3.5]", "outside the kit"),
    "length_past_tables": ('field   = "w"\nrange   = [4.0, 12.0]', 'field   = "l"\nrange   = [0.35, 1.5]', "outside the tables"),
    "length_off_grid":  ('field   = "w"\nrange   = [4.0, 12.0]', 'field   = "l"\nrange   = [0.35, 0.455]', "off the 0.01 um grid"),
    "few_evaluations":  ("evaluations = 10", "evaluations = 5", "plus 2"),
    "off_grid":         ("range   = [5.0, 16.0]", "range   = [5.0, 16.002]", "off the"),
    "committed_outside": ("range      = [7.0, 12.0]", "range      = [7.0, 9.0]", "leaves out the committed"),
    "empty_range":      ("range      = [7.0, 12.0]", "range      = [12.0, 7.0]", "is empty"),
    "stretch_row":      ('row          = "sense"', 'row          = "kickback"', "no binding row"),
    "no_row":           ('row          = "sense"', 'row          = "speed"', "no binding row"),
    "loosening_margin": ("model_margin = 0.25", "model_margin = -0.05", "may only tighten"),
    "unknown_corner":   ('points = [["tt", 0.3]]', 'points = [["nokit", 0.3]]', "known corner"),
    "missing_limits":   ('limits = "signoff/comparator.limits.toml"', 'limits = "signoff/none.toml"', "limits file not found"),
    "wrong_cell":       ('cell   = "fia_comparator"', 'cell   = "nokit"', "knows only the cell"),
    "study_corner":     ('tran_corners  = ["tt"]', 'tran_corners  = ["tt", "nokit"]', "unknown corner nokit"),
    "study_key":        ('noise_corners = ["tt"]', 'noise_corners = ["tt"]\nseconds = 60', "unknown key seconds"),
    "study_no_corner":  ('noise_corners = ["tt"]', 'noise_corners = []', "must be a list of names"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_specification_is_refused(in_root, tmp_path, case):
    old, new, reason = BAD[case]
    with pytest.raises(OdelaError, match=reason):
        spec.load(variant(tmp_path, old, new))


@pytest.mark.parametrize("case", ["garbled", "unknown_device", "width_below_kit", "no_row",
                                  "missing_limits"])
def test_bad_specification_writes_nothing(odela, tmp_path, case):
    old, new, _ = BAD[case]
    path = variant(tmp_path, old, new)
    out = tmp_path / "out"
    result = odela("size", "fia-comparator", "--spec", path, "--trials", "0",
                   "--out", out, "--no-check")
    assert one_line_error(result), result.stderr
    assert not out.exists()


def test_missing_specification(odela, tmp_path):
    result = odela("size", "fia-comparator", "--spec", tmp_path / "none.toml",
                   "--out", tmp_path / "out")
    assert one_line_error(result)
    assert "not found" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments", [["nokit-comparator"],
                                       ["fia-comparator", "--trials", "1", "--no-check"],
                                       ["fia-comparator", "--trials", "-1"],
                                       ["fia-comparator", "--kit", "nokit"]])
def test_bad_size_arguments(odela, tmp_path, arguments):
    result = odela("size", *arguments, "--spec", CASE, "--out", tmp_path / "out")
    assert one_line_error(result), result.stderr
    assert not (tmp_path / "out").exists()


def test_members_that_differ_are_refused(in_root, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text((ROOT / "design" / "fia_comparator.toml").read_text()
                      .replace('MI2   = { type = "pfet_01v8_lvt",  w = 8.0',
                               'MI2   = { type = "pfet_01v8_lvt",  w = 7.0'))
    path = variant(tmp_path, 'sizing = "design/fia_comparator.toml"', f'sizing = "{sizing}"')
    with pytest.raises(OdelaError, match="differ"):
        spec.load(path)


def test_least_start_evaluations_are_taken(in_root, tmp_path):
    loaded = spec.load(variant(tmp_path, "evaluations = 10", "evaluations = 6"))
    assert loaded.start["evaluations"] == len(loaded.variables) + 2
