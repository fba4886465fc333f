# Wake logic flow figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set corners {slow fast}
set route_pattern {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)}

# Read a field that a file must hold exactly once
proc read_once {path pattern what} {
    set matches [regexp -all -inline -line -- $pattern [measure::slurp $path]]
    set count [expr {[llength $matches] / 2}]
    if {$count != 1} {
        measure::fail "[file tail $path] holds $count lines of $what, not one"
    }
    return [lindex $matches 1]
}

# Read a number that a file must hold exactly once
proc read_number {path pattern what} {
    set value [read_once $path $pattern $what]
    if {![measure::is_number $value]} {
        measure::fail "[file tail $path] gives $what as '$value', which is no number"
    }
    return $value
}

measure::main {
    # Find the run folder
    if {[llength $argv] > 0} {
        set run [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set run $env(SIGNOFF_DIR)
    } else {
        measure::fail "give the flow's folder or set SIGNOFF_DIR"
    }

    # Count routing violations after detailed routing
    set route_log [file join $run logs 5_2_route.json]
    set violations [read_number $route_log $route_pattern "routing violations"]
    if {![string is integer -strict $violations] || $violations < 0} {
        measure::fail "5_2_route.json gives $violations routing violations"
    }

    # Read the worst slacks of each corner
    foreach corner $corners {
        set report [file join $run reports 6_timing_$corner.rpt]
        set named [read_once $report {^corner\s+(\S+)\s*$} "corner"]
        if {$named ne $corner} {
            measure::fail "6_timing_$corner.rpt was written at corner $named"
        }
        set unclocked [regexp -all -line -- {^unclocked\s+\S+} [measure::slurp $report]]
        if {$unclocked > 0} {
            measure::fail "6_timing_$corner.rpt shows no clock at $unclocked of the register clock pins"
        }
        set setup($corner) [read_number $report {^worst slack max\s+(\S+)\s*$} "setup slack"]
        set hold($corner) [read_number $report {^worst slack min\s+(\S+)\s*$} "hold slack"]
    }

    # Report the worse corner of each
    measure::figure route_violations $violations
    measure::figure setup_slack_ns [tcl::mathfunc::min {*}[lmap corner $corners {set setup($corner)}]]
    measure::figure hold_slack_ns [tcl::mathfunc::min {*}[lmap corner $corners {set hold($corner)}]]
}
