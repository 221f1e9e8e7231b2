# Stock ORFS flow of the sequencer on sky130hd

FLOW_RUN := build/flow

.PHONY: sequencer-flow

sequencer-flow:
	bash tools/flow/sequencer_flow.sh $(FLOW_RUN)
