"""Figures of the bench with a late and an early coarse decision.

The record holds a warm-up conversion, an input just below a coarse tap that
the comparator registers one step late, and an input whose decision a step on
vcm1 moves one step early. Each must still give its ideal code.
"""

from .conversion import post
from .waveform import MeasurementError

ORDER = ["warm-up", "late decision", "early decision"]


def figures(items):
    if len(items) != len(ORDER):
        raise MeasurementError(f"{len(items)} conversions, not {len(ORDER)}")
    late, early = items[1], items[2]
    return {
        "late_error_lsb": abs(late.error),
        "late_steps": late.decision_steps,
        "early_error_lsb": abs(early.error),
        "early_steps": early.decision_steps,
        "over_flags": int(late.over) + int(early.over),
    }


if __name__ == "__main__":
    post("decision", figures, ORDER)
