# Loop model parameter tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts loop_parameters.tcl]

# Compare numbers within a relative tolerance
proc near {values expected tolerance} {
    set problems {}
    foreach value $values want $expected {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance * abs($want)} {
            lappend problems "$value, expected $want"
        }
    }
    return $problems
}

# Run a body that must fail with a measurement error matching a pattern
proc fails_with {pattern body} {
    if {![catch {uplevel 1 $body} message options]} {
        return "no failure"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
        return "internal error: $message"
    }
    if {![regexp -nocase -- $pattern $message]} {
        return "message '$message' does not match '$pattern'"
    }
    return {}
}

# Make a settling sequence of one pole
proc settling {pole weight level count} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [expr {$level + $weight * pow($pole, $k)}]
    }
    return $samples
}

# Make a converter log
# The end of node s settles at charge_rate / f1 + offset + 0.3 mV and steps by 10 mV from cycle 24 on with its
# pole. The hold follows it with its own pole and 0.3 mV of switch offset, and the second run settles at
# charge_rate / f2 + offset.
proc converter_log {args} {
    set options [dict merge {-charge_rate 8000.0 -offset -2e-4 -f1 1e5 -f2 1.08e5 -vref 0.0786 -node 0.57
        -hold 0.24 -cycles 36 -skip {} -extra {} -vsample2 {}} $args]
    dict with options {}
    set settled [expr {${-charge_rate} / ${-f1} + ${-offset}}]
    set shift 3e-4
    set held $settled
    set text "r_ohm = 5e6\nc_f = 2e-12\nready_delay_s = 1.6e-5\n"
    for {set k 0} {$k < ${-cycles}} {incr k} {
        set end [expr {$settled + $shift}]
        if {$k >= 24} {
            set end [expr {$end + 0.01 * (1.0 - 0.5 * pow(${-node}, $k - 24))}]
        }
        set held [expr {${-hold} * $held + (1.0 - ${-hold}) * ($end - $shift)}]
        if {$k in ${-skip}} {
            continue
        }
        append text [format "cycle %d %.12g %.12g %.9g\n" $k $end $held ${-vref}]
    }
    append text "f1_hz = ${-f1}\nf2_hz = ${-f2}\n"
    if {${-vsample2} eq ""} {
        set -vsample2 [expr {${-charge_rate} / ${-f2} + ${-offset}}]
    }
    append text [format "vsample2_v = %.12g\n" ${-vsample2}]
    append text ${-extra}
    return $text
}

# Make ring crossings from a list of window frequencies
proc ring_crossings {frequencies} {
    set crossings {}
    foreach window $loop::ring_windows frequency $frequencies {
        lassign $window start end
        if {$frequency eq ""} {
            continue
        }
        for {set t [expr {$start + 1e-7}]} {$t < $end} {set t [expr {$t + 1.0 / $frequency}]} {
            lappend crossings $t
        }
    }
    return $crossings
}

# Ring frequency of the law with known constants
proc ring_law {v} {
    set control [expr {5.0e4 * exp(($v - 0.18) / 0.03)}]
    return [expr {12.0e3 + 1.0 / (1.0 / $control + 1.0 / 198.0e3)}]
}

# Pole fits

test loop-1.1 {node pole of a settling sequence} -body {
    near [loop::node_pole [settling 0.57 -0.005 0.089 11]] 0.57 1e-9
} -result {}

test loop-1.2 {hold pole with a switch offset} -body {
    set ends [settling 0.5 -0.004 0.09 12]
    set helds [list 0.0786]
    foreach end $ends {
        lappend helds [expr {0.24 * [lindex $helds end] + 0.76 * ($end - 3e-4)}]
    }
    near [loop::hold_pole $ends $helds] 0.24 1e-9
} -result {}

test loop-1.3 {alternating sequence fails} -body {
    fails_with {outside} {loop::node_pole [settling -0.5 0.01 0.08 11]}
} -result {}

test loop-1.4 {growing sequence fails} -body {
    fails_with {outside} {loop::node_pole [settling 1.1 0.001 0.08 11]}
} -result {}

test loop-1.5 {too few samples fail} -body {
    fails_with {six samples} {loop::node_pole {0.1 0.2 0.3}}
} -result {}

test loop-1.6 {garbled sample fails} -body {
    fails_with {not a number} {loop::node_pole {0.1 0.2 0.3 x 0.5 0.6 0.7}}
} -result {}

