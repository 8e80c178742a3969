# ----------------------------------------------------------------------------
# spice.py
# ngspice runs, corner headers and printed figures
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from odela import kit
from odela.kit import OdelaError

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = Path("signoff") / "comparator.limits.toml"

# A run that has not finished by then is stopped and counts as failed
RUN_TIMEOUT = 1800                                          # s

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# ngspice goes on after an aborted transient and can still exit 0
ABORT  = re.compile(r"(?i)timestep too small|simulation\(s\) aborted")

# A deck's own reason for quitting, as the benches echo it
REASON = re.compile(r"^(?:odela )?error: (.+)$")

# File name parts of the kit's resistor and capacitor corners
RC_PARAMETERS = {"nominal": "nom", "high": "high", "low": "low"}
RC_RESCAP     = {"nominal": "typical", "high": "high", "low": "low"}


# ---------------------------------------------------------------- ngspice

def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise OdelaError("ngspice is not on PATH")
    return path


def version(program):
    done = subprocess.run([program, "--version"], capture_output=True, text=True,
                          timeout=60)
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if done.returncode != 0 or not match:
        raise OdelaError("ngspice --version printed no version")
    return match.group(1)


# ---------------------------------------------------------------- corners

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "nominal"
    cap:     str = "nominal"


def load_corners(path=None):
    """The corners of the specification, by name, in the order given."""
    path  = Path(path) if path is not None else ROOT / LIMITS
    table = kit.read_toml(path, "specification")

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise OdelaError(f"{path}: no [[corner]] table")

    corners = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise OdelaError(f"{path}: a corner has no name")
        name = entry["name"]
        try:
            corner = Corner(name=name,
                            process=entry["process"],
                            vdd=kit.positive(entry["vdd"], f"{path}: corner {name} vdd"),
                            temp=kit.number(entry["temp"], f"{path}: corner {name} temp"),
                            res=entry.get("res", "nominal"),
                            cap=entry.get("cap", "nominal"))
        except KeyError as error:
            raise OdelaError(f"{path}: corner {name} has no {error.args[0]}")
        if corner.process not in kit.CORNERS:
            raise OdelaError(f"{path}: corner {name} has unknown process {corner.process!r}")
        for part in ("res", "cap"):
            if getattr(corner, part) not in RC_PARAMETERS:
                raise OdelaError(f"{path}: corner {name} has unknown {part} "
                                 f"{getattr(corner, part)!r}")
        if name in corners:
            raise OdelaError(f"{path}: corner {name} is given twice")
        corners[name] = corner
    return corners


def select_corners(names, supplies=(), path=None):
    """Corners by name, then every corner of the specification at each supply."""
    table = load_corners(path)
    if len(set(names)) != len(names):
        raise OdelaError("a corner is given twice")
    chosen = []
    for name in names:
        if name not in table:
            raise OdelaError(f"unknown corner {name!r}, the specification has "
                             f"{' '.join(table)}")
        chosen.append(table[name])

    for vdd in supplies:
        found = [corner for corner in table.values() if abs(corner.vdd - vdd) < 1e-9]
        if not found:
            raise OdelaError(f"no corner of the specification at {vdd:g} V")
        chosen.extend(corner for corner in found if corner not in chosen)
    return chosen


def header(corner, seed=1, mismatch=False, kit_name=kit.KIT_NAME):
    """Model section of a deck for one corner, built like the kit's own
    .lib sections, so that the resistor and capacitor corner can differ
    from the transistor one."""
    combined = kit.model_library(kit_name).parent
    res  = RC_PARAMETERS[corner.res]
    cap  = RC_PARAMETERS[corner.cap]
    pair = f"res_{RC_RESCAP[corner.res]}__cap_{RC_RESCAP[corner.cap]}"
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice",
             f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/{pair}.spice",
             f"rescap/{pair}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            raise OdelaError(f"kit file missing: {combined / name}")

    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".option seed={int(seed)}", f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs

@dataclass
class Result:
    folder:  Path
    output:  str
    figures: dict

    @property
    def log(self):
        return self.folder / "run.log"


def figures(output):
    """Every 'name = number' line, the last one of a name winning. A value
    that is not a finite number is no figure."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def run(deck, folder, program=None, timeout=RUN_TIMEOUT):
    """Run one deck in batch in its own folder, with one thread.

    The deck and its log are kept in the folder. A run that exits non-zero,
    aborts a transient or is stopped raises an error naming its log.
    """
    program = program or ngspice()
    folder  = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spinit().read_text()
                                       + "set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    log = folder / "run.log"

    try:
        done = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as stopped:
        log.write_text(_text(stopped.stdout) + _text(stopped.stderr))
        raise OdelaError(f"ngspice did not finish within {timeout} s, see {log}")
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        reasons = [match.group(1) for line in done.stdout.splitlines()
                   if (match := REASON.match(line.strip()))]
        reason = f": {reasons[0]}" if reasons else ""
        raise OdelaError(f"ngspice failed (exit {done.returncode}){reason}, see {log}")
    aborted = ABORT.search(output)
    if aborted:
        raise OdelaError(f"ngspice aborted a transient ({aborted.group(0)}), see {log}")
    return Result(folder, output, figures(done.stdout))


def _text(data):
    if data is None:
        return ""
    return data.decode(errors="replace") if isinstance(data, bytes) else data
