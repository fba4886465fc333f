# Phase generator range figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set settle_cycles 2
set min_cycles 4
set gap_level 0.1

# Take the rising ck edges after start-up
proc counted_edges {name times ck level} {
    global settle_cycles min_cycles
    set edges [lrange [measure::crossings $times $ck $level rise] $settle_cycles end]
    if {[llength $edges] < $min_cycles + 1} {
        measure::fail "$name holds [llength $edges] rising ck edges after\
            $settle_cycles start-up cycles, [expr {$min_cycles + 1}] needed"
    }
    return $edges
}

# Count the ck cycles in which a phase does not rise exactly once
proc missed_cycles {times edges p1 p2 level} {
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

# Find the shortest gap from one phase falling to the other rising
#
# Each rise is measured from the last fall of the other phase before it, or,
# when the other phase is still high, from its next fall, which gives an
# overlap a negative gap.
proc shortest_gap {times falling rising level t_start t_end} {
    set falls [measure::crossings $times $falling $level fall]
    set shortest {}
    foreach rise [measure::crossings $times $rising $level rise] {
        if {$rise < $t_start || $rise > $t_end} {
            continue
        }
        set before {}
        set after {}
        foreach fall $falls {
            if {$fall <= $rise} {
                set before $fall
            } elseif {$after eq ""} {
                set after $fall
            }
        }
        if {[measure::value_at $times $falling $rise] > $level} {
            if {$after eq ""} {
                continue
            }
            set gap [expr {$rise - $after}]
        } elseif {$before ne ""} {
            set gap [expr {$rise - $before}]
        } else {
            continue
        }
        if {$shortest eq "" || $gap < $shortest} {
            set shortest $gap
        }
    }
    return $shortest
}

# Find the first crossing after an instant
proc first_after {crossings t} {
    foreach crossing $crossings {
        if {$crossing > $t} {
            return $crossing
        }
    }
    return {}
}

# Find the longest delay from a ck edge to the phase edges it starts
#
# A rising ck edge makes one phase fall and the other rise, and a falling
# edge the reverse. The phase that rises first after the first counted ck
# rise is taken to answer the rising ck edges. Each answer is the first
# crossing of its kind after the ck edge before, so an answer that comes
# late is still found.
proc longest_delay {times edges ck p1 p2 level} {
    set ck_rises [measure::crossings $times $ck $level rise]
    set ck_falls [measure::crossings $times $ck $level fall]
    set crossings(p1,rise) [measure::crossings $times $p1 $level rise]
    set crossings(p1,fall) [measure::crossings $times $p1 $level fall]
    set crossings(p2,rise) [measure::crossings $times $p2 $level rise]
    set crossings(p2,fall) [measure::crossings $times $p2 $level fall]

    # Pick the phase that answers a rising ck edge
    set first [lindex $edges 0]
    set p1_rise [first_after $crossings(p1,rise) $first]
    set p2_rise [first_after $crossings(p2,rise) $first]
    if {$p1_rise eq "" || $p2_rise eq ""} {
        measure::fail "a phase never rises after the first counted ck edge"
    }
    if {$p2_rise < $p1_rise} {
        set answers(rise) {p2,rise p1,fall}
        set answers(fall) {p1,rise p2,fall}
    } else {
        set answers(rise) {p1,rise p2,fall}
        set answers(fall) {p2,rise p1,fall}
    }

    # Measure every ck edge inside the counted cycles
    set ck_edges {}
    foreach edge $ck_rises {
        lappend ck_edges [list $edge rise]
    }
    foreach edge $ck_falls {
        lappend ck_edges [list $edge fall]
    }
    set ck_edges [lsort -real -index 0 $ck_edges]
    set longest {}
    set previous {}
    foreach entry $ck_edges {
        lassign $entry edge direction
        if {$previous ne "" && $edge >= $first && $edge < [lindex $edges end]} {
            foreach kind $answers($direction) {
                set answer [first_after $crossings($kind) $previous]
                if {$answer eq ""} {
                    measure::fail "no [string map {, { }} $kind] answers the ck\
                        $direction at [format %.4g $edge] s"
                }
                set delay [expr {$answer - $edge}]
                if {$longest eq "" || $delay > $longest} {
                    set longest $delay
                }
            }
        }
        set previous $edge
    }
    return $longest
}

measure::main {
    set figures {}
    foreach run {floor top} {
        # Read the inputs
        set table [measure::read_table [measure::input $run.dat] {vdd ck p1 p2}]
        set times [dict get $table time]
        set vdd [lindex [dict get $table vdd] end]
        if {$vdd <= 0} {
            measure::fail "$run.dat ends with vdd = $vdd V"
        }
        set half [expr {$vdd / 2}]
        set ck [dict get $table ck]
        set p1 [dict get $table p1]
        set p2 [dict get $table p2]
        set edges [counted_edges $run.dat $times $ck $half]

        # Count the missed phases
        dict set figures missed_$run [missed_cycles $times $edges $p1 $p2 $half]

        # Measure the gaps both ways
        set level [expr {$gap_level * $vdd}]
        set gaps {}
        foreach {falling rising} {p1 p2 p2 p1} {
            set gap [shortest_gap $times [set $falling] [set $rising] $level \
                         [lindex $edges 0] [lindex $edges end]]
            if {$gap eq ""} {
                measure::fail "$run.dat has no $falling fall followed by a $rising rise"
            }
            lappend gaps $gap
        }
        dict set figures gap_${run}_ns [expr {1e9 * min([lindex $gaps 0], [lindex $gaps 1])}]
        dict set figures f_${run}_hz [measure::mean_frequency $edges]

        # Measure the delays at the top
        if {$run eq "top"} {
            set delay [longest_delay $times $edges $ck $p1 $p2 $half]
            set period [expr {1.0 / [dict get $figures f_top_hz]}]
            dict set figures delay_fraction [expr {$delay / $period}]
        }
    }

    # Report
    foreach name {missed_floor missed_top gap_floor_ns gap_top_ns delay_fraction f_floor_hz f_top_hz} {
        measure::figure $name [dict get $figures $name]
    }
}
