# Reference start-up from enable and from a supply ramp

source [file join [file dirname [file normalize [info script]]] segments.tcl]

# Sum of a device current over the R-branch devices and the start-up devices of one case
proc branch {case} {
    set ir {}
    foreach unit {a b c d e f g h} {
        lappend ir "@n.x$case.xreference.xm2$unit.nsg13_lv_nmos\[ids\]"
    }
    set isu [list "@n.x$case.xreference.xsu.nsg13_lv_pmos\[ids\]" "@n.x$case.xreference.xkdet.nsg13_lv_pmos\[ids\]"]
    return [list $ir $isu]
}

measure::main {
    set environment [segments::setup]
    set run [dict get $environment run]

    # Record both cases
    # 400 us is long enough that a start through leakage alone shows as a late figure and not as none. The
    # 10 ns ceiling comes first, because steps of up to 100 ns across the ring's edges stopped the run.
    set columns {}
    set saves {}
    foreach case {en ramp} {
        lassign [branch $case] ir isu
        lappend columns en_$case v(en_$case) vdd_$case v(vdd_$case) ir_$case [join $ir " + "] \
            isu_$case [join $isu " + "] ready_$case v(ready_$case)
        lappend saves v(en_$case) v(vdd_$case) v(ready_$case) {*}$ir {*}$isu
    }
    set segments::ceilings {10n 5n 4n 3n}
    set retries [segments::run $environment benches/startup.sp 400e-6 100e-6 100e-6 $columns run.dat \
                     "Wake-up timer reference start-up" $saves]
    puts "startup: $retries segments were run again after a stop"

    # Split the record by case
    set table [measure::read_table $run/run.dat {}]
    foreach case {en ramp} {
        set channel [open $run/startup_$case.dat w]
        puts $channel "time en vdd ir isu ready"
        foreach time [dict get $table time] en [dict get $table en_$case] vdd [dict get $table vdd_$case] \
                ir [dict get $table ir_$case] isu [dict get $table isu_$case] ready [dict get $table ready_$case] {
            puts $channel "$time $en $vdd $ir $isu $ready"
        }
        close $channel
    }

    if {[catch {exec tclsh scripts/startup_figures.tcl 2>@1} figures]} {
        measure::fail "the startup figures failed: [string trim $figures]"
    }
    puts $figures
    puts "retried_segments = $retries"
}
