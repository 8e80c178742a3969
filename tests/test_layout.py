# ----------------------------------------------------------------------------
# test_layout.py
# Tests of the layout generator
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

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
