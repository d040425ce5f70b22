"""Datasheet record and plots from signoff runs: linearity, transfer, comparator delay and noise.

    python3 flow/datasheet_plots.py linearity RUNS    RUNS/spec/linearity_record/CORNER/linearity.json
    python3 flow/datasheet_plots.py delay RUNS        RUNS/spec/linearity_record/CORNER/params.txt
    python3 flow/datasheet_plots.py noise RUNS        RUNS/spec/noise/CASE/run.log

Each writes its PNG into doc/ and prints a Markdown record on stdout; a corner
whose run is missing or incomplete is printed as missing and fails the command.
"""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from thoramp_model import params as params_format  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMITS = {"dnl": 0.8, "inl": 1.5}
NOISE_TERMS = ["ktc_cs_uv", "ktc_p2_uv", "autozero_uv", "chain_uv", "low_band_uv", "vcm1_uv", "held_line_uv",
               "frozen_fine_uv", "autozero_line_uv", "fine_line_uv", "column_uv", "line_uv", "input_noise_uv"]
SIZE = (6.4, 3.6)
DPI = 100


def linearity(runs, png_dnl, png_transfer):
    missing = []
    loaded = {}
    for corner in CORNERS:
        path = Path(runs) / "spec" / "linearity_record" / corner / "linearity.json"
        if path.is_file():
            loaded[corner] = json.loads(path.read_text())
        else:
            missing.append(corner)
    rows = []
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner, record in loaded.items():
        dnl, inl = record["dnl"], record["inl"]
        hits = record["hits"]
        missing_codes = sum(1 for count in hits[1:-1] if count == 0)
        top.plot(range(1, 1 + len(dnl)), dnl, lw=0.5, label=corner)
        bottom.plot(range(1, 1 + len(inl)), inl, lw=0.7, label=corner)
        worst_dnl = max(abs(value) for value in dnl)
        worst_inl = max(abs(value) for value in inl)
        verdict = "met" if worst_dnl <= LIMITS["dnl"] and worst_inl <= LIMITS["inl"] and missing_codes == 0 \
            else "missed"
        rows.append(f"| {corner} | {record['ftrim']} | {record['sh_delay']} | {record['hits_per_code']} | "
                    f"{worst_dnl:.3f} | {worst_inl:.3f} | {missing_codes} | {verdict} |")
    for axis, name in ((top, "dnl"), (bottom, "inl")):
        axis.axhline(LIMITS[name], color="grey", lw=0.6, ls="--")
        axis.axhline(-LIMITS[name], color="grey", lw=0.6, ls="--")
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.grid(alpha=0.3)
    top.legend(fontsize=8, ncol=3)
    bottom.set_xlabel("code")
    figure.suptitle("Calibrated model, code density", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_dnl, dpi=DPI)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, record in loaded.items():
        axis.plot(record["inputs_lsb"], record["codes"], lw=0.8, label=corner)
    axis.set_xlabel("input (LSB of the ladder)")
    axis.set_ylabel("code")
    axis.set_title("Calibrated model, transfer", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_transfer, dpi=DPI)
    plt.close(figure)

    print("| Corner | ftrim | sh_delay | conversions a code | DNL (LSB) | INL (LSB) | missing codes | rows |")
    print("|---|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    for corner in missing:
        print(f"| {corner} | | | | | | | no run |")
    return 1 if missing else 0


def delay(runs, png):
    figure, axis = plt.subplots(figsize=SIZE)
    missing = []
    rows = []
    for corner in CORNERS:
        path = Path(runs) / "spec" / "linearity_record" / corner / "params.txt"
        if not path.is_file():
            missing.append(corner)
            continue
        values = params_format.parse(path.read_text())
        for name, style in (("trip", "-o"), ("return", "--s")):
            table = values[name]
            lsb = [x * 1024 for x, _ in table]
            axis.plot(lsb, [y for _, y in table], style, ms=3, lw=0.8, label=f"{corner}, {name}")
            rows.append(f"| {corner} | {name} | " + ", ".join(f"{x:.2f} LSB: {y:.1f} ns"
                                                          for x, (_, y) in zip(lsb, table)) + " |")
    axis.set_xscale("log")
    axis.set_xlabel("overdrive at P2 (LSB)")
    axis.set_ylabel("delay (ns)")
    axis.set_title("Comparator delay, extracted core (block runs of the model)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print("| Corner | Direction | Delay against overdrive |")
    print("|---|---|---|")
    print("\n".join(rows))
    for corner in missing:
        print(f"| {corner} | | no run |")
    return 1 if missing else 0


def noise(runs, png):
    found = {}
    for log in sorted((Path(runs) / "spec" / "noise").glob("*/run.log")):
        case = log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in NOISE_TERMS:
                found[(case, parts[0].strip())] = float(parts[1])
    cases = sorted({case for case, _ in found})
    absent = [(case, term) for case in cases for term in NOISE_TERMS if (case, term) not in found]
    if not cases or absent:
        print(f"noise: terms missing under {runs}: {absent or 'every one'}", file=sys.stderr)
        return 1
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.8 / len(cases)
    for index, case in enumerate(cases):
        axis.bar([position + index * width for position in range(len(NOISE_TERMS))],
                 [found[(case, term)] for term in NOISE_TERMS], width, label=case)
    axis.axhline(300, color="grey", lw=0.6, ls="--")
    axis.set_xticks([position + 0.4 - width / 2 for position in range(len(NOISE_TERMS))])
    axis.set_xticklabels([term.replace("_uv", "").replace("_", " ") for term in NOISE_TERMS], fontsize=8,
                         rotation=20)
    axis.set_ylabel("input referred (uV rms)")
    axis.set_title("Input noise terms, extracted core (.noise estimate)", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print("| Term | " + " | ".join(cases) + " |")
    print("|---|" + "---|" * len(cases))
    for term in NOISE_TERMS:
        print(f"| {term.replace('_uv', '')} (uV) | " + " | ".join(f"{found[(case, term)]:.1f}" for case in cases) + " |")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["linearity", "delay", "noise"])
    parser.add_argument("source")
    options = parser.parse_args()
    if options.what == "linearity":
        return linearity(options.source, "doc/linearity.png", "doc/transfer.png")
    if options.what == "delay":
        return delay(options.source, "doc/comparator_delay.png")
    return noise(options.source, "doc/noise.png")


if __name__ == "__main__":
    sys.exit(main())
