"""Figures of the DC accuracy bench: endpoint-fit error and gain error.

The record holds a warm-up conversion followed by the four DC inputs in the
order 95 %, 5 %, one code above and one code below a coarse boundary.
"""

from .conversion import post
from .endpoint import endpoint_fit, gain_error_pct, worst_error
from .waveform import MeasurementError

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


if __name__ == "__main__":
    post("dc", figures, ["warm-up"] + ORDER)
