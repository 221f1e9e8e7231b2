# Sequencer RTL: the vvp image that d_cosim loads through ivlng, and its Icarus testbench

RTL_SOURCES := rtl/sar_sequencer.sv
RTL_NOMINAL := benches/sequencer_nominal.sv
RTL_VVP := build/rtl/sar_sequencer_nominal.vvp
RTL_TB_VVP := build/rtl/sar_sequencer_tb.vvp
RTL_RESET_VVP := build/rtl/sar_sequencer_reset_tb.vvp
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: rtl rtl-test rtl-reset rtl-synth-check nominal-words measured-words

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) $(RTL_NOMINAL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s sar_sequencer_nominal -o $@ $(RTL_SOURCES) $(RTL_NOMINAL)

$(RTL_TB_VVP): $(RTL_SOURCES) tests/rtl/sar_sequencer_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s sar_sequencer_tb -o $@ $(RTL_SOURCES) tests/rtl/sar_sequencer_tb.sv

rtl-test: $(RTL_TB_VVP)
	$(VVP) -n $(RTL_TB_VVP)

$(RTL_RESET_VVP): $(RTL_SOURCES) tests/rtl/sar_sequencer_reset_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s sar_sequencer_reset_tb -o $@ $(RTL_SOURCES) tests/rtl/sar_sequencer_reset_tb.sv

# Prints unknown_outputs for the sequencer_reset bench, so run it with make -s
rtl-reset: $(RTL_RESET_VVP)
	$(VVP) -n $(RTL_RESET_VVP)

# Parse and synthesise through slang, the front end the flow uses
rtl-synth-check:
	yosys -q -p "read_slang $(RTL_SOURCES); synth -top sar_sequencer; check -assert"

# Rewrites the nominal wrapper and benches/nominal_attenuation.spice for a given attenuation
nominal-words:
	@test -n "$(ATTENUATION)" || { echo "nominal-words: set ATTENUATION, for example make nominal-words ATTENUATION=0.985" >&2; exit 1; }
	python3 tools/rtl/nominal_words.py --attenuation $(ATTENUATION)

# Simulates a at tt on the netlist of signoff/tresar.toml and regenerates the words from it,
# rounded to 5 significant digits. The sim exits non-zero while the old words miss the row, so its
# status is ignored, and a run that printed no a leaves ATTENUATION empty, which nominal-words refuses.
ATTENUATION_RUN := build/signoff/measured_words
measured-words:
	-signoff sim signoff/tresar.toml attenuation --corner tt -j 1 --out $(ATTENUATION_RUN)
	$(MAKE) -f mk/rtl.mk nominal-words \
	  ATTENUATION=$$(awk '$$1 == "a" && $$2 == "=" { printf "%.5g", $$3 }' $(ATTENUATION_RUN)/spec/attenuation/tt/run.log)
