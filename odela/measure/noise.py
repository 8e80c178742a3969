# ----------------------------------------------------------------------------
# noise.py
# Transient noise sources sized from static bias cases
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from odela import kit, model, spice
from odela.kit import OdelaError
from odela.lut import read_raw
from odela.measure import offset

# ---------------------------------------------------------------- constants

# The sample step is at most a fifth of the latch time constant of the
# corner, so that a one-pole node of that time constant keeps 91% of the
# noise of a linearly interpolated source (runs/noise_step.txt). A bench
# delays its clock by half a step, because a noise sample on a clock edge
# stopped ngspice with "timestep too small". Steps are odd multiples of the
# grid, so that with that delay no sample meets an edge on the 50 ps grid of
# the clock.
STEP_FRACTION = 5
STEP_GRID     = 5e-12                                       # s
SAMPLE_STEP   = 50e-12                                      # s, where no corner is given
BIAS_DVIN     = 1e-3                                        # V

# Thermal densities are read where the kit's flicker noise is small, and the
# flicker share is reported at the lower frequency.
SIZING_FREQUENCY  = 1e9                                     # Hz
FLICKER_FREQUENCY = 1e8                                     # Hz

CELL       = "fia_comparator"
SCHEMATIC  = Path("build") / "fia" / f"{CELL}.spice"
PORTS      = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
INSTANCE   = "xdut"

# ---------------------------------------------------------------- noise paths

# Each FIA input drives one inverter, whose drain is the opposite integration node
GATE_PATHS = {"INP": ("MP1A", "MP1B", "MN1A", "MN1B"),
              "INN": ("MP2A", "MP2B", "MN2A", "MN2B")}

# Halves of the transmission gates that reset XP to INP and XN to INN while
# CLK is low. Each half has its own source and conduction factor, because
# clkb and ckb switch one inverter delay apart.
SWITCHES = ("MXP", "MYP", "MXN", "MYN")

# Latch devices that conduct during a decision
LATCH = ("MH", "MI1", "MI2", "MLPP", "MLPN", "MLNP", "MLNN")

# The latch with its reset devices, for the operating point at regeneration
LATCH_CELL = LATCH + ("MRA", "MRB", "MRLP", "MRLN")

# Source kinds: FIA gates, reset gates on XP and XN, latch channels
KINDS = ("gate", "switch", "latch")

DEVICE_LINE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                         r"(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.IGNORECASE)
OP_VALUES   = ("id", "gm", "gds", "vth", "vdsat")

MARKER      = re.compile(r"^odela (\w+) (\w+)$")
PRINTED     = re.compile(r"^(\S+)\s+=\s+(\S+)$")


# ---------------------------------------------------------------- schematic

@dataclass(frozen=True)
class Instance:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    values: str

    @property
    def pfet(self):
        return "pfet" in self.model

    def line(self, prefix, nets):
        """The device copied into a static case, its nets renamed."""
        mapped = [nets.get(net, net) for net in
                  (self.drain, self.gate, self.source, self.bulk)]
        return (f"x{prefix}_{self.name.lower()} {' '.join(mapped)} "
                f"{self.model} {self.values}")

    def path(self, prefix):
        return f"m.x{prefix}_{self.name.lower()}.m{self.model}"


def instances(path=SCHEMATIC):
    """Transistors of the schematic netlist, by name without the leading X."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OdelaError(f"cannot read the schematic netlist {path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if match:
            name = match.group(1).upper()
            found[name] = Instance(name, *match.groups()[1:])
    wanted = [name for paths in GATE_PATHS.values() for name in paths]
    wanted += list(SWITCHES) + list(LATCH_CELL)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise OdelaError(f"{path}: no device {', '.join(missing)}")
    return found


def subcircuit_nets(path, cell=CELL):
    """Nets of a cell in a netlist, lower case, ports included."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OdelaError(f"cannot read the netlist {path}: {error.strerror}")
    lines = text.replace("\n+", " ").splitlines()
    nets, inside = set(), False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            inside = True
            nets.update(token.lower() for token in tokens[2:] if "=" not in token)
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            return nets
        if head.startswith("."):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if head[0] == "x":
            nodes = nodes[:-1]
        elif head[0] == "m":
            nodes = nodes[:4]
        else:
            nodes = nodes[:2]
        nets.update(node.lower() for node in nodes)
    raise OdelaError(f"{path}: no subcircuit {cell}")


