"""Two-point endpoint fit of DC conversions."""

import numpy as np

from .waveform import MeasurementError


def endpoint_fit(inputs_lsb, codes, low, high):
    """Fit a line through the conversions at indices low and high.

    inputs_lsb are ideal codes of the inputs (input over one LSB), codes the
    converted codes. Returns the gain (codes per ideal LSB), the offset and the
    error of every conversion from the line, in LSB.
    """
    inputs = np.asarray(inputs_lsb, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise MeasurementError("endpoint fit needs three or more inputs with one code each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasurementError("endpoint fit got a value that is not finite")
    span = inputs[high] - inputs[low]
    if span <= 0:
        raise MeasurementError("the high endpoint must lie above the low one")
    gain = (codes[high] - codes[low]) / span
    if gain <= 0:
        raise MeasurementError(f"endpoint gain {gain:.4g} is not positive")
    offset = codes[low] - gain * inputs[low]
    return gain, offset, codes - (gain * inputs + offset)


def worst_error(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no errors to judge")
    return float(np.max(np.abs(errors)))


def gain_error_pct(gain):
    return (gain - 1.0) * 100.0
