"""Characterise the column at the corner and convert a few inputs on the model.

Run inside a signoff command bench as `python3 -m thoramp_model.check`. It
prints the main parameters and the codes of a mid-scale and a coarse-boundary
DC input as figures ('name = value'), and fails on any error.
"""

import math
import os
import sys
from pathlib import Path

from . import ModelError, build, pixel
from .characterise import MeasurementError, SimulationError, characterise
from . import params as params_format

LSB_MV = 1000.0 / 1024
INPUTS_LSB = {"code_mid": 511.5, "code_boundary": 512.5, "code_low": 51.5, "code_high": 972.5}
FTRIM_SEARCH = range(32)


def delay_at(table, overdrive):
    """Delay at overdrive as the model takes it: log-log between points, along the first
    segment below the table and the last point above it."""
    if overdrive >= table[-1][0]:
        return table[-1][1]
    index = next((i for i in range(1, len(table)) if overdrive <= table[i][0]), len(table) - 1)
    (x0, y0), (x1, y1) = table[index - 1], table[index]
    share = math.log(overdrive / x0) / math.log(x1 / x0)
    return math.exp(math.log(y0) + share * math.log(y1 / y0))


def fine_trim(values):
    """The ftrim code whose fine step, through beta, is closest to one LSB at P2."""
    def gain(code):
        taps = values["fine_tap"][code]
        return values["beta"] * (taps[0] - taps[63]) / 63 * 1024
    return min(FTRIM_SEARCH, key=lambda code: abs(gain(code) - 1.0))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"check: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        values, mismatched, cpu, _ = characterise(folder, header, netlist, vdd, temperature, noise=False)
        params_file = folder / "params.txt"
        params_format.write(params_file, values, f"corner {os.environ.get('SIGNOFF_CORNER', '')}")
        params_format.write(folder / "params_mismatch.txt", mismatched, "ladder mismatch draw")
        ftrim = fine_trim(values)
        model = build(folder / "model")
        names = list(INPUTS_LSB)
        codes = model.convert(params_file, [pixel(INPUTS_LSB[name]) for name in names],
                              ftrim=ftrim, sh_delay=1, noise=False)
    except (SimulationError, MeasurementError, ModelError, ValueError) as error:
        print(f"check: {error}", file=sys.stderr)
        return 1

    delay_2lsb = delay_at(values["trip"], 2 * LSB_MV / 1000)
    figures = {
        "alpha": values["alpha"],
        "beta": values["beta"],
        "offset_coarse_mv": values["offset_coarse"] * 1000,
        "offset_fine_mv": values["offset_fine"] * 1000,
        "delay_2lsb_ns": delay_2lsb,
        "fine_delay_1lsb_ns": delay_at(values["return"], LSB_MV / 1000),
        "coarse_settle_lsb": values["coarse_settle"] * 32,
        "ftrim": ftrim,
        "characterise_cpu_s": cpu,
    }
    for name, (code, over) in zip(names, codes):
        figures[name] = code
        figures[name.replace("code", "over")] = over
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
