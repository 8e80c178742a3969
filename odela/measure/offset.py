# ----------------------------------------------------------------------------
# offset.py
# Trip-point search and thesis ramp of the offset bench
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from odela import kit, spice
from odela.kit import OdelaError

BENCH = spice.ROOT / "benches" / "offset.sp"

# i-Vcm of the bench, keyed by the tag in its figure names
LEVELS = {"030": 0.30, "045": 0.45, "060": 0.60, "075": 0.75, "090": 0.90}
PAIRS  = [(low, high) for index, low in enumerate(LEVELS) for high in list(LEVELS)[index + 1:]]

# Thesis ramp about the trip point of the search
RAMP_STEP = 0.2e-3                                          # V
RAMP_SPAN = 0.6e-3                                          # V each side

# Clock of the bench, which the ramp deck repeats period by period
CLOCK_LINE = "VCLK CLK   0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)"
FIRST_EDGE = 1e-9                                           # s
PERIOD     = 20e-9                                          # s
SETTLE     = 6e-9                                           # s, input step before an edge

# Parameters that the corner, the search and the ramp set
DRIVEN = ("vdd", "vcm", "dvin", "center")

SOURCE_LINE = re.compile(r"(?m)^(VP|VN)\s+(INP|INN)\s+0\s+\{vcm([+-])dvin/2\}\s*$")
RAMP_LINE   = re.compile(r"^ramp (\d{3}) (\d+) ([01])$")


def figure_name(tag):
    return "vos_mv" if tag == "060" else f"vos_{tag}_mv"


# ---------------------------------------------------------------- bench text

@dataclass
class Bench:
    title:   str
    circuit: str
    control: str
    step:    str
    read:    float

    @classmethod
    def load(cls, path=BENCH):
        path = Path(path)
        text = kit.read_text(path, "the offset bench")
        title, _, body = text.partition("\n")
        start = body.find("\n.control")
        stop  = body.find("\n.endc")
        if start < 0 or stop < start:
            raise OdelaError(f"{path}: no .control section")
        control = body[start + 1:stop + len("\n.endc")]

        step = re.search(r"(?m)^\s*set tstep = (\S+)\s*$", control)
        read = re.search(r"(?m)^\s*set tread = ([0-9.]+)n\s*$", control)
        if step is None or read is None:
            raise OdelaError(f"{path}: no 'set tstep' or 'set tread' line")
        if CLOCK_LINE not in body:
            raise OdelaError(f"{path}: the clock is not {CLOCK_LINE!r}")
        if len(SOURCE_LINE.findall(body)) != 2:
            raise OdelaError(f"{path}: the input sources VP and VN are not found")
        return cls(title, body[:start + 1], control, step.group(1),
                   float(read.group(1)) * 1e-9)

    def check_parameters(self, params):
        """Parameters that a user may set: the bench's own, but for those
        that the corner and the search drive."""
        for name in params:
            if name in DRIVEN:
                raise OdelaError(f"--param {name} is set by the corner or the search")
            if not re.search(rf"(?m)^\.param\s+{re.escape(name)}\s*=", self.circuit):
                raise OdelaError(f"the offset bench has no parameter {name}")
        return params

    @property
    def read_after(self):
        """Time from the measured rising edge to the decision."""
        return self.read - FIRST_EDGE - PERIOD


