#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lut_speed.py
# odela lut speed against a serial ngspice sweep
# ----------------------------------------------------------------------------
# Run it with the Python of the pygmid venv, because pygmid is imported here.
# odela runs under the Python named by ODELA_PYTHON.

import hashlib
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pygmid
from pygmid.sweep.config import Config

ROOT          = Path(__file__).resolve().parents[1]
CONFIGS       = ROOT / "runs/lut_speed"
REPORT        = ROOT / "runs/lut_speed.txt"
PDK_ROOT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED      = PDK_ROOT / "sky130A/libs.tech/combined"
ODELA_PYTHON  = os.environ.get("ODELA_PYTHON", "/tmp/venv/bin/python")

CORNERS       = ("tt", "ss", "ff", "sf", "fs")
DEVICES       = ("nfet_01v8_lvt", "pfet_01v8_lvt")
DEFAULT_VDD   = "1.2"
DEFAULT_L     = "0.35,0.5,1.0"
DEFAULT_SHAPE = (3, 6, 7, 49, 49)   # L, W, VSB, VDS, VGS of the default command
ROUNDS        = 3
LOAD_LIMIT    = 2.0                 # one-minute load average
LOAD_WAIT     = 600                 # s
RUN_TIMEOUT   = 7200                # s
FREQUENCY     = 1.0                 # Hz, pygmid's noise frequency
CURRENT_MIN   = 1e-9                # A, smallest current compared
AGREEMENT     = 1e-6                # largest relative difference accepted

# The op values that pygmid saves, under their ngspice BSIM4 names (its cjd
# and cjs are capbd and capbs).
OP_VALUES = ("id", "vth", "igd", "igs", "gm", "gmbs", "gds", "cgg", "cgs", "cgd",
             "cgb", "cdd", "cdg", "css", "csg", "capbd", "capbs")
COMPARED  = ("id", "gm", "gds", "sth", "sfl")

RAW_NAME    = re.compile(r"@m\.x([np])(\d+)\.\w+\[(\w+)\]")
NOISE_LINE  = re.compile(r"^onoise\.m\.x([np])(\d+)\.\w+\.(id|1overf)\s*=\s*(\S+)\s*$")
CORNER_LINE = re.compile(r"^lutcorner (\w+)\s*$")
VSB_LINE    = re.compile(r"^lutvsb (\d+)\s*$")
POINT_LINE  = re.compile(r"^lutpoint (\S+) (\S+)\s*$")


def fail(message):
    sys.exit(f"lut_speed: {message}")


# ---------------------------------------------------------------- grid

@dataclass(frozen=True)
class Grid:
    vdd:         float
    step:        float
    vsb:         tuple
    lengths:     tuple
    width:       int
    temperature: float

    @property
    def bias(self):
        return np.round(np.arange(self.count + 1) * self.step, 9)

    @property
    def count(self):
        return int(round(self.vdd / self.step))

    @property
    def shape(self):
        return (len(self.lengths), 1, len(self.vsb), self.count + 1, self.count + 1)

    def points(self):
        return int(np.prod(self.shape))


def read_grid():
    """The sweep grid as pygmid reads it from the five corner files."""
    grids = {}
    here = os.getcwd()
    with tempfile.TemporaryDirectory() as folder:
        # Config writes pysweep.scs into the working folder.
        os.chdir(folder)
        try:
            for corner in CORNERS:
                path = CONFIGS / f"{corner}.cfg"
                if not path.is_file():
                    fail(f"no pygmid configuration {path}")
                config = Config(str(path))
                sweep, model = config["SWEEP"], config["MODEL"]
                if model["CORNER"] != corner or f"section={corner}" not in model["FILE"]:
                    fail(f"{path.name} does not select corner {corner}")
                if sweep["NFING"] != 1:
                    fail(f"{path.name} has {sweep['NFING']} fingers, odela sweeps one")
                vgs = np.round(np.asarray(sweep["VGS"], dtype=float), 9)
                vds = np.round(np.asarray(sweep["VDS"], dtype=float), 9)
                if vgs.shape != vds.shape or not np.array_equal(vgs, vds) or vgs[0] != 0:
                    fail(f"{path.name} does not sweep VGS and VDS alike from 0 V")
                step = round(float(vgs[1] - vgs[0]), 9)
                grids[corner] = Grid(
                    vdd=float(vgs[-1]),
                    step=step,
                    vsb=tuple(round(float(value), 9) for value in sweep["VSB"]),
                    lengths=tuple(round(float(value), 9) for value in sweep["LENGTH"]),
                    width=sweep["WIDTH"],
                    temperature=float(int(model["TEMP"]) - 273))
                if not np.allclose(grids[corner].bias, vgs, atol=1e-9):
                    fail(f"{path.name} has uneven VGS steps")
        finally:
            os.chdir(here)
    if len(set(grids.values())) != 1:
        fail("the pygmid configurations differ in more than the corner")
    return grids["tt"]


