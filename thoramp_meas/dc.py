"""Figures of the DC accuracy bench: endpoint-fit error and gain error.

The record holds a warm-up conversion followed by the four DC inputs in the
order 95 %, 5 %, one code above and one code below a coarse boundary.
"""

import os
import sys

from .conversion import conversions, report
from .endpoint import endpoint_fit, gain_error_pct, worst_error
from .waveform import MeasurementError, load_wrdata

ORDER = ["95 %", "5 %", "boundary + 1", "boundary - 1"]
HIGH, LOW = 0, 1


def figures(items):
    if len(items) != len(ORDER) + 1:
        raise MeasurementError(f"{len(items)} conversions, not a warm-up and {len(ORDER)} inputs")
    judged = items[1:]
    gain, _, errors = endpoint_fit([item.ideal for item in judged], [item.code for item in judged],
                                   LOW, HIGH)
    return {
        "code_error_lsb": worst_error(errors),
        "gain_error_pct": gain_error_pct(gain),
        "boundary_step_lsb": judged[2].code - judged[3].code,
        "over_flags": sum(item.over for item in judged),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc.dat")
    items = conversions(load_wrdata(path))
    for name, line in zip(["warm-up"] + ORDER, report(items, range(1, len(items)))):
        print(f"{name}: {line}")
    for name, value in figures(items).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
