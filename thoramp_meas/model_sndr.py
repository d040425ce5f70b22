"""SNDR of the calibrated column model for a near-full-scale sine at one corner.

Run as the command of the sndr bench. Calibration is the same procedure as in
the linearity bench, on this bench's own block runs.
"""

import sys

from .model_run import bench_main, calibrated, print_figures
from .sndr import CYCLES, SAMPLES, sine_inputs_lsb, sndr_db

SEED = 2


def sndr():
    _, convert, calibration = calibrated(SEED)
    codes = convert(sine_inputs_lsb(), calibration.ftrim, calibration.sh_delay)
    print(f"sine: {SAMPLES} conversions, {CYCLES} cycles, codes {codes.min()} to {codes.max()}")
    print_figures({"sndr_db": sndr_db(codes), "ftrim_code": calibration.ftrim,
                   "sh_delay_code": calibration.sh_delay})


if __name__ == "__main__":
    sys.exit(bench_main("sndr", sndr))
