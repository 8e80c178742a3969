# ----------------------------------------------------------------------------
# lut.py
# gm/ID, ft and noise tables swept with ngspice
# ----------------------------------------------------------------------------

import io
import math
import os
import re
import shutil
import subprocess
import tempfile
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from odela import kit, spice
from odela.kit import OdelaError

# ---------------------------------------------------------------- grid defaults

DEFAULT_STEP      = 0.025                                   # V, VGS and VDS
DEFAULT_VSB       = (-0.3, -0.15, 0.0, 0.15, 0.3, 0.45, 0.6)  # V
DEFAULT_WIDTHS    = (0.42, 1.0, 2.0, 3.0, 5.0, 8.0)         # um, one finger each
DEFAULT_TEMP      = 27.0                                    # C
FLICKER_FREQUENCY = 1.0                                     # Hz
FORMAT_VERSION    = 1

# ngspice stops a run that has not finished by then
RUN_TIMEOUT = 1800                                          # s

# Operating-point values read from each device. The capacitances are
# ngspice's BSIM4 values, intrinsic only, and the overlaps are added below.
OP_VALUES = ("id", "gm", "gds", "gmbs", "vth", "vdsat",
             "cgg", "cgs", "cgd", "cdd", "css",
             "cgso", "cgdo", "cgbo", "capbd", "capbs")

# Arrays of a table file, each of shape (l, w, vsb, vds, vgs)
TABLE_ARRAYS = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd",
                "cdd", "css", "sth", "sfl",
                "id_w", "gm_id", "gds_id", "cgg_w", "ft", "sth_w", "sfl_w")

RAW_NAME   = re.compile(r"@m\.x(\d+)_(\d+)\.\w+\[(\w+)\]")
NOISE_LINE = re.compile(r"^(?:noise1\.)?onoise\.m\.x(\d+)_(\d+)\.\w+\.(id|1overf)"
                        r"\s*=\s*(\S+)\s*$")
POINT_LINE = re.compile(r"^odela point (\d+)\s*$")


# ---------------------------------------------------------------- grid

class Grid:
    """Bias grid of one sweep, in source-referred magnitudes.

    For a PMOS, vgs is VSG, vds is VSD and vsb is VBS, so that every axis
    runs the same way for both types and a positive vsb reverse-biases the
    source junction.
    """

    def __init__(self, vdd, lengths, widths=DEFAULT_WIDTHS, step=DEFAULT_STEP,
                 vsb=DEFAULT_VSB, temperature=DEFAULT_TEMP):
        self.vdd         = kit.positive(vdd, "VDD")
        self.step        = kit.positive(step, "step")
        self.lengths     = _values(lengths, "length", positive=True)
        self.widths      = _values(widths, "width", positive=True)
        self.vsb         = _values(vsb, "VSB")
        self.temperature = kit.number(temperature, "temperature")
        if self.temperature <= -273.15:
            raise OdelaError("temperature is below absolute zero")

        count = self.vdd / self.step
        if abs(count - round(count)) > 1e-6 or round(count) < 2:
            raise OdelaError(f"step {self.step:g} V must divide VDD {self.vdd:g} V "
                             "into two or more steps")
        self.count = int(round(count))
        self.vgs   = np.round(np.arange(self.count + 1) * self.step, 9)
        self.vds   = self.vgs.copy()
        for value in self.vsb:
            if abs(value) > self.vdd:
                raise OdelaError(f"VSB {value:g} V lies outside +-VDD")

    @property
    def shape(self):
        return (len(self.lengths), len(self.widths), len(self.vsb),
                len(self.vds), len(self.vgs))

    def check_device(self, device):
        for length in self.lengths:
            if length < device.l_min - 1e-9:
                raise OdelaError(f"length {length:g} um is below the minimum "
                                 f"{device.l_min:g} um of {device.name}")
        for width in self.widths:
            if width < device.w_min - 1e-9:
                raise OdelaError(f"width {width:g} um is below the minimum "
                                 f"{device.w_min:g} um of {device.name}")


