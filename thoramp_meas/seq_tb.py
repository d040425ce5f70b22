"""Build and run the sequencer's testbench around the column model, and print its two counts.

Run from the project's root as `python3 -m thoramp_meas.seq_tb`. It works in
$SIGNOFF_DIR when signoff sets it, and in a temporary folder otherwise.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from thoramp_model import ModelError, compile_harness

SOURCES = ["tests/cases/seq_tb.sv", "model/thoramp_model.sv", "rtl/thoramp_seq.sv"]
COUNTS = ["failures", "reset_x_outputs"]
RUN_SECONDS = 120


class BenchError(RuntimeError):
    """A build, run or output that gives no counts."""


def counts(output):
    """Each count printed exactly once as 'name = N'; a garbled, repeated or missing one fails."""
    found = {}
    for line in output.splitlines():
        for name in COUNTS:
            if not re.match(rf"\s*{name}\b", line):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled count line: {line!r}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} in the bench output")
    return found


def report_lines(output):
    """The bench's lines other than the counts, with '=' taken out so that none reads as a figure."""
    return [line.replace("=", ":") for line in output.splitlines()
            if line.strip() and not any(re.match(rf"\s*{name}\b", line) for name in COUNTS)]


def run(command, folder, seconds):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{Path(command[0]).name} timed out after {seconds} s") from error
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}:\n"
                         f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def simulate(folder):
    vvp = shutil.which("vvp")
    if not vvp:
        raise BenchError("vvp is not installed")
    try:
        binary = compile_harness(folder, "seq_tb", SOURCES)
    except ModelError as error:
        raise BenchError(str(error)) from error
    return run([vvp, "-n", str(binary), "+noise=0", "+seed=1"], folder, RUN_SECONDS)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="seq_tb_") as scratch:
        folder = Path(folder) if folder else Path(scratch)
        try:
            output = simulate(folder)
            (folder / "seq_tb.log").write_text(output)
            found = counts(output)
        except BenchError as error:
            print(f"seq_tb: {error}", file=sys.stderr)
            return 1
    for line in report_lines(output):
        print(line)
    for name in COUNTS:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
