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

# Least-squares line y = slope x + intercept
proc loop::line_fit {xs ys} {
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set determinant [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {abs($determinant) <= 1e-12 * max($count * $sum_xx, 1e-300)} {
        measure::fail "a pole fit has samples that do not move"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $determinant}]
    return [list $slope [expr {($sum_y - $slope * $sum_x) / $count}]]
}

# Check the samples of a pole fit
proc loop::check_samples {samples} {
    if {[llength $samples] < 6} {
        measure::fail "a pole fit needs six samples or more, got [llength $samples]"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            measure::fail "a pole fit sample is not a number: $value"
        }
    }
}

# Check that a fitted pole settles without ringing
proc loop::check_pole {pole what} {
    if {$pole < 0.0 || $pole >= 1.0} {
        measure::fail [format "the %s pole lies at %.4g, outside \[0, 1)" $what $pole]
    }
    return $pole
}

# Pole of node s from its settling samples
# Once the input is constant, each sample is the pole times the one before plus a constant.
proc loop::node_pole {samples} {
    check_samples $samples
    lassign [line_fit [lrange $samples 0 end-1] [lrange $samples 1 end]] pole
    return [check_pole $pole "node s"]
}

# Pole of the hold from the held samples and the ends of node s
# The hold shares charge once a cycle, so held(k) - end(k) is the pole times held(k - 1) - end(k), plus the
# constant offset of the switch charge.
proc loop::hold_pole {ends helds} {
    check_samples $ends
    check_samples $helds
    if {[llength $helds] != [llength $ends] + 1} {
        measure::fail "the hold fit needs one held sample before the first end"
    }
    set xs {}
    set ys {}
    foreach end $ends before [lrange $helds 0 end-1] after [lrange $helds 1 end] {
        lappend xs [expr {$before - $end}]
        lappend ys [expr {$after - $end}]
    }
    lassign [line_fit $xs $ys] pole
    return [check_pole $pole hold]
}

# Read the converter deck's log
proc loop::converter_parameters {text} {
    variable step_cycle
    variable converter_cycles
    set values [printed $text {r_ohm c_f f1_hz f2_hz vsample2_v ready_delay_s} converter]
    set cycles [regexp -all -line -inline {^cycle\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text]
    set ends {}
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
        lappend ends [expr {double($end)}]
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

    # Poles from the step response
    # The step starts with p1 of its first cycle, so that cycle's end of node s holds only part of it and the
    # fit of node s starts one cycle later.
    dict set values pole_s [node_pole [lrange $ends [expr {$step_cycle + 1}] end]]
    set before_step [expr {$step_cycle - 1}]
    dict set values pole_hold [hold_pole [lrange $ends $step_cycle end] [lrange $vsample $before_step end]]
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

# Read the figures that a log prints as "name = value"
proc loop::printed {text names what} {
    set values [dict create]
    foreach name $names {
        set found [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            measure::fail "the $what log has no $name"
        }
        if {[llength $found] > 2} {
            measure::fail "the $what log prints $name more than once"
        }
        set value [lindex $found 1]
        if {![measure::is_number $value]} {
            measure::fail "the $what log has a garbled $name: $value"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Locked frequency of the balance
# The loop settles where vsample, which falls as charge_rate times the period plus vend_offset, meets vref plus
# the amplifier's input offset.
proc loop::lock_frequency {converter offset} {
    set held [expr {[dict get $converter vref] + $offset - [dict get $converter vend_offset]}]
    if {$held <= 0} {
        measure::fail [format "no period reaches vref %.4g V with offset %.4g V" [dict get $converter vref] $offset]
    }
    return [expr {[dict get $converter charge_rate] / $held}]
}

# Read the amplifier deck's log
# The slew run steps the input by the sweep's end, so C_L is the output current there over the slew rate, and the
# small-signal rate per volt of input is gm over C_L. The pair compresses toward its tail current as a tanh, and
# the asymptote of the model's rate is chosen so that the tanh passes through the slew at that step.
proc loop::amplifier_parameters {text} {
    set values [printed $text {vref_v preset_v offset_v gm_s input_step_v saturated_a sink_a slew_v_per_s} \
                    amplifier]
    dict with values {}
    if {$gm_s <= 0} {
        measure::fail [format "the amplifier's gm at its crossing is %.4g S" $gm_s]
    }
    if {$slew_v_per_s <= 0 || $input_step_v <= 0} {
        measure::fail [format "the amplifier's slew is %.4g V/s for a step of %.4g V" $slew_v_per_s $input_step_v]
    }
    if {$saturated_a <= 0 || $sink_a >= 0} {
        measure::fail [format "the amplifier's output currents at the sweep's ends, %.4g A and %.4g A, do not\
            have the signs of a source and a sink" $saturated_a $sink_a]
    }
    set load [expr {$saturated_a / $slew_v_per_s}]
    set rate_per_volt [expr {$gm_s / $load}]
    set asymptote [tanh_asymptote [expr {$rate_per_volt * $input_step_v}] $slew_v_per_s]
    return [dict create offset $offset_v slew $asymptote gm_per_cl $rate_per_volt preset_level $preset_v \
                load_f $load]
}

# Asymptote a of a tanh with a (x / a) equal to value at x, for value under x
# With no compression the curve is a line, and the asymptote is set at a hundred times x.
proc loop::tanh_asymptote {linear value} {
    if {$value >= 0.999 * $linear} {
        return [expr {100.0 * $linear}]
    }
    set low $value
    set high [expr {100.0 * $linear}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle * tanh($linear / $middle) < $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Read the loop model's figures
# The lock figures are printed only when the transient locked, and model_locked says which.
proc loop::model_figures {text} {
    set figures [printed $text {balance_hz unity_gain_hz clock_to_unity phase_margin_deg preset_release_us \
                                    model_locked} model]
    switch -- [dict get $figures model_locked] {
        0.0 {}
        1.0 {
            set figures [dict merge $figures [printed $text {model_freq_hz model_lock_us vctrl_mv} model]]
        }
        default {
            measure::fail "the model log has model_locked = [dict get $figures model_locked], not 0 or 1"
        }
    }
    return $figures
}