def _values(values, label, positive=False):
    values = list(values)
    if not values:
        raise OdelaError(f"no {label} given")
    check = kit.positive if positive else kit.number
    checked = [check(value, label) for value in values]
    if len(set(checked)) != len(checked):
        raise OdelaError(f"a {label} is given twice")
    return sorted(checked)


def parse_list(text, label):
    """Comma-separated numbers from the command line."""
    items = [item.strip() for item in str(text).split(",")]
    if not text or not any(items) or "" in items:
        raise OdelaError(f"--{label} needs numbers separated by commas, not {text!r}")
    try:
        return [float(item) for item in items]
    except ValueError:
        raise OdelaError(f"--{label} needs numbers separated by commas, not {text!r}")


# ---------------------------------------------------------------- deck

def transistor(name):
    device = kit.device(name)
    if device.kind not in ("nfet", "pfet"):
        raise OdelaError(f"{device.name} is not a transistor")
    return device


def _sign(device):
    return -1.0 if device.kind == "pfet" else 1.0


def _bulk(device, vsb):
    """Bulk source voltage for a source-referred vsb, the source at ground."""
    return vsb if device.kind == "pfet" else -vsb


def _instance(device, index, jndex):
    return f"m.x{index}_{jndex}.m{device.model}"


def deck(device, corner, grid, library):
    sign  = _sign(device)
    lines = [f"* odela lut {device.name} {corner}",
             f".lib {library} {corner}",
             f".temp {grid.temperature:g}",
             "vd d 0 0",
             "vg g 0 dc 0 ac 1",
             "vb b 0 0",
             "hsense sense 0 vd 1"]
    for index, length in enumerate(grid.lengths):
        for jndex, width in enumerate(grid.widths):
            lines.append(f"x{index}_{jndex} d g 0 b {device.model} "
                         f"w={width:g} l={length:g} nf=1")

    saves = [f"@{_instance(device, index, jndex)}[{value}]"
             for index in range(len(grid.lengths))
             for jndex in range(len(grid.widths))
             for value in OP_VALUES]
    stop, step = sign * grid.vdd, sign * grid.step
    lines += [".control", "set num_threads=1", "set numdgt=12", "set filetype=binary"]
    lines += [f"save {' '.join(saves[start:start + 32])}"
              for start in range(0, len(saves), 32)]

    # DC sweeps, VGS inner and VDS outer
    for number, vsb in enumerate(grid.vsb):
        lines += [f"alter vb dc = {_bulk(device, vsb):.9g}",
                  f"dc vg 0 {stop:.9g} {step:.9g} vd 0 {stop:.9g} {step:.9g}",
                  f"write dc_{number}.raw",
                  "destroy all"]

    # One .noise run a grid point, because ngspice gives no noise in .op.
    # The saves must go first, or the noise plot holds only the saved values.
    lines.append("delete all")
    noise = " ".join(f"noise1.onoise.{_instance(device, index, jndex)}.{part}"
                     for index in range(len(grid.lengths))
                     for jndex in range(len(grid.widths))
                     for part in ("id", "1overf"))
    point = 0
    for vsb in grid.vsb:
        lines.append(f"alter vb dc = {_bulk(device, vsb):.9g}")
        for vds in grid.vds:
            lines.append(f"alter vd dc = {sign * vds:.9g}")
            for vgs in grid.vgs:
                lines += [f"alter vg dc = {sign * vgs:.9g}",
                          f"noise v(sense) vg lin 1 {FLICKER_FREQUENCY:g} "
                          f"{FLICKER_FREQUENCY:g} 1",
                          f"echo odela point {point}",
                          f"print {noise}",
                          "destroy all"]
                point += 1
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- raw files

