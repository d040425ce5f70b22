"""Figures of the bench that converts one input with vrt off the reset level
by +0.1 V and then by -0.1 V (after a warm-up conversion)."""

import os
import sys

from .conversion import conversions, report
from .waveform import MeasurementError, load_wrdata


def figures(items):
    if len(items) != 3:
        raise MeasurementError(f"{len(items)} conversions, not a warm-up and two judged")
    above, below = items[1], items[2]
    return {
        "code_error_lsb": max(abs(above.error), abs(below.error)),
        "code_shift_lsb": abs(above.error - below.error),
        "over_flags": int(above.over) + int(below.over),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                      "reset_offset.dat")
    items = conversions(load_wrdata(path))
    for line in report(items, [1, 2]):
        print(line)
    for name, value in figures(items).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"reset_offset: {error}", file=sys.stderr)
        sys.exit(1)
