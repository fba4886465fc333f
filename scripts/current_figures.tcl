# Current bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set cycles 10

measure::main {
    # Read the inputs
    set table [measure::read_table [measure::input current.dat] {vdd clk idd}]
    set times [dict get $table time]

    # Take the last whole cycles
    set edges [measure::crossings $times [dict get $table clk] \
                   [measure::scale [dict get $table vdd] 0.5] rise]
    set window [measure::window_edges $edges [lindex $times end] $cycles]

    # Average the supply current
    set idd [measure::window_mean $times [dict get $table idd] \
                 [lindex $window 0] [lindex $window end]]
    if {$idd <= 0} {
        measure::fail [format "mean idd is %.4g A, not positive, so its sign is\
            wrong for a current drawn from the supply" $idd]
    }

    # Report
    measure::figure idd_na [expr {1e9 * $idd}]
    measure::figure cycles $cycles
    measure::figure f_hz [measure::mean_frequency $window]
}
