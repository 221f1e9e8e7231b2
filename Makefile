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

# Every configuration, whole
signoff: deps rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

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
