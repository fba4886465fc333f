# Loop model parameter extraction

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loop {
    # Windows of the ring deck's vctrl steps: start, end and level in volts, the top level being vdd
    variable ring_windows {
        {0 300e-6 0.0}
        {300e-6 340e-6 0.12} {340e-6 380e-6 0.14} {380e-6 420e-6 0.16} {420e-6 460e-6 0.18}
        {460e-6 500e-6 0.20} {500e-6 540e-6 0.22} {540e-6 580e-6 0.24} {580e-6 620e-6 0.26}
        {620e-6 660e-6 0.28} {660e-6 700e-6 0.30} {700e-6 740e-6 0.32} {740e-6 780e-6 top}
    }

    # Cycle of the converter deck's current step and the cycles it records
    variable step_cycle 24
    variable converter_cycles 36
}

# Solve a small linear system by elimination with pivoting
proc loop::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix_rows [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix_rows $row $column]) > abs([lindex $matrix_rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix_rows $pivot $column]) < 1e-300} {
            measure::fail "singular system in a fit"
        }
        set swap [lindex $matrix_rows $pivot]
        lset matrix_rows $pivot [lindex $matrix_rows $column]
        lset matrix_rows $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix_rows $row $column] / [lindex $matrix_rows $column $column]}]
            set updated {}
            foreach value [lindex $matrix_rows $row] pivot_value [lindex $matrix_rows $column] {
                lappend updated [expr {$value - $factor * $pivot_value}]
            }
            lset matrix_rows $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix_rows $row $size] / [lindex $matrix_rows $row $row]}]
    }
    return $result
}

# Fit two per-cycle poles to a settling sequence
# The samples follow x(k) = c1 x(k-1) + c2 x(k-2) + c0 once the input is constant, and the poles are the roots
# of z^2 - c1 z - c2, returned larger first.
proc loop::two_poles {samples} {
    if {[llength $samples] < 6} {
        measure::fail "a pole fit needs six samples or more, got [llength $samples]"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            measure::fail "a pole fit sample is not a number: $value"
        }
    }

    # Accumulate the normal equations
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    for {set k 2} {$k < [llength $samples]} {incr k} {
        set row [list [lindex $samples [expr {$k - 1}]] [lindex $samples [expr {$k - 2}]] 1.0]
        set target [lindex $samples $k]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $target}]
        }
    }
    lassign [solve $matrix $vector] c1 c2

    # Take the roots
    set discriminant [expr {$c1 * $c1 + 4.0 * $c2}]
    if {$discriminant < 0} {
        measure::fail [format "the step response rings (complex poles, c1 %.4g, c2 %.4g)" $c1 $c2]
    }
    set larger [expr {($c1 + sqrt($discriminant)) / 2.0}]
    set smaller [expr {($c1 - sqrt($discriminant)) / 2.0}]
    foreach pole [list $larger $smaller] {
        if {abs($pole) >= 1.0} {
            measure::fail [format "a pole of the step response lies at %.4g, outside the unit circle" $pole]
        }
    }
    return [list $larger $smaller]
}

