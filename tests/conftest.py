# ----------------------------------------------------------------------------
# conftest.py
# Shared fixtures of the test suite
# ----------------------------------------------------------------------------

import copy
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "fia_comparator.toml"


@pytest.fixture
def root():
    return ROOT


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
