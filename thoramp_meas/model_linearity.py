"""Foreground calibration and full-code linearity of the column model at one corner.

Run as the command of the linearity bench. The model takes its parameters from
this corner's block runs, with the ladder of a fixed-seed mismatch draw, is
calibrated from its codes, and then converts a ramp over the whole range.
"""

import argparse
import json
import sys

from .linearity import code_density, ramp_inputs_lsb
from .model_run import bench_main, calibrated, print_figures

LINEARITY_HITS = 32         # conversions a code in the final ramp
SEED = 1


def linearity(hits, record):
    folder, convert, calibration = calibrated(SEED)
    inputs = ramp_inputs_lsb(hits)
    codes = convert(inputs, calibration.ftrim, calibration.sh_delay)
    result = code_density(codes)
    if record:
        (folder / "linearity.json").write_text(json.dumps({
            "ftrim": calibration.ftrim, "sh_delay": calibration.sh_delay, "hits_per_code": hits,
            "dnl": result.dnl.tolist(), "inl": result.inl.tolist(), "hits": result.hits.tolist(),
            "inputs_lsb": inputs[::hits].tolist(), "codes": codes[::hits].tolist()}))
    print_figures({"dnl_lsb": result.dnl_lsb, "inl_lsb": result.inl_lsb,
                   "missing_codes": result.missing_codes, "ftrim_code": calibration.ftrim,
                   "sh_delay_code": calibration.sh_delay})


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--hits", type=int, default=LINEARITY_HITS, help="conversions a code in the final ramp")
    parser.add_argument("--record", action="store_true", help="also write linearity.json with every code's DNL and INL")
    options = parser.parse_args(arguments)
    return bench_main("linearity", lambda: linearity(options.hits, options.record))


if __name__ == "__main__":
    sys.exit(main())
