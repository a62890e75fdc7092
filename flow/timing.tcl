# Sign-off timing of the routed logic at one corner

# Load the routed block and one corner's Liberty
read_db $::env(CHOBREL_RESULTS)/6_final.odb
foreach library $::env(CHOBREL_LIBERTY) {
    read_liberty $library
}
read_spef $::env(CHOBREL_RESULTS)/6_final.spef

# Read the constraints against the built tree, then the parasitics again, because a
# load set after the SPEF is timed wrongly until the SPEF is read once more
set ::clock_tree_built 1
source $::env(CHOBREL_SDC)
read_spef $::env(CHOBREL_RESULTS)/6_final.spef

# Derate cells and nets by 5% both ways
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Report
puts "corner $::env(CHOBREL_CORNER)"
report_units
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_design_area
report_cell_usage
