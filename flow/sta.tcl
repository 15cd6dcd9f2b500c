# LOAD ONE CORNER
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design holt_sequencer
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set_cmd_units -time ns -capacitance pF

# CHECKS
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
