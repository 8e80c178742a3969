# ----------------------------------------------------------------------------
# probit.py
# Gaussian CDF fit of comparator decisions
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats

from odela.kit import OdelaError


@dataclass(frozen=True)
class Step:
    """Decisions taken at one dVin."""
    level:  float               # V
    trials: int
    ones:   int


@dataclass(frozen=True)
class Fit:
    """P(1) = Phi((dVin - mu) / sigma), with the standard errors of the
    inverse Fisher information at the estimate."""
    mu:          float          # V
    sigma:       float          # V
    mu_error:    float
    sigma_error: float
    decisions:   int
    steps:       int

    def probability(self, level):
        return float(stats.norm.cdf((level - self.mu) / self.sigma))


# ---------------------------------------------------------------- steps

def steps(levels, bits):
    """Decisions grouped by their dVin, in rising order."""
    levels, bits = list(levels), list(bits)
    if len(levels) != len(bits):
        raise OdelaError(f"{len(levels)} levels for {len(bits)} decisions")
    found = {}
    for level, bit in zip(levels, bits):
        if bit not in (0, 1):
            raise OdelaError(f"a decision must be 0 or 1, not {bit!r}")
        if not math.isfinite(level):
            raise OdelaError(f"a decision has the level {level!r}")
        trials, ones = found.get(level, (0, 0))
        found[level] = (trials + 1, ones + int(bit))
    return [Step(level, *found[level]) for level in sorted(found)]


def _checked(all_steps):
    all_steps = list(all_steps)
    if not all_steps:
        raise OdelaError("no decisions to fit")
    for step in all_steps:
        if not math.isfinite(step.level):
            raise OdelaError(f"a step has the level {step.level!r}")
        if (not isinstance(step.trials, int) or not isinstance(step.ones, int)
                or step.trials < 1 or not 0 <= step.ones <= step.trials):
            raise OdelaError(f"a step at {step.level * 1e3:g} mV has {step.ones} ones "
                             f"in {step.trials} decisions")
    if len({step.level for step in all_steps}) != len(all_steps):
        raise OdelaError("two steps have the same level")
    return sorted(all_steps, key=lambda step: step.level)


def _overlap(all_steps):
    """Decisions that a threshold cannot split: a 1 below or at a level
    that also gave a 0. Without them sigma has no finite estimate."""
    ones  = [step.level for step in all_steps if step.ones > 0]
    zeros = [step.level for step in all_steps if step.ones < step.trials]
    if not ones:
        raise OdelaError("every decision is 0, so no trip point lies between the steps")
    if not zeros:
        raise OdelaError("every decision is 1, so no trip point lies between the steps")
    if max(ones) < min(zeros):
        raise OdelaError("the decisions fall from 1 to 0 as dVin rises: the sense is inverted")
    if min(ones) >= max(zeros):
        raise OdelaError(f"the decisions switch cleanly between {max(zeros) * 1e3:g} and "
                         f"{min(ones) * 1e3:g} mV, so sigma is below the step and "
                         f"cannot be fitted")


# ---------------------------------------------------------------- information

def _weight(eta):
    """Fisher weight of one decision at the standardised level eta."""
    log_pdf = stats.norm.logpdf(eta)
    return np.exp(2 * log_pdf - stats.norm.logcdf(eta) - stats.norm.logsf(eta))


def information(levels, trials, mu, sigma):
    """Fisher information of the decisions about (mu, sigma)."""
    if not sigma > 0:
        raise OdelaError(f"sigma must be positive, not {sigma!r}")
    levels = np.asarray(levels, dtype=float)
    trials = np.asarray(trials, dtype=float)
    eta = (levels - mu) / sigma
    weight = trials * _weight(eta) / sigma ** 2
    return np.array([[np.sum(weight), np.sum(weight * eta)],
                     [np.sum(weight * eta), np.sum(weight * eta ** 2)]])


def expected_errors(levels, trials, mu, sigma):
    """Standard errors of mu and sigma that the design would give."""
    matrix = information(levels, trials, mu, sigma)
    if np.linalg.det(matrix) <= 1e-12 * matrix[0, 0] * matrix[1, 1]:
        raise OdelaError("the levels hold no information on sigma")
    covariance = np.linalg.inv(matrix)
    return math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])


# ---------------------------------------------------------------- fit

def fit(all_steps):
    """Maximum-likelihood probit through the steps.

    The fit takes P(1) = Phi(a + b u), with u the level centred and scaled,
    so that an inverted comparator shows as a negative b and fails.
    """
    all_steps = _checked(all_steps)
    _overlap(all_steps)
    levels = np.array([step.level for step in all_steps])
    trials = np.array([step.trials for step in all_steps], dtype=float)
    ones   = np.array([step.ones for step in all_steps], dtype=float)
    centre = float(np.average(levels, weights=trials))
    scale  = float(np.max(np.abs(levels - centre)))
    u = (levels - centre) / scale

    def cost(parameters):
        eta = parameters[0] + parameters[1] * u
        return -np.sum(ones * stats.norm.logcdf(eta) + (trials - ones) * stats.norm.logsf(eta))

    def gradient(parameters):
        eta = parameters[0] + parameters[1] * u
        log_pdf = stats.norm.logpdf(eta)
        rise = np.exp(log_pdf - stats.norm.logcdf(eta))
        fall = np.exp(log_pdf - stats.norm.logsf(eta))
        slope = -(ones * rise - (trials - ones) * fall)
        return np.array([np.sum(slope), np.sum(slope * u)])

    found = optimize.minimize(cost, np.array([0.0, 1.0]), jac=gradient, method="BFGS",
                              options={"gtol": 1e-9, "maxiter": 500})
    a, b = found.x
    # BFGS can stop on precision loss close to the optimum with many
    # decisions, so the gradient is judged against the decision count.
    if not np.all(np.isfinite(found.x)) or \
            np.max(np.abs(gradient(found.x))) > 1e-5 * max(1.0, trials.sum()):
        raise OdelaError(f"the probit fit did not converge: {found.message}")
    if b <= 0:
        raise OdelaError("the fitted P(1) falls as dVin rises: the sense is inverted")

    sigma = float(scale / b)
    mu = float(centre - a * scale / b)
    mu_error, sigma_error = expected_errors(levels, trials, mu, sigma)
    return Fit(mu, sigma, mu_error, sigma_error, int(trials.sum()), len(all_steps))


# ---------------------------------------------------------------- figures

def figure_line(name, value):
    """A 'name = number' line that keeps every digit of the value, so that
    a figure just past its limit is never rounded onto it."""
    if not math.isfinite(value):
        raise OdelaError(f"the figure {name} is {value!r}")
    return f"{name} = {value!r}"
