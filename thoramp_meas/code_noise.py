"""Input-referred noise of a converter from its codes alone.

A window of fixed input levels, finely spaced, is converted many times each.
For every code c whose transition lies inside the window, the share of
conversions that read c or more traces a Gaussian edge against the input; its
width is the noise at that transition, free of quantization and of the code's
own width. The pooled sigma is the root-mean-square over the transitions found.
"""

import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

EDGE_SHARE = 0.02           # a transition counts when the window starts below it and ends above 1 - it
LEAST_TRANSITIONS = 3
ITERATIONS = 60


@dataclass
class Transition:
    code: int               # the code read at and above the transition
    centre: float           # input level, in the unit of the levels
    sigma: float


def normal_cdf(values):
    return np.array([0.5 * (1.0 + math.erf(value / math.sqrt(2.0))) for value in np.ravel(values)])


def normal_pdf(values):
    values = np.asarray(values, dtype=float)
    return np.exp(-0.5 * values ** 2) / math.sqrt(2.0 * math.pi)


def normal_quantile(share):
    """Inverse of normal_cdf by bisection, for starting values."""
    low, high = np.full(np.shape(share), -9.0), np.full(np.shape(share), 9.0)
    for _ in range(60):
        middle = (low + high) / 2
        below = normal_cdf(middle) < share
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    return (low + high) / 2


def log_likelihood(intercept, slope, levels, above, counts):
    probability = np.clip(normal_cdf(intercept + slope * levels), 1e-300, 1.0)
    complement = np.clip(normal_cdf(-(intercept + slope * levels)), 1e-300, 1.0)
    return float(np.sum(above * np.log(probability) + (counts - above) * np.log(complement)))


def edge_fit(levels, above, counts):
    """Centre and sigma of a Gaussian edge through above / counts against levels.

    The maximum-likelihood probit fit by iteratively reweighted least squares,
    with the step halved while the likelihood falls; an edge sharper than the
    level spacing cannot be measured and fails.
    """
    levels = np.asarray(levels, dtype=float)
    above = np.asarray(above, dtype=float)
    counts = np.asarray(counts, dtype=float)
    share = above / counts
    between = (share > 0) & (share < 1)
    if np.count_nonzero(between) < 2:
        raise MeasurementError("the edge is sharper than the level spacing")
    spacing = np.min(np.diff(np.unique(levels)))

    # start from a straight line through the probits of the levels inside the edge
    probits = normal_quantile((above[between] + 0.5) / (counts[between] + 1.0))
    slope, intercept = np.polyfit(levels[between], probits, 1)
    if not slope > 0:
        raise MeasurementError("the edge falls with the input")
    design = np.column_stack([np.ones_like(levels), levels])
    likelihood = log_likelihood(intercept, slope, levels, above, counts)
    for _ in range(ITERATIONS):
        eta = intercept + slope * levels
        probability = np.clip(normal_cdf(eta), 1e-12, 1 - 1e-12)
        density = np.maximum(normal_pdf(eta), 1e-300)
        weight = counts * density ** 2 / (probability * (1 - probability))
        working = eta + (share - probability) / density
        try:
            target = np.linalg.solve(design.T @ (design * weight[:, None]), design.T @ (weight * working))
        except np.linalg.LinAlgError as error:
            raise MeasurementError(f"the edge fit is singular: {error}") from error
        step = target - np.array([intercept, slope])
        for _ in range(30):
            trial = log_likelihood(intercept + step[0], slope + step[1], levels, above, counts)
            if trial >= likelihood - 1e-12:
                break
            step = step / 2
        intercept, slope = intercept + step[0], slope + step[1]
        gain, likelihood = trial - likelihood, trial
        if not slope > 0 or 1.0 / slope < 0.01 * spacing:
            raise MeasurementError("the edge is falling or sharper than the level spacing")
        if abs(gain) < 1e-10:
            break
    return -intercept / slope, 1.0 / slope


def transitions(levels, codes):
    """Every transition that the window holds whole, from conversions of each level.

    levels: the input levels, one a conversion (repeated for many conversions).
    codes: the code of each conversion.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.ndim != 1 or levels.shape != codes.shape or len(levels) == 0:
        raise MeasurementError(f"{levels.shape} levels against {codes.shape} codes")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not a number")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be integers")
    unique = np.unique(levels)
    if len(unique) < 5:
        raise MeasurementError(f"{len(unique)} levels; a window needs at least five")
    index = np.searchsorted(unique, levels)
    counts = np.bincount(index, minlength=len(unique))
    found = []
    for code in range(int(codes.min()) + 1, int(codes.max()) + 1):
        above = np.bincount(index, weights=(codes >= code).astype(float), minlength=len(unique))
        share = above / counts
        if share[0] > EDGE_SHARE or share[-1] < 1 - EDGE_SHARE:
            continue
        centre, sigma = edge_fit(unique, above, counts)
        found.append(Transition(code=code, centre=centre, sigma=sigma))
    return found


def pooled_sigma(found):
    """Root-mean-square sigma over transitions; fewer than LEAST_TRANSITIONS fails."""
    if len(found) < LEAST_TRANSITIONS:
        raise MeasurementError(f"{len(found)} whole transitions, {LEAST_TRANSITIONS} needed")
    return math.sqrt(sum(item.sigma ** 2 for item in found) / len(found))


def window_levels(centre, half_width, step, conversions):
    """Levels of one window, each repeated for its conversions, level by level."""
    count = int(round(2 * half_width / step)) + 1
    return np.repeat(centre - half_width + step * np.arange(count), conversions)
