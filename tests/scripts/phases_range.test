# Phase range figures tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Write one run of ck and both phases
#
# ck has 100 ns ramps. Each ck edge makes one phase fall with a 4 ns ramp,
# its half-vdd crossing at delay after the ck crossing, and the other phase
# rise with a 20 ns ramp, its half-vdd crossing gap later. A rising ck edge
# makes p1 fall and p2 rise. The gap between the 10% crossings is then
# gap - 0.4 * (4 ns + 20 ns). Cycles listed in skip have no p2 pulse.
proc write_run {path period cycles delay gap12 gap21 {skip {}}} {
    set high 1.2
    set first 10e-6
    set ck {0.0 0.0}
    set p1 [list 0.0 $high]
    set p2 {0.0 0.0}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {$first + $cycle * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend ck {*}[cases::rise_at $rise 0.5 100e-9 $high] \
                   {*}[cases::fall_at $fall 0.5 100e-9 $high]
        lappend p1 {*}[cases::fall_at [expr {$rise + $delay}] 0.5 4e-9 $high] \
                   {*}[cases::rise_at [expr {$fall + $delay + $gap21}] 0.5 20e-9 $high]
        if {$cycle ni $skip} {
            lappend p2 {*}[cases::rise_at [expr {$rise + $delay + $gap12}] 0.5 20e-9 $high] \
                       {*}[cases::fall_at [expr {$fall + $delay}] 0.5 4e-9 $high]
        }
    }
    set t_stop [expr {$first + $cycles * $period}]
    set times [cases::grid $t_stop 4000 $ck $p1 $p2]
    cases::write_table $path {time vdd ck p1 p2} \
        [list $times [cases::sample [list 0.0 $high] $times] [cases::sample $ck $times] \
             [cases::sample $p1 $times] [cases::sample $p2 $times]]
}

# Write a floor and a top run and return the answer
proc phases_case {dir args} {
    array set option {-floor_gap12 300e-9 -floor_gap21 450e-9 -top_gap12 120e-9
                      -top_gap21 90e-9 -delay 150e-9 -skip {}}
    array set option $args
    write_run [file join $dir floor.dat] 50e-6 9 $option(-delay) \
        $option(-floor_gap12) $option(-floor_gap21) $option(-skip)
    write_run [file join $dir top.dat] 6e-6 12 $option(-delay) \
        $option(-top_gap12) $option(-top_gap21)
    set ramps [expr {0.4 * 24e-9}]
    set longest [expr {$option(-delay) + max($option(-top_gap12), $option(-top_gap21))}]
    return [dict create \
        missed_floor [llength $option(-skip)] missed_top 0 \
        gap_floor_ns [expr {1e9 * (min($option(-floor_gap12), $option(-floor_gap21)) - $ramps)}] \
        gap_top_ns [expr {1e9 * (min($option(-top_gap12), $option(-top_gap21)) - $ramps)}] \
        delay_fraction [expr {$longest / 6e-6}] f_floor_hz 20e3 f_top_hz [expr {1 / 6e-6}]]
}

set tolerances {missed_floor 0 missed_top 0 gap_floor_ns 0.01 gap_top_ns 0.01
                delay_fraction 1e-5 f_floor_hz 0.01 f_top_hz 0.01}

test phases-1.1 {clean phases with the shorter gap from p2 to p1 at the top} -body {
    set dir [case_dir]
    set answer [phases_case $dir]
    check_figures [run_script phases_range $dir] $answer $tolerances
} -result {}

test phases-1.2 {shorter gap from p1 to p2 at the top} -body {
    set dir [case_dir]
    set answer [phases_case $dir -top_gap12 60e-9 -top_gap21 200e-9]
    check_figures [run_script phases_range $dir] $answer $tolerances
} -result {}

test phases-1.3 {overlap gives a negative gap} -body {
    set dir [case_dir]
    set answer [phases_case $dir -floor_gap21 -30e-9]
    check_figures [run_script phases_range $dir] $answer $tolerances
} -result {}

test phases-1.4 {cycles without a p2 pulse count as missed} -body {
    set dir [case_dir]
    set answer [phases_case $dir -skip {4 6}]
    check_figures [run_script phases_range $dir] $answer $tolerances
} -result {}

test phases-1.5 {a delay of twice the length doubles its share of the period} -body {
    set dir [case_dir]
    set answer [phases_case $dir -delay 300e-9 -top_gap12 240e-9 -top_gap21 180e-9]
    check_figures [run_script phases_range $dir] $answer $tolerances
} -result {}

test phases-2.1 {missing top run} -body {
    set dir [case_dir]
    phases_case $dir
    file delete [file join $dir top.dat]
    check_failure [run_script phases_range $dir] {top.dat is missing} {delay_fraction}
} -result {}

test phases-2.2 {missing phase column} -body {
    set dir [case_dir]
    phases_case $dir
    cases::drop_column [file join $dir floor.dat] p2
    check_failure [run_script phases_range $dir] {no column p2} {missed_floor}
} -result {}

test phases-2.3 {garbled table line} -body {
    set dir [case_dir]
    phases_case $dir
    cases::garble [file join $dir top.dat]
    check_failure [run_script phases_range $dir] {garbled} {delay_fraction}
} -result {}

test phases-2.4 {too few ck cycles} -body {
    set dir [case_dir]
    phases_case $dir
    write_run [file join $dir floor.dat] 50e-6 6 150e-9 300e-9 450e-9
    check_failure [run_script phases_range $dir] {rising ck edges} {missed_floor}
} -result {}

test phases-2.5 {run folder that does not exist} -body {
    check_failure [run_script phases_range [file join [case_dir] absent]] \
        {does not exist} {missed_floor}
} -result {}

remove_cases
cleanupTests