# Read the converter deck's log
proc loop::converter_parameters {text} {
    variable step_cycle
    variable converter_cycles
    set values [dict create]
    foreach name {r_ohm c_f f1_hz f2_hz vsample2_v} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![measure::is_number $value]} {
            measure::fail "the converter log has no $name"
        }
        dict set values $name [expr {double($value)}]
    }
    set cycles [regexp -all -line -inline {^cycle\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text]
    set vsample {}
    set vref {}
    set count 0
    foreach {line k end held reference} $cycles {
        foreach value [list $k $end $held $reference] {
            if {![measure::is_number $value]} {
                measure::fail "the converter log has a garbled cycle line: $line"
            }
        }
        if {int($k) != $count} {
            measure::fail "the converter log has cycle $k where cycle $count was due"
        }
        lappend vsample [expr {double($held)}]
        lappend vref [expr {double($reference)}]
        incr count
    }
    if {$count != $converter_cycles} {
        measure::fail "the converter log has $count cycles, not $converter_cycles"
    }

    # Settled level at 1/(RC) just before the step, and vref there
    set before [expr {$step_cycle - 1}]
    set vsample1 [lindex $vsample $before]
    set f1 [dict get $values f1_hz]
    set f2 [dict get $values f2_hz]
    if {$f2 <= $f1} {
        measure::fail "the converter's second frequency is not above the first"
    }

    # Charge rate and offset of the held level against the period
    set charge_rate [expr {($vsample1 - [dict get $values vsample2_v]) / (1.0 / $f1 - 1.0 / $f2)}]
    if {$charge_rate <= 0} {
        measure::fail "vsample does not fall as the frequency rises"
    }
    dict set values charge_rate [expr {$charge_rate}]
    dict set values vend_offset [expr {$vsample1 - $charge_rate / $f1}]
    dict set values vref [lindex $vref $before]

    # Poles from the step response, from the second cycle after the step on
    lassign [two_poles [lrange $vsample [expr {$step_cycle + 2}] end]] pole_s pole_hold
    dict set values pole_s $pole_s
    dict set values pole_hold $pole_hold
    return $values
}

# Ring frequency in each vctrl window, from its last whole period
# A window with fewer than two rising crossings after its first 5 us gives no frequency.
proc loop::ring_levels {crossings vdd} {
    variable ring_windows
    set levels {}
    foreach window $ring_windows {
        lassign $window start end level
        if {$level eq "top"} {
            set level $vdd
        }
        set inside {}
        foreach time $crossings {
            if {$time > $start + 5e-6 && $time <= $end} {
                lappend inside $time
            }
        }
        if {[llength $inside] >= 2} {
            set frequency [expr {1.0 / ([lindex $inside end] - [lindex $inside end-1])}]
        } else {
            set frequency {}
        }
        lappend levels [list $level $frequency]
    }
    return $levels
}

# Ring law through the levels that bracket a frequency
# The floor is the first window and the top the last. The two levels returned are the last one below the
# target and the first at or above it.
proc loop::ring_parameters {levels target} {
    set floor [lindex $levels 0 1]
    set top [lindex $levels end 1]
    if {$floor eq "" || $top eq ""} {
        measure::fail "the ring deck gives no floor or no top frequency"
    }
    set below {}
    set above {}
    foreach entry [lrange $levels 1 end-1] {
        lassign $entry level frequency
        if {$frequency eq ""} {
            continue
        }
        if {$frequency < $target} {
            set below $entry
        } elseif {$above eq ""} {
            set above $entry
        }
    }
    if {$below eq "" || $above eq ""} {
        measure::fail [format "no two vctrl levels bracket %.4g Hz" $target]
    }
    lassign $below v1 f1
    lassign $above v2 f2
    if {$v2 <= $v1 || $f1 <= $floor || $f2 >= $top} {
        measure::fail [format "the bracketing levels %.3f V at %.4g Hz and %.3f V at %.4g Hz do not lie between\
            floor and top" $v1 $f1 $v2 $f2]
    }

    # vctrl at the target through the ring law
    set span [expr {$top - $floor}]
    set base [expr {1.0 / (1.0 / ($f1 - $floor) - 1.0 / $span)}]
    set upper [expr {1.0 / (1.0 / ($f2 - $floor) - 1.0 / $span)}]
    set slope [expr {($v2 - $v1) / log($upper / $base)}]
    set part [expr {1.0 / (1.0 / ($target - $floor) - 1.0 / $span)}]
    set vlock [expr {$v1 + $slope * log($part / $base)}]
    return [dict create ring_floor $floor ring_top $top ring_v1 $v1 ring_f1 $f1 ring_v2 $v2 ring_f2 $f2 \
                vlock $vlock]
}

# Write the model's parameter file
proc loop::write_parameters {path parameters} {
    set channel [open $path w]
    foreach name [lsort [dict keys $parameters]] {
        puts $channel [format "%s %.9e" $name [dict get $parameters $name]]
    }
    close $channel
}
