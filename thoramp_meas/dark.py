"""Figures of the dark-end bench: code error of inputs near 2, 10 and 20 LSB, and codes clipped to 0.

The record holds a probe conversion near 10 LSB, which is not judged, and the
inputs near 20, 2 and 10 LSB, in that order.
"""

from .conversion import post
from .waveform import MeasurementError

ORDER = ["probe", "20 LSB", "2 LSB", "10 LSB"]
TARGETS = [20, 2, 10]
PLACEMENT_LSB = 1.5     # how far a judged input may sample from its target
ZERO_CLIP_LSB = 3       # inputs above this must not read code 0


def figures(items):
    if len(items) != len(ORDER):
        raise MeasurementError(f"{len(items)} conversions, not a probe and {len(TARGETS)} inputs")
    judged = items[1:]
    for target, item in zip(TARGETS, judged):
        if abs(item.ideal - target) > PLACEMENT_LSB:
            raise MeasurementError(f"the input placed at {target} LSB sampled at {item.ideal:.2f} LSB")
    errors = [item.error for item in judged]
    return {
        "code_error_max_lsb": max(errors),
        "code_error_min_lsb": min(errors),
        "zero_codes": sum(item.code == 0 for item in judged if item.ideal > ZERO_CLIP_LSB),
        "over_flags": sum(item.over for item in judged),
    }


if __name__ == "__main__":
    post("dark", figures, ORDER)