def values_text(values):
    return ",".join(f"{value:g}" for value in values)


# ---------------------------------------------------------------- pygmid

def probe_pygmid():
    """Run pygmid's own sweep at tt and return why it stopped."""
    if shutil.which("spectre"):
        fail("spectre is on PATH, so pygmid's sweep could run and must be timed instead")
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        done = subprocess.run(
            [sys.executable, "-m", "pygmid", "--mode", "sweep", "--config",
             str(CONFIGS / "tt.cfg")],
            cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT)
        lines = done.stderr.strip().splitlines()
        if done.returncode == 0 or not lines:
            fail("pygmid's sweep returned without an error and without spectre")
        if "No such file or directory: 'spectre'" not in lines[-1]:
            fail(f"pygmid's sweep failed for another reason:\n{done.stderr[-2000:]}")

        netlist = folder / "pysweep.scs"
        if not netlist.is_file():
            fail("pygmid's sweep wrote no netlist")
        text = netlist.read_text()
        if not text.startswith("//pysweep.scs") or "simulatorOptions" not in text:
            fail("pygmid's netlist is not the Spectre netlist expected")

        # Offer the same netlist to ngspice, which must refuse it.
        spice = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder,
                               capture_output=True, text=True, timeout=600)
        output = (spice.stdout + spice.stderr).splitlines()
        errors = [index for index, line in enumerate(output) if line.startswith("Error")]
        if spice.returncode == 0 or not errors:
            fail("ngspice did not refuse pygmid's Spectre netlist")
        error = " ".join(line.strip() for line in output[errors[0]:errors[0] + 2])
    return lines[-1].strip(), error


# ---------------------------------------------------------------- serial ngspice

def elements(grid, corner):
    lines = [f".lib {COMBINED}/sky130.lib.spice {corner}",
             f".temp {grid.temperature:g}",
             "vnoi  x  0  0",
             "hsense sense 0 vnoi 1",
             "vgsn  gn 0  dc 0 ac 1",
             "vdsn  dn x  0",
             "vbsn  bn 0  0",
             "egsp  gp 0  gn 0 -1",
             "edsp  dp x  dn x -1",
             "ebsp  bp 0  bn 0 -1"]
    for index, length in enumerate(grid.lengths):
        lines += [f"xn{index} dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt "
                  f"l={length:g} w={grid.width} nf=1",
                  f"xp{index} dp gp 0 bp sky130_fd_pr__pfet_01v8_lvt "
                  f"l={length:g} w={grid.width} nf=1"]
    return lines


def instance(kind, index):
    return f"m.x{kind}{index}.msky130_fd_pr__{kind}fet_01v8_lvt"


def analyses(grid, corner):
    instances = [(kind, index) for kind in "np" for index in range(len(grid.lengths))]
    saves = [f"@{instance(kind, index)}[{value}]"
             for kind, index in instances for value in OP_VALUES]
    noise = " ".join(f"onoise.{instance(kind, index)}.{part}"
                     for kind, index in instances for part in ("id", "1overf"))
    bias  = " ".join(f"{value:g}" for value in grid.bias)
    stop, step = f"{grid.vdd:g}", f"{grid.step:g}"

    lines = [f"echo lutcorner {corner}"]
    lines += [f"save {' '.join(saves[start:start + 32])}"
              for start in range(0, len(saves), 32)]

    # DC sweeps, VGS inner and VDS outer as in pygmid
    for number, vsb in enumerate(grid.vsb):
        lines += [f"alter vbsn dc = {-vsb:.9g}",
                  f"dc vgsn 0 {stop} {step} vdsn 0 {stop} {step}",
                  f"write dc_{corner}_{number}.raw",
                  "destroy all"]

    # One noise run a grid point, since ngspice has no swept noise
    lines.append("delete all")
    for number, vsb in enumerate(grid.vsb):
        lines += [f"alter vbsn dc = {-vsb:.9g}",
                  f"echo lutvsb {number}",
                  f"foreach ds {bias}",
                  "alter vdsn dc = $ds",
                  f"foreach gs {bias}",
                  "alter vgsn dc = $gs",
                  f"noise v(sense) vgsn lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
                  "echo lutpoint $ds $gs",
                  f"print {noise}",
                  "destroy all",
                  "end",
                  "end"]
    return lines


