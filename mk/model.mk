# Real-number model: the self-checking sequencer bench and the model's tests

MODEL_SOURCES := rtl/sar_sequencer.sv model/sar_analog.sv
SEQUENCER_CHECK_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/model)
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

.PHONY: sequencer-check model-test

# Compiled on every run, so a patched sequencer is never judged by an older image
sequencer-check:
	@mkdir -p $(SEQUENCER_CHECK_DIR)
	@$(IVERILOG) -g2012 -s sequencer_check -o $(SEQUENCER_CHECK_DIR)/sequencer_check.vvp $(MODEL_SOURCES) \
	  benches/sequencer_check.sv
	@$(VVP) -n $(SEQUENCER_CHECK_DIR)/sequencer_check.vvp

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py
