# ----------------------------------------------------------------------------
# decisions.py
# Noisy decisions and the probit figure of the noise bench
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from odela import spice
from odela.kit import OdelaError
from odela.measure import noise, offset, probit

# ---------------------------------------------------------------- constants

VCM = 0.6                                                   # V, i-Vcm of the row

# The sources start LEAD before the measured edge, three time constants of
# the reset gates on XP and XN at ss_1v08 (1.58 ns there, runs/reset_tau.txt),
# so the reset noise has settled when it is sampled. The first clock period
# runs without noise and only warms the circuit up.
LEAD = 5.0e-9                                               # s

# A decision is the sign of lp - ln, read READ_TAUS latch time constants
# after the latch enable edge and never later than the offset bench reads,
# which is before CLK falls.
READ_TAUS   = 8
LATEST_READ = 8e-9                                          # s after the edge

# The largest step outside the noise. Inside it the sample step of the
# sources bounds every step, and before it only the state that the first
# period leaves matters (runs/noise_bench_step.txt).
MAX_STEP = "200p"

# Noiseless trip point, bisected inside a bracket that must hold it
SEARCH_SPAN  = 10e-3                                        # V each side
SEARCH_WIDTH = 10e-6                                        # V

# Short form. The coarse levels are placed for PRIOR, the sigma that the
# plan aims for at the slowest corner. The fine levels are placed from the
# coarse estimate where a decision carries most information on sigma (about
# 1.6 sigma from the trip point).
#
# The corner of least margin is sf, at 213.9 uV (runs/noise_bench.txt). The
# Fisher information of the 96 decisions there gives an expected error of
# 32.3 uV (15%), so the 450 uV limit lies 7.3 errors above the figure and the
# 300 uV stretch limit 2.7. 48 decisions would keep the limit five errors away.
# The count is twice that, because the sizer compares designs on this figure,
# and the slowest corner then takes 84 s on one core.
PRIOR          = 300e-6                                     # V
COARSE         = (-1.5, -0.75, -0.25, 0.25, 0.75, 1.5)      # in PRIOR
COARSE_REPEATS = 4
FINE           = (-2.2, -1.6, -1.0, 1.0, 1.6, 2.2)          # in coarse sigma
FINE_REPEATS   = 12
COARSE_RANGE   = (0.1, 10.0)                                # in PRIOR

# Full form
FULL_STEP      = 0.2e-3                                     # V
FULL_SPAN      = 7e-3                                       # V each side
FULL_DECISIONS = 200                                        # per step

DRIVERS  = {"INP": ("VP", "{vcm+dvin/2}"), "INN": ("VN", "{vcm-dvin/2}")}
DECISION = re.compile(r"^odela decision (\S+) (\S+) (\S+)$")


# ---------------------------------------------------------------- timing

@dataclass(frozen=True)
class Timing:
    """Times of a noisy decision, in s from the start of the transient."""
    delay: float                # clock delay, half the trnoise step
    start: float                # first noise sample of a trrandom source
    read:  float                # decision read, second period
    stop:  float

    @classmethod
    def of(cls, bias):
        delay = bias.step / 2
        after = min(bias.t_int + READ_TAUS * bias.tau, LATEST_READ)
        read  = bias.t_edge + delay + after
        start = offset.FIRST_EDGE + offset.PERIOD - LEAD
        return cls(float(delay), float(start), float(read), float(read + 0.1e-9))

    @property
    def read_after(self):
        """From the measured rising edge, in the same clock as the bias run."""
        return self.read - offset.FIRST_EDGE - offset.PERIOD - self.delay


def _circuit(bench, timing, source_text=None):
    clock = offset.CLOCK_LINE.replace(" 1n ", f" {offset.FIRST_EDGE + timing.delay:.6g} ")
    circuit = bench.circuit.replace(offset.CLOCK_LINE, clock)
    if source_text:
        circuit = offset.SOURCE_LINE.sub("", circuit) + "\n".join(source_text) + "\n"
    return circuit


def _deck(title, corner, netlist, header, circuit, control):
    return (f"* fia_comparator {title}\n" + header.rstrip("\n") + "\n"
            + f".include {Path(netlist).resolve()}\n"
            + circuit + "\n".join(control) + "\n"
            + offset.parameter_lines(corner, {"vcm": f"{VCM:g}", "dvin": "0"}) + ".end\n")


def _decide(level, index, timing):
    """Control lines of one decision at dVin = level."""
    return [f"alter vp dc = {VCM + level / 2:.9g}",
            f"alter vn dc = {VCM - level / 2:.9g}",
            f"tran {MAX_STEP} {timing.stop:.6g}",
            f"meas tran lp_read find v(xdut.lp) at={timing.read:.6g}",
            f"meas tran ln_read find v(xdut.ln) at={timing.read:.6g}",
            "let split = lp_read - ln_read",
            f"echo odela decision {index} {float(level)!r} $&split",
            "destroy all"]


