"""The column model's parameter file.

Plain text, one record a line, '#' starts a comment. Values are in volts
and nanoseconds, and the noise terms in uV rms referred to P2:

    alpha A                 P1 against P2 through C_S (P1 floating)
    beta B                  P2 against P3 through C_H (S_C open, S_H closed)
    offset_coarse V         comparator threshold at P2, coarse phase, against the ideal
    offset_fine V           the same in the fine phase with S_BW closed
    coarse_settle S         share of the last coarse step left at the decision
    sh_early_shift V        extra P2 shift when S_H opens with S_C (sh_delay 0)
    coarse_tap K V          coarse line level of tap K (0 to 32)
    fine_tap CODE T V       fine line level of tap T (0 to 63) at ftrim CODE (0 to 31)
    hold LEVEL SHIFT        P2 shift after S_C opens on LEVEL, rising LEVEL
    trip OVERDRIVE NS       coarse decision delay against overdrive at P2, rising
    return OVERDRIVE NS     fine decision delay with S_BW against overdrive, rising

The noise records come as a group or not at all; a file without them serves
conversions with the noise off. Each term is named as the noise bench prints it:

    ktc_cs_uv, ktc_p2_uv, autozero_uv, chain_uv, low_band_uv, vcm1_uv,
    held_line_uv, frozen_fine_uv, autozero_line_uv, fine_line_uv
    input_noise_uv UV       the bench's total, the root-sum-square of the terms
    fine_correlation R      of the chain's noise at two fine samples 50 ns apart

The model reads the same records (model/thoramp_model.sv, read_params).
"""

import math
from pathlib import Path

SCALARS = ["alpha", "beta", "offset_coarse", "offset_fine", "coarse_settle", "sh_early_shift"]
NOISE_TERMS = ["ktc_cs_uv", "ktc_p2_uv", "autozero_uv", "chain_uv", "low_band_uv", "vcm1_uv",
               "held_line_uv", "frozen_fine_uv", "autozero_line_uv", "fine_line_uv"]
NOISE = NOISE_TERMS + ["input_noise_uv", "fine_correlation"]
TABLES = ["hold", "trip", "return"]
TOTAL_TOLERANCE = 0.002                  # relative, for the printed total's rounding


class ParamsError(ValueError):
    """A parameter file or set that is incomplete or garbled."""


def check(values):
    """Every record present and of the right shape; the tables rising."""
    missing = [name for name in SCALARS + TABLES + ["coarse_tap", "fine_tap"] if name not in values]
    if missing:
        raise ParamsError(f"missing {', '.join(missing)}")
    if len(values["coarse_tap"]) != 33:
        raise ParamsError(f"{len(values['coarse_tap'])} coarse taps, 33 expected")
    if len(values["fine_tap"]) != 32 or any(len(row) != 64 for row in values["fine_tap"]):
        raise ParamsError("fine taps must be 32 codes of 64")
    for name in TABLES:
        table = values[name]
        if len(table) < (1 if name == "hold" else 2):
            raise ParamsError(f"{name} has {len(table)} points")
        if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
            raise ParamsError(f"{name} is not in rising order")
        if name != "hold" and any(x <= 0 or y <= 0 for x, y in table):
            raise ParamsError(f"{name} needs positive overdrive and delay")
    check_noise(values)


def has_noise(values):
    return any(name in values for name in NOISE)


def check_noise(values):
    """No noise record, or all of them: terms not negative, the total their
    root-sum-square, the correlation within -1 and 1."""
    if not has_noise(values):
        return
    missing = [name for name in NOISE if name not in values]
    if missing:
        raise ParamsError(f"noise records without {', '.join(missing)}")
    if any(not values[name] >= 0 for name in NOISE_TERMS + ["input_noise_uv"]):
        raise ParamsError("noise terms must be numbers of at least zero")
    total = math.sqrt(sum(values[name] ** 2 for name in NOISE_TERMS))
    if abs(total - values["input_noise_uv"]) > TOTAL_TOLERANCE * max(total, values["input_noise_uv"]):
        raise ParamsError(f"input_noise_uv {values['input_noise_uv']:.4g} is not the terms' "
                          f"root-sum-square {total:.4g}")
    if not abs(values["fine_correlation"]) < 1.0:
        raise ParamsError(f"fine_correlation {values['fine_correlation']} must lie within -1 and 1")


def format_params(values, note=""):
    check(values)
    lines = [f"# {line}" for line in note.splitlines()]
    lines += [f"{name} {values[name]:.9g}" for name in SCALARS]
    if has_noise(values):
        lines += [f"{name} {values[name]:.9g}" for name in NOISE]
    lines += [f"coarse_tap {k} {v:.9f}" for k, v in enumerate(values["coarse_tap"])]
    lines += [f"fine_tap {code} {t} {v:.9f}" for code, row in enumerate(values["fine_tap"])
              for t, v in enumerate(row)]
    for name in TABLES:
        lines += [f"{name} {x:.9g} {y:.9g}" for x, y in values[name]]
    return "\n".join(lines) + "\n"


def write(path, values, note=""):
    Path(path).write_text(format_params(values, note))


def parse(text):
    """Records of a parameter file as a dict; an unknown, short or duplicate record fails."""
    values = {"hold": [], "trip": [], "return": []}
    coarse, fine = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, numbers = fields[0], fields[1:]
        try:
            if name in SCALARS + NOISE and len(numbers) == 1:
                if name in values:
                    raise ParamsError(f"line {number}: {name} given twice")
                values[name] = float(numbers[0])
            elif name == "coarse_tap" and len(numbers) == 2:
                coarse[int(numbers[0])] = float(numbers[1])
            elif name == "fine_tap" and len(numbers) == 3:
                fine[(int(numbers[0]), int(numbers[1]))] = float(numbers[2])
            elif name in TABLES and len(numbers) == 2:
                values[name].append((float(numbers[0]), float(numbers[1])))
            else:
                raise ParamsError(f"line {number}: cannot read {line.strip()!r}")
        except ValueError as error:
            if isinstance(error, ParamsError):
                raise
            raise ParamsError(f"line {number}: {error}") from error
    if sorted(coarse) != list(range(33)):
        raise ParamsError("coarse taps 0 to 32 are not all given once")
    if sorted(fine) != [(code, t) for code in range(32) for t in range(64)]:
        raise ParamsError("fine taps are not all given once")
    values["coarse_tap"] = [coarse[k] for k in range(33)]
    values["fine_tap"] = [[fine[(code, t)] for t in range(64)] for code in range(32)]
    check(values)
    return values


def read(path):
    return parse(Path(path).read_text())