def read_raw(path):
    """Variable names and values (points x variables) of a binary ngspice raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise OdelaError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            parts = line.split()
            if len(parts) < 2:
                raise OdelaError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()
    if "real" not in fields.get("Flags", ""):
        raise OdelaError(f"{path}: expected real data, found flags {fields.get('Flags')!r}")
    try:
        count  = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise OdelaError(f"{path}: header lacks its variable or point count")
    if len(names) != count:
        raise OdelaError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise OdelaError(f"{path}: {len(body)} data bytes for {points} points "
                         f"of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, values


def _dc_values(path, grid, values):
    names, data = read_raw(path)
    per_sweep = len(grid.vds) * len(grid.vgs)
    if data.shape[0] != per_sweep:
        raise OdelaError(f"{path}: {data.shape[0]} points, the grid needs {per_sweep}")
    found = {}
    for column, name in enumerate(names):
        match = RAW_NAME.search(name)
        if match:
            key = (int(match.group(1)), int(match.group(2)), match.group(3))
            found[key] = data[:, column].reshape(len(grid.vds), len(grid.vgs))
    for index in range(len(grid.lengths)):
        for jndex in range(len(grid.widths)):
            for value in values:
                if (index, jndex, value) not in found:
                    raise OdelaError(f"{path}: no {value} for length {grid.lengths[index]:g} "
                                     f"width {grid.widths[jndex]:g}")
    return found


def _noise_values(text, grid):
    """Thermal and flicker densities from the printed .noise results, A^2/Hz.

    The kit's flicker model divides zero by zero at VDS = 0 for some devices
    and corners, and ngspice then prints nan. Those entries stay nan, and a
    nan anywhere else fails.
    """
    shape = grid.shape
    sth = np.full(shape, np.nan)
    sfl = np.full(shape, np.nan)
    seen = {"id": np.zeros(shape, bool), "1overf": np.zeros(shape, bool)}
    per_vsb = len(grid.vds) * len(grid.vgs)
    point = None
    for line in text.splitlines():
        marker = POINT_LINE.match(line)
        if marker:
            point = int(marker.group(1))
            continue
        match = NOISE_LINE.match(line)
        if not match:
            continue
        if point is None:
            raise OdelaError("a noise figure came before its grid point")
        index, jndex, part = int(match.group(1)), int(match.group(2)), match.group(3)
        try:
            density = float(match.group(4))
        except ValueError:
            raise OdelaError(f"unreadable noise figure {match.group(4)!r}")
        number, rest = divmod(point, per_vsb)
        row, column = divmod(rest, len(grid.vgs))
        where = (index, jndex, number, row, column)
        if number >= len(grid.vsb):
            raise OdelaError(f"noise figure for grid point {point}, beyond the grid")
        target = sth if part == "id" else sfl
        target[where] = density ** 2
        seen[part][where] = True

    gaps = ~(seen["id"] & seen["1overf"])
    if gaps.any():
        _raise_at(gaps, grid, f"ngspice printed no noise figure for {int(gaps.sum())} "
                              "table entries")
    undefined = np.isnan(sth) | np.isnan(sfl)
    undefined[:, :, :, 0, :] = False
    if undefined.any():
        _raise_at(undefined, grid, f"ngspice printed nan for {int(undefined.sum())} "
                                   "table entries with VDS above 0")
    return sth, sfl


def _raise_at(mask, grid, message):
    index, jndex, number, row, column = (int(axis[0]) for axis in np.nonzero(mask))
    raise OdelaError(f"{message}, the first at L {grid.lengths[index]:g} um, "
                     f"W {grid.widths[jndex]:g} um, VSB {grid.vsb[number]:g} V, "
                     f"VDS {grid.vds[row]:g} V, VGS {grid.vgs[column]:g} V")


# ---------------------------------------------------------------- one run

def sweep(device, corner, grid, folder, ngspice=None):
    """Run one device and corner in its own folder and return its table arrays."""
    ngspice = ngspice or spice.ngspice()
    folder  = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spinit(), folder / ".spiceinit")
    (folder / "lut.sp").write_text(deck(device, corner, grid, kit.model_library()))

    try:
        done = subprocess.run([ngspice, "-b", "lut.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise OdelaError(f"ngspice did not finish {device.name} {corner} "
                         f"within {RUN_TIMEOUT} s")
    (folder / "lut.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise OdelaError(f"ngspice failed on {device.name} {corner} "
                         f"(exit {done.returncode}): {last}")

    raw = {value: np.empty(grid.shape) for value in OP_VALUES}
    for number in range(len(grid.vsb)):
        path = folder / f"dc_{number}.raw"
        if not path.is_file():
            raise OdelaError(f"ngspice wrote no DC sweep for {device.name} {corner}")
        found = _dc_values(path, grid, OP_VALUES)
        for (index, jndex, value), array in found.items():
            if value in raw:
                raw[value][index, jndex, number] = array
    try:
        sth, sfl = _noise_values(done.stdout, grid)
    except OdelaError as error:
        raise OdelaError(f"{device.name} {corner}: {error}")
    return tabulate(device, grid, raw, sth, sfl)


def tabulate(device, grid, raw, sth, sfl):
    """Table arrays from the raw ngspice values.

    The capacitances are given as positive values that include the overlap
    and, at the drain and source, the junction at the instance's default
    geometry.
    """
    widths = np.asarray(grid.widths)[None, :, None, None, None]
    table = {
        "id":    raw["id"],
        "gm":    raw["gm"],
        "gds":   raw["gds"],
        "gmb":   raw["gmbs"],
        "vth":   raw["vth"],
        "vdsat": raw["vdsat"],
        "cgg":   raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs":   -raw["cgs"] + raw["cgso"],
        "cgd":   -raw["cgd"] + raw["cgdo"],
        "cdd":   raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "css":   raw["css"] + raw["cgso"] + raw["capbs"],
        "sth":   sth,
        "sfl":   sfl,
    }
    current = table["id"]
    conducting = current > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        table["id_w"]   = current / widths
        table["gm_id"]  = np.where(conducting, table["gm"] / current, np.nan)
        table["gds_id"] = np.where(conducting, table["gds"] / current, np.nan)
        table["cgg_w"]  = table["cgg"] / widths
        table["ft"]     = table["gm"] / (2 * math.pi * table["cgg"])
        table["sth_w"]  = sth / widths
        table["sfl_w"]  = sfl / widths
    return table


# ---------------------------------------------------------------- table files

def write_table(path, device, corner, grid, table, version):
    """Write an .npz that numpy.load reads, with fixed member dates.

    numpy.savez stamps each member with the time of writing, so the members
    are written here with a fixed date to give the same bytes for the same
    grid.
    """
    arrays = {
        "vgs":               grid.vgs,
        "vds":               grid.vds,
        "vsb":               np.asarray(grid.vsb),
        "l":                 np.asarray(grid.lengths),
        "w":                 np.asarray(grid.widths),
        "vdd":               np.asarray(grid.vdd),
        "temperature":       np.asarray(grid.temperature),
        "flicker_frequency": np.asarray(FLICKER_FREQUENCY),
        "format":            np.asarray(FORMAT_VERSION),
        "device":            np.asarray(device.name),
        "kind":              np.asarray(device.kind),
        "corner":            np.asarray(corner),
        "kit":               np.asarray(kit.KIT_NAME),
        "ngspice":           np.asarray(version),
    }
    for name in TABLE_ARRAYS:
        arrays[name] = np.ascontiguousarray(table[name], dtype="<f8")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with zipfile.ZipFile(path, "w", compression=zipfile.ZIP_STORED) as archive:
        for name in sorted(arrays):
            buffer = io.BytesIO()
            np.lib.format.write_array(buffer, np.asarray(arrays[name]), allow_pickle=False)
            member = zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0))
            member.external_attr = 0o644 << 16
            archive.writestr(member, buffer.getvalue())
    return path


def check_out(out, devices, corners):
    """Every table's folder can be written, tried before the sweep rather than after it."""
    for device in devices:
        folder = Path(out) / device.name
        try:
            folder.mkdir(parents=True, exist_ok=True)
            handle, probe = tempfile.mkstemp(prefix=".probe-", dir=folder)
            os.close(handle)
            os.unlink(probe)
        except OSError as error:
            raise OdelaError(f"cannot write tables into {folder}: {error.strerror}")
        for corner in corners:
            if (folder / f"{corner}.npz").is_dir():
                raise OdelaError(f"cannot write table {folder / corner}.npz: it is a folder")


