# Tresar build, tests and sign-off runs

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk
include mk/model.mk
include mk/flow.mk
include mk/layout.mk
include mk/crossings.mk
include mk/tone.mk

.PHONY: all deps tools convert test signoff cdac sizing plots clean

all: rtl

# Python packages and the tools the machine image must carry
deps:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice iverilog vvp yosys openroad signoff patch; do \
	  command -v $$tool >/dev/null || { echo "deps: $$tool is not on PATH" >&2; exit 1; }; \
	done

# The whole converter at typical, as CI judges it
convert: deps rtl layout
	signoff sim signoff/tresar.toml convert --corner tt

test: deps rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) rtl-test

# Every configuration, whole. The configurations run side by side, because the converter's own run
# leaves cores idle in its fault phase, and each log is printed when all have ended.
SIGNOFF_LOGS := build/signoff-logs
signoff: deps rtl layout
	@mkdir -p $(SIGNOFF_LOGS); rm -f $(SIGNOFF_LOGS)/*.status; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff: $$config did not pass" >&2; status=1; }; \
	done; exit $$status

cdac:
	$(PYTHON) tools/cdac/generate_cdac.py

# Regenerates doc/sizing from the kit, about ten minutes on eight cores
sizing:
	$(PYTHON) tools/sizing/gmid_tables.py

# Datasheet plots from the model bench of the last sign-off run at tt, and the layout plots
MODEL_CODES ?= build/signoff/tresar/spec/model/tt/kit/codes.npz
plots: layout-plots
	$(PYTHON) tools/plots/model_plots.py --codes $(MODEL_CODES) \
	  --source "model at tt, signoff run signoff/tresar.toml, comparator and switches extracted"

clean:
	rm -rf build