SETTINGS = ["set num_threads=1", "set numdgt=12", "set filetype=binary"]


def corner_deck(grid, corner):
    lines = [f"* pygmid grid at {corner} in ngspice", *elements(grid, corner),
             ".control", *SETTINGS, *analyses(grid, corner), ".endc", ".end", ""]
    return "\n".join(lines)


def one_process_deck(grid):
    lines = ["* pygmid grid in one ngspice process", ".control", *SETTINGS]
    for corner in CORNERS:
        lines += [f"source c_{corner}.cir", *analyses(grid, corner), "remcirc"]
    return "\n".join(lines + [".endc", ".end", ""])


def prepare_serial(grid, folder):
    """Commands of the serial sweep, a process a corner in turn or one process in all."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(COMBINED / "spinit", folder / ".spiceinit")
    for corner in CORNERS:
        (folder / f"serial_{corner}.sp").write_text(corner_deck(grid, corner))
        (folder / f"c_{corner}.cir").write_text(
            "\n".join([f"* pygmid grid at {corner}", *elements(grid, corner), ".end", ""]))
    (folder / "serial.sp").write_text(one_process_deck(grid))
    in_turn = ("for corner in " + " ".join(CORNERS) + "; do "
               "ngspice -b serial_$corner.sp > serial_$corner.log 2>&1 || exit 1; done")
    return (["sh", "-c", in_turn],
            ["sh", "-c", "ngspice -b serial.sp > serial.log 2>&1"])


def serial_log(folder, in_turn):
    names = [f"serial_{corner}.log" for corner in CORNERS] if in_turn else ["serial.log"]
    for name in names:
        if not (folder / name).is_file():
            fail(f"the serial sweep wrote no {name}")
    return "\n".join((folder / name).read_text() for name in names)


def check_finite(array, name, source):
    """Fail on a value that is not finite, except a flicker NaN at VDS = 0.

    ngspice prints -nan for the BSIM4 flicker density of some devices at zero
    drain current, so those are let through and counted.
    """
    bad = ~np.isfinite(array)
    holes = 0
    if name == "sfl":
        holes = int(np.isnan(array[..., 0, :]).sum())
        bad[..., 0, :] &= ~np.isnan(array[..., 0, :])
    if bad.any():
        fail(f"{source}: {int(bad.sum())} values of {name} are not finite")
    return holes


def read_raw(path):
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        fail(f"{path.name} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count  = int(next(line for line in header if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points")).split(":")[1])
    start  = header.index("Variables:") + 1
    names  = [line.split()[1] for line in header[start:start + count]]
    body   = data[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points:
        fail(f"{path.name} holds {len(body)} bytes for {points} points of {count} values")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)


def read_serial(grid, folder, log):
    """Tables of the serial sweep, keyed by device and corner, and its flicker NaN count."""
    shape  = grid.shape
    size   = grid.count + 1
    names  = OP_VALUES + ("sth", "sfl")
    keys   = [(device, corner) for device in DEVICES for corner in CORNERS]
    tables = {key: {name: np.zeros(shape) for name in names} for key in keys}
    seen   = {key: {name: np.zeros(shape, dtype=bool) for name in names} for key in keys}
    device_of = {"n": DEVICES[0], "p": DEVICES[1]}

    for corner in CORNERS:
        for number in range(len(grid.vsb)):
            path = folder / f"dc_{corner}_{number}.raw"
            if not path.is_file():
                fail(f"the serial sweep wrote no {path.name}")
            variables, data = read_raw(path)
            if data.shape[0] != size * size:
                fail(f"{path.name} has {data.shape[0]} points, the grid {size * size}")
            for column, variable in enumerate(variables):
                match = RAW_NAME.search(variable)
                if match and match.group(3) in OP_VALUES:
                    kind, index, value = match.group(1), int(match.group(2)), match.group(3)
                    key = (device_of[kind], corner)
                    tables[key][value][index, 0, number] = data[:, column].reshape(size, size)
                    seen[key][value][index, 0, number] = True

    corner = number = row = column = None
    for line in log.splitlines():
        if match := CORNER_LINE.match(line):
            corner, number, row = match.group(1), None, None
        elif match := VSB_LINE.match(line):
            number, row = int(match.group(1)), None
        elif match := POINT_LINE.match(line):
            row    = int(round(float(match.group(1)) / grid.step))
            column = int(round(float(match.group(2)) / grid.step))
        elif match := NOISE_LINE.match(line):
            if corner not in CORNERS or number is None or row is None:
                fail("the serial sweep printed a noise figure outside a grid point")
            kind, index, part = match.group(1), int(match.group(2)), match.group(3)
            key, name = (device_of[kind], corner), "sth" if part == "id" else "sfl"
            tables[key][name][index, 0, number, row, column] = float(match.group(4)) ** 2
            seen[key][name][index, 0, number, row, column] = True

    holes = 0
    for key in keys:
        for name in names:
            missing = int((~seen[key][name]).sum())
            if missing:
                fail(f"the serial sweep left {missing} values of {name} of "
                     f"{' '.join(key)} unread")
            holes += check_finite(tables[key][name], name, f"serial sweep {' '.join(key)}")
    return tables, holes


# ---------------------------------------------------------------- odela

def odela_command(grid, out, jobs=None):
    command = [ODELA_PYTHON, "-m", "odela", "lut", *DEVICES,
               "--vdd", f"{grid.vdd:g}",
               "--step", f"{grid.step:g}",
               "--l", values_text(grid.lengths),
               "--w", f"{grid.width:g}",
               f"--vsb={values_text(grid.vsb)}",
               "--temp", f"{grid.temperature:g}",
               "--corners", ",".join(CORNERS),
               "--out", str(out)]
    return command + (["--jobs", str(jobs)] if jobs else [])


def default_command(out):
    return [ODELA_PYTHON, "-m", "odela", "lut", *DEVICES, "--vdd", DEFAULT_VDD,
            "--l", DEFAULT_L, "--out", str(out)]


def read_odela(out, shape, started):
    """Tables of one odela run and the count of flicker values that are NaN."""
    tables, holes = {}, 0
    for device in DEVICES:
        for corner in CORNERS:
            path = out / device / f"{corner}.npz"
            if not path.is_file() or path.stat().st_mtime < started:
                fail(f"odela lut wrote no fresh {path}")
            with np.load(path, allow_pickle=False) as archive:
                missing = [name for name in COMPARED if name not in archive.files]
                if missing:
                    fail(f"{path} lacks {', '.join(missing)}")
                table = {name: archive[name] for name in COMPARED}
            for name, array in table.items():
                if array.shape != shape:
                    fail(f"{path}: {name} has shape {array.shape}, expected {shape}")
                holes += check_finite(array, name, path.name)
            tables[(device, corner)] = table
    return tables, holes


def agreement(serial, odela):
    """Largest relative difference of each compared value where |id| > CURRENT_MIN."""
    worst = {}
    for name in COMPARED:
        largest = 0.0
        for key in serial:
            reference = np.abs(odela[key][name])
            other = np.abs(serial[key][name])
            mask = (np.abs(odela[key]["id"]) > CURRENT_MIN) & (reference > 0)
            if not mask.any():
                fail(f"no {name} of {' '.join(key)} above {CURRENT_MIN:g} A to compare")
            largest = max(largest, float(np.max(np.abs(other[mask] - reference[mask])
                                                / reference[mask])))
        if not np.isfinite(largest):
            fail(f"the {name} values of odela and the serial sweep cannot be compared")
        worst[name] = largest
    return worst


# ---------------------------------------------------------------- timing

@dataclass
class Timing:
    label:  str
    number: int
    load:   tuple
    wall:   float
    cpu:    float
    holes:  int = 0


def wait_for_quiet():
    start = time.monotonic()
    while os.getloadavg()[0] >= LOAD_LIMIT and time.monotonic() - start < LOAD_WAIT:
        time.sleep(15)
    return os.getloadavg()


def timed(label, number, command, cwd):
    load   = wait_for_quiet()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start  = time.perf_counter()
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"{label} did not finish within {RUN_TIMEOUT} s")
    wall  = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu   = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        fail(f"{label} exited with {done.returncode}: {last}")
    return Timing(label, number, load, wall, cpu), done


# ---------------------------------------------------------------- report

def table(lines, header, rows):
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines.append("")


def load_text(load):
    return " ".join(f"{value:.2f}" for value in load)


def write_report(facts, grid, pygmid_stop, ngspice_error, timings, worst, jobs,
                 odela_values):
    labels = {"odela":   f"odela lut, {jobs} jobs",
              "odela1":  "odela lut, 1 job",
              "serial":  "serial ngspice, a process a corner",
              "one":     "serial ngspice, one process",
              "default": f"odela lut, default grid, {jobs} jobs"}
    grouped = {key: [timing for timing in timings if timing.label == key] for key in labels}
    rounds  = sorted({timing.number for timing in grouped["odela"]})
    size    = grid.count + 1

    def ratios(key, field):
        values = []
        for number in rounds:
            serial = next(t for t in grouped["serial"] if t.number == number)
            other  = next(t for t in grouped[key] if t.number == number)
            values.append(getattr(serial, field) / getattr(other, field))
        return values

    lines = [facts, ""]

    lines += ["1. pygmid", "",
              f"pygmid {pygmid.__version__} could not sweep this kit. Its sweep was run on "
              "runs/lut_speed/tt.cfg and stopped with the error below, because the only "
              "simulator it calls is spectre, which is not installed.", "",
              f"    {pygmid_stop}", "",
              "The netlist that pygmid wrote (pysweep.scs) is in Spectre syntax, and "
              "ngspice refused it with the error below. pygmid also reads only PSF "
              "results and the op values of a top-level instance (mn:ids), so ngspice "
              "cannot stand in for spectre. A serial ngspice sweep of the pygmid grid "
              "was timed instead.", "",
              f"    {ngspice_error}", ""]

    lines += ["2. Grid", "",
              "The grid below was read from runs/lut_speed/*.cfg with pygmid's own "
              "configuration reader and was given to both odela and the serial sweep.", ""]
    table(lines, ["Axis", "Values"], [
        ["Devices", ", ".join(DEVICES)],
        ["Corners", " ".join(CORNERS)],
        ["VGS, VDS", f"0 to {grid.vdd:g} V in {grid.step * 1e3:g} mV steps, {size} points each"],
        ["VSB", f"{', '.join(f'{value:g}' for value in grid.vsb)} V"],
        ["L", f"{', '.join(f'{value:g}' for value in grid.lengths)} um"],
        ["W", f"{grid.width} um, one finger"],
        ["Temperature", f"{grid.temperature:g} C"],
        ["Points", f"{grid.points():,} a device and corner"],
    ])
    lines += ["Both computed the DC operating point and one noise analysis at "
              f"{FREQUENCY:g} Hz at every grid point, the latter for the thermal (id) and "
              "flicker (1overf) densities of the drain current. The serial sweep saved "
              "the op values that pygmid saves (" + ", ".join(OP_VALUES) + "), and odela "
              "saved its own (" + ", ".join(odela_values) + "). Every ngspice run had "
              "num_threads=1.", ""]

    lines += ["3. Serial sweep", "",
              "The serial sweep is pygmid's bench written for ngspice. Both devices at "
              "every length are held in one circuit a corner, their drains returned "
              "through one 0 V source whose current is the noise output. VSB is set by "
              "alter, a DC sweep covers VGS and VDS, and a control loop runs the noise "
              "analysis at each point. The five corners run as five ngspice processes "
              "one after another. The same decks were also run once as one ngspice "
              "process that sources the corners in turn, and that run is slower because "
              "ngspice loads each further corner more slowly than the first. odela runs "
              "one ngspice process a device and corner, ten in all.", ""]

    lines += ["4. Runs", "",
              "Every timed run is listed below in the order it ran. CPU is the user and "
              "system time of the run and all its child processes, and the load is the "
              "one, five and fifteen minute load average seen just before the run. NaN "
              "counts the flicker densities at VDS = 0 that ngspice printed as -nan.", ""]
    table(lines, ["Round", "Run", "Load average", "Wall (s)", "CPU (s)", "NaN"], [
        [str(timing.number), labels[timing.label], load_text(timing.load),
         f"{timing.wall:.1f}", f"{timing.cpu:.1f}", str(timing.holes)] for timing in timings])

    lines += ["5. Summary", "",
              f"The medians are given below. The first three runs were repeated in "
              f"{len(rounds)} rounds, and the last two ran once.", ""]
    rows = []
    for key in labels:
        walls = [timing.wall for timing in grouped[key]]
        cpus  = [timing.cpu for timing in grouped[key]]
        rows.append([labels[key], str(len(walls)), f"{statistics.median(walls):.1f}",
                     f"{statistics.median(cpus):.1f}"])
    table(lines, ["Run", "Runs", "Wall (s)", "CPU (s)"], rows)

    lines += ["The ratios below divide the time of the serial sweep (a process a corner) "
              "by the odela time of the same round, so a ratio above 1 means that odela "
              "was faster. The median is taken over the rounds.", ""]
    rows = []
    for key in ("odela", "odela1"):
        for field, name in (("wall", "wall"), ("cpu", "CPU")):
            values = ratios(key, field)
            rows.append([f"serial / {labels[key]}", name, f"{statistics.median(values):.2f}",
                         ", ".join(f"{value:.2f}" for value in values)])
    table(lines, ["Ratio", "Time", "Median", "Rounds"], rows)

    lines += ["6. Agreement", "",
              "The tables of the last odela run on the pygmid grid were compared with the "
              f"last serial sweep at every point where |id| exceeds {CURRENT_MIN:g} A. The "
              "largest relative differences are given below.", ""]
    table(lines, ["Value", "Largest difference"],
          [[name, f"{worst[name]:.2e}"] for name in COMPARED])
    REPORT.write_text("\n".join(lines).rstrip() + "\n")


# ---------------------------------------------------------------- main

def odela_source():
    digest = hashlib.sha256()
    for name in ("odela/lut.py", "odela/cli.py"):
        digest.update((ROOT / name).read_bytes())
    return digest.hexdigest()


def main():
    if not Path(ODELA_PYTHON).is_file():
        fail(f"no Python at {ODELA_PYTHON} for odela")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    help_text = subprocess.run([ODELA_PYTHON, "-m", "odela", "lut", "--help"], cwd=ROOT,
                               capture_output=True, text=True)
    if help_text.returncode != 0:
        fail("odela has no lut command")
    listed = subprocess.run([ODELA_PYTHON, "-c", "from odela import lut; print(*lut.OP_VALUES)"],
                            cwd=ROOT, capture_output=True, text=True)
    odela_values = listed.stdout.split()
    if listed.returncode != 0 or not odela_values:
        fail("odela.lut lists no op values")
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", version.stdout + version.stderr)
    if not found:
        fail("ngspice --version printed no version")

    source = odela_source()
    jobs   = os.cpu_count()
    cores  = len(os.sched_getaffinity(0))
    model  = re.search(r"(?m)^model name\s*:\s*(.+)$", Path("/proc/cpuinfo").read_text())
    facts  = (f"{Path(sys.executable)} runs/lut_speed.py on {cores} cores (nproc) of "
              f"{model.group(1).strip() if model else 'an unnamed processor'}, load average "
              f"{load_text(os.getloadavg())} at the start, ngspice-{found.group(1)}, "
              f"pygmid {pygmid.__version__}, odela/lut.py and odela/cli.py sha256 {source[:12]}")

    grid = read_grid()
    pygmid_stop, ngspice_error = probe_pygmid()

    timings = []

    def odela(label, number, command, out, shape):
        started = time.time()
        timing, _ = timed(label, number, command, ROOT)
        timings.append(timing)
        tables, timing.holes = read_odela(out, shape, started)
        shutil.rmtree(out)
        return tables

    def serial(label, number, command, folder, in_turn):
        for path in [*folder.glob("dc_*.raw"), *folder.glob("*.log")]:
            path.unlink()
        timing, _ = timed(label, number, command, folder)
        timings.append(timing)
        tables, timing.holes = read_serial(grid, folder, serial_log(folder, in_turn))
        return tables

    with tempfile.TemporaryDirectory(prefix="lut_speed-") as name:
        work = Path(name)
        folder = work / "serial"
        in_turn, one_process = prepare_serial(grid, folder)
        for number in range(1, ROUNDS + 1):
            out = work / f"odela_{number}"
            tables = odela("odela", number, odela_command(grid, out), out, grid.shape)
            serial_tables = serial("serial", number, in_turn, folder, True)
            out = work / f"odela1_{number}"
            odela("odela1", number, odela_command(grid, out, jobs=1), out, grid.shape)

        worst = agreement(serial_tables, tables)
        if max(worst.values()) > AGREEMENT:
            fail("odela and the serial sweep disagree: " + ", ".join(
                f"{name} {value:.2e}" for name, value in worst.items()))

        serial("one", 1, one_process, folder, False)
        out = work / "default"
        odela("default", 1, default_command(out), out, DEFAULT_SHAPE)

    if odela_source() != source:
        fail("odela/lut.py or odela/cli.py changed during the runs")
    write_report(facts, grid, pygmid_stop, ngspice_error, timings, worst, jobs,
                 odela_values)
    print(REPORT.read_text())


if __name__ == "__main__":
    main()
