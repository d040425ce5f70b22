"""Foreground calibration and full-code linearity of the column model at one corner.

Run as the command of the linearity bench. The model takes its parameters from
this corner's block runs, with the ladder of a fixed-seed mismatch draw, is
calibrated from its codes, and then converts a ramp over the whole range.
"""

import argparse
import json
import sys

from .calibration import calibrate
from .linearity import code_density, ramp_inputs_lsb
from .model_run import characterise, converter, model_in, print_figures, run_folder
from .waveform import MeasurementError

LINEARITY_HITS = 32
SEED = 1


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--hits", type=int, default=LINEARITY_HITS, help="conversions a code in the final ramp")
    parser.add_argument("--record", action="store_true", help="also write linearity.json with every code's DNL and INL")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder()
        _, mismatched = characterise(folder)
        convert = converter(model_in(folder), mismatched, seed=SEED)
        calibration = calibrate(convert)
        for line in calibration.lines():
            print(f"calibration: {line}")
        inputs = ramp_inputs_lsb(options.hits)
        codes = convert(inputs, calibration.ftrim, calibration.sh_delay)
        result = code_density(codes)
        if options.record:
            (folder / "linearity.json").write_text(json.dumps({
                "ftrim": calibration.ftrim, "sh_delay": calibration.sh_delay, "hits_per_code": options.hits,
                "dnl": result.dnl.tolist(), "inl": result.inl.tolist(), "hits": result.hits.tolist(),
                "inputs_lsb": inputs[::options.hits].tolist(), "codes": codes[::options.hits].tolist()}))
        print_figures({"dnl_lsb": result.dnl_lsb, "inl_lsb": result.inl_lsb,
                       "missing_codes": result.missing_codes, "ftrim_code": calibration.ftrim,
                       "sh_delay_code": calibration.sh_delay})
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