test loop-1.7 {flat samples fail} -body {
    fails_with {do not move} {loop::node_pole {0.08 0.08 0.08 0.08 0.08 0.08}}
} -result {}

test loop-1.8 {hold samples of the wrong count fail} -body {
    set ends [settling 0.5 -0.004 0.09 8]
    fails_with {one held sample} {loop::hold_pole $ends $ends}
} -result {}

# Converter log

test loop-2.1 {converter charge, offset, vref and poles} -body {
    set values [loop::converter_parameters [converter_log]]
    near [list [dict get $values charge_rate] [dict get $values vend_offset] [dict get $values vref] \
              [dict get $values pole_s] [dict get $values pole_hold] [dict get $values ready_delay_s]] \
        {8000 -2e-4 0.0786 0.57 0.24 1.6e-5} 1e-6
} -result {}

test loop-2.10 {hold pole above the node pole stays in its place} -body {
    set values [loop::converter_parameters [converter_log -node 0.3 -hold 0.6]]
    near [list [dict get $values pole_s] [dict get $values pole_hold]] {0.3 0.6} 1e-6
} -result {}

test loop-2.2 {positive offset keeps its sign} -body {
    set values [loop::converter_parameters [converter_log -offset 3e-4 -charge_rate 7000.0]]
    near [list [dict get $values charge_rate] [dict get $values vend_offset]] {7000 3e-4} 1e-5
} -result {}

test loop-2.3 {missing second run fails} -body {
    set text [regsub -line {^f2_hz = .*$} [converter_log] {}]
    fails_with {no f2_hz} {loop::converter_parameters $text}
} -result {}

test loop-2.4 {missing cycle fails} -body {
    fails_with {cycle 12 where cycle 11} {loop::converter_parameters [converter_log -skip 11]}
} -result {}

test loop-2.5 {short record fails} -body {
    fails_with {35 cycles} {loop::converter_parameters [converter_log -cycles 35]}
} -result {}

test loop-2.6 {garbled cycle line fails} -body {
    set text [regsub -line {^cycle 5 (\S+)} [converter_log] {cycle 5 1.2.3}]
    fails_with {garbled cycle} {loop::converter_parameters $text}
} -result {}

test loop-2.7 {figure printed twice fails} -body {
    fails_with {more than once} {loop::converter_parameters [converter_log -extra "f1_hz = 99000\n"]}
} -result {}

test loop-2.8 {vsample rising with frequency fails} -body {
    fails_with {does not fall} {loop::converter_parameters [converter_log -vsample2 0.081]}
} -result {}

test loop-2.9 {second frequency under the first fails} -body {
    fails_with {second frequency} {loop::converter_parameters [converter_log -f1 1.08e5 -f2 1e5]}
} -result {}

# Ring levels and law

test loop-3.1 {ring levels from crossings, short windows left empty} -body {
    set frequencies {12e3 {} 30e3 40e3 60e3 80e3 117e3 160e3 200e3 205e3 207e3 208e3 210e3}
    set expected {12e3 {} {} {} 60e3 80e3 117e3 160e3 200e3 205e3 207e3 208e3 210e3}
    set levels [loop::ring_levels [ring_crossings $frequencies] 1.2]
    set problems {}
    foreach entry $levels want $expected {
        lassign $entry level frequency
        if {$want eq ""} {
            if {$frequency ne ""} {
                lappend problems "level $level gives $frequency, expected none"
            }
        } else {
            lappend problems {*}[near $frequency $want 1e-6]
        }
    }
    lappend problems {*}[near [lindex $levels end 0] 1.2 0]
    set problems
} -result {}

test loop-3.2 {lock level of vctrl through the law} -body {
    set levels [list [list 0.0 12.0e3]]
    foreach v {0.12 0.14 0.16 0.18 0.20 0.22 0.24 0.26 0.28 0.30 0.32} {
        lappend levels [list $v [ring_law $v]]
    }
    lappend levels [list 1.2 210.0e3]
    set target [ring_law 0.2071]
    set ring [loop::ring_parameters $levels $target]
    concat [near [dict get $ring vlock] 0.2071 1e-6] \
        [near [list [dict get $ring ring_v1] [dict get $ring ring_v2]] {0.20 0.22} 0] \
        [near [list [dict get $ring ring_floor] [dict get $ring ring_top]] {12.0e3 210.0e3} 0]
} -result {}

