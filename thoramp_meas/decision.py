"""Figures of the bench with late and early coarse decisions.

The record holds a warm-up conversion, three inputs placed a fifth of an LSB
apart where the comparator's overdrive at a coarse tap is smallest, so that its
decision may be registered one step late, and an input whose decision a step on
vcm1 moves one step early. Whether a decision was late is read from the
comparator's own output: the tap on the line when it rose against the tap held
when S_C opened. Every code must stay as close to its ideal as the warm-up
conversion's, which is on time and carries the same offset and gain.
"""

from .conversion import post
from .waveform import MeasurementError

ORDER = ["warm-up", "placement 1", "placement 2", "placement 3", "early decision"]


def figures(items):
    if len(items) != len(ORDER):
        raise MeasurementError(f"{len(items)} conversions, not {len(ORDER)}")
    reference, placements, early = items[0], items[1:4], items[4]
    trips = [item.trip_ns for item in placements]
    if any(trip is None for trip in trips):
        raise MeasurementError("a placed conversion has no coarse rise of the comparator")
    return {
        "late_conversions": sum(item.registration_steps >= 1 for item in placements),
        "late_error_change_lsb": max(abs(item.error - reference.error) for item in placements),
        "slowest_trip_ns": max(trips),
        "early_error_change_lsb": abs(early.error - reference.error),
        "early_steps": early.decision_steps,
        "over_flags": sum(int(item.over) for item in items[1:]),
    }


if __name__ == "__main__":
    post("decision", figures, ORDER)
