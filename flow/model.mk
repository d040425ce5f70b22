# MODEL
# The column model's harness in Icarus, and its tests. The parameters come from
# `python3 -m thoramp_model.characterise FILE` inside a signoff command bench.
MODEL_DIR := build/model
MODEL_SOURCES := model/convert_tb.sv model/thoramp_model.sv $(SEQ_RTL)

.PHONY: model model-test

model: $(MODEL_DIR)/convert_tb.vvp

$(MODEL_DIR)/convert_tb.vvp: $(MODEL_SOURCES) $(SEQ_DIR)/sg13g2_slgcp_1.v
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s convert_tb -o $@ $^

model-test:
	$(PYTHON) -m pytest -q tests/test_model_measure.py tests/test_model_params.py \
	    tests/test_model_characterise.py tests/test_model_convert.py
