# Horam controller slack at one corner

# Load the routed controller and one corner's cells
read_db $::env(HORAM_ODB)
read_liberty $::env(HORAM_LIB)

# Extract the wiring at this corner
# The kit's extraction rules are nominal, so the slow corner scales every
# resistance and capacitance up by 11% and the fast corner down by 11%.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HORAM_RCX_RULES)
set scale $::env(HORAM_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(HORAM_SPEF)
read_spef $::env(HORAM_SPEF)

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(HORAM_SDC)
set_propagated_clock [all_clocks]

# Report unconstrained and unclocked paths
check_setup -verbose

# Report slew, capacitance and fanout beyond the limits
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the worst slack of each kind
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