def run(devices, corners, grid, out, jobs=1):
    """Sweep every device and corner, then put the tables in place together.

    No table is written under out unless every run succeeded.
    """
    devices = [transistor(name) for name in devices]
    if not devices:
        raise OdelaError("no device given")
    if len({device.name for device in devices}) != len(devices):
        raise OdelaError("a device is given twice")
    for device in devices:
        grid.check_device(device)
    for corner in corners:
        if corner not in kit.CORNERS:
            raise OdelaError(f"unknown corner {corner!r}, use one of {' '.join(kit.CORNERS)}")
    if not corners or len(set(corners)) != len(corners):
        raise OdelaError("corners must be given once each")
    kit.model_library()
    kit.spinit()
    ngspice = spice.ngspice()
    version = spice.version(ngspice)

    out = Path(out)
    check_out(out, devices, corners)
    staging = Path(tempfile.mkdtemp(prefix=".lut-", dir=out))
    try:
        tasks = [(device, corner) for device in devices for corner in corners]

        def one(task):
            device, corner = task
            table = sweep(device, corner, grid, staging / "runs" / f"{device.name}_{corner}",
                          ngspice)
            return write_table(staging / device.name / f"{corner}.npz", device, corner,
                               grid, table, version)

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            written = list(pool.map(one, tasks))

        placed = []
        for path in written:
            target = out / path.relative_to(staging)
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
            placed.append(target)
        return placed
    finally:
        shutil.rmtree(staging, ignore_errors=True)


