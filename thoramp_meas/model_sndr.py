"""SNDR of the calibrated column model for a near-full-scale sine at one corner.

Run as the command of the sndr bench. Calibration is the same procedure as in
the linearity bench, on this bench's own block runs.
"""

import sys

from .calibration import calibrate
from .model_run import characterise, converter, model_in, print_figures, run_folder
from .sndr import CYCLES, SAMPLES, sine_inputs_lsb, sndr_db
from .waveform import MeasurementError

SEED = 2


def main():
    try:
        folder = run_folder()
        _, mismatched = characterise(folder)
        convert = converter(model_in(folder), mismatched, seed=SEED)
        calibration = calibrate(convert)
        for line in calibration.lines():
            print(f"calibration: {line}")
        codes = convert(sine_inputs_lsb(), calibration.ftrim, calibration.sh_delay)
        print(f"sine: {SAMPLES} conversions, {CYCLES} cycles, codes {codes.min()} to {codes.max()}")
        print_figures({"sndr_db": sndr_db(codes), "ftrim_code": calibration.ftrim,
                       "sh_delay_code": calibration.sh_delay})
    except MeasurementError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
