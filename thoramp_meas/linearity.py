"""Code-density linearity of a full-range input ramp."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

CODES = 1024
RAMP_FIRST_LSB = -6.0       # the ramp starts below code 0 and ends above code 1023,
RAMP_LAST_LSB = 1030.0      # so both end bins collect the out-of-range inputs


@dataclass
class Linearity:
    dnl: np.ndarray         # codes 1 to 1022, in LSB
    inl: np.ndarray         # transitions 1 to 1023, in LSB, endpoint fit
    hits: np.ndarray        # every code 0 to 1023

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def missing_codes(self):
        return int(np.count_nonzero(self.hits[1:CODES - 1] == 0))


def ramp_inputs_lsb(hits_per_code, first=RAMP_FIRST_LSB, last=RAMP_LAST_LSB):
    """Input levels of a linear ramp, hits_per_code conversions per LSB."""
    if hits_per_code < 1:
        raise MeasurementError("a ramp needs at least one conversion per code")
    count = int(round((last - first) * hits_per_code))
    return first + (np.arange(count) + 0.5) / hits_per_code


def histogram(codes):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasurementError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes must be integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError(f"a code lies outside 0 to {CODES - 1}")
    return np.bincount(codes, minlength=CODES)


def code_density(codes):
    """DNL and INL of a ramp that runs past both ends of the range.

    The two end bins hold the inputs beyond the range and are left out. DNL is
    each inner bin against the mean inner bin. INL is the transition level of
    each code against the straight line through the first and last transitions.
    """
    hits = histogram(codes)
    inner = hits[1:CODES - 1].astype(float)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise MeasurementError("the ramp does not reach past both ends of the range")
    mean = inner.mean()
    if mean <= 0:
        raise MeasurementError("no inner code was hit")
    dnl = inner / mean - 1.0
    transitions = np.concatenate(([0.0], np.cumsum(inner))) / mean
    line = np.linspace(transitions[0], transitions[-1], transitions.size)
    return Linearity(dnl=dnl, inl=transitions - line, hits=hits)


def fine_gain(inputs_lsb, codes, step=32.0, margin=8.0):
    """Fine step at P2 against a coarse LSB, from the codes of one ramp.

    Within one coarse interval the code climbs one code a fine step, so the
    fine code span of one coarse step is the slope of code against input
    times 32. The slope is fitted in the middle half of every interval, clear
    of the boundaries and of the clipped ends, as the mean input of each code
    against the code (the first and last code of the window are partial and
    left out). Intervals whose slope lies more than 3 % from the median are
    dropped before the mean.
    """
    inputs = np.asarray(inputs_lsb, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size == 0:
        raise MeasurementError("one code is needed for every input")
    interval = np.floor(inputs / step)
    phase = inputs - interval * step
    inside = (phase >= margin) & (phase < step - margin) & (interval >= 1) & \
        (interval < CODES / step - 1)
    slopes = []
    for index in np.unique(interval[inside]):
        chosen = inside & (interval == index)
        levels = np.unique(codes[chosen])[1:-1]
        if levels.size >= 8:
            centres = [inputs[chosen & (codes == level)].mean() for level in levels]
            slopes.append(1.0 / np.polyfit(levels, centres, 1)[0])
    if len(slopes) < 8:
        raise MeasurementError(f"{len(slopes)} coarse intervals to fit, fewer than 8")
    slopes = np.asarray(slopes)
    median = np.median(slopes)
    if median <= 0:
        raise MeasurementError("codes do not climb with the input")
    kept = slopes[np.abs(slopes / median - 1.0) <= 0.03]
    return float(1.0 / kept.mean())
