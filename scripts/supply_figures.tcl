# Supply bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set cycles 20
set settle_band 0.01

measure::main {
    # Read the inputs
    set windows {nom low high}
    set parameters [measure::read_par [measure::input supply.par] {t_nom t_low t_high}]
    set table [measure::read_table [measure::input supply.dat] {vdd clk}]
    set times [dict get $table time]
    set vdd [dict get $table vdd]
    foreach window $windows {
        set t_end($window) [dict get $parameters t_$window]
        if {$t_end($window) <= [lindex $times 0] || $t_end($window) > [lindex $times end]} {
            measure::fail "t_$window = $t_end($window) s lies outside supply.dat"
        }
    }

    # Find the clock edges
    set edges [measure::crossings $times [dict get $table clk] [measure::scale $vdd 0.5] rise]

    # Measure each window
    set previous_end ""
    set order {}
    foreach window $windows {
        lappend order [list $window $t_end($window)]
    }
    foreach entry [lsort -real -index 1 $order] {
        set window [lindex $entry 0]
        set window_edges [measure::window_edges $edges $t_end($window) $cycles]
        if {$previous_end ne "" && [lindex $window_edges 0] <= $previous_end} {
            measure::fail "the last $cycles cycles before t_$window reach back past\
                           the end of the previous window"
        }
        set previous_end $t_end($window)
        set frequency($window) [measure::mean_frequency $window_edges]
        set level($window) [measure::window_mean $times $vdd \
                                [lindex $window_edges 0] [lindex $window_edges end]]

        # Check that the loop has re-locked
        foreach cycle [measure::cycle_frequencies $window_edges] {
            set deviation [expr {$cycle / $frequency($window) - 1}]
            if {abs($deviation) > $settle_band} {
                measure::fail [format "the $window window is not settled, a cycle\
                    at %.6g Hz lies %+.2f%% from the window mean, so the loop had\
                    not re-locked" $cycle [expr {100 * $deviation}]]
            }
        }
    }

    # Check the supply levels
    if {!($level(low) < $level(nom) && $level(nom) < $level(high))} {
        measure::fail [format "vdd in the windows is %.4g V (low), %.4g V (nom) and\
            %.4g V (high), which are not in rising order" $level(low) $level(nom)\
            $level(high)]
    }

    # Pick the larger shift
    set shift_low [expr {100 * ($frequency(low) / $frequency(nom) - 1)}]
    set shift_high [expr {100 * ($frequency(high) / $frequency(nom) - 1)}]
    set shift [expr {abs($shift_high) > abs($shift_low) ? $shift_high : $shift_low}]

    # Report
    measure::figure f_nom_hz $frequency(nom)
    measure::figure f_low_hz $frequency(low)
    measure::figure f_high_hz $frequency(high)
    measure::figure shift_pct $shift
}
