# Drawn blocks: each layout/<cell>.py writes build/layout/<cell>.gds

LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.py)))
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	$(PYTHON) layout/$*.py build/layout/$*.gds

# Small plots of the drawn blocks for the documents, committed with this generator
PYTHON_EXE ?= python3
LAYOUT_PLOTS := $(addprefix doc/layout/,$(addsuffix .png,$(LAYOUT_CELLS)))

.PHONY: layout-plots

layout-plots: $(LAYOUT_PLOTS)

doc/layout/%.png: build/layout/%.gds tools/layout/render.py
	@mkdir -p doc/layout
	$(PYTHON_EXE) tools/layout/render.py $< $@ 1000 800
