"""Codes, ideal codes and timing of the conversions in a whole-column record."""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import (MeasurementError, crossings, first_crossing, load_wrdata, read_bus,
                       signal, value_at)

CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
FULL_SCALE_CODES = 1024
COARSE_STEP_CODES = 32
COARSE_FIRST_CYCLE = 20     # tap 1 is on the line during cycle 20
COARSE_TAPS = 32


@dataclass
class Conversion:
    reset_v: float      # pixel line when S_R opens after reset
    signal_v: float     # pixel line when S_R opens after transfer
    lsb_v: float        # (vrt - vrb) / 1024 at the signal sample
    code: int
    over: bool
    time_us: float      # registering clock edge to valid
    tap: int = None     # coarse tap held when S_C opened, where the record has s_c
    crossing_tap: int = None  # tap on the line when the comparator first rose, where the record has comp
    trip_ns: float = None     # that rise after the clock edge that put the tap on the line

    @property
    def ideal(self):
        return (self.reset_v - self.signal_v) / self.lsb_v

    @property
    def error(self):
        return self.code - self.ideal

    @property
    def ideal_tap(self):
        """First coarse tap that reaches the ideal code, the one an on-time decision holds."""
        return min(max(math.ceil(self.ideal / COARSE_STEP_CODES), 1), COARSE_TAPS)

    @property
    def decision_steps(self):
        """Coarse steps by which the decision came late (positive) or early (negative)."""
        if self.tap is None:
            raise MeasurementError("the record has no s_c, so the coarse tap is not known")
        return self.tap - self.ideal_tap

    @property
    def registration_steps(self):
        """Coarse steps between the tap on which the comparator rose and the tap held (1: late)."""
        if self.tap is None or self.crossing_tap is None:
            raise MeasurementError("the record lacks s_c or a coarse rise of comp")
        return self.tap - self.crossing_tap


def coarse_rise(time, comp, threshold, edge, period):
    """(tap, ns after its clock edge) of the comparator's first rise in the coarse phase.

    None where the comparator does not rise before the coarse phase ends. The
    comparator must be low as the phase starts, or the rise would not be a decision.
    """
    begin = edge + COARSE_FIRST_CYCLE * period
    end = edge + (COARSE_FIRST_CYCLE + COARSE_TAPS) * period
    if value_at(time, comp, begin) >= threshold:
        raise MeasurementError("the comparator is already high as the coarse phase starts")
    rises = crossings(time, comp, threshold, "rise")
    rises = rises[(rises > begin) & (rises < end)]
    if rises.size == 0:
        return None
    cycle = int(math.floor((rises[0] - edge) / period))
    return cycle - COARSE_FIRST_CYCLE + 1, (rises[0] - edge - cycle * period) * 1e9


def conversions(waves):
    """Every conversion in the record, in order.

    The record holds time, vdd, clk, start, s_r, valid, over, code9..code0,
    pix, vrt and vrb, and may hold s_c and comp. A conversion starts at the first rising
    clock edge at which start is high and ends at the rising edge of valid. The
    pixel is sampled when S_R opens: from then on P1 floats and C_S keeps the
    line's level, whatever the line does before S_S opens. S_C opens last at the
    registered coarse decision, on the falling edge in the middle of the cycle
    that holds the tap.
    """
    time = signal(waves, "time")
    threshold = 0.5 * float(np.median(signal(waves, "vdd")))
    if threshold <= 0:
        raise MeasurementError("the vdd record is not positive")
    starts = crossings(time, signal(waves, "start"), threshold, "rise")
    valids = crossings(time, signal(waves, "valid"), threshold, "rise")
    samples = crossings(time, signal(waves, "s_r"), threshold, "fall")
    holds = crossings(time, signal(waves, "s_c"), threshold, "fall") if "s_c" in waves else None
    rises = crossings(time, signal(waves, "clk"), threshold, "rise")
    if rises.size < 3:
        raise MeasurementError("fewer than three clock edges in the record")
    period = float(np.median(np.diff(rises)))
    if starts.size == 0:
        raise MeasurementError("no start pulse in the record")
    if valids.size != starts.size:
        raise MeasurementError(f"{starts.size} start pulses but {valids.size} valid strobes")
    result = []
    for index, (start, valid) in enumerate(zip(starts, valids)):
        edge = first_crossing(time, signal(waves, "clk"), threshold, "rise", after=start)
        window = samples[(samples > edge) & (samples < valid)]
        if window.size != 2:
            raise MeasurementError(f"conversion {index}: {window.size} pixel samples, not 2")
        strobe = valid + 10e-9
        tap = None
        if holds is not None:
            held = holds[(holds > edge) & (holds < valid)]
            if held.size == 0:
                raise MeasurementError(f"conversion {index}: S_C never opens")
            tap = int(math.floor((held[-1] - edge) / period)) - COARSE_FIRST_CYCLE + 1
            # with no decision S_C opens as the coarse phase ends, and tap 32 is held
            if tap == COARSE_TAPS + 1:
                tap = COARSE_TAPS
            if not 1 <= tap <= COARSE_TAPS:
                raise MeasurementError(f"conversion {index}: S_C opens in cycle "
                                       f"{tap + COARSE_FIRST_CYCLE - 1}, outside the coarse phase")
        rise = None
        if "comp" in waves:
            rise = coarse_rise(time, signal(waves, "comp"), threshold, edge, period)
        lsb = (value_at(time, signal(waves, "vrt"), window[1])
               - value_at(time, signal(waves, "vrb"), window[1])) / FULL_SCALE_CODES
        if lsb <= 0:
            raise MeasurementError(f"conversion {index}: vrt is not above vrb")
        result.append(Conversion(
            reset_v=value_at(time, signal(waves, "pix"), window[0]),
            signal_v=value_at(time, signal(waves, "pix"), window[1]),
            lsb_v=lsb,
            code=read_bus(waves, CODE_BITS, strobe, threshold),
            over=bool(read_bus(waves, ["over"], strobe, threshold)),
            time_us=(valid - edge) * 1e6,
            tap=tap,
            crossing_tap=rise[0] if rise else None,
            trip_ns=rise[1] if rise else None,
        ))
    return result


def report(items, judged):
    """Lines of the bench log: every conversion, marking those judged."""
    lines = []
    for index, item in enumerate(items):
        mark = "judged" if index in judged else "warm-up"
        line = (f"conversion {index} ({mark}): reset {item.reset_v:.4f} V, signal {item.signal_v:.4f} V, "
                f"ideal {item.ideal:.2f}, code {item.code}, over {int(item.over)}, "
                f"error {item.error:+.2f} LSB, {item.time_us:.3f} us")
        if item.tap is not None:
            line += f", tap {item.tap} (on time {item.ideal_tap})"
        if item.crossing_tap is not None:
            line += f", comparator rose on tap {item.crossing_tap} after {item.trip_ns:.1f} ns"
        lines.append(line)
    return lines


def post(bench, figures, labels=None, warm_up=1):
    """Run as a bench's post script: read BENCH.dat, log every conversion and print the figures.

    The first warm_up conversions are not judged. A record that cannot give the
    figures ends the script with exit code 1.
    """
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                              f"{bench}.dat")
    try:
        items = conversions(load_wrdata(path))
        lines = report(items, range(warm_up, len(items)))
        if labels:
            lines = [f"{label}: {line}" for label, line in zip(labels, lines)]
        print("\n".join(lines))
        for name, value in figures(items).items():
            print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