# ---------------------------------------------------------------- reading

def load(path):
    """A table file as a dict of numpy arrays and plain values."""
    path = Path(path)
    if not path.is_file():
        raise OdelaError(f"no table at {path}; run odela lut first")
    try:
        with np.load(path, allow_pickle=False) as archive:
            table = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise OdelaError(f"{path}: unreadable table ({error})")
    missing = [name for name in TABLE_ARRAYS + ("vgs", "vds", "vsb", "l", "w")
               if name not in table]
    if missing:
        raise OdelaError(f"{path}: table lacks {', '.join(missing)}")
    for name in ("device", "kind", "corner", "kit", "ngspice"):
        table[name] = str(table[name])
    for name in ("vdd", "temperature", "flicker_frequency"):
        table[name] = float(table[name])
    table["format"] = int(table["format"])
    return table


# ---------------------------------------------------------------- lookup

LOOKUP_VALUES = ("id", "gm", "gds", "gmb", "vdsat", "cgg", "cgs", "cgd", "cdd", "css")
PER_WIDTH     = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css")


def _bracket(axis, value, label, path):
    """Lower index and weight of value on an axis, exact at the end points."""
    axis = np.asarray(axis, dtype=float)
    if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
        raise OdelaError(f"{path}: {label} {value:g} um lies outside the table "
                         f"({axis[0]:g} to {axis[-1]:g} um)")
    if axis.size == 1:
        return 0, 0.0
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


class Lookup:
    """One device of given finger width and length, cut from a table.

    Values between table lengths and widths are interpolated linearly, per
    unit width, and scaled to the finger width.
    """

    def __init__(self, table, width, length, path="table"):
        self.name  = table["device"]
        self.kind  = table["kind"]
        self.width = float(width)
        li, lw = _bracket(table["l"], length, "length", path)
        wi, ww = _bracket(table["w"], width, "finger width", path)
        widths = np.asarray(table["w"], dtype=float)

        def plane(name, index, jndex):
            values = table[name][index, jndex]
            return values / widths[jndex] if name in PER_WIDTH else values

        stack = []
        for name in LOOKUP_VALUES:
            mixed = 0
            for index, weight_l in ((li, 1 - lw), (min(li + 1, len(table["l"]) - 1), lw)):
                for jndex, weight_w in ((wi, 1 - ww), (min(wi + 1, len(widths) - 1), ww)):
                    if weight_l * weight_w:
                        mixed = mixed + weight_l * weight_w * plane(name, index, jndex)
            scale = self.width if name in PER_WIDTH else 1.0
            stack.append(mixed * scale)
        self.values = np.stack(stack, axis=-1)           # (vsb, vds, vgs, value)
        self.vsb    = np.asarray(table["vsb"], dtype=float)
        self.vgs0   = float(table["vgs"][0])
        self.step   = float(table["vgs"][1] - table["vgs"][0])
        self.count  = len(table["vgs"])


