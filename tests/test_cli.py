# ----------------------------------------------------------------------------
# test_cli.py
# Tests of the command line
# ----------------------------------------------------------------------------

import pytest

from conftest import one_line_error


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("arguments", [
    [],
    ["bogus"],
    ["netlist", "--sizing", "absent.toml"],
    ["netlist", "--kit", "nokit"],
    ["netlist", "--jobs", "0"],
    ["netlist", "--seed", "seven"],
    ["model", "--corner", "xx"],
    ["model", "--vdd", "abc"],
    ["model", "--vdd", "0"],
    ["layout"],
])
def test_bad_input_gives_one_line(odela, arguments):
    assert one_line_error(odela(*arguments))


def test_garbled_sizing_gives_one_line(odela, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[device]\nMXP = { w = \n")
    for command in ("netlist", "model"):
        result = odela(command, "--sizing", garbled)
        assert one_line_error(result)
        assert "garbled.toml" in result.stderr


# ---------------------------------------------------------------- commands

def test_netlist_takes_jobs_and_seed(odela, tmp_path):
    result = odela("netlist", "--out", tmp_path, "--jobs", "2", "--seed", "7")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "fia_comparator.spice").is_file()


def test_model_prints_a_table(odela, tables):
    result = odela("model", "--corner", "tt", "--vdd", "1.08", "--lut", tables,
                   "--jobs", "1", "--seed", "3")
    assert result.returncode == 0, result.stderr
    rows = {line.split("  ")[1].strip(): line for line in result.stdout.splitlines()[1:]}
    for name in ("gain at T_int", "latch enable after CLK", "noise total",
                 "offset sigma total", "energy", "delay", "area"):
        assert name in rows


def test_layout_refuses_another_sizing(odela, tmp_path, write_sizing):
    changed = write_sizing(lambda sizing: sizing["capacitor"]["CRES"].update(w=5.0, l=5.0))
    build = tmp_path / "build"
    result = odela("layout", build, "--sizing", changed)
    assert one_line_error(result)
    assert "--force" in result.stderr
    assert not build.exists()


# ---------------------------------------------------------------- nothing lost

def test_error_keeps_what_was_written(odela, tmp_path, write_sizing):
    out = tmp_path / "fia"
    assert odela("netlist", "--out", out).returncode == 0
    good = (out / "fia_comparator.spice").read_text()

    bad = write_sizing(lambda sizing: sizing["device"]["MH"].update(l=0.2))
    result = odela("netlist", "--sizing", bad, "--out", out)
    assert one_line_error(result)
    assert (out / "fia_comparator.spice").read_text() == good
    assert [path.name for path in out.iterdir()] == ["fia_comparator.spice"]


# ---------------------------------------------------------------- inputs refused before work

@pytest.mark.parametrize("vcm, vdd", [("2", "1.2"), ("1.2", "1.2"), ("1.1", "1.08")])
def test_model_refuses_common_mode_outside_supply(odela, tables, vcm, vdd):
    result = odela("model", "--vcm", vcm, "--vdd", vdd)
    assert one_line_error(result), result.stderr
    assert "outside" in result.stderr
    assert result.stdout == ""


def test_model_takes_common_mode_just_inside_supply(odela, tables):
    assert odela("model", "--vcm", "0.9").returncode == 0


@pytest.mark.parametrize("block", ["out", "device", "table"])
def test_lut_refuses_unwritable_folder_before_sweeping(odela, tmp_path, block):
    out = tmp_path / "lut"
    if block == "out":
        out.write_text("a file where the folder should be")
    elif block == "device":
        out.mkdir()
        (out / "nfet_01v8_lvt").write_text("a file")
    else:
        (out / "nfet_01v8_lvt" / "tt.npz").mkdir(parents=True)
    result = odela("lut", "nfet_01v8_lvt", "--corners", "tt", "--l", "0.35", "--out", out)
    assert one_line_error(result), result.stderr
    assert "cannot write" in result.stderr
    if out.is_dir():
        assert not list(out.glob(".lut-*"))