# ---------------------------------------------------------------- decks

def search_deck(corner, netlist, header, timing, bench=None):
    """Noiseless trip point: the bracket must give 0 below and 1 above,
    then bisection to SEARCH_WIDTH."""
    bench = bench or offset.Bench.load()
    control = [".control", "set num_threads=1", "save xdut.lp xdut.ln",
               f"let lo = {-SEARCH_SPAN!r}", f"let hi = {SEARCH_SPAN!r}", "let count = 0"]

    def probe(expression):
        return [f"let x = {expression}",
                f"let vp_level = {VCM:g} + x/2",
                f"let vn_level = {VCM:g} - x/2",
                "alter vp dc = $&vp_level",
                "alter vn dc = $&vn_level",
                f"tran {MAX_STEP} {timing.stop:.6g}",
                f"meas tran lp_read find v(xdut.lp) at={timing.read:.6g}",
                f"meas tran ln_read find v(xdut.ln) at={timing.read:.6g}",
                "let high = lp_read gt ln_read",
                "set high = \"$&high\"",
                "let count = count + 1",
                "echo odela search $&count $&x $&high",
                "destroy all"]

    control += probe("lo")
    control += ["if $high", "  echo odela error: 1 at the lower end of the bracket", "  quit 1",
                "end"]
    control += probe("hi")
    control += ["if $high = 0", "  echo odela error: 0 at the upper end of the bracket",
                "  quit 1", "end"]
    control += [f"while (hi - lo) gt {SEARCH_WIDTH!r}"]
    control += ["  " + line for line in probe("(lo + hi)/2")]
    control += ["  if $high", "    let hi = x", "  else", "    let lo = x", "  end",
                "  if count gt 40", "    echo odela error: the bisection did not close",
                "    quit 1", "  end", "end",
                "let trip = (lo + hi)/2",
                "echo odela trip $&trip",
                ".endc"]
    return _deck("noise bench, noiseless trip point", corner, netlist, header,
                 _circuit(bench, timing), control)


def decision_deck(corner, netlist, header, sources, timing, levels, bench=None):
    """One transient for each level, with trrandom sources that start
    before the second edge. No reset is given between the transients,
    because reset starts the trrandom sequence again."""
    bench = bench or offset.Bench.load()
    if not levels:
        raise OdelaError("a decision deck needs at least one level")
    step = noise.form_step(_trnoise_step(timing), "trrandom")
    text = noise.source_lines(sources, "trrandom", step, timing.start, DRIVERS)
    control = [".control", "set num_threads=1", "save xdut.lp xdut.ln"]
    for index, level in enumerate(levels, 1):
        control += _decide(level, index, timing)
    control.append(".endc")
    return _deck("noise bench, noisy decisions", corner, netlist, header,
                 _circuit(bench, timing, text), control)


def full_deck(corner, netlist, header, sources, timing, level, count, bench=None):
    """count decisions in a row at one level, one for each clock period
    after the first, with trnoise sources throughout."""
    bench = bench or offset.Bench.load()
    if count < 1:
        raise OdelaError("a step needs at least one decision")
    step = _trnoise_step(timing)
    text = noise.source_lines(sources, "trnoise", step, drivers=DRIVERS)
    first = offset.FIRST_EDGE + timing.delay + timing.read_after
    stop = timing.stop + (count - 1) * offset.PERIOD
    control = [".control", "set num_threads=1", "save xdut.lp xdut.ln",
               f"alter vp dc = {VCM + level / 2:.9g}",
               f"alter vn dc = {VCM - level / 2:.9g}",
               f"tran {MAX_STEP} {stop:.6g}",
               "let k = 1",
               f"while k le {count}",
               f"  let t = {first!r} + {offset.PERIOD!r}*k",
               "  meas tran lp_read find v(xdut.lp) at=$&t",
               "  meas tran ln_read find v(xdut.ln) at=$&t",
               "  let split = lp_read - ln_read",
               f"  echo odela decision $&k {float(level)!r} $&split",
               "  let k = k + 1",
               "end", ".endc"]
    return _deck("noise bench, full form", corner, netlist, header,
                 _circuit(bench, timing, text), control)


def _trnoise_step(timing):
    return 2 * timing.delay


# ---------------------------------------------------------------- readers

def read_trip(output):
    for line in output.splitlines():
        text = line.strip()
        if text.startswith("odela error:"):
            raise OdelaError(f"the noiseless search stopped: {text[len('odela error:'):].strip()}")
    found = [line.split()[2] for line in output.splitlines()
             if line.strip().startswith("odela trip ")]
    if len(found) != 1:
        raise OdelaError("the noiseless search printed no trip point")
    try:
        trip = float(found[0])
    except ValueError:
        raise OdelaError(f"the noiseless search printed the trip point {found[0]!r}")
    if not math.isfinite(trip) or abs(trip) > SEARCH_SPAN:
        raise OdelaError(f"the noiseless trip point {trip!r} is outside the bracket")
    return trip


