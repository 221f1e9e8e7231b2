# sar_sequencer on sky130hd, run by tools/flow/sequencer_flow.sh

export DESIGN_NAME = sar_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/sar_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Mapped onto the kit's full-adder cells, the weighted sum from raw to dout is a ripple chain of 36 ns at the
# slow corner before placement, against a 31.25 ns cycle. Generic gates under ABC's delay target take 27 ns.
export ADDER_MAP_FILE :=

# Timing corners
# The flow repairs both corners. At 1.6 V the library is slower at -40 C than at 100 C, and the Liberty
# supplies of 1.60 and 1.95 V lie beyond the project's ss at 1.71 V and ff at 1.89 V.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port buffers
# Left to choose, buffer_ports takes the delay cell clkdlybuf4s15_1, which spends 0.7 ns of the 2.6 ns that the
# outputs to the analog core have at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
