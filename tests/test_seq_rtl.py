import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from clock_gate_model import clock_gate_model as gate_source  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "thoramp_seq.sv"
BENCH = ROOT / "tests" / "cases" / "seq_column_tb.sv"
FLOW = ROOT / "flow" / "seq_column.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CONVERSIONS = 84


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, cwd, timeout=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                            env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def clock_gate_model(folder):
    path = folder / "sg13g2_slgcp_1.v"
    path.write_text(gate_source(STDCELL))
    return path


def figures(output):
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", output, re.M))
    return {name: int(value) for name, value in found.items()}


def run_bench(folder, sources, defines=()):
    tool("vvp")
    binary = folder / "bench.vvp"
    run([tool("iverilog"), "-g2012", "-s", "seq_column_tb", "-o", str(binary),
         *[f"-D{name}" for name in defines], str(BENCH), *map(str, sources)], folder)
    output = run(["vvp", "-n", str(binary)], folder)
    result = figures(output)
    failed = "\n".join(line for line in output.splitlines() if line.startswith("FAIL"))
    assert result.get("failures") == 0, failed or output[-2000:]
    assert result.get("reset_x_outputs") == 0, output[-2000:]
    assert result.get("conversions") == CONVERSIONS, output[-2000:]


def test_rtl_bench(tmp_path):
    run_bench(tmp_path, [RTL, clock_gate_model(tmp_path)])


def test_synthesised_column_bench(tmp_path):
    mapped = tmp_path / "column.v"
    run([tool("yosys"), "-q", "-c", str(FLOW), "--", str(RTL), str(mapped)], tmp_path)

    # liberty functions as gate models, with the column renamed beside its RTL
    gates = tmp_path / "column_gates.v"
    run([tool("yosys"), "-q", "-p",
         f"read_liberty -ignore_miss_func {LIBERTY}; read_verilog {mapped}; "
         f"hierarchy -top thoramp_seq_column; flatten; "
         f"rename thoramp_seq_column thoramp_seq_column_gates; write_verilog -noattr {gates}"],
        tmp_path)
    latency = re.search(r"localparam int FINE_LATENCY = (\d+);", RTL.read_text())
    assert latency, "FINE_LATENCY not found in the RTL"
    run_bench(tmp_path, [RTL, gates, clock_gate_model(tmp_path)],
              ["GATES", f"FINE_LATENCY={latency.group(1)}"])


def test_top_elaborates(tmp_path):
    run([tool("iverilog"), "-g2012", "-Wall", "-s", "thoramp_seq", "-o", str(tmp_path / "top.vvp"),
         str(RTL), str(clock_gate_model(tmp_path))], tmp_path)


def test_shared_ports_match_its_subcircuit(tmp_path):
    # d_cosim takes the inputs, then the outputs, in module order with vectors MSB first.
    module = re.search(r"module thoramp_seq_shared \((.*?)\);", RTL.read_text(), re.S)
    assert module, "thoramp_seq_shared not found"
    inputs, outputs = [], []
    for direction, width, name in re.findall(
            r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", module.group(1)):
        bits = [f"{name}{bit}" for bit in range(int(width), -1, -1)] if width else [name]
        (inputs if direction == "input" else outputs).extend(bits)

    subcircuit = re.search(r"^\.subckt seq_shared ([^\n]*(?:\n\+[^\n]*)*)",
                           (ROOT / "spice" / "seq_shared.spice").read_text(), re.M)
    assert subcircuit, "seq_shared subcircuit not found"
    pins = subcircuit.group(1).replace("\n+", " ").split()
    assert pins == inputs + outputs + ["vdd_seq", "vss"]

    run([tool("iverilog"), "-g2012", "-s", "thoramp_seq_shared", "-o",
         str(tmp_path / "shared.vvp"), str(RTL)], tmp_path)
