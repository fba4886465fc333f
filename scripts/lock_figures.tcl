# Lock bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set cycles 20
set lock_band 0.01
set settle_margin 100e-6
set phase_level 0.1

# Find the shortest gap from one phase falling to the other rising
#
# Each fall is paired with the first rise of the other phase after the
# falling phase itself rose, so an overlap gives a negative gap instead of
# being paired with the next cycle.
proc phase_gap {times falling rising level t_start t_end} {
    set falling_rises [measure::crossings $times $falling $level rise]
    set falling_falls [measure::crossings $times $falling $level fall]
    set rising_rises [measure::crossings $times $rising $level rise]
    set shortest {}
    foreach fall $falling_falls {
        if {$fall < $t_start || $fall > $t_end} {
            continue
        }
        set opened [lindex $times 0]
        foreach rise $falling_rises {
            if {$rise < $fall} {
                set opened $rise
            }
        }
        foreach rise $rising_rises {
            if {$rise > $opened} {
                set gap [expr {$rise - $fall}]
                if {$shortest eq "" || $gap < $shortest} {
                    set shortest $gap
                }
                break
            }
        }
    }
    return $shortest
}

# Count the clock cycles in which a phase does not rise exactly once
proc missed_phases {times clk p1 p2 level t_start} {
    set edges {}
    foreach edge [measure::crossings $times $clk $level rise] {
        if {$edge >= $t_start} {
            lappend edges $edge
        }
    }
    set p1_rises [measure::crossings $times $p1 $level rise]
    set p2_rises [measure::crossings $times $p2 $level rise]
    set missed 0
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        foreach rises [list $p1_rises $p2_rises] {
            set count 0
            foreach rise $rises {
                if {$rise >= $start && $rise < $end} {
                    incr count
                }
            }
            if {$count != 1} {
                incr missed
                break
            }
        }
    }
    return $missed
}

measure::main {
    # Read the inputs
    set parameters [measure::read_par [measure::input lock.par] {vdd r_ohm c_f t_stop}]
    foreach name {vdd r_ohm c_f t_stop} {
        set $name [dict get $parameters $name]
        if {[set $name] <= 0} {
            measure::fail "lock.par gives $name = [set $name], which must be positive"
        }
    }
    set table [measure::read_table [measure::input lock.dat] {en clk p1 p2 ready}]
    set times [dict get $table time]
    if {[lindex $times end] < $t_stop * (1 - 1e-6)} {
        measure::fail "lock.dat ends at [lindex $times end] s, before t_stop = $t_stop s"
    }

    # Find the enable
    set en_rises [measure::crossings $times [dict get $table en] [expr {$vdd / 2}] rise]
    if {[llength $en_rises] == 0} {
        measure::fail "en never rises through half of vdd"
    }
    set t_en [lindex $en_rises 0]

    # Count the missed phases once the reference is up
    set ready_rises [measure::crossings $times [dict get $table ready] [expr {$vdd / 2}] rise]
    if {[llength $ready_rises] == 0} {
        measure::fail "ready never rises through half of vdd"
    }
    measure::figure missed_phases [missed_phases $times [dict get $table clk] \
        [dict get $table p1] [dict get $table p2] [expr {$vdd / 2}] [lindex $ready_rises 0]]

    # Take the clock edges after enable
    set edges {}
    foreach edge [measure::crossings $times [dict get $table clk] [expr {$vdd / 2}] rise] {
        if {$edge > $t_en && $edge <= $t_stop} {
            lappend edges $edge
        }
    }
    set window [measure::window_edges $edges $t_stop $cycles]
    set frequency [measure::mean_frequency $window]

    # Find the last cycle outside the band
    set t_lock [lindex $edges 0]
    foreach end [lrange $edges 1 end] cycle [measure::cycle_frequencies $edges] {
        if {abs($cycle / $frequency - 1) > $lock_band} {
            set t_lock $end
        }
    }

    # Measure the phase gaps
    set level [expr {$phase_level * $vdd}]
    set p1 [dict get $table p1]
    set p2 [dict get $table p2]
    set gaps {}
    foreach {falling rising} {p1 p2 p2 p1} {
        set gap [phase_gap $times [set $falling] [set $rising] $level \
                     [lindex $window 0] [lindex $window end]]
        if {$gap eq ""} {
            measure::fail "no $falling fall followed by a $rising rise in the last $cycles cycles"
        }
        lappend gaps $gap
    }
    set gap_ns [expr {1e9 * min([lindex $gaps 0], [lindex $gaps 1])}]

    # Reject a late lock
    set t_latest [expr {$t_stop - $settle_margin - $cycles / $frequency}]
    if {$t_lock > $t_latest} {
        measure::figure gap_ns $gap_ns
        measure::fail [format "the frequency last leaves the 1%% band at %.1f us,\
            after the latest lock of %.1f us that leaves 100 us and $cycles cycles\
            before t_stop, so the run has no lock figure" [expr {1e6 * $t_lock}]\
            [expr {1e6 * $t_latest}]]
    }

    # Report
    measure::figure freq_hz $frequency
    measure::figure freq_error_pct [expr {100 * ($frequency * $r_ohm * $c_f - 1)}]
    measure::figure lock_us [expr {1e6 * ($t_lock - $t_en)}]
    measure::figure gap_ns $gap_ns
}
