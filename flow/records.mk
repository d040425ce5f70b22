# RECORDS OUTSIDE CI
# Long whole-column runs kept as short records in doc/records/. Each bench is
# added to a copy of the configuration, so signoff/thoramp.toml stays as CI runs it.
RECORDS_DIR := build/records
RECORDS_CONFIG := $(RECORDS_DIR)/thoramp_records.toml
RECORD = $(PYTHON) -m thoramp_meas.record --commit "$$(git describe --always --dirty 2>/dev/null || echo 'outside git')"

.PHONY: records record-cells record-decision

records: record-cells record-decision

$(RECORDS_CONFIG): $(CONFIG) flow/records.mk
	@mkdir -p $(@D)
	cp $(CONFIG) $@
	printf '\n[[bench]]\nname = "convert_cells"\ndeck = "benches/convert_cells.sp"\npost = "python3 -m thoramp_meas.single"\nminutes = 90\n' >> $@
	printf '\n[[bench]]\nname = "decision"\ndeck = "benches/decision.sp"\npost = "python3 -m thoramp_meas.decision"\nminutes = 90\n' >> $@

# one conversion with the column logic as kit cells, about 30 minutes of CPU
record-cells: seq layout $(RECORDS_CONFIG)
	rm -rf $(RECORDS_DIR)/cells
	-/usr/bin/time -f '%U %S' -o $(RECORDS_DIR)/cells.time \
	    $(SIGNOFF) sim $(RECORDS_CONFIG) convert_cells --corner tt --out $(RECORDS_DIR)/cells \
	    > $(RECORDS_DIR)/cells.log 2>&1
	$(RECORD) --title "Conversion with the column logic as kit cells" --bench convert_cells \
	    --corner tt --run $(RECORDS_DIR)/cells --cpu $(RECORDS_DIR)/cells.time \
	    --log $(RECORDS_DIR)/cells.log --out doc/records/convert_cells_tt.md

# late and early coarse decisions at the slow, cold corner
record-decision: seq layout $(RECORDS_CONFIG)
	rm -rf $(RECORDS_DIR)/decision
	-/usr/bin/time -f '%U %S' -o $(RECORDS_DIR)/decision.time \
	    $(SIGNOFF) sim $(RECORDS_CONFIG) decision --corner ss_cold --out $(RECORDS_DIR)/decision \
	    > $(RECORDS_DIR)/decision.log 2>&1
	$(RECORD) --title "Late and early coarse decisions" --bench decision \
	    --corner ss_cold --run $(RECORDS_DIR)/decision --cpu $(RECORDS_DIR)/decision.time \
	    --log $(RECORDS_DIR)/decision.log --out doc/records/decision_ss_cold.md