# ---------------------------------------------------------------- bias point

@dataclass(frozen=True)
class Bias:
    """Levels of the noiseless transient at one corner and i-Vcm."""
    vdd:      float
    vcm:      float
    t_edge:   float             # s, CLK at half supply
    t_enable: float             # s, latb at half supply
    stop:     float             # V, at mid integration
    sbot:     float
    xp:       float
    xn:       float
    xcm:      float             # V, XP and XN at the latch enable edge
    tau:      float             # s, growth of lp - ln from 10 to 100 mV

    @property
    def t_int(self):
        return self.t_enable - self.t_edge

    @property
    def step(self):
        """Sample step of the trnoise sources at this corner."""
        return odd_step(self.tau / STEP_FRACTION)

    def form_step(self, form):
        return form_step(self.step, form)


def odd_step(target, nearest=False):
    """An odd multiple of the grid: the largest at or below the target, or
    the nearest one."""
    units = target / STEP_GRID
    half = round((units - 1) / 2) if nearest else math.floor((units - 1) / 2 + 1e-9)
    return max(1, 2 * half + 1) * STEP_GRID


def form_step(step, form):
    """A trrandom value is held for its step and a trnoise value is
    interpolated, so trrandom takes sqrt(2) times the step of trnoise. Their
    densities then fall alike with frequency to the second order."""
    if form == "trnoise":
        return step
    if form == "trrandom":
        return odd_step(math.sqrt(2) * step, nearest=True)
    raise OdelaError(f"unknown source form {form!r}, use trnoise or trrandom")


BIAS_NODES = ("clk", "xdut.latb", "xdut.stop", "xdut.sbot", "xdut.xp", "xdut.xn",
              "xdut.lp", "xdut.ln")


def bias_deck(corner, netlist, vcm=0.6, header=None, bench=None):
    """A noiseless decision of the offset bench, its waveforms written out."""
    bench   = bench or offset.Bench.load()
    header  = header if header is not None else spice.header(corner)
    vectors = " ".join(f"v({node})" for node in BIAS_NODES)
    control = "\n".join([".control",
                         "set num_threads=1",
                         "set wr_singlescale",
                         f"save {vectors}",
                         "tran 10p 26n 19n 10p",
                         f"wrdata bias.txt {vectors}",
                         "echo odela bias written",
                         ".endc", ""])
    values  = {"vcm": f"{vcm:g}", "dvin": f"{BIAS_DVIN:g}"}
    return ("* fia_comparator noise bias\n" + header
            + f".include {Path(netlist).resolve()}\n"
            + bench.circuit + control
            + offset.parameter_lines(corner, values) + ".end\n")


def _crossing(time, values, level, rising, after):
    sign = 1 if rising else -1
    above = sign * (values - level) >= 0
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def read_bias(path, vdd, vcm):
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise OdelaError(f"cannot read the bias waveforms {path}: {error}")
    if data.shape[1] != len(BIAS_NODES) + 1 or len(data) < 10:
        raise OdelaError(f"{path}: expected time and {len(BIAS_NODES)} waveforms")
    time = data[:, 0]
    wave = dict(zip(BIAS_NODES, data[:, 1:].T))

    t_edge = _crossing(time, wave["clk"], vdd / 2, True, 20e-9)
    if t_edge is None:
        raise OdelaError(f"{path}: no rising CLK edge in the second period")
    t_enable = _crossing(time, wave["xdut.latb"], vdd / 2, False, t_edge)
    if t_enable is None:
        raise OdelaError(f"{path}: latb never falls after the CLK edge")

    split = np.abs(wave["xdut.lp"] - wave["xdut.ln"])
    t_small = _crossing(time, split, 10e-3, True, t_enable)
    t_large = _crossing(time, split, 100e-3, True, t_enable)
    if t_small is None or t_large is None:
        raise OdelaError(f"{path}: the latch did not regenerate to 100 mV")

    # Both sides take the mean level, so that the two gate cases stay alike
    t_mid = (t_edge + t_enable) / 2
    level = {node: float(np.interp(t_mid, time, values)) for node, values in wave.items()}
    middle = (level["xdut.xp"] + level["xdut.xn"]) / 2
    xcm = float(np.interp(t_enable, time, (wave["xdut.xp"] + wave["xdut.xn"]) / 2))
    return Bias(vdd, vcm, t_edge, t_enable, level["xdut.stop"], level["xdut.sbot"],
                middle, middle, xcm, (t_large - t_small) / math.log(10))


