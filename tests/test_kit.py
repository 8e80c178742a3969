# ----------------------------------------------------------------------------
# test_kit.py
# Tests of the PDK paths, device table and constants
# ----------------------------------------------------------------------------

import os
import re

import pytest

from odela import kit
from odela.kit import OdelaError
from conftest import one_line_error


# ---------------------------------------------------------------- names

def test_unknown_kit_fails():
    with pytest.raises(OdelaError, match="nokit"):
        kit.check_kit("nokit")
    with pytest.raises(OdelaError, match="nokit"):
        kit.model_library("nokit")


def test_unknown_kit_on_the_command_line(odela):
    result = odela("model", "--kit", "nokit")
    assert one_line_error(result)
    assert "nokit" in result.stderr


def test_unknown_device_fails():
    with pytest.raises(OdelaError, match="nofet_01v8"):
        kit.device("nofet_01v8")
    with pytest.raises(OdelaError, match="nokit"):
        kit.device("nfet_01v8_lvt", kit="nokit")


def test_device_table():
    for name in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        assert (kit.device(name).w_min, kit.device(name).l_min) == (0.42, 0.35)
    for name in ("nfet_01v8", "pfet_01v8"):
        assert (kit.device(name).w_min, kit.device(name).l_min) == (0.42, 0.15)
    assert kit.device("sky130_fd_pr__pfet_01v8_lvt").model == "sky130_fd_pr__pfet_01v8_lvt"
    assert kit.CORNERS == ("tt", "ss", "ff", "sf", "fs")


# ---------------------------------------------------------------- PDK_ROOT

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(OdelaError, match="PDK_ROOT"):
        kit.pdk_root()


def test_missing_pdk_root_on_the_command_line(odela):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = odela("model", env=environment)
    assert one_line_error(result)
    assert "PDK_ROOT" in result.stderr


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OdelaError, match="not found"):
        kit.kit_root()


def test_kit_files_exist():
    for path in (kit.model_library(), kit.spinit(), kit.magicrc(), kit.global_models()):
        assert path.is_file()


# ---------------------------------------------------------------- constants

def _file_value(text, name):
    line = next(line for line in text.splitlines() if f"sw_mm_vth0_sky130_fd_pr__{name} " in line)
    return float(line.split("=")[1].split(";")[0])


def test_mismatch_constants_equal_the_file():
    text  = kit.global_models().read_text()
    table = kit.mismatch_constants()
    for name in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"):
        assert table[name] == _file_value(text, name)
    assert kit.avt("nfet_01v8_lvt") == pytest.approx(5.456e-03, rel=1e-9)
    assert kit.avt("pfet_01v8_lvt") == pytest.approx(1.089e-02, rel=1e-9)


def test_missing_mismatch_constants_fail(monkeypatch, tmp_path):
    models = tmp_path / "sky130A/libs.tech/combined/continuous"
    models.mkdir(parents=True)
    (models / "models_global.spice").write_text(".param\n+ sw_mm_tox_lv = 1e-3\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OdelaError, match="no sw_mm_vth0"):
        kit.mismatch_constants()
    with pytest.raises(OdelaError):
        kit.avt("nfet_01v8_lvt")


def _magic_minimum(name):
    text  = kit.magic_tech_script().read_text()
    block = re.search(rf"proc sky130::sky130_fd_pr__{name}_defaults .*?\}}\s*\}}", text, re.S)
    assert block, name
    values = dict(re.findall(r"\b([wl]min) ([0-9.]+)", block.group(0)))
    return float(values["wmin"]), float(values["lmin"])


def test_minimum_sizes_against_magic():
    mim = kit.device("cap_mim_m3_1")
    assert _magic_minimum("cap_mim_m3_1") == (mim.w_min, mim.l_min)
    for name in ("pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"):
        fet = kit.device(name)
        assert _magic_minimum(name) == (fet.w_min, fet.l_min)
