"""Figures of the whole-column conversion bench, read from its record.

Run after the deck as `python3 -m thoramp_meas.convert`; the first conversion
of the record is a warm-up and the rest are judged.
"""

from .conversion import post
from .waveform import MeasurementError


def figures(items):
    if len(items) < 2:
        raise MeasurementError(f"{len(items)} conversions; a warm-up and one judged are needed")
    judged = items[1:]
    return {
        "code_error_lsb": max(abs(item.error) for item in judged),
        "conversion_us": max(item.time_us for item in items),
        "over_flags": sum(item.over for item in judged),
    }


if __name__ == "__main__":
    post("convert", figures)
