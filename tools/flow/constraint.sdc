# sar_sequencer, 32 MHz

set period 31.25
set half_period [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Comparator decision
# The latch fires at the falling edge and decides within 8 ns. Its SR latch holds the last decision until
# then, so the input cannot move before the falling edge.
set_input_delay -clock clk -max [expr {$half_period + 8.0}] [get_ports decision]
set_input_delay -clock clk -min $half_period [get_ports decision]

# Host inputs
# The host releases rst_n from a register on clk.
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Trim words
set trim_inputs [get_ports {trim_w[*] trim_offset[*]}]
set_input_delay -clock clk -max 5.0 $trim_inputs
set_input_delay -clock clk -min 0.0 $trim_inputs

# The words are static. A conversion during which the host rewrites them has no defined code whatever the
# timing, so their paths into dout are false. The weighted sum stays bounded by the paths from raw, which run
# through the same adders.
set_false_path -from $trim_inputs

# Analog core outputs
# The DAC and preamp settle for 13 ns before the latch fires at the falling edge, and the comparator gates
# its latch clock with cmp_en, so these must settle within 2.625 ns of the rising edge. They must not move
# before the rising edge either, because the latch clock gate is open while clk is low.
set core_outputs [get_ports {sample cmp_en dac_p[*] dac_n[*]}]
set_output_delay -clock clk -clock_fall -max 13.0 $core_outputs
set_output_delay -clock clk -min 0.0 -add_delay $core_outputs

# Host outputs
set host_outputs [get_ports {raw[*] dout[*] valid}]
set_output_delay -clock clk -max 5.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs
