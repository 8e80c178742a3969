# ----------------------------------------------------------------------------
# netlist.py
# Sizing checks and schematic netlist rendering
# ----------------------------------------------------------------------------

import math
import os
import re
import tempfile
from pathlib import Path

import jinja2

from odela import kit
from odela.kit import OdelaError

PACKAGE      = Path(__file__).resolve().parent
ROOT         = PACKAGE.parent
TEMPLATE     = PACKAGE / "templates" / "fia_comparator.spice.j2"
CELL         = "fia_comparator"
SIZING       = Path("design") / "fia_comparator.toml"
PORTS        = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
FET_KEYS     = {"type", "w", "l", "nf"}
MIM_KEYS     = {"w", "l"}
MIM_DEVICE   = "cap_mim_m3_1"


# ---------------------------------------------------------------- reading

def load_sizing(path):
    return kit.read_toml(path, "sizing file")


def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def template_names(template=TEMPLATE):
    """Device and capacitor names that the template instantiates."""
    text = Path(template).read_text()
    fets = re.findall(r'fet\(\s*"(\w+)"', text)
    mims = re.findall(r'mim\(\s*"(\w+)"', text)
    return fets, mims


# ---------------------------------------------------------------- checks

def _table(sizing, key, path):
    table = sizing.get(key)
    if not isinstance(table, dict) or not table:
        raise OdelaError(f"{path}: missing or empty [{key}] table")
    return table


def _check_keys(where, entry, keys):
    if not isinstance(entry, dict):
        raise OdelaError(f"{where} is not a table")
    missing = keys - entry.keys()
    if missing:
        raise OdelaError(f"{where} lacks {', '.join(sorted(missing))}")
    extra = entry.keys() - keys
    if extra:
        raise OdelaError(f"{where} has unknown key {', '.join(sorted(extra))}")


def _check_fet(name, entry, path):
    where = f"{path}: device {name}"
    _check_keys(where, entry, FET_KEYS)

    if not isinstance(entry["type"], str):
        raise OdelaError(f"{where}: type must be a device name")
    fet = kit.device(entry["type"])
    if fet.kind not in ("nfet", "pfet"):
        raise OdelaError(f"{where}: {fet.name} is not a transistor")

    for key in ("w", "l"):
        if not _number(entry[key]):
            raise OdelaError(f"{where}: {key} must be a number, not {entry[key]!r}")
    nf = entry["nf"]
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise OdelaError(f"{where}: nf must be a positive integer, not {nf!r}")

    if entry["l"] < fet.l_min:
        raise OdelaError(f"{where}: l = {entry['l']} um is below the "
                         f"{fet.name} minimum of {fet.l_min} um")

    # Each finger must meet the minimum width, since w is the total.
    if entry["w"] / nf < fet.w_min:
        raise OdelaError(f"{where}: w/nf = {entry['w'] / nf:g} um is below the "
                         f"{fet.name} minimum of {fet.w_min} um")


def _check_mim(name, entry, path):
    where = f"{path}: capacitor {name}"
    mim = kit.device(MIM_DEVICE)
    _check_keys(where, entry, MIM_KEYS)

    for key, minimum in (("w", mim.w_min), ("l", mim.l_min)):
        value = entry[key]
        if not _number(value):
            raise OdelaError(f"{where}: {key} must be a number, not {value!r}")
        if value < minimum:
            raise OdelaError(f"{where}: {key} = {value} um is below the "
                             f"{mim.model} minimum of {minimum} um")


def check_sizing(sizing, path=SIZING, template=TEMPLATE):
    devices    = _table(sizing, "device", path)
    capacitors = _table(sizing, "capacitor", path)
    fets, mims = template_names(template)

    for names, table, label in ((fets, devices, "device"),
                                (mims, capacitors, "capacitor")):
        missing = [name for name in names if name not in table]
        if missing:
            raise OdelaError(f"{path}: {label} {', '.join(missing)} missing")
        unused = sorted(set(table) - set(names))
        if unused:
            raise OdelaError(f"{path}: {label} {', '.join(unused)} "
                             f"not in the template")

    for name in fets:
        _check_fet(name, devices[name], path)
    for name in mims:
        _check_mim(name, capacitors[name], path)
    return sizing


# ---------------------------------------------------------------- rendering

def _source_name(path):
    path = Path(path)
    if path.is_absolute():
        try:
            return path.relative_to(Path.cwd()).as_posix()
        except ValueError:
            return path.as_posix()
    return path.as_posix()


def render(sizing, source, template=TEMPLATE):
    template = Path(template)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template.parent)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        return environment.get_template(template.name).render(
            device=sizing["device"],
            capacitor=sizing["capacitor"],
            source=source,
        )
    except jinja2.UndefinedError as error:
        raise OdelaError(f"{template.name}: {error.message}")


def write_atomic(path, text):
    """Write through a temporary file, so an error never leaves a half file."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(
            dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
        try:
            umask = os.umask(0)
            os.umask(umask)
            os.fchmod(handle, 0o666 & ~umask)
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.replace(temporary, path)
        except BaseException:
            os.unlink(temporary)
            raise
    except OSError as error:
        raise OdelaError(f"cannot write {path}: {error.strerror}")
    return path


def build(sizing_path=SIZING, out=Path("build") / "fia", template=TEMPLATE):
    sizing = check_sizing(load_sizing(sizing_path), sizing_path, template)
    text   = render(sizing, _source_name(sizing_path), template)
    return write_atomic(Path(out) / f"{CELL}.spice", text)
