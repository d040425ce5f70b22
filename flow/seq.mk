# SEQUENCER
# The column part as kit cells for the transistor benches, and the shared part for d_cosim.
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SEQ_DIR := build/seq
SEQ_RTL := rtl/thoramp_seq.sv
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq

seq: $(SEQ_DIR)/thoramp_seq_column.spice $(SEQ_DIR)/thoramp_seq_shared.vvp $(SEQ_DIR)/thoramp_seq.vvp

$(SEQ_DIR)/thoramp_seq_column.v: $(SEQ_RTL) flow/seq_column.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQ_DIR)/thoramp_seq_column.log -c flow/seq_column.tcl -- $(SEQ_RTL) $@

$(SEQ_DIR)/thoramp_seq_column.spice: $(SEQ_DIR)/thoramp_seq_column.v flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $(SEQ_CELLS) $@ --top thoramp_seq_column \
	    --include '$$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'

# d_cosim runs the first top-level module it finds, so the shared part is the only root.
$(SEQ_DIR)/thoramp_seq_shared.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s thoramp_seq_shared -o $@ $(SEQ_RTL)

# The whole sequencer in Icarus, for the long conversion benches; its column part instantiates
# the kit's clock gate.
$(SEQ_DIR)/sg13g2_slgcp_1.v: flow/clock_gate_model.py
	@mkdir -p $(@D)
	$(PYTHON) flow/clock_gate_model.py $@ --pdk-root $(PDK_ROOT)

$(SEQ_DIR)/thoramp_seq.vvp: $(SEQ_RTL) $(SEQ_DIR)/sg13g2_slgcp_1.v
	iverilog -g2012 -Wall -s thoramp_seq -o $@ $(SEQ_RTL) $(SEQ_DIR)/sg13g2_slgcp_1.v
