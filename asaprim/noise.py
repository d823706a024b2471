"""Comparator noise: device noise sources from .noise runs, and the probit fit of decision probabilities."""

import math
import re
from dataclasses import dataclass

from .measure import MeasureError


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: str


def transistors(netlist, cell):
    """The kit MOS devices of one subcircuit, as ngspice would read them (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if not match:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    found = []
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and re.match(r"sky130_fd_pr__[np]fet_", words[5]):
            found.append(Transistor(words[0], *words[1:6], " ".join(words[6:])))
    if not found:
        raise MeasureError(f"subcircuit {cell} holds no kit transistor")
    return found


def sample_rms(psd, step):
    """RMS of white noise samples drawn every step (trnoise or trrandom) for a one-sided density psd (A^2/Hz)."""
    if not (math.isfinite(psd) and math.isfinite(step)) or psd < 0 or step <= 0:
        raise MeasureError(f"a noise density of {psd} A^2/Hz or a step of {step} s cannot be drawn")
    return math.sqrt(psd / (2 * step))


def _phi(x):
    return math.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def _cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def _log_cdf(x):
    if x > -30:
        return math.log(_cdf(x))
    return -x * x / 2 - math.log(-x * math.sqrt(2 * math.pi))


def _log_likelihood(a, b, xs, points):
    return sum(highs * _log_cdf(a + b * x) + (total - highs) * _log_cdf(-a - b * x)
               for x, (_, highs, total) in zip(xs, points))


def probit_fit(points, iterations=100):
    """Maximum-likelihood Gaussian fit of decision probabilities.

    points are (input, high decisions, decisions) in any order. Returns (mu, sigma): the input at which
    half the decisions are high, and the input-referred rms noise.
    """
    points = sorted(points)
    if len(points) < 3:
        raise MeasureError("a probit fit needs at least three input levels")
    for level, highs, total in points:
        if not math.isfinite(level):
            raise MeasureError(f"an input level of {level} V is not a number")
        if total <= 0 or not 0 <= highs <= total:
            raise MeasureError(f"at {level:g} V, {highs} of {total} decisions is not a count")
    if len({level for level, _, _ in points}) != len(points):
        raise MeasureError("two groups of decisions at one input level")
    fractions = [highs / total for _, highs, total in points]
    if all(fraction == fractions[0] for fraction in fractions) and fractions[0] in (0.0, 1.0):
        raise MeasureError(f"every decision is {'high' if fractions[0] else 'low'}: the 50% point lies outside the levels")
    inside = [fraction for fraction in fractions if 0 < fraction < 1]
    if not inside:
        raise MeasureError("the decisions split with no level in between, so the noise is below the level step")
    if fractions[-1] < fractions[0]:
        raise MeasureError("fewer high decisions at the highest input than at the lowest: the output sense is wrong")
    # Falling shares with equal ends pass the check above and leave the fit unsettled, so the trend of the share
    # over every level is refused here with its real cause.
    decisions = sum(total for _, _, total in points)
    mean_level = sum(total * level for level, _, total in points) / decisions
    mean_share = sum(highs for _, highs, _ in points) / decisions
    trend = sum(total * (level - mean_level) * (highs / total - mean_share) for level, highs, total in points)
    if trend <= 0:
        raise MeasureError("the share of high decisions does not rise with the input: the output sense is wrong")

    # iteratively reweighted least squares for p = Phi(a + b x)
    levels = [level for level, _, _ in points]
    centre = sum(levels) / len(levels)
    scale = (levels[-1] - levels[0]) or 1.0
    xs = [(level - centre) / scale for level in levels]
    a, b = 0.0, 4.0
    likelihood = _log_likelihood(a, b, xs, points)
    for _ in range(iterations):
        weights, targets = [], []
        for x, (_, highs, total) in zip(xs, points):
            eta = max(min(a + b * x, 8.0), -8.0)
            p = min(max(_cdf(eta), 1e-12), 1 - 1e-12)
            density = max(_phi(eta), 1e-300)
            weights.append(total * density * density / (p * (1 - p)))
            targets.append(eta + (highs / total - p) / density)
        sw = sum(weights)
        mean_x = sum(w * x for w, x in zip(weights, xs)) / sw
        mean_z = sum(w * z for w, z in zip(weights, targets)) / sw
        sxx = sum(w * (x - mean_x) ** 2 for w, x in zip(weights, xs))
        if sxx <= 0:
            raise MeasureError("the fit lost every level but one")
        new_b = sum(w * (x - mean_x) * (z - mean_z) for w, x, z in zip(weights, xs, targets)) / sxx
        new_a = mean_z - new_b * mean_x
        settled = abs(new_a - a) < 1e-10 and abs(new_b - b) < 1e-10

        # A whole step overshoots and never settles when the 50% point lies well off the centre of the levels
        # or sigma is large against their span, so a step that lowers the likelihood is halved. Near the optimum
        # the likelihood changes by less than its rounding, which the allowance covers.
        new_likelihood = _log_likelihood(new_a, new_b, xs, points)
        allowance = 1e-10 * (1 + abs(likelihood))
        for _ in range(60):
            if settled or new_likelihood >= likelihood - allowance:
                break
            new_a, new_b = (a + new_a) / 2, (b + new_b) / 2
            new_likelihood = _log_likelihood(new_a, new_b, xs, points)
        a, b, likelihood = new_a, new_b, new_likelihood
        if settled:
            break
    else:
        raise MeasureError(f"the probit fit did not settle in {iterations} iterations")
    if b <= 0:
        raise MeasureError("the fitted slope is not positive")
    sigma = scale / b
    mu = centre - a * scale / b
    if not levels[0] <= mu <= levels[-1]:
        raise MeasureError(f"the 50% point {mu:g} V lies outside the levels {levels[0]:g} V to {levels[-1]:g} V")
    return mu, sigma
