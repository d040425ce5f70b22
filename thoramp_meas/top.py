"""Figures of the top-of-range bench: 99 % of full scale with sh_delay = 3, and over range.

The record holds a warm-up conversion at 99 %, an input above full scale and
99 % again, in that order.
"""

from .conversion import FULL_SCALE_CODES, post
from .waveform import MeasurementError

ORDER = ["warm-up 99 %", "over range", "99 %"]
TOP_CODE = FULL_SCALE_CODES - 1


def figures(items):
    if len(items) != len(ORDER):
        raise MeasurementError(f"{len(items)} conversions, not {len(ORDER)}")
    over_range, top = items[1], items[2]
    if over_range.ideal < FULL_SCALE_CODES:
        raise MeasurementError(f"the over-range input sampled at {over_range.ideal:.1f} LSB, "
                               f"inside the range")
    if top.ideal >= TOP_CODE:
        raise MeasurementError(f"the 99 % input sampled at {top.ideal:.1f} LSB, not inside the range")
    return {
        "code_error_lsb": abs(top.error),
        "ideal_lsb": top.ideal,
        "over_range_misses": int(not (over_range.code == TOP_CODE and over_range.over)),
        "over_flags": int(top.over),
    }


if __name__ == "__main__":
    post("top", figures, ORDER)
