"""SNDR of a coherently sampled sine."""

import math

import numpy as np

from .waveform import MeasurementError

SAMPLES = 4096
CYCLES = 67                 # prime, so every sample lands on its own phase
AMPLITUDE_LSB = 486.4       # 95 % of half scale
CENTRE_LSB = 512.0


def sine_inputs_lsb(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE_LSB, centre=CENTRE_LSB):
    if math.gcd(samples, cycles) != 1:
        raise MeasurementError("cycles and samples must have no common factor")
    n = np.arange(samples)
    return centre + amplitude * np.sin(2 * np.pi * cycles * n / samples)


def sndr_db(codes, cycles=CYCLES):
    """Signal bin against every other bin but DC, with no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 64 or not np.all(np.isfinite(codes)):
        raise MeasurementError("too few codes, or a code that is not finite")
    if not 0 < cycles < codes.size // 2:
        raise MeasurementError("the signal bin lies outside the spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("no signal, or a spectrum with nothing beside it")
    return float(10 * np.log10(signal / rest))
