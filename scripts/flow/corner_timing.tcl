# Routed wake logic timing at one corner

# Load the routed block and its parasitics
read_db $::env(WAKE_RESULTS)/6_final.odb
read_liberty $::env(WAKE_LIB)
read_spef $::env(WAKE_RESULTS)/6_final.spef

# Read the constraints with the tree in place
set ::clock_tree_built 1
read_sdc $::env(WAKE_SDC_FILE)

# Write the worst slacks and their paths in ns
set_cmd_units -time ns
set report $::env(WAKE_REPORT)
set channel [open $report w]
puts $channel "corner $::env(WAKE_CORNER)"
puts $channel "liberty [file tail $::env(WAKE_LIB)]"

# List the register clock pins that no clock reaches
# The stage clocks run through loops that armed closes, and OpenSTA cuts each loop at an arc of its own
# choosing, which set_disable_timing does not steer. A cut on a clock arc leaves a stage unclocked.
foreach pin [all_registers -edge_triggered -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        puts $channel "unclocked [get_full_name $pin]"
    }
}
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -sort_by_slack -format full_clock_expanded >> $report
report_checks -path_delay min -sort_by_slack -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
