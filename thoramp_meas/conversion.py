"""Codes, ideal codes and timing of the conversions in a whole-column record."""

import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import (MeasurementError, crossings, first_crossing, load_wrdata, read_bus,
                       signal, value_at)

CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
FULL_SCALE_CODES = 1024


@dataclass
class Conversion:
    reset_v: float      # pixel line when S_R opens after reset
    signal_v: float     # pixel line when S_R opens after transfer
    lsb_v: float        # (vrt - vrb) / 1024 at the signal sample
    code: int
    over: bool
    time_us: float      # registering clock edge to valid

    @property
    def ideal(self):
        return (self.reset_v - self.signal_v) / self.lsb_v

    @property
    def error(self):
        return self.code - self.ideal


def conversions(waves):
    """Every conversion in the record, in order.

    The record holds time, vdd, clk, start, s_r, valid, over, code9..code0,
    pix, vrt and vrb. A conversion starts at the first rising clock edge at
    which start is high and ends at the rising edge of valid. The pixel is
    sampled when S_R opens: from then on P1 floats and C_S keeps the line's
    level, whatever the line does before S_S opens.
    """
    time = signal(waves, "time")
    threshold = 0.5 * float(np.median(signal(waves, "vdd")))
    if threshold <= 0:
        raise MeasurementError("the vdd record is not positive")
    starts = crossings(time, signal(waves, "start"), threshold, "rise")
    valids = crossings(time, signal(waves, "valid"), threshold, "rise")
    samples = crossings(time, signal(waves, "s_r"), threshold, "fall")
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
        ))
    return result


def report(items, judged):
    """Lines of the bench log: every conversion, marking those judged."""
    lines = []
    for index, item in enumerate(items):
        mark = "judged" if index in judged else "warm-up"
        lines.append(
            f"conversion {index} ({mark}): reset {item.reset_v:.4f} V, signal {item.signal_v:.4f} V, "
            f"ideal {item.ideal:.2f}, code {item.code}, over {int(item.over)}, "
            f"error {item.error:+.2f} LSB, {item.time_us:.3f} us")
    return lines


def post(bench, figures, labels=None):
    """Run as a bench's post script: read BENCH.dat, log every conversion and print the figures.

    The first conversion is a warm-up; the rest are judged. A record that cannot give the
    figures ends the script with exit code 1.
    """
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                              f"{bench}.dat")
    try:
        items = conversions(load_wrdata(path))
        lines = report(items, range(1, len(items)))
        if labels:
            lines = [f"{label}: {line}" for label, line in zip(labels, lines)]
        print("\n".join(lines))
        for name, value in figures(items).items():
            print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