def bias(corner, netlist, folder, vcm=0.6, header=None, program=None):
    folder = Path(folder)
    done = spice.run(bias_deck(corner, netlist, vcm, header), folder, program)
    if "odela bias written" not in done.output:
        raise OdelaError(f"the bias run wrote no waveforms, see {done.log}")
    return read_bias(folder / "bias.txt", corner.vdd, vcm)


# ---------------------------------------------------------------- latch at regeneration

LATCH_NODES = ("tail", "a", "b", "lp", "ln")


def latch_deck(corner, devices, bias, header=None):
    """The latch alone with its head on and both inputs at the integration
    common mode of the enable edge. Its operating point is the balanced one
    from which regeneration departs."""
    header = header if header is not None else spice.header(corner)
    nets = {"VDD": "vdd", "VSS": "0", "XP": "xp", "XN": "xn", "latb": "0"}
    lines = ["* fia_comparator latch at regeneration", header.rstrip("\n"),
             f"VDD vdd 0 {bias.vdd:g}",
             f"VXP xp  0 {bias.xcm:.6g}",
             f"VXN xn  0 {bias.xcm:.6g}"]
    lines += [devices[name].line("latch", nets) for name in LATCH_CELL]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v({node})" for node in LATCH_NODES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_latch(result):
    printed = printed_values(result.output)
    levels = {}
    for node in LATCH_NODES:
        key = f"v({node})"
        if key not in printed:
            raise OdelaError(f"the latch operating point printed no {key}, see {result.log}")
        levels[node] = printed[key]
    if abs(levels["lp"] - levels["ln"]) > 1e-3 or abs(levels["a"] - levels["b"]) > 1e-3:
        raise OdelaError(f"the latch settled off balance (lp {levels['lp']:.4f} V, "
                         f"ln {levels['ln']:.4f} V), see {result.log}")
    return levels


# ---------------------------------------------------------------- static cases

@dataclass(frozen=True)
class Case:
    """One noise path with every terminal held at its bias."""
    name:     str               # the source's name
    kind:     str               # gate, switch or latch
    devices:  tuple             # device names
    levels:   dict              # net of the schematic -> V
    output:   str               # net of the schematic whose noise the case reads

    @property
    def prefix(self):
        return self.name.lower()


def cases(devices, bias, latch):
    """The static cases of one corner, from the bias transient and the latch."""
    found = []
    fia = {"VDD": bias.vdd, "VSS": 0.0, "stop": bias.stop, "sbot": bias.sbot,
           "XP": bias.xp, "XN": bias.xn, "INP": bias.vcm, "INN": bias.vcm}
    for pin, names in GATE_PATHS.items():
        output = devices[names[0]].drain
        found.append(Case(pin, "gate", names, fia, output))

    # Closed reset gate with the node settled to its input
    for name in SWITCHES:
        device = devices[name]
        closed = 0.0 if device.pfet else bias.vdd
        levels = {"VDD": bias.vdd, "VSS": 0.0, device.gate: closed,
                  device.drain: bias.vcm, device.source: bias.vcm}
        found.append(Case(name, "switch", (name,), levels, device.drain))

    held = {"VDD": bias.vdd, "VSS": 0.0, "XP": bias.xcm, "XN": bias.xcm, "latb": 0.0,
            "tail": latch["tail"], "A": latch["a"], "B": latch["b"],
            "lp": latch["lp"], "ln": latch["ln"]}
    for name in LATCH:
        found.append(Case(name, "latch", (name,), held, devices[name].drain))
    return found


