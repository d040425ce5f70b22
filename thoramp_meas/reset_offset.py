"""Figures of the bench that converts one input with vrt off the reset level
by +0.1 V and then by -0.1 V (after a warm-up conversion)."""

from .conversion import post
from .waveform import MeasurementError


def figures(items):
    if len(items) != 3:
        raise MeasurementError(f"{len(items)} conversions, not a warm-up and two judged")
    above, below = items[1], items[2]
    return {
        "code_error_lsb": max(abs(above.error), abs(below.error)),
        "code_shift_lsb": abs(above.error - below.error),
        "over_flags": int(above.over) + int(below.over),
    }


if __name__ == "__main__":
    post("reset_offset", figures)
