# MODEL
# The column model's harness in Verilator, and its tests. The parameters come from
# `python3 -m thoramp_model.characterise FILE` inside a signoff command bench.
MODEL_DIR := build/model
MODEL_SOURCES := model/convert_tb.sv model/thoramp_model.sv $(SEQ_RTL)

.PHONY: model model-test

model: $(MODEL_DIR)/obj/convert_tb

$(MODEL_DIR)/obj/convert_tb: $(MODEL_SOURCES) $(SEQ_DIR)/sg13g2_slgcp_1.v
	@mkdir -p $(@D)
	verilator --binary --timing -j 1 -Wno-lint -Wno-style -Wno-SPECIFYIGN --top-module convert_tb \
	    --Mdir $(@D) -o convert_tb $^

model-test:
	$(PYTHON) -m pytest -q tests/test_model_measure.py tests/test_model_params.py \
	    tests/test_model_characterise.py tests/test_model_convert.py