def parameter_lines(corner, params):
    lines = [f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def search_deck(bench, corner, netlist, seed=None, params=None):
    """The short form: the bench as signoff runs it, on one corner and sample."""
    return (f"{bench.title}\n"
            + spice.header(corner, seed or 1, mismatch=seed is not None)
            + f".include {Path(netlist).resolve()}\n"
            + bench.circuit + bench.control + "\n"
            + parameter_lines(corner, params or {}) + ".end\n")


# ---------------------------------------------------------------- ramp

def ramp_offsets(step=RAMP_STEP, span=RAMP_SPAN):
    """Rising then falling offsets from the centre, one for each decision."""
    count = round(span / step)
    if count < 1 or abs(count * step - span) > 1e-12:
        raise OdelaError(f"the ramp span {span * 1e3:g} mV is not a whole number "
                         f"of {step * 1e3:g} mV steps")
    rising = [index * step for index in range(-count, count + 1)]
    return rising + rising[::-1]


def _pwl(sign, offsets):
    """Staircase of the input, one level for each clock period.

    Period 0 only warms the circuit up, at the first level. Each level is
    set SETTLE before its rising edge, while the comparator is in reset.
    """
    levels = [offsets[0]] + offsets
    points = [(0.0, levels[0])]
    for period in range(1, len(levels)):
        change = FIRST_EDGE + period * PERIOD - SETTLE
        points += [(change, levels[period - 1]), (change + 50e-12, levels[period])]
    return " ".join(f"{time * 1e9:.3f}n {{vcm{sign}(center{offset:+.4e})/2}}"
                    for time, offset in points)


def ramp_deck(bench, corner, netlist, centres, seed=None, params=None,
              offsets=None):
    """The thesis ramp about each centre, in one run of the same sample."""
    offsets = offsets or ramp_offsets()
    circuit = bench.circuit
    for name, node, sign in SOURCE_LINE.findall(bench.circuit):
        circuit = re.sub(rf"(?m)^{name}\s+{node}\s+0\s+\{{vcm[+-]dvin/2\}}\s*$",
                         f"{name}   {node}   0 pwl({_pwl(sign, offsets)})", circuit)

    stop = FIRST_EDGE + len(offsets) * PERIOD + bench.read_after
    lines = [".control", "set num_threads=1", "save xdut.lp xdut.ln"]
    for tag, centre in centres.items():
        lines += [f"alterparam vcm = {LEVELS[tag]:g}",
                  f"alterparam center = {centre:.6e}",
                  "reset",
                  f"tran {bench.step} {stop * 1e9:.3f}n",
                  "let k = 1",
                  f"while k le {len(offsets)}",
                  f"  let t = {FIRST_EDGE * 1e9:g}n + {PERIOD * 1e9:g}n*k"
                  f" + {bench.read_after * 1e9:g}n",
                  "  meas tran lp_read find v(xdut.lp) at=$&t",
                  "  meas tran ln_read find v(xdut.ln) at=$&t",
                  "  let high = lp_read gt ln_read",
                  f"  echo ramp {tag} $&k $&high",
                  "  let k = k + 1",
                  "end",
                  "destroy all"]
    lines.append(".endc")

    return (f"{bench.title}, thesis ramp\n"
            + spice.header(corner, seed or 1, mismatch=seed is not None)
            + f".include {Path(netlist).resolve()}\n"
            + ".param center = 0\n"
            + circuit + "\n".join(lines) + "\n"
            + parameter_lines(corner, params or {}) + ".end\n")


def read_ramp(output, tags, count):
    """Decisions of each ramp, in order, from the ramp run's output."""
    decisions = {tag: {} for tag in tags}
    for line in output.splitlines():
        match = RAMP_LINE.match(line.strip())
        if match is None:
            continue
        tag, index, high = match.group(1), int(match.group(2)), int(match.group(3))
        if tag not in decisions or not 1 <= index <= count or index in decisions[tag]:
            raise OdelaError(f"unexpected ramp line {line.strip()!r}")
        decisions[tag][index] = high
    for tag, found in decisions.items():
        if len(found) != count:
            raise OdelaError(f"the ramp at i-Vcm {LEVELS[tag]:g} V gave {len(found)} "
                             f"of {count} decisions")
    return {tag: [found[index] for index in range(1, count + 1)]
            for tag, found in decisions.items()}


def switch_point(levels, decisions):
    """Switching point of one monotonic ramp, midway between the last
    decision before the switch and the first after it."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise OdelaError("a ramp needs as many decisions as levels, at least two")
    if any(decision not in (0, 1) for decision in decisions):
        raise OdelaError(f"a decision must be 0 or 1, not {decisions}")
    steps = [after - before for before, after in zip(levels, levels[1:])]
    if all(step > 0 for step in steps):
        before, after = 0, 1
    elif all(step < 0 for step in steps):
        before, after = 1, 0
    else:
        raise OdelaError("the ramp levels neither rise nor fall throughout")

    if decisions[0] != before or decisions[-1] != after:
        raise OdelaError(f"the ramp from {levels[0] * 1e3:g} to {levels[-1] * 1e3:g} mV "
                         f"did not switch from {before} to {after}")
    switch = decisions.index(after)
    if any(decision != after for decision in decisions[switch:]):
        raise OdelaError(f"the ramp switched more than once: {decisions}")
    return (levels[switch - 1] + levels[switch]) / 2


def ramp_trip(centre, offsets, decisions):
    """Mean of the rising and the falling switching points."""
    half = len(offsets) // 2
    rising  = switch_point(offsets[:half], decisions[:half])
    falling = switch_point(offsets[half:], decisions[half:])
    return centre + (rising + falling) / 2


# ---------------------------------------------------------------- one sample

@dataclass
class Sample:
    corner:    str
    seed:      object
    search:    dict = field(default_factory=dict)
    ramp:      dict = field(default_factory=dict)
    decisions: int = 0


def read_search(result):
    trips = {}
    for tag in LEVELS:
        name = figure_name(tag)
        if name not in result.figures:
            raise OdelaError(f"the offset search printed no {name}, see {result.log}")
        trips[tag] = result.figures[name] * 1e-3
    if "decisions" not in result.figures:
        raise OdelaError(f"the offset search printed no decision count, see {result.log}")
    return trips, int(result.figures["decisions"])


def measure_sample(bench, corner, netlist, folder, seed=None, params=None, program=None):
    folder = Path(folder)
    search = spice.run(search_deck(bench, corner, netlist, seed, params),
                       folder / "search", program)
    trips, count = read_search(search)

    offsets = ramp_offsets()
    ramp = spice.run(ramp_deck(bench, corner, netlist, trips, seed, params, offsets),
                     folder / "ramp", program)
    try:
        decisions = read_ramp(ramp.output, list(trips), len(offsets))
        found = {tag: ramp_trip(trips[tag], offsets, decisions[tag]) for tag in trips}
    except OdelaError as error:
        raise OdelaError(f"{error}, see {ramp.log}")
    return Sample(corner.name, seed, trips, found, count)


# ---------------------------------------------------------------- statistics

def mean(values):
    if not values:
        raise OdelaError("no value to average")
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation, with n - 1 in the divisor."""
    if len(values) < 2:
        raise OdelaError("a sigma needs at least two samples")
    centre = mean(values)
    return (sum((value - centre) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def summary(samples):
    """Figures of one corner in mV, from the ramp trip points."""
    ramp   = {tag: [sample.ramp[tag] * 1e3 for sample in samples] for tag in LEVELS}
    search = {tag: [sample.search[tag] * 1e3 for sample in samples] for tag in LEVELS}
    figures = {"samples": len(samples),
               "mean": mean(ramp["060"]),
               "difference": max(abs(sample.ramp[tag] - sample.search[tag]) * 1e3
                                 for sample in samples for tag in LEVELS)}
    if len(samples) > 1:
        figures["sigma"] = sigma(ramp["060"])
        figures["sigma_search"] = sigma(search["060"])
        for tag in LEVELS:
            figures[f"sigma_{tag}"] = sigma(ramp[tag])
    for low, high in PAIRS:
        shifts = [after - before for before, after in zip(ramp[low], ramp[high])]
        figures[f"shift_{low}_{high}"] = mean(shifts)
        if len(shifts) > 1:
            figures[f"shift_{low}_{high}_error"] = sigma(shifts) / len(shifts) ** 0.5
    return figures