def read_decisions(output, levels):
    """The sign of lp - ln of each decision, in order, with the splits."""
    found = {}
    for line in output.splitlines():
        text = line.strip()
        if not text.startswith("odela decision"):
            continue
        match = DECISION.match(text)
        try:
            index, level, split = int(match.group(1)), float(match.group(2)), \
                float(match.group(3))
        except (AttributeError, ValueError):
            raise OdelaError(f"unreadable decision record {text!r}")
        if not 1 <= index <= len(levels) or index in found:
            raise OdelaError(f"unexpected decision record {text!r}")
        if abs(level - levels[index - 1]) > 1e-12:
            raise OdelaError(f"decision {index} was taken at {level!r} V, "
                             f"not {levels[index - 1]!r} V")
        if not math.isfinite(split) or split == 0:
            raise OdelaError(f"decision {index} has no sign: lp - ln = {split!r}")
        found[index] = split
    if len(found) != len(levels):
        raise OdelaError(f"{len(found)} of {len(levels)} decisions were recorded")
    splits = [found[index] for index in range(1, len(levels) + 1)]
    return [1 if split > 0 else 0 for split in splits], splits


# ---------------------------------------------------------------- placement

def repeated(levels, repeats):
    """Levels cycled repeats times, so that each pass covers every level."""
    return [level for _ in range(repeats) for level in levels]


def coarse_sigma(all_steps, prior=PRIOR):
    """sigma from the coarse levels. Decisions that switch cleanly give
    half the gap around the switch, an upper bound."""
    zeros = [step.level for step in all_steps if step.ones < step.trials]
    ones  = [step.level for step in all_steps if step.ones > 0]
    if zeros and ones and min(ones) >= max(zeros):
        above = min(step.level for step in all_steps if step.level > max(zeros)) \
            if any(step.level > max(zeros) for step in all_steps) else min(ones)
        below = max(step.level for step in all_steps if step.level < min(ones)) \
            if any(step.level < min(ones) for step in all_steps) else max(zeros)
        estimate = (above - below) / 2
    else:
        estimate = probit.fit(all_steps).sigma
    low, high = COARSE_RANGE
    return float(min(max(estimate, low * prior), high * prior))


@dataclass
class Outcome:
    trip:       float                   # V, noiseless
    coarse:     float                   # V, coarse sigma
    fit:        probit.Fit
    steps:      list = field(default_factory=list)
    unresolved: int = 0

    def figures(self):
        return {"irn_uv": self.fit.sigma * 1e6,
                "irn_error_uv": self.fit.sigma_error * 1e6,
                "mu_uv": self.fit.mu * 1e6,
                "trip_uv": self.trip * 1e6,
                "coarse_uv": self.coarse * 1e6,
                "decisions": float(self.fit.decisions),
                "unresolved": float(self.unresolved)}


def plan(decide, trip, prior=PRIOR):
    """The short form's two passes around the noiseless trip point.

    decide(levels) gives the decisions and the splits for a list of levels.
    """
    first = repeated([trip + prior * z for z in COARSE], COARSE_REPEATS)
    bits, splits = decide(first)
    coarse = coarse_sigma(probit.steps(first, bits), prior)

    second = repeated([trip + coarse * z for z in FINE], FINE_REPEATS)
    more, more_splits = decide(second)
    levels = first + second
    all_steps = probit.steps(levels, bits + more)
    return Outcome(trip, coarse, probit.fit(all_steps), all_steps), splits + more_splits


def decision_count():
    return len(COARSE) * COARSE_REPEATS + len(FINE) * FINE_REPEATS


def expected_error(sigma, prior=PRIOR):
    """Standard error of sigma that the short form expects, with the
    coarse estimate exact and the noiseless trip point at mu."""
    levels = [prior * z for z in COARSE] + [sigma * z for z in FINE]
    trials = [COARSE_REPEATS] * len(COARSE) + [FINE_REPEATS] * len(FINE)
    return probit.expected_errors(levels, trials, 0.0, sigma)[1]


# ---------------------------------------------------------------- corner set-up

@dataclass(frozen=True)
class Setup:
    """What every decision of one corner shares."""
    bench:   offset.Bench
    header:  str
    bias:    noise.Bias
    sources: list
    timing:  Timing
    trip:    float              # V, noiseless