def lookup(folder, device, corner, width, length):
    """Lookup of one device from the table odela lut wrote under folder."""
    path = Path(folder) / device / f"{corner}.npz"
    return Lookup(load(path), width, length, path)


class LookupSet:
    """Several lookups on the same bias grid, evaluated together.

    Bias points are interpolated on the grid, with the drain current
    geometric along VGS, because it is exponential below threshold. Outside
    the grid the edge cells are carried on, and below VGS = 0 the current
    and gm fall at the gm/ID of VGS = 0.
    """

    def __init__(self, lookups):
        lookups = list(lookups)
        if not lookups:
            raise OdelaError("no device to look up")
        first = lookups[0]
        for other in lookups[1:]:
            if (other.step != first.step or other.count != first.count
                    or other.vgs0 != first.vgs0 or not np.array_equal(other.vsb, first.vsb)):
                raise OdelaError(f"the tables of {first.name} and {other.name} "
                                 "have different bias grids")
        self.lookups = lookups
        self.values  = np.stack([lookup.values for lookup in lookups])
        self.vsb     = first.vsb
        self.vgs0    = first.vgs0
        self.step    = first.step
        self.count   = first.count
        self.rows    = np.arange(len(lookups))
        self.index   = {name: column for column, name in enumerate(LOOKUP_VALUES)}

    def _cells(self, values):
        position = (np.asarray(values, dtype=float) - self.vgs0) / self.step
        index = np.clip(np.floor(position).astype(int), 0, self.count - 2)
        return index, position - index

    def __call__(self, vgs, vds, vsb):
        """Array (device, value) at one bias per device, in LOOKUP_VALUES order."""
        vgs = np.asarray(vgs, dtype=float)
        below = np.minimum(vgs, self.vgs0)
        gi, gw = self._cells(np.maximum(vgs, self.vgs0))
        di, dw = self._cells(vds)
        if self.vsb.size == 1:
            bi, bw, steps = np.zeros_like(gi), np.zeros_like(gw), (0,)
        else:
            bi = np.clip(np.searchsorted(self.vsb, vsb, side="right") - 1, 0,
                         self.vsb.size - 2)
            bw = (np.asarray(vsb, dtype=float) - self.vsb[bi]) \
                / (self.vsb[bi + 1] - self.vsb[bi])
            steps = (0, 1)

        rows, current = self.rows, self.index["id"]
        planes = []
        for b in steps:
            edges = []
            for d in (0, 1):
                low  = self.values[rows, bi + b, di + d, gi]
                high = self.values[rows, bi + b, di + d, gi + 1]
                mixed = low + gw[:, None] * (high - low)
                first, second = low[:, current], high[:, current]
                positive = (first > 0) & (second > 0)
                geometric = np.exp(np.log(np.where(positive, first, 1.0)) * (1 - gw)
                                   + np.log(np.where(positive, second, 1.0)) * gw)
                mixed[:, current] = np.where(positive, geometric, mixed[:, current])
                edges.append(mixed)
            planes.append(edges[0] + dw[:, None] * (edges[1] - edges[0]))
        value = planes[0] if len(planes) == 1 else planes[0] + bw[:, None] * (planes[1] - planes[0])

        off = below < self.vgs0
        if off.any():
            ratio = np.where(value[:, current] > 0,
                             value[:, self.index["gm"]] / np.where(value[:, current] > 0,
                                                                  value[:, current], 1.0),
                             0.0)
            fall = np.where(off, np.exp((below - self.vgs0) * ratio), 1.0)
            value[:, current] *= fall
            value[:, self.index["gm"]] *= fall
        return value