def _net(case, net):
    if net == "VSS":
        return "0"
    return f"{case.prefix}_{net.lower()}"


def _holds(case, devices, skip=(), excited=None):
    """Sources holding every net of a case but those skipped. The excited
    net's source is the input of the noise analysis."""
    nets = sorted({net for name in case.devices for net in
                   (devices[name].drain, devices[name].gate,
                    devices[name].source, devices[name].bulk)} - {"VSS"} - set(skip))
    lines = []
    for net in nets:
        if net not in case.levels:
            raise OdelaError(f"the {case.name} case has no level for net {net}")
        lines.append(f"VH_{case.prefix}_{net.lower()} {_net(case, net)} 0 "
                     f"{case.levels[net]:.6g}" + (" ac 1" if net == excited else ""))
    return lines


def _copies(case, devices):
    nets = {net: _net(case, net) for name in case.devices
            for net in (devices[name].drain, devices[name].gate,
                        devices[name].source, devices[name].bulk)}
    return [devices[name].line(case.prefix, nets) for name in case.devices]


def sizing_deck(corner, devices, all_cases, header=None):
    """Every case with its output net held, and the current into that net
    read through a current-controlled source of 1 ohm."""
    header = header if header is not None else spice.header(corner)
    lines = ["* fia_comparator noise sizing", header.rstrip("\n")]
    saves = []
    for case in all_cases:
        gate_net = devices[case.devices[0]].gate
        lines += _holds(case, devices, excited=gate_net)
        lines += _copies(case, devices)
        hold = f"VH_{case.prefix}_{case.output.lower()}"
        lines.append(f"H_{case.prefix} {case.prefix}_sense 0 {hold} 1")
        for name in case.devices:
            path = devices[name].path(case.prefix)
            saves += [f"@{path}[{value}]" for value in OP_VALUES]

    lines += [".control", "set num_threads=1", "set numdgt=8"]
    lines += [f"save {' '.join(saves[start:start + 20])}"
              for start in range(0, len(saves), 20)]
    holds = [f"vh_{case.prefix}_{case.output.lower()}#branch" for case in all_cases]
    lines += [f"save {' '.join(holds)}"]
    lines += ["op", "echo odela op all"]
    lines += [f"print {value}" for value in saves + holds]
    lines += ["destroy all", "delete all"]

    for case in all_cases:
        source = f"vh_{case.prefix}_{devices[case.devices[0]].gate.lower()}"
        flicker = " ".join(f"noise1.onoise.{devices[name].path(case.prefix)}.1overf"
                           for name in case.devices)
        for frequency in (SIZING_FREQUENCY, FLICKER_FREQUENCY):
            lines += [f"noise v({case.prefix}_sense) {source} lin 1 {frequency:g} "
                      f"{frequency:g} 1",
                      f"echo odela {case.prefix} f{int(frequency)}",
                      "print noise1.onoise_spectrum noise1.inoise_spectrum",
                      f"print {flicker}",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _printed(text):
    match = PRINTED.match(text)
    if match is None:
        return None
    try:
        return match.group(1).lower(), float(match.group(2))
    except ValueError:
        raise OdelaError(f"unreadable value in {text!r}")


def printed_values(output):
    """Every 'name = value' line that ngspice printed."""
    found = (_printed(line.strip()) for line in output.splitlines())
    return dict(pair for pair in found if pair)


def read_sections(output):
    """Printed values after each 'odela NAME PART' marker."""
    sections, current = {}, None
    for line in output.splitlines():
        text = line.strip()
        marker = MARKER.match(text)
        if marker:
            current = sections.setdefault(marker.groups(), {})
            continue
        pair = _printed(text)
        if pair and current is not None:
            current[pair[0]] = pair[1]
    return sections


# ---------------------------------------------------------------- sources

@dataclass(frozen=True)
class Source:
    """A white source of one noise path, one-sided density in V^2/Hz or A^2/Hz."""
    name:      str
    kind:      str              # gate, switch or latch
    plus:      str              # net of the schematic
    minus:     str
    density:   float
    flicker:   float = 0.0      # share of flicker at FLICKER_FREQUENCY
    gate:      str = ""         # conduction factor of a channel source
    channel:   str = ""
    pfet:      bool = False
    vth:       float = 0.0
    overdrive: float = 0.0      # V, at the static case
    temp:      float = 27.0
    figures:   dict = field(default_factory=dict)

    def amplitude(self, step=SAMPLE_STEP):
        """rms of the samples, so that their one-sided density is the source's."""
        return math.sqrt(self.density / (2 * step))

    def scaled(self, power):
        return replace(self, density=self.density * power)


def size(all_cases, devices, result, temp):
    """Sources from the sizing run's operating point and noise densities."""
    sections = read_sections(result.output)
    op = sections.get(("op", "all"))
    if op is None:
        raise OdelaError(f"the sizing run printed no operating point, see {result.log}")

    sources = []
    for case in all_cases:
        high = sections.get((case.prefix, f"f{int(SIZING_FREQUENCY)}"))
        low  = sections.get((case.prefix, f"f{int(FLICKER_FREQUENCY)}"))
        if high is None or low is None:
            raise OdelaError(f"the sizing run printed no noise for the {case.name} case, "
                             f"see {result.log}")

        def density(section, name):
            key = f"noise1.{name}" if f"noise1.{name}" in section else name
            if key not in section or not math.isfinite(section[key]):
                raise OdelaError(f"the {case.name} case has no figure {name}, "
                                 f"see {result.log}")
            return section[key] ** 2

        def flicker(section):
            return sum(density(section, f"onoise.{devices[name].path(case.prefix)}.1overf")
                       for name in case.devices)

        total_high = density(high, "onoise_spectrum")
        total_low  = density(low, "onoise_spectrum")
        white = total_high - flicker(high)
        if white <= 0:
            raise OdelaError(f"the {case.name} case has no thermal noise, see {result.log}")

        figures = {}
        for name in case.devices:
            path = devices[name].path(case.prefix)
            for value in OP_VALUES:
                key = f"@{path}[{value}]"
                if key not in op:
                    raise OdelaError(f"the sizing run printed no {key}, see {result.log}")
                figures[f"{name}.{value}"] = op[key]

        key = f"vh_{case.prefix}_{case.output.lower()}#branch"
        if key not in op:
            raise OdelaError(f"the sizing run printed no {key}, see {result.log}")
        figures["output_current"] = op[key]

        first = devices[case.devices[0]]
        if case.kind == "gate":
            # The transfer is read at the lower frequency, because the gate-drain
            # capacitance adds 5% to it by 1 GHz at ss_1v08.
            transfer = total_low / density(low, "inoise_spectrum")
            figures["gm_total"] = math.sqrt(transfer)
            figures["drain_density"] = white
            sources.append(Source(case.name, "gate", case.name, "VSS",
                                  white / transfer, flicker(low) / total_low,
                                  figures=figures, temp=temp))
            continue

        vgs = case.levels[first.gate] - case.levels[first.source]
        vth = abs(op[f"@{first.path(case.prefix)}[vth]"])
        overdrive = (-vgs if first.pfet else vgs) - vth
        sources.append(Source(case.name, case.kind, first.drain, first.source, white,
                              flicker(low) / total_low, first.gate, first.source,
                              first.pfet, vth, overdrive, temp, figures))
    return sources


def size_sources(corner, netlist, folder, schematic=SCHEMATIC, vcm=0.6, header=None,
                 program=None):
    """Sources of one corner: bias transient, latch balance, then the sizing run."""
    folder  = Path(folder)
    devices = instances(schematic)
    point   = bias(corner, netlist, folder / "bias", vcm, header, program)
    latched = spice.run(latch_deck(corner, devices, point, header), folder / "latch",
                        program)
    levels  = read_latch(latched)
    chosen  = cases(devices, point, levels)
    result  = spice.run(sizing_deck(corner, devices, chosen, header), folder / "sizing",
                        program)
    return point, levels, chosen, size(chosen, devices, result, corner.temp)


# ---------------------------------------------------------------- source lines

def _bench_net(net):
    if net.upper() in PORTS:
        return net.upper()
    return f"{INSTANCE}.{net.lower()}"


def conduction(source, net=_bench_net):
    """Factor of a channel source's amplitude: the square root of an EKV-like
    gm shape over its value at the static case, so that a source is silent
    while its device is off and exactly sized where it was sized."""
    scale = 2 * model.DEFAULT_CONDITIONS["n"] * model.thermal_voltage(source.temp)
    gate, channel = net(source.gate), net(source.channel)
    drive = f"(v({channel})-v({gate}))" if source.pfet else f"(v({gate})-v({channel}))"
    x  = f"(({drive}-{source.vth:.6g})/{scale:.6g})"
    x0 = source.overdrive / scale
    shape0 = math.log1p(math.exp(x0)) * math.exp(x0) / (1 + math.exp(x0))
    return f"sqrt(ln(1+exp({x}))*exp({x})/(1+exp({x}))/{shape0:.6g})"


def generator(source, form, step=SAMPLE_STEP, delay=0.0):
    """The independent source text of one form."""
    amplitude = source.amplitude(step)
    if form == "trnoise":
        if delay:
            raise OdelaError("trnoise has no delay; use trrandom for a delayed source")
        return f"trnoise({amplitude:.6g} {step:.6g} 0 0)"
    if form == "trrandom":
        return f"trrandom(2 {step:.6g} {delay:.6g} {amplitude:.6g} 0)"
    raise OdelaError(f"unknown source form {form!r}, use trnoise or trrandom")


def select(sources, kinds):
    """The sources of the given kinds, for a decision with some paths silent.

    A gate source of another kind is kept at zero density, because it is
    also the bench's input driver. Other sources are left out.
    """
    kinds = tuple(kinds)
    unknown = [kind for kind in kinds if kind not in KINDS]
    if not kinds or unknown:
        raise OdelaError(f"unknown source kinds {', '.join(unknown) or '(none given)'}, "
                         f"use some of {' '.join(KINDS)}")
    chosen = []
    for source in sources:
        if source.kind in kinds:
            chosen.append(source)
        elif source.kind == "gate":
            chosen.append(source.scaled(0.0))
    return chosen


def source_lines(sources, form, step=SAMPLE_STEP, delay=0.0, drivers=None,
                 net=_bench_net):
    """Lines of every source for a bench whose device instance is xdut.

    A gate source is the bench's own input source, given in drivers as pin
    -> (element, dc expression), with the noise added to its dc value. A
    channel source is a behavioural current between the device's drain and
    source, set by a unit-free noise voltage.
    """
    drivers = drivers or {}
    lines = []
    for source in sources:
        text = generator(source, form, step, delay)
        name = source.name.lower()
        if source.kind == "gate":
            if source.plus not in drivers:
                raise OdelaError(f"the bench gives no driver for the {source.name} source")
            element, level = drivers[source.plus]
            lines.append(f"{element} {net(source.plus)} 0 dc {level} {text}")
            continue
        lines.append(f"VN_{name} noise_{name} 0 dc 0 {text}")
        lines.append(f"BN_{name} {net(source.plus)} {net(source.minus)} "
                     f"I = v(noise_{name})*{conduction(source, net)}")
    return lines


def check_nets(sources, netlist, cell=CELL):
    """Every inner net that a source names must exist in the netlist."""
    nets = subcircuit_nets(netlist, cell)
    names = set()
    for source in sources:
        names.update(net for net in (source.plus, source.minus, source.gate, source.channel)
                     if net)
    missing = sorted(net for net in names
                     if net.upper() not in PORTS and net.lower() not in nets)
    if missing:
        raise OdelaError(f"{netlist}: no net {', '.join(missing)} in {cell} "
                         f"for the noise sources")
    return sorted(names)


# ---------------------------------------------------------------- static check

# The check holds every case's output node with a noiseless load whose time
# constant stands for the bandwidth of the path in the comparator. The .noise
# density is integrated up to half the sample rate, because the kit's drain
# noise rises above 10 GHz (eight times at 100 GHz for MI1 at regeneration),
# where no decision responds.
CHECK_CAPACITANCE = 100e-15                                 # F, gate and switch cases
LATCH_CAPACITANCE = 20e-15                                  # F, least for a latch case
CHECK_LENGTH      = 1e-6                                    # s of transient
CHECK_SETTLE      = 20e-9                                   # s left out at the start
CHECK_TOLERANCE   = 0.15
FINE              = 10                                      # grid points a sample step
SPECTRUM          = (1e5, 1e12, 40)                         # Hz, Hz, points a decade


@dataclass(frozen=True)
class Load:
    capacitance: float          # F
    conductance: float          # S, the rest of the gate for a switch case
    current:     float          # A drawn from the output to keep its bias


def load(case, source, tau_int, tau_latch, shunt=0.0):
    """The output load of one case in the check. shunt is the conductance of
    the other halves of a reset gate on the same node."""
    gds = sum(value for key, value in source.figures.items() if key.endswith(".gds")
              and key.split(".")[0] in case.devices)
    current = source.figures["output_current"]
    if case.kind == "switch":
        return Load(CHECK_CAPACITANCE, shunt, 0.0)
    if case.kind == "gate":
        capacitance, tau = CHECK_CAPACITANCE, tau_int
    else:
        tau = tau_latch
        capacitance = max(LATCH_CAPACITANCE, 2 * gds * tau)
    conductance = capacitance / tau - gds
    if conductance <= 0:
        raise OdelaError(f"the {case.name} case cannot reach a {tau * 1e12:.0f} ps "
                         f"time constant")
    return Load(capacitance, conductance, current)


def check_loads(all_cases, sources, bias):
    """Loads of every case of one corner.

    A reset half is checked with the other half of its gate as a noiseless
    conductance, so that its node settles at the gate's time constant as in
    the comparator. Alone, the NMOS half at ss_1v08 (1.1 uS) would give its
    node a 90 ns time constant, too long for 1 us of transient to measure.
    """
    conductance = {case.name: source.figures[f"{case.name}.gds"]
                   for case, source in zip(all_cases, sources) if case.kind == "switch"}
    node = {case.name: case.output for case in all_cases if case.kind == "switch"}
    found = []
    for case, source in zip(all_cases, sources):
        shunt = sum(value for name, value in conductance.items()
                    if name != case.name and node[name] == case.output)
        found.append(load(case, source, bias.t_int / 2, bias.tau, shunt))
    return found


def check_deck(corner, devices, all_cases, sources, loads, form, power=1.0,
               step=SAMPLE_STEP, length=CHECK_LENGTH, header=None):
    """Every case with its sized source of one form, once in .noise and once
    in a transient of the given length."""
    header = header if header is not None else spice.header(corner)
    lines = ["* fia_comparator noise source check", header.rstrip("\n")]
    outputs = []
    for case, source, load_ in zip(all_cases, sources, loads):
        gate_net = devices[case.devices[0]].gate
        out = _net(case, case.output)
        skip = (case.output, gate_net) if case.kind == "gate" else (case.output,)
        lines += _holds(case, devices, skip=skip, excited=gate_net)
        lines += _copies(case, devices)
        lines.append(f"C_{case.prefix} {out} 0 {load_.capacitance:.6g}")
        if load_.conductance:
            hold = f"{case.prefix}_hold"
            lines += [f"VL_{case.prefix} {hold} 0 {case.levels[case.output]:.6g}",
                      f"G_{case.prefix} {out} {hold} {out} {hold} {load_.conductance:.6g}",
                      f"I_{case.prefix} {out} {hold} dc {load_.current:.6g}"]
        drivers = {case.name: (f"VH_{case.prefix}_{gate_net.lower()}",
                               f"{case.levels[gate_net]:.6g} ac 1")}
        lines += source_lines([source.scaled(power)], form, step, drivers=drivers,
                              net=lambda name, case=case: _net(case, name))
        outputs.append(out)

    start, stop, points = SPECTRUM
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for case, out in zip(all_cases, outputs):
        excited = f"vh_{case.prefix}_{devices[case.devices[0]].gate.lower()}"
        lines += [f"noise v({out}) {excited} dec {points} {start:g} {stop:g}",
                  f"wrdata spectrum_{case.prefix}.txt noise1.onoise_spectrum",
                  "destroy all"]
    lines += [f"save {' '.join(f'v({out})' for out in outputs)}",
              f"tran {step:.6g} {length:.6g} 0 {step:.6g}",
              "write check.raw",
              "echo odela check written",
              ".endc", ".end", ""]
    return "\n".join(lines), outputs


def expected_variance(frequency, density, lowest, highest):
    """Variance of a stationary noise of the given one-sided density, from
    the lowest frequency that a transient of finite length holds to the
    highest that the sources carry."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != density.shape:
        raise OdelaError("a noise spectrum needs two or more points")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise OdelaError("a noise density must be finite and not negative")
    if np.any(np.diff(frequency) <= 0):
        raise OdelaError("the frequencies of a noise spectrum must rise")
    if not frequency[0] <= lowest < highest <= frequency[-1]:
        raise OdelaError(f"the spectrum does not cover {lowest:g} to {highest:g} Hz")
    keep = (frequency > lowest) & (frequency < highest)
    band = np.concatenate(([lowest], frequency[keep], [highest]))
    level = np.interp(band, frequency, density)
    return float(np.trapezoid(level, band))


def variance(time, values, spacing, start=CHECK_SETTLE, batches=20):
    """Variance of a transient on a uniform grid after start, with its
    standard error from the spread of the variances of equal batches."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) < 2 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise OdelaError("a transient needs two or more finite points")
    grid = np.arange(start, time[-1], spacing)
    if len(grid) < 100 * batches:
        raise OdelaError(f"the transient holds {len(grid)} grid points after "
                         f"{start * 1e9:g} ns, fewer than {100 * batches}")
    fine = np.interp(grid, time, values)
    each = fine[:len(fine) // batches * batches].reshape(batches, -1).var(axis=1)
    return float(fine.var()), float(each.std(ddof=1) / math.sqrt(batches))


@dataclass(frozen=True)
class Check:
    name:     str
    expected: float             # V^2 from .noise
    measured: float             # V^2 from the transient
    error:    float             # standard error of measured

    @property
    def ratio(self):
        return self.measured / self.expected

    def passed(self, tolerance=CHECK_TOLERANCE):
        return abs(self.ratio - 1) <= tolerance


def read_spectrum(path):
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise OdelaError(f"cannot read the noise spectrum {path}: {error}")
    if data.shape[1] != 2 or len(data) < 2:
        raise OdelaError(f"{path}: expected frequency and density columns")
    return data[:, 0], data[:, 1] ** 2


def check(corner, devices, all_cases, sources, loads, form, folder,
          power=1.0, step=SAMPLE_STEP, length=CHECK_LENGTH, header=None, program=None):
    """Transient variance of each case against its .noise density."""
    folder  = Path(folder)
    nyquist = 1 / (2 * step)
    sample  = form_step(step, form)
    deck, outputs = check_deck(corner, devices, all_cases, sources, loads, form, power,
                               sample, length, header)
    result = spice.run(deck, folder, program)
    if "odela check written" not in result.output:
        raise OdelaError(f"the check run wrote no transient, see {result.log}")

    names, data = read_raw(folder / "check.raw")
    names = [name.lower() for name in names]
    spacing = sample / FINE
    checks = []
    for case, out in zip(all_cases, outputs):
        key = f"v({out})"
        if key not in names:
            raise OdelaError(f"the check run saved no {key}, see {result.log}")
        frequency, density = read_spectrum(folder / f"spectrum_{case.prefix}.txt")
        expected = expected_variance(frequency, density, 1 / (length - CHECK_SETTLE),
                                     nyquist)
        measured, error = variance(data[:, 0], data[:, names.index(key)], spacing)
        checks.append(Check(case.name, expected, measured, error))
    return checks


def agree(first, second, spread=4.0):
    """Two measured variances of one case agree within spread combined
    standard errors. Four keep a chance failure of thirteen cases at once
    below one in a thousand."""
    if first.name != second.name:
        raise OdelaError(f"cannot compare the {first.name} case with the {second.name} case")
    combined = math.hypot(first.error, second.error)
    if not combined > 0:
        raise OdelaError(f"the {first.name} case has no statistical error")
    return abs(first.measured - second.measured) <= spread * combined
