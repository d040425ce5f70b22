"""Figures of the DC accuracy bench: endpoint-fit error and gain error, and the model against it.

The record holds a warm-up conversion followed by the four DC inputs in the
order 95 %, 5 %, one code above and one code below a coarse boundary. The
column model, with parameters from this corner's block runs, converts the same
sampled inputs at the deck's trims, and nine inputs from 5 % to 95 %.
"""

import os
import re

import numpy as np

from .conversion import post
from .endpoint import endpoint_fit, gain_error_pct, worst_error
from .model_run import characterise, deck_header, model_in, run_folder
from .waveform import MeasurementError

ORDER = ["95 %", "5 %", "boundary + 1", "boundary - 1"]
HIGH, LOW = 0, 1
NINE_LSB = np.linspace(51.2, 972.8, 9)


def deck_trims(deck_text):
    """ftrim and sh_delay from the deck's parameters."""
    trim = re.search(r"\.param\s+ft4=(\d)\s+ft3=(\d)\s+ft2=(\d)\s+ft1=(\d)\s+ft0=(\d)", deck_text)
    delay = re.search(r"\.param\s+sh1=(\d)\s+sh0=(\d)", deck_text)
    if not trim or not delay:
        raise MeasurementError("the deck sets no ftrim or sh_delay parameters")
    return (int("".join(trim.groups()), 2), int("".join(delay.groups()), 2))


def transistor_figures(judged):
    gain, _, errors = endpoint_fit([item.ideal for item in judged], [item.code for item in judged],
                                   LOW, HIGH)
    return {
        "code_error_lsb": worst_error(errors),
        "gain_error_pct": gain_error_pct(gain),
        "boundary_step_lsb": judged[2].code - judged[3].code,
        "over_flags": sum(item.over for item in judged),
    }


def model_codes(model, params, inputs, ftrim, sh_delay):
    from thoramp_model import ModelError
    try:
        return [code for code, _ in model.convert(params, inputs, ftrim=ftrim, sh_delay=sh_delay,
                                                  noise=False)]
    except ModelError as error:
        raise MeasurementError(f"model run: {error}") from error


def model_figures(judged):
    folder = run_folder()
    environment = {**os.environ, "SIGNOFF_HEADER": str(deck_header(folder))}
    ftrim, sh_delay = deck_trims((folder / "run.sp").read_text())
    params, _ = characterise(folder, environment)
    model = model_in(folder)
    sampled = model_codes(model, params, [(item.reset_v, item.signal_v) for item in judged], ftrim, sh_delay)
    for label, item, code in zip(ORDER, judged, sampled):
        print(f"model, {label}: code {code} against {item.code} on transistors")
    reset, lsb = judged[LOW].reset_v, judged[LOW].lsb_v
    nine = model_codes(model, params, [(reset, reset - level * lsb) for level in NINE_LSB], ftrim, sh_delay)
    _, _, errors = endpoint_fit(NINE_LSB, nine, 0, len(NINE_LSB) - 1)
    print("model, nine inputs: " + ", ".join(f"{level:.1f} LSB reads {code}" for level, code in zip(NINE_LSB, nine)))
    return {
        "model_diff_lsb": float(max(abs(model - item.code) for model, item in zip(sampled, judged))),
        "model_dc9_error_lsb": worst_error(errors),
    }


def figures(items):
    if len(items) != len(ORDER) + 1:
        raise MeasurementError(f"{len(items)} conversions, not a warm-up and {len(ORDER)} inputs")
    judged = items[1:]
    return {**transistor_figures(judged), **model_figures(judged)}


if __name__ == "__main__":
    post("dc", figures, ["warm-up"] + ORDER)
