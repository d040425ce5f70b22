"""Python access to the timed real-number model of one Thoramp column.

The model (model/thoramp_model.sv) runs in Verilator around the product's own
sequencer (Icarus gives the same codes, about 40 times slower). Build it once
into a folder, then convert lists of pixel levels:

    from thoramp_model import build, pixel
    model = build(Path("build/model"))
    inputs = [pixel(level) for level in (25.5, 511.5, 973.5)]
    results = model.convert("params_tt.txt", inputs, ftrim=15, sh_delay=1, seed=3, noise=True)
    # results == [(code, over), ...], one a conversion, in the order of inputs

An input is (v_reset, v_signal) in volts on the column line, taking the call's
ftrim and sh_delay, or (v_reset, v_signal, ftrim, sh_delay) for its own trims.
The ideal code is about (v_reset - v_signal) / LSB with LSB = 1.0 V / 1024.
params_file None runs on design values; otherwise it is a file written by
thoramp_model.characterise (format in thoramp_model.params). Conversions
follow each other in one simulation, so one call with many inputs is far
faster than many calls. The noise draws are seeded, so a call repeats exactly.
"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from flow.clock_gate_model import clock_gate_model

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/convert_tb.sv", "model/thoramp_model.sv", "rtl/thoramp_seq.sv"]
LSB = 1.0 / 1024
V_RESET = 1.5
BUILD_SECONDS = 300
SECONDS_PER_CONVERSION = 0.2


class ModelError(RuntimeError):
    """A build or a run of the model that gives no codes."""


def pixel(level_lsb, v_reset=V_RESET):
    """Pixel levels (v_reset, v_signal) for an input of level_lsb LSB below the reset level."""
    return (v_reset, v_reset - level_lsb * LSB)


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise ModelError(f"{name} is not installed")
    return path


def _run(command, folder, seconds):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{Path(command[0]).name} timed out after {seconds:.0f} s") from error
    output = result.stdout + result.stderr
    failed = result.returncode != 0 or "FATAL" in output or "ERROR" in output
    if failed:
        raise ModelError(f"{Path(command[0]).name} failed ({result.returncode}):\n"
                         f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def format_inputs(inputs, ftrim, sh_delay):
    """Lines of the harness's input list: 'v_reset v_signal ftrim sh_delay'."""
    lines = []
    for item in inputs:
        if len(item) == 2:
            v_reset, v_signal = item
            trim, delay = ftrim, sh_delay
        elif len(item) == 4:
            v_reset, v_signal, trim, delay = item
        else:
            raise ValueError(f"input {item!r} is neither (v_reset, v_signal) nor with its trims")
        if not (0 <= int(trim) <= 31 and 0 <= int(delay) <= 3):
            raise ValueError(f"ftrim {trim} or sh_delay {delay} out of range")
        lines.append(f"{float(v_reset):.9f} {float(v_signal):.9f} {int(trim)} {int(delay)}")
    return "\n".join(lines) + "\n"


def parse_codes(text, count):
    """The harness's result lines 'code over'; a garbled line or a wrong count fails."""
    results = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise ModelError(f"codes line {number} is garbled: {line!r}")
        code, over = int(fields[0]), int(fields[1])
        if code > 1023 or over > 1:
            raise ModelError(f"codes line {number} is out of range: {line!r}")
        results.append((code, over))
    if len(results) != count:
        raise ModelError(f"{len(results)} codes for {count} inputs")
    return results


class Model:
    """A built model: the compiled harness in folder."""

    def __init__(self, folder, binary):
        self.folder = Path(folder)
        self.binary = Path(binary)

    def convert(self, params_file, inputs, ftrim=15, sh_delay=1, seed=1, noise=True):
        """Convert inputs one after another and return [(code, over), ...] in their order.

        params_file: a parameter file, or None for design values.
        inputs: (v_reset, v_signal) pairs in volts, or (v_reset, v_signal, ftrim, sh_delay).
        ftrim (0 to 31) and sh_delay (0 to 3): the trims of inputs given as pairs.
        seed: seeds the noise draws. noise: False turns every draw off.
        """
        inputs = list(inputs)
        if not inputs:
            return []
        with tempfile.TemporaryDirectory(dir=self.folder) as work:
            work = Path(work)
            (work / "inputs.txt").write_text(format_inputs(inputs, ftrim, sh_delay))
            arguments = [str(self.binary), "+inputs=inputs.txt", "+codes=codes.txt",
                         f"+seed={int(seed)}", f"+noise={1 if noise else 0}"]
            if params_file is not None:
                params_path = Path(params_file).resolve()
                if not params_path.is_file():
                    raise ModelError(f"no parameter file {params_path}")
                arguments.append(f"+params={params_path}")
            _run(arguments, work, 30 + SECONDS_PER_CONVERSION * len(inputs))
            codes = work / "codes.txt"
            if not codes.is_file():
                raise ModelError("the harness wrote no codes")
            return parse_codes(codes.read_text(), len(inputs))


def _clock_gate(folder):
    """Write the kit's clock gate model into folder and return its path."""
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    gate = folder / "sg13g2_slgcp_1.v"
    try:
        gate.write_text(clock_gate_model(stdcell))
    except (OSError, SystemExit) as error:
        raise ModelError(f"no clock gate model from the kit: {error}") from error
    return gate


def compile_harness(folder, top, sources):
    """Compile the module top from sources (paths from the project's root) and the kit's
    clock gate into folder, and return the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    iverilog = _tool("iverilog")
    gate = _clock_gate(folder)
    binary = folder / f"{top}.vvp"
    _run([iverilog, "-g2012", "-s", top, "-o", str(binary),
          *[str(ROOT / source) for source in sources], str(gate)], folder, BUILD_SECONDS)
    return binary


def compile_verilated(folder, top, sources):
    """Verilate the module top from sources and the kit's clock gate into one binary in
    folder/obj, with a single compile job, and return the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilator = _tool("verilator")
    gate = _clock_gate(folder)
    # Width and style warnings of the RTL and the gate's specify block are
    # Verilator's lint, which the sequencer's own flow covers; errors stop the build.
    _run([verilator, "--binary", "--timing", "-j", "1", "-Wno-lint", "-Wno-style", "-Wno-SPECIFYIGN",
          "--top-module", top, "--Mdir", str(folder / "obj"), "-o", top,
          *[str(ROOT / source) for source in sources], str(gate)], folder, BUILD_SECONDS)
    binary = folder / "obj" / top
    if not binary.is_file():
        raise ModelError(f"verilator made no {binary}")
    return binary


def build(folder):
    """Compile the harness, the model, the sequencer and the kit's clock gate into folder."""
    return Model(folder, compile_verilated(folder, "convert_tb", SOURCES))
