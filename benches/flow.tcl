# Wake logic flow bench

set root [pwd]

# Stop with a message
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run $env(SIGNOFF_DIR)

# Route the logic from its RTL into the run folder
puts "flow: routing the wake logic in $run"
flush stdout
if {[catch {exec [info nameofexecutable] $root/scripts/flow/run_flow.tcl $run >@stdout 2>@stderr}]} {
    fail "the flow failed"
}

# Print the figures
if {[catch {exec [info nameofexecutable] $root/scripts/flow_figures.tcl $run >@stdout 2>@stderr}]} {
    fail "the flow's reports gave no figures"
}
