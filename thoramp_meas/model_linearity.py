"""Foreground calibration, full-code linearity and input-referred noise of the column model at one corner.

Run as the command of the linearity bench. The model takes its parameters from
this corner's block runs, with the ladder of a fixed-seed mismatch draw, is
calibrated from its codes, and then converts a ramp over the whole range. Its
noise is then measured from the codes of a few windows of fixed inputs and set
beside the noise bench's total at this corner.
"""

import argparse
import json
import sys

import numpy as np

from thoramp_model import LSB
from thoramp_model import params as params_format

from .code_noise import pooled_sigma, transitions, window_levels
from .linearity import code_density, ramp_inputs_lsb
from .model_run import MISMATCH_PARAMS, bench_main, calibrated, print_figures
from .waveform import MeasurementError

LINEARITY_HITS = 32         # conversions a code in the final ramp
SEED = 1
# Four windows of fixed inputs across the range, each 5 LSB wide in steps of
# 0.1 LSB, give a dozen or more whole transitions.
NOISE_WINDOWS_LSB = [200.0, 450.0, 700.0, 900.0]
NOISE_HALF_WIDTH_LSB = 2.5
NOISE_STEP_LSB = 0.1
NOISE_CONVERSIONS = 32      # a level


def model_noise(convert, ftrim, sh_delay, bench_uv):
    """The model's input-referred sigma from the edges of its code transitions, against
    the noise bench's total."""
    windows = [window_levels(centre, NOISE_HALF_WIDTH_LSB, NOISE_STEP_LSB, NOISE_CONVERSIONS)
               for centre in NOISE_WINDOWS_LSB]
    codes = convert(np.concatenate(windows), ftrim, sh_delay)
    found, start = [], 0
    for levels in windows:
        found += transitions(levels, codes[start:start + len(levels)])
        start += len(levels)
    sigma_uv = pooled_sigma(found) * LSB * 1e6
    if not bench_uv > 0:
        raise MeasurementError(f"the noise bench's total {bench_uv} uV is not positive")
    print(f"noise: {len(found)} transitions, sigma " + ", ".join(
        f"{item.sigma:.3f}" for item in found) + " LSB")
    return {"model_sigma_uv": sigma_uv, "bench_noise_uv": bench_uv, "noise_ratio": sigma_uv / bench_uv,
            "noise_transitions": len(found)}


def linearity(hits, record):
    folder, convert, calibration = calibrated(SEED)
    inputs = ramp_inputs_lsb(hits)
    codes = convert(inputs, calibration.ftrim, calibration.sh_delay)
    result = code_density(codes)
    try:
        bench_uv = params_format.read(folder / MISMATCH_PARAMS)["input_noise_uv"]
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"no noise bench total in {MISMATCH_PARAMS}: {error}") from error
    noise = model_noise(convert, calibration.ftrim, calibration.sh_delay, bench_uv)
    if record:
        (folder / "linearity.json").write_text(json.dumps({
            "ftrim": calibration.ftrim, "sh_delay": calibration.sh_delay, "hits_per_code": hits,
            "dnl": result.dnl.tolist(), "inl": result.inl.tolist(), "hits": result.hits.tolist(),
            "inputs_lsb": inputs[::hits].tolist(), "codes": codes[::hits].tolist()}))
    print_figures({"dnl_lsb": result.dnl_lsb, "inl_lsb": result.inl_lsb,
                   "missing_codes": result.missing_codes, "ftrim_code": calibration.ftrim,
                   "sh_delay_code": calibration.sh_delay, **noise})


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--hits", type=int, default=LINEARITY_HITS, help="conversions a code in the final ramp")
    parser.add_argument("--record", action="store_true", help="also write linearity.json with every code's DNL and INL")
    options = parser.parse_args(arguments)
    return bench_main("linearity", lambda: linearity(options.hits, options.record))


if __name__ == "__main__":
    sys.exit(main())
