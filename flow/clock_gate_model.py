"""Write the kit's clock-gate cell and its latch primitive as one Verilog file for Icarus.

Icarus cannot read the kit's whole cell library ("ifnone with an edge-sensitive
path"), so only sg13g2_slgcp_1, which the column logic instantiates, is taken.
"""

import argparse
import os
import re
import sys
from pathlib import Path


def clock_gate_model(stdcell):
    cells = (stdcell / "verilog" / "sg13g2_stdcell.v").read_text()
    primitives = (stdcell / "verilog" / "sg13g2_udp.v").read_text()
    gate = re.search(r"^module sg13g2_slgcp_1 .*?^endmodule", cells, re.S | re.M)
    latch = re.search(r"^primitive ihp_latch \(.*?^endprimitive", primitives, re.S | re.M)
    if not (gate and latch):
        raise SystemExit("clock gate model not found in the kit")
    return "`timescale 1ns / 10ps\n" + latch.group(0) + "\n\n" + gate.group(0) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--pdk-root", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    arguments = parser.parse_args()
    stdcell = arguments.pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    arguments.output.write_text(clock_gate_model(stdcell))


if __name__ == "__main__":
    sys.exit(main())