test loop-3.3 {target on a level brackets from below} -body {
    set levels {{0.0 12e3} {0.18 60e3} {0.20 100e3} {0.22 140e3} {1.2 210e3}}
    set ring [loop::ring_parameters $levels 100e3]
    concat [near [list [dict get $ring ring_v1] [dict get $ring ring_v2]] {0.18 0.20} 0] \
        [near [dict get $ring vlock] 0.20 1e-9]
} -result {}

test loop-3.4 {target above every level fails} -body {
    set levels {{0.0 12e3} {0.18 60e3} {0.20 100e3} {1.2 210e3}}
    fails_with {bracket} {loop::ring_parameters $levels 150e3}
} -result {}

test loop-3.5 {missing floor fails} -body {
    set levels {{0.0 {}} {0.18 60e3} {0.20 100e3} {1.2 210e3}}
    fails_with {no floor} {loop::ring_parameters $levels 80e3}
} -result {}

# Amplifier log

set amplifier_log "vref_v = 0.0784\npreset_v = 0.1765\noffset_v = -7.4e-05\ngm_s = 1e-07\ninput_step_v = 0.06\n"
append amplifier_log "saturated_a = 5e-09\nsink_a = -4.9e-09\nslew_v_per_s = 625\n"

test loop-4.1 {amplifier load, rate per volt and asymptote} -body {
    set values [loop::amplifier_parameters $amplifier_log]
    set asymptote [dict get $values slew]
    concat [near [list [dict get $values load_f] [dict get $values gm_per_cl] [dict get $values offset]] \
                {8e-12 12500 -7.4e-5} 1e-9] \
        [near [expr {$asymptote * tanh(12500 * 0.06 / $asymptote)}] 625 1e-6]
} -result {}

test loop-4.2 {source and sink swapped fail} -body {
    set text [string map {saturated_a sink_a sink_a saturated_a} $amplifier_log]
    fails_with {source and a sink} {loop::amplifier_parameters $text}
} -result {}

test loop-4.3 {missing gm fails} -body {
    fails_with {no gm_s} {loop::amplifier_parameters [regsub -line {^gm_s = .*$} $amplifier_log {}]}
} -result {}

test loop-4.4 {garbled slew fails} -body {
    fails_with {garbled slew} {loop::amplifier_parameters [string map {625 6.2.5} $amplifier_log]}
} -result {}

test loop-4.5 {asymptote of an uncompressed line} -body {
    near [loop::tanh_asymptote 700 700] 70000 0
} -result {}

# Lock frequency and model log

test loop-5.1 {lock frequency of the balance with an offset} -body {
    set converter {charge_rate 8000.0 vref 0.08 vend_offset -2e-4}
    concat [near [loop::lock_frequency $converter 1e-4] [expr {8000.0 / 0.0803}] 1e-12] \
        [near [loop::lock_frequency $converter -1e-4] [expr {8000.0 / 0.0801}] 1e-12]
} -result {}

set model_log "balance_hz = 9.99e4\nunity_gain_hz = 2800\nclock_to_unity = 35.7\nphase_margin_deg = 59.5\n"
append model_log "preset_release_us = 32.1\n"

test loop-5.2 {model log of a locked run} -body {
    set figures [loop::model_figures "${model_log}model_locked = 1\nmodel_freq_hz = 9.99e4\nmodel_lock_us = 277\nvctrl_mv = 211\n"]
    near [list [dict get $figures phase_margin_deg] [dict get $figures model_lock_us]] {59.5 277} 0
} -result {}

test loop-5.3 {model log of a run that did not lock keeps its margin} -body {
    set figures [loop::model_figures "${model_log}model_locked = 0\n"]
    list [dict get $figures phase_margin_deg] [dict exists $figures model_freq_hz]
} -result {59.5 0}

test loop-5.4 {locked model log missing its frequency fails} -body {
    fails_with {no model_freq_hz} {loop::model_figures "${model_log}model_locked = 1\nmodel_lock_us = 277\nvctrl_mv = 211\n"}
} -result {}

test loop-5.5 {model log missing the phase margin fails} -body {
    fails_with {no phase_margin_deg} {loop::model_figures [regsub -line {^phase_margin_deg.*$} "${model_log}model_locked = 0\n" {}]}
} -result {}

test loop-5.6 {model log with a garbled lock flag fails} -body {
    fails_with {not 0 or 1} {loop::model_figures "${model_log}model_locked = 2\n"}
} -result {}

remove_cases
cleanupTests
