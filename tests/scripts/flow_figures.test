# Flow figures tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tolerances {route_violations 0 setup_slack_ns 1e-6 hold_slack_ns 1e-6}
set all_figures {route_violations setup_slack_ns hold_slack_ns}

# Build a run folder from a routing case and a timing case
proc flow_case {route timing} {
    global root
    set dir [case_dir]
    set cases [file join $root tests cases flow]
    file copy [file join $cases $route logs] [file join $dir logs]
    file copy [file join $cases $timing reports] [file join $dir reports]
    return $dir
}

test flow-1.1 {slow corner worse in setup, fast corner worse in hold} -body {
    set dir [flow_case route_three timing_slow_setup]
    check_figures [run_script flow_figures $dir] \
        {route_violations 3 setup_slack_ns 989.3412 hold_slack_ns 0.0804} $tolerances
} -result {}

test flow-1.2 {fast corner worse in setup, slow corner worse in hold and negative} -body {
    set dir [flow_case route_clean timing_fast_setup]
    check_figures [run_script flow_figures $dir] \
        {route_violations 0 setup_slack_ns 990.25 hold_slack_ns -0.15} $tolerances
} -result {}

test flow-1.3 {folder given on the command line} -body {
    set dir [flow_case route_clean timing_slow_setup]
    set result [exec [info nameofexecutable] scripts/flow_figures.tcl $dir]
    string equal $result "route_violations = 0\nsetup_slack_ns = 989.3412\nhold_slack_ns = 0.0804"
} -result 1

test flow-2.1 {routing log missing} -body {
    set dir [flow_case route_clean timing_slow_setup]
    file delete [file join $dir logs 5_2_route.json]
    check_failure [run_script flow_figures $dir] {5_2_route.json is missing} $all_figures
} -result {}

test flow-2.2 {timing report of the fast corner missing} -body {
    set dir [flow_case route_clean timing_slow_setup]
    file delete [file join $dir reports 6_timing_fast.rpt]
    check_failure [run_script flow_figures $dir] {6_timing_fast.rpt is missing} $all_figures
} -result {}

test flow-3.1 {routing log cut off before the count} -body {
    set dir [flow_case route_truncated timing_slow_setup]
    check_failure [run_script flow_figures $dir] {holds 0 lines of routing violations} $all_figures
} -result {}

test flow-3.2 {no constrained path at the fast corner} -body {
    set dir [flow_case route_clean timing_unconstrained]
    check_failure [run_script flow_figures $dir] {gives setup slack as 'INF'} $all_figures
} -result {}

test flow-3.3 {slow report copied over the fast one} -body {
    set dir [flow_case route_clean timing_slow_setup]
    file copy -force [file join $dir reports 6_timing_slow.rpt] [file join $dir reports 6_timing_fast.rpt]
    check_failure [run_script flow_figures $dir] {6_timing_fast.rpt was written at corner slow} $all_figures
} -result {}

test flow-3.4 {two hold lines in one report} -body {
    set dir [flow_case route_clean timing_slow_setup]
    set channel [open [file join $dir reports 6_timing_slow.rpt] a]
    puts $channel "worst slack min 0.3000"
    close $channel
    check_failure [run_script flow_figures $dir] {holds 2 lines of hold slack} $all_figures
} -result {}

test flow-3.5 {a stage register left without a clock} -body {
    set dir [flow_case route_clean timing_unclocked]
    check_failure [run_script flow_figures $dir] {shows no clock at 1 of the register clock pins} $all_figures
} -result {}

remove_cases
cleanupTests
