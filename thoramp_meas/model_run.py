"""The column model at one corner, from its own block runs, inside a signoff bench."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

PARAMS = "params.txt"
MISMATCH_PARAMS = "params_mismatch.txt"
DELAY_HITS = 32


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; run this inside a signoff bench")
    return Path(folder)


def characterise(folder, environment=None, noise=False):
    """Block runs of this corner into folder/params.txt and folder/params_mismatch.txt; with
    noise, the noise bench's terms too, which conversions with the noise on need."""
    command = [sys.executable, "-m", "thoramp_model.characterise", str(folder / PARAMS)]
    if not noise:
        command.append("--no-noise")
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"characterisation failed ({result.returncode})")
    for name in (PARAMS, MISMATCH_PARAMS):
        if not (folder / name).is_file():
            raise MeasurementError(f"characterisation wrote no {name}")
    return folder / PARAMS, folder / MISMATCH_PARAMS


def model_in(folder):
    from thoramp_model import ModelError, build
    try:
        return build(folder / "model")
    except ModelError as error:
        raise MeasurementError(f"model build: {error}") from error


def converter(model, params, seed, noise=True, v_reset=1.5):
    """convert(inputs_lsb, ftrim, sh_delay) -> codes, for the calibration and linearity code."""
    from thoramp_model import LSB, ModelError

    def convert(inputs_lsb, ftrim, sh_delay):
        inputs = [(v_reset, v_reset - level * LSB) for level in np.asarray(inputs_lsb, dtype=float)]
        try:
            results = model.convert(params, inputs, ftrim=ftrim, sh_delay=sh_delay, seed=seed, noise=noise)
        except ModelError as error:
            raise MeasurementError(f"model run: {error}") from error
        return np.array([code for code, _ in results], dtype=int)
    return convert


def deck_header(folder):
    """The corner's header of a deck bench, which gets no header file: the lines of
    run.sp above its cells."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"no {deck}")
    lines = deck.read_text().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise MeasurementError("run.sp does not include cells.spice") from None
    header = folder / "header.spice"
    header.write_text("\n".join(lines[1:end]) + "\n")
    return header


def calibrated(seed):
    """This corner's block runs, then the model on the mismatched ladder, calibrated from its codes."""
    from .calibration import calibrate
    folder = run_folder()
    _, mismatched = characterise(folder, noise=True)
    convert = converter(model_in(folder), mismatched, seed=seed)
    # The S_H delay ramps take as many conversions a code as the linearity ramp:
    # with 8, noise alone reads about 0.7 LSB of DNL and outweighs the delays'
    # own differences.
    calibration = calibrate(convert, delay_hits=DELAY_HITS)
    for line in calibration.lines():
        print(f"calibration: {line}")
    return folder, convert, calibration


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_main(name, body):
    """Run a model bench's body; a failed measurement or run ends it with exit code 1."""
    try:
        body()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
