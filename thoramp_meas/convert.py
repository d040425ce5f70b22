"""Figures of the whole-column conversion bench, read from its record.

Run after the deck as `python3 -m thoramp_meas.convert`; the first conversion
of the record is a warm-up and the rest are judged.
"""

import os
import sys

from .conversion import conversions, report
from .waveform import MeasurementError, load_wrdata


def figures(items):
    if len(items) < 2:
        raise MeasurementError(f"{len(items)} conversions; a warm-up and one judged are needed")
    judged = items[1:]
    return {
        "code_error_lsb": max(abs(item.error) for item in judged),
        "conversion_us": max(item.time_us for item in items),
        "over_flags": sum(item.over for item in judged),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "convert.dat")
    items = conversions(load_wrdata(path))
    for line in report(items, range(1, len(items))):
        print(line)
    for name, value in figures(items).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
