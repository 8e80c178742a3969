# ----------------------------------------------------------------------------
# conftest.py
# Shared fixtures of the test suite
# ----------------------------------------------------------------------------

import copy
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
SIZING  = ROOT / "design" / "fia_comparator.toml"
BENCH   = ROOT / "benches" / "tran.sp"
NETLIST = ROOT / "build" / "fia" / "fia_comparator.spice"
FIGURE  = re.compile(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)")
ABORT   = re.compile(r"(?i)error|timestep too small|aborted")
TABLES  = ROOT / "build" / "lut"
MODEL_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8")


@pytest.fixture
def root():
    return ROOT


@pytest.fixture(scope="session")
def tables():
    """The tt tables of odela lut that the hand model reads, built by make lut."""
    missing = [device for device in MODEL_DEVICES
               if not (TABLES / device / "tt.npz").is_file()]
    if missing:
        pytest.fail(f"no tt table of {', '.join(missing)} under {TABLES}; run make lut")
    return TABLES


@pytest.fixture
def sizing():
    with open(SIZING, "rb") as handle:
        return tomllib.load(handle)


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    return repr(value)


def dump_sizing(sizing):
    lines = []
    for table, entries in sizing.items():
        lines.append(f"[{table}]")
        for name, value in entries.items():
            if isinstance(value, dict):
                fields = ", ".join(f"{key} = {_toml_value(item)}"
                                   for key, item in value.items())
                lines.append(f"{name} = {{ {fields} }}")
            else:
                lines.append(f"{name} = {_toml_value(value)}")
        lines.append("")
    return "\n".join(lines)


@pytest.fixture
def write_sizing(tmp_path, sizing):
    """Write the committed sizing, changed by a function, into tmp_path."""

    def write(change=None, name="sizing.toml"):
        changed = copy.deepcopy(sizing)
        if change is not None:
            change(changed)
        path = tmp_path / name
        path.write_text(dump_sizing(changed))
        return path

    return write


@pytest.fixture
def odela():
    """Run the command line in a subprocess, from the project root."""

    def run(*arguments, env=None, cwd=ROOT):
        environment = dict(os.environ if env is None else env)
        return subprocess.run([sys.executable, "-m", "odela", *map(str, arguments)],
                              cwd=cwd, env=environment, capture_output=True,
                              text=True, timeout=120)

    return run


def one_line_error(result):
    lines = result.stderr.splitlines()
    return (result.returncode == 2 and len(lines) == 1
            and lines[0].startswith("odela: error: ")
            and "Traceback" not in result.stderr)


def run_tran_bench(folder, needed, body=None, title="tran bench at tt", corner="tt"):
    """Run the tran bench on the built schematic with the kit models.

    body replaces the bench text after its title line. The run fails when
    ngspice, the kit, the netlist or any needed figure is missing, and when
    ngspice exits with an error or aborts a transient.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    combined = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        pytest.fail(f"no sky130 library under PDK_ROOT ({combined})")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; run make first")

    if body is None:
        body = BENCH.read_text().split("\n", 1)[1]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((combined / "spinit").read_text())
    (folder / "bench.sp").write_text(f"* {title}\n.lib {combined}/sky130.lib.spice {corner}\n"
                                     f".include {NETLIST}\n{body}")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=900)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    missing = [name for name in needed if name not in figures]
    log = done.stdout + done.stderr
    errors = [line for line in log.splitlines() if ABORT.search(line)]
    if done.returncode != 0 or missing or errors:
        pytest.fail(f"{title} gave no {', '.join(missing) or 'clean exit'}:\n"
                    + "\n".join(errors[:3]) + "\n" + log[-3000:])
    return figures



def fake_ngspice(folder, body):
    """Folder holding an ngspice stand-in that answers --version and then
    runs the shell body, to put in front of PATH."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      'if [ "$1" = "--version" ]; then\n'
                      '    echo "** ngspice-45 : Circuit level simulation program"\n'
                      "    exit 0\n"
                      "fi\n" + body)
    script.chmod(0o755)
    return folder
