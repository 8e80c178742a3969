# ----------------------------------------------------------------------------
# kit.py
# PDK paths, device table and matching constants
# ----------------------------------------------------------------------------

import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class OdelaError(Exception):
    """Bad input, reported as one line by the command line."""


# ---------------------------------------------------------------- numbers

def number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise OdelaError(f"{label} must be a number, not {value!r}")
    return float(value)


def positive(value, label):
    value = number(value, label)
    if value <= 0:
        raise OdelaError(f"{label} must be positive, not {value:g}")
    return value


def read_toml(path, what):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise OdelaError(f"{what} not found: {path}")
    except tomllib.TOMLDecodeError as error:
        raise OdelaError(f"{path}: not valid TOML ({error})")
    except OSError as error:
        raise OdelaError(f"{path}: {error.strerror}")


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise OdelaError(f"cannot read {what} {path}: {error.strerror}")


KIT_NAME = "sky130A"
CORNERS  = ("tt", "ss", "ff", "sf", "fs")


# ---------------------------------------------------------------- devices

@dataclass(frozen=True)
class Device:
    name:  str
    kind:  str      # nfet, pfet or mim
    w_min: float    # um
    l_min: float    # um

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# The MIM minimum is the wmin and lmin of sky130_fd_pr__cap_mim_m3_1 in
# libs.tech/magic/sky130A.tcl, which a test reads back.
DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8_lvt", "nfet", 0.42, 0.35),
        Device("pfet_01v8_lvt", "pfet", 0.42, 0.35),
        Device("nfet_01v8",     "nfet", 0.42, 0.15),
        Device("pfet_01v8",     "pfet", 0.42, 0.15),
        Device("cap_mim_m3_1",  "mim",  2.00, 2.00),
    )
}


def check_kit(kit=KIT_NAME):
    if kit != KIT_NAME:
        raise OdelaError(f"unknown kit '{kit}', this tool knows only {KIT_NAME}")
    return kit


def device(name, kit=KIT_NAME):
    check_kit(kit)
    name = name.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise OdelaError(f"unknown device '{name}' in kit {kit}")
    return DEVICES[name]


# ---------------------------------------------------------------- paths

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise OdelaError("PDK_ROOT is not set")
    return Path(root)


def kit_root(kit=KIT_NAME):
    check_kit(kit)
    path = pdk_root() / kit
    if not path.is_dir():
        raise OdelaError(f"kit {kit} not found at {path}")
    return path


def _existing(path):
    if not path.is_file():
        raise OdelaError(f"kit file missing: {path}")
    return path


def model_library(kit=KIT_NAME):
    return _existing(kit_root(kit) / "libs.tech/combined/sky130.lib.spice")


def spinit(kit=KIT_NAME):
    return _existing(kit_root(kit) / "libs.tech/combined/spinit")


def magicrc(kit=KIT_NAME):
    return _existing(kit_root(kit) / f"libs.tech/magic/{kit}.magicrc")


def magic_tech_script(kit=KIT_NAME):
    return _existing(kit_root(kit) / f"libs.tech/magic/{kit}.tcl")


def global_models(kit=KIT_NAME):
    return _existing(kit_root(kit) / "libs.tech/combined/continuous/models_global.spice")


# ---------------------------------------------------------------- matching

MISMATCH_PATTERN = re.compile(
    r"^\+?\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


@lru_cache(maxsize=None)
def _mismatch_table(path):
    text = Path(path).read_text()
    table = {}
    for name, value in MISMATCH_PATTERN.findall(text):
        try:
            table[name] = float(value)
        except ValueError:
            raise OdelaError(f"{path}: unreadable matching constant for {name}: {value}")
    return table


def mismatch_constants(kit=KIT_NAME):
    """Threshold matching constants A_VT in V*um, keyed by device name."""
    table = _mismatch_table(str(global_models(kit)))
    if not table:
        raise OdelaError(f"no sw_mm_vth0 matching constants in {global_models(kit)}")
    return dict(table)


def avt(name, kit=KIT_NAME):
    name = device(name, kit).name
    table = mismatch_constants(kit)
    if name not in table:
        raise OdelaError(f"no matching constant for {name} in {global_models(kit)}")
    return table[name]
