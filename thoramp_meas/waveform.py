"""Waveform reading and edge timing for the transistor benches."""

import math

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or record that cannot give the figure asked for."""


def load_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasurementError(f"{path}: no header or no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed sample line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: samples that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {_plain(name): data[:, index] for index, name in enumerate(header)}


def _plain(name):
    """v(code9) and code9 are the same signal to the benches."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError as error:
        raise MeasurementError(f"signal {name} is not in the record") from error


def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation.

    edge is "rise" or "fall".
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("crossings needs two equal arrays of two or more samples")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge, after=-math.inf):
    times = crossings(time, value, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasurementError(f"no {edge} crossing of {level} after {after}")
    return float(times[0])


def delay(time, trigger, target, level_trigger, level_target, edge_trigger, edge_target):
    """Time from the first trigger crossing to the next target crossing."""
    start = first_crossing(time, trigger, level_trigger, edge_trigger)
    stop = first_crossing(time, target, level_target, edge_target, after=start)
    return stop - start


def value_at(time, value, at):
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"time {at} is outside the record")
    return float(np.interp(at, time, value))


def read_bus(waves, names, at, threshold):
    """Unsigned integer from logic nodes sampled at one time, most significant first."""
    word = 0
    for name in names:
        level = value_at(signal(waves, "time"), signal(waves, name), at)
        word = (word << 1) | int(level > threshold)
    return word
