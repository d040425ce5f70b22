# Thoramp build and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/thoramp.toml
PYTHON ?= python3

.PHONY: all setup convert test pytest signoff crossings seq-flow clean

all: seq

-include flow/seq.mk
-include flow/records.mk
-include flow/layout.mk
-include flow/model.mk
-include flow/datasheet.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# one whole-column conversion at the typical corner
convert: seq layout
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn core's own configuration first, then the whole converter on its extraction.
signoff: seq layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/thoramp_core.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

# SEQUENCER FLOW
# The stock OpenROAD flow as seq_flow runs it, and a picture of the routed block.
seq-flow:
	$(PYTHON) flow/seq_flow.py --png doc/seq_layout.png

# CROSSINGS
# The short block benches at the crossings of the specification's ranges, and
# reset_offset at the slow, hot, low-supply one; a missed row is recorded, not fatal.
CROSSINGS := ss_hot_low,ff_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs
CROSSING_BENCHES := cmp_delay rampbuf trim droop offset

crossings: seq layout
	@mkdir -p build
	$(SIGNOFF) sim flow/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings/blocks > build/crossings.blocks.log 2>&1 || test -s build/crossings/blocks/spec/values.csv
	$(SIGNOFF) sim flow/crossings.toml reset_offset --corner ss_hot_low \
	    --out build/crossings/column > build/crossings.column.log 2>&1 || test -s build/crossings/column/spec/values.csv
	$(PYTHON) flow/crossings_record.py build/crossings/blocks/spec/values.csv \
	    build/crossings/column/spec/values.csv --limits signoff/thoramp.limits.toml signoff/thoramp.toml \
	    --commit "$$(git describe --always --dirty 2>/dev/null || echo 'outside git')" > doc/crossings.md

clean:
	rm -rf build