def prepare(corner, netlist, folder, header=None, schematic=noise.SCHEMATIC, program=None):
    """Sources sized for the corner, the decision timing and the noiseless
    trip point, on the netlist under test."""
    folder = Path(folder)
    header = header if header is not None else spice.header(corner)
    bench  = offset.Bench.load()
    point, _, _, sources = noise.size_sources(corner, netlist, folder / "size", schematic,
                                              VCM, header, program)
    noise.check_nets(sources, netlist)
    timing = Timing.of(point)
    found = spice.run(search_deck(corner, netlist, header, timing, bench),
                      folder / "search", program)
    return Setup(bench, header, point, sources, timing, read_trip(found.output))


def _unresolved(splits, vdd):
    return sum(abs(split) < vdd / 2 for split in splits)


# ---------------------------------------------------------------- short form

def short(corner, netlist, folder, header=None, schematic=noise.SCHEMATIC, program=None):
    """The noise figure of one corner on the given netlist."""
    folder = Path(folder)
    setup = prepare(corner, netlist, folder, header, schematic, program)
    passes = []

    def decide(levels):
        run = spice.run(decision_deck(corner, netlist, setup.header, setup.sources,
                                      setup.timing, levels, setup.bench),
                        folder / f"pass_{len(passes) + 1}", program)
        passes.append(run)
        try:
            return read_decisions(run.output, levels)
        except OdelaError as error:
            raise OdelaError(f"{error}, see {run.log}")

    outcome, splits = plan(decide, setup.trip)
    outcome.unresolved = _unresolved(splits, corner.vdd)
    return outcome


# ---------------------------------------------------------------- full form

def full_levels(trip, step=FULL_STEP, span=FULL_SPAN):
    count = round(span / step)
    if count < 1 or abs(count * step - span) > 1e-12:
        raise OdelaError(f"the span {span * 1e3:g} mV is not a whole number of "
                         f"{step * 1e3:g} mV steps")
    return [trip + index * step for index in range(-count, count + 1)]


def full(corner, netlist, folder, header=None, schematic=noise.SCHEMATIC, program=None,
         jobs=1, step=FULL_STEP, span=FULL_SPAN, count=FULL_DECISIONS, progress=None):
    """The full form: count decisions at every level of the staircase,
    one run of consecutive clock periods for each level."""
    folder = Path(folder)
    setup = prepare(corner, netlist, folder, header, schematic, program)
    levels = full_levels(setup.trip, step, span)

    def one(indexed):
        index, level = indexed
        run = spice.run(full_deck(corner, netlist, setup.header, setup.sources, setup.timing,
                                  level, count, setup.bench),
                        folder / f"step_{index:03d}", program)
        try:
            bits, splits = read_decisions(run.output, [level] * count)
        except OdelaError as error:
            raise OdelaError(f"{error}, see {run.log}")
        if progress:
            progress(f"noise {corner.name} step {index + 1}/{len(levels)}: "
                     f"{level * 1e3:+.3f} mV, P(1) = {sum(bits) / count:.3f}")
        return probit.Step(level, count, sum(bits)), _unresolved(splits, corner.vdd)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, enumerate(levels)))
    all_steps = [result[0] for result in results]
    outcome = Outcome(setup.trip, float("nan"), probit.fit(all_steps), all_steps,
                      sum(result[1] for result in results))
    return outcome, setup.bias, setup.timing


# ---------------------------------------------------------------- signoff command

def corner_from_environment(environment):
    """The corner that signoff runs, checked against the specification."""
    name = environment.get("SIGNOFF_CORNER")
    if not name:
        raise OdelaError("SIGNOFF_CORNER is not set")
    corners = spice.load_corners()
    if name not in corners:
        raise OdelaError(f"SIGNOFF_CORNER {name!r} is not a corner of the specification")
    corner = corners[name]
    try:
        vdd  = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise OdelaError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
    if (environment.get("SIGNOFF_PROCESS") != corner.process
            or abs(vdd - corner.vdd) > 1e-9 or abs(temp - corner.temp) > 1e-9):
        raise OdelaError(f"the environment of corner {name} differs from the specification")
    return corner


def command(environment=None, out=None):
    """The short bench as signoff runs it: one corner, figures on stdout."""
    environment = os.environ if environment is None else environment
    out = out or sys.stdout
    corner = corner_from_environment(environment)
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(key):
            raise OdelaError(f"{key} is not set")
        paths[key] = Path(environment[key])
    try:
        header = paths["SIGNOFF_HEADER"].read_text()
    except OSError as error:
        raise OdelaError(f"cannot read {paths['SIGNOFF_HEADER']}: {error.strerror}")
    if not paths["SIGNOFF_NETLIST"].is_file():
        raise OdelaError(f"no netlist at {paths['SIGNOFF_NETLIST']}")

    outcome = short(corner, paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"] / "noise", header)
    for name, value in outcome.figures().items():
        print(probit.figure_line(name, value), file=out)
    return outcome


def main():
    try:
        command()
    except OdelaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
