# Sign-off timing of the routed design at one corner

set results $::env(CAL_RESULTS)
set reports $::env(CAL_REPORTS)
set corner $::env(CAL_CORNER)

# Load the routed netlist with its extracted parasitics
read_liberty $::env(CAL_LIBERTY)
read_verilog $results/6_final.v
link_design sadrctrim_cal
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
read_spef $results/6_final.spef

# Derate late paths up and early paths down by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Write the reports
report_checks -path_delay max -group_path_count 5 -digits 4 > $reports/timing_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $reports/timing_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 > $reports/timing_${corner}_checks.rpt
check_setup -verbose > $reports/timing_${corner}_setup_check.rpt

# The violation counters need report_check_types above, or max fanout crashes
puts "corner $corner"
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
puts "max_slew [sta::max_slew_violation_count]"
puts "max_capacitance [sta::max_capacitance_violation_count]"
puts "max_fanout [sta::max_fanout_violation_count]"
