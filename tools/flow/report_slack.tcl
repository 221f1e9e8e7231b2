# Worst setup and hold slack at each corner of the routed sequencer, with its extracted parasitics

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Electrical limits and unconstrained endpoints
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
    puts "slack $corner setup [sta::worst_slack -corner $corner -max]"
    puts "slack $corner hold [sta::worst_slack -corner $corner -min]"
}
