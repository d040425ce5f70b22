"""Measurements on ngspice wrdata output, for the model's characterisation."""

import math


class MeasurementError(ValueError):
    """A measurement that cannot be made on the data it was given."""


def read_columns(text, name="data"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    A missing header, a short or non-numeric row, or no rows at all fails.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{name}: no data rows")
    header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{name}: no header line")
    columns = {key: [] for key in header}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasurementError(f"{name} line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{name} line {number}: {error}") from error
        if any(math.isnan(value) for value in values):
            raise MeasurementError(f"{name} line {number}: not a number")
        for key, value in zip(header, values):
            columns[key].append(value)
    columns["time"] = columns[header[0]]
    return columns


def _column(data, name):
    if name not in data:
        raise MeasurementError(f"no vector {name}")
    return data[name]


def value_at(data, name, at):
    """The vector's value at time 'at', linearly interpolated; outside the data fails."""
    times, values = data["time"], _column(data, name)
    if not times or at < times[0] or at > times[-1]:
        raise MeasurementError(f"{name}: {at:.4g} is outside the data")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossing(data, name, level, edge, start, stop):
    """Time of the first crossing of level in the direction edge ('rise' or 'fall')
    within [start, stop], linearly interpolated; none fails."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r} is neither 'rise' nor 'fall'")
    times, values = data["time"], _column(data, name)
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            at = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
            if start <= at <= stop:
                return at
    raise MeasurementError(f"{name} does not {edge} through {level:.4g} between "
                           f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")


def settle_error(data, name, before, decision, final):
    """Share of a step still to go at 'decision': (v(decision) - v(final)) / (v(before) - v(final)).

    Positive when the line has not yet arrived, negative after an overshoot.
    """
    start, end = value_at(data, name, before), value_at(data, name, final)
    if abs(start - end) < 1e-6:
        raise MeasurementError(f"{name} made no step between {before:.3g} and {final:.3g} s")
    return (value_at(data, name, decision) - end) / (start - end)
