"""Foreground calibration of one column from its codes alone.

convert(inputs_lsb, ftrim, sh_delay) converts each input (in LSB of the
ladder, 0 to 1024) and returns the codes. The procedure is the one the
datasheet gives for the test floor.
"""

import math
from dataclasses import dataclass, field

from .linearity import code_density, fine_gain, ramp_inputs_lsb
from .waveform import MeasurementError

FTRIM_CODES = 32
SH_DELAYS = 4
PROBE_TRIMS = (8, 24)
DNL_LIMIT = 0.8             # the specification's rows, which weigh the S_H delays
INL_LIMIT = 1.5


@dataclass
class Calibration:
    ftrim: int
    sh_delay: int
    gains: dict = field(default_factory=dict)       # ftrim: fine step at P2 in coarse LSB
    delays: dict = field(default_factory=dict)      # sh_delay: (DNL, INL) in LSB

    def lines(self):
        found = [f"ftrim {code}: fine step {gain:.4f} LSB" for code, gain in sorted(self.gains.items())]
        found += [f"sh_delay {delay}: DNL {dnl:.3f} LSB, INL {inl:.3f} LSB"
                  for delay, (dnl, inl) in sorted(self.delays.items())]
        return found + [f"chosen: ftrim {self.ftrim}, sh_delay {self.sh_delay}"]


def find_ftrim(convert, hits_per_code, sh_delay=0):
    """The ftrim code whose fine step at P2 is closest to one coarse LSB."""
    inputs = ramp_inputs_lsb(hits_per_code)
    gains = {}

    def gain(code):
        if code not in gains:
            gains[code] = fine_gain(inputs, convert(inputs, code, sh_delay))
        return gains[code]

    low, high = PROBE_TRIMS
    if not gain(high) > gain(low) > 0:
        raise MeasurementError(f"the fine step does not grow with ftrim ({gain(low):.4f} at {low}, "
                               f"{gain(high):.4f} at {high})")
    per_code = (gain(high) / gain(low)) ** (1.0 / (high - low))
    guess = low + math.log(1.0 / gain(low)) / math.log(per_code)
    centre = min(max(int(round(guess)), 0), FTRIM_CODES - 1)
    for code in (centre - 1, centre, centre + 1):
        if 0 <= code < FTRIM_CODES:
            gain(code)
    nearby = [code for code in gains if abs(code - centre) <= 1]
    # Neighbours whose fine spans read alike (a ramp without noise on a grid
    # of hits that aliases the 0.75 % step) are told apart by the log
    # interpolation between the two far probes, not by rounding in the fit.
    best = min(nearby, key=lambda code: (round(abs(gains[code] - 1.0), 9), abs(code - guess)))
    return best, gains


def find_sh_delay(convert, ftrim, hits_per_code):
    """The S_H delay with the most margin to the DNL and INL limits."""
    inputs = ramp_inputs_lsb(hits_per_code)
    delays = {}
    for delay in range(SH_DELAYS):
        result = code_density(convert(inputs, ftrim, delay))
        delays[delay] = (result.dnl_lsb, result.inl_lsb)
    best = min(delays, key=lambda delay: (max(delays[delay][0] / DNL_LIMIT,
                                              delays[delay][1] / INL_LIMIT), delay))
    return best, delays


def calibrate(convert, trim_hits=4, delay_hits=8):
    """ftrim from ramps of trim_hits conversions a code, then sh_delay from ramps of delay_hits."""
    ftrim, gains = find_ftrim(convert, trim_hits)
    sh_delay, delays = find_sh_delay(convert, ftrim, delay_hits)
    return Calibration(ftrim=ftrim, sh_delay=sh_delay, gains=gains, delays=delays)
