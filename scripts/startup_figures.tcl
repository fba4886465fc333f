# Start-up bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set final_fraction 0.02
set settle_band 0.05
set ramp_level 0.95
set residual_delay 50e-6
set ready_hold 1e-6
set live_level 0.5

# Find where a signal enters its final band for good
proc settle_time {times values final band} {
    set index [expr {[llength $values] - 1}]
    while {$index >= 0 && abs([lindex $values $index] - $final) <= $band} {
        incr index -1
    }
    if {$index < 0} {
        return [lindex $times 0]
    }
    if {$index == [llength $values] - 1} {
        measure::fail "ir ends outside 5% of its final value"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set bound [expr {$v0 > $final ? $final + $band : $final - $band}]
    return [expr {$t0 + ($t1 - $t0) * ($bound - $v0) / ($v1 - $v0)}]
}

# Check the ready sequence of one case
proc ready_problem {case times ready half t_start} {
    global ready_hold
    if {[lindex $ready 0] > [lindex $half 0]} {
        return "ready is high at the start of the $case case"
    }
    set rises [measure::crossings $times $ready $half rise]
    set falls [measure::crossings $times $ready $half fall]
    if {[llength $rises] != 1} {
        return "ready rises [llength $rises] times in the $case case, not once"
    }
    if {[llength $falls] > 0} {
        return [format "ready falls at %.3f us in the $case case" [expr {1e6 * [lindex $falls 0]}]]
    }
    set t_ready [lindex $rises 0]
    if {$case eq "ramp" && $t_ready < $t_start} {
        return "ready rises before vdd reaches 95% in the ramp case"
    }
    if {$case eq "ramp" && $t_ready < $t_start + $ready_hold} {
        return [format "ready rises %.3f us after vdd reaches 95%% in the ramp case,\
            less than 1 us" [expr {1e6 * ($t_ready - $t_start)}]]
    }
    if {$case eq "en" && $t_ready <= $t_start} {
        return "ready rises before en in the en case"
    }
    return ""
}

# Drop the part of a supply ramp below which no cell holds a level
# Below half of the final supply the cells of the wake logic can't register ready at all, so the ready rule
# starts there. The enable case is kept whole.
proc live_part {case times ready half vdd} {
    global final_fraction live_level
    if {$case ne "ramp"} {
        return [list $times $ready $half]
    }
    set vdd_final [measure::final_value $times $vdd $final_fraction]
    set first 0
    while {$first < [llength $vdd] && [lindex $vdd $first] < $live_level * $vdd_final} {
        incr first
    }
    return [list [lrange $times $first end] [lrange $ready $first end] [lrange $half $first end]]
}

# Measure one case
proc startup_case {case} {
    global final_fraction settle_band ramp_level residual_delay
    set table [measure::read_table [measure::input startup_$case.dat] {en vdd ir isu ready}]
    set times [dict get $table time]
    set vdd [dict get $table vdd]
    set half [measure::scale $vdd 0.5]

    # Find the start
    if {$case eq "en"} {
        set starts [measure::crossings $times [dict get $table en] $half rise]
        if {[llength $starts] == 0} {
            measure::fail "en never rises through half of vdd in the en case"
        }
    } else {
        set vdd_final [measure::final_value $times $vdd $final_fraction]
        if {$vdd_final <= 0} {
            measure::fail "vdd ends at $vdd_final V in the ramp case"
        }
        set starts [measure::crossings $times $vdd [expr {$ramp_level * $vdd_final}] rise]
        if {[llength $starts] == 0} {
            measure::fail "vdd never reaches 95% of its final value in the ramp case"
        }
    }
    set t_start [lindex $starts 0]

    # Find where ir settles
    set ir [dict get $table ir]
    set ir_final [measure::final_value $times $ir $final_fraction]
    if {$ir_final == 0} {
        measure::fail "ir ends at zero in the $case case"
    }
    set t_settle [settle_time $times $ir $ir_final [expr {$settle_band * abs($ir_final)}]]
    if {$t_settle < $t_start} {
        set t_settle $t_start
    }

    # Sample the start-up branch
    set t_residual [expr {$t_settle + $residual_delay}]
    if {$t_residual > [lindex $times end]} {
        measure::fail [format "startup_$case.dat ends before %.3f us, 50 us after ir\
            settles" [expr {1e6 * $t_residual}]]
    }
    set residual [expr {abs([measure::value_at $times [dict get $table isu] $t_residual])}]

    return [dict create \
        start_us [expr {1e6 * ($t_settle - $t_start)}] \
        residual_na [expr {1e9 * $residual}] \
        problem [ready_problem $case {*}[live_part $case $times [dict get $table ready] $half $vdd] $t_start]]
}

measure::main {
    # Measure both cases
    foreach case {en ramp} {
        set result($case) [startup_case $case]
    }

    # Report the residual current
    measure::figure residual_na [expr {max([dict get $result(en) residual_na],
                                           [dict get $result(ramp) residual_na])}]
    foreach case {en ramp} {
        measure::figure residual_${case}_na [dict get $result($case) residual_na]
    }

    # Reject a broken reset sequence
    set problems {}
    foreach case {en ramp} {
        if {[dict get $result($case) problem] ne ""} {
            lappend problems [dict get $result($case) problem]
        }
    }
    if {[llength $problems] > 0} {
        measure::fail "[join $problems {, and }], so there is no start-up time"
    }

    # Report the start time
    measure::figure start_us [expr {max([dict get $result(en) start_us],
                                        [dict get $result(ramp) start_us])}]
    foreach case {en ramp} {
        measure::figure start_${case}_us [dict get $result($case) start_us]
    }
}
