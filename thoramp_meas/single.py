"""Figures of a bench that converts once from power-up, judged against its ideal code."""

from .conversion import post
from .waveform import MeasurementError


def figures(items):
    if len(items) != 1:
        raise MeasurementError(f"{len(items)} conversions, not one")
    item = items[0]
    return {
        "code_error_lsb": abs(item.error),
        "conversion_us": item.time_us,
        "over_flags": int(item.over),
    }


if __name__ == "__main__":
    post("convert_cells", figures, warm_up=0)
