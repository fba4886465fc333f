# Phase generator over the ring range

source [file join [file dirname [file normalize [info script]]] segments.tcl]

measure::main {
    set environment [segments::setup]
    set run [dict get $environment run]

    # Run the ring at its floor and at its top
    # Each run starts from the supply ramp alone (uic), because with en low the ring and the reference carry no
    # bias and their operating point did not converge at ss and 0 C. The floor record holds seven floor
    # periods at ss and 0 C after the start-up, and the top record starts at 85 us, once the ring has reached
    # its top, so that no start-up cycle counts. The floor run tries a 10 ns ceiling first, as the lock does, and
    # the top run tries 2 ns first, which kept the first attempt across the snap of sc converging at ss.
    set segments::first_uic 1
    set text [measure::slurp benches/phases_range.sp]
    set retries 0
    foreach {case level stop first ceilings} {floor 0 700e-6 100e-6 {10n 5n 4n 3n} top {{vdd}} 135e-6 85e-6 {2n 3n 1.5n 1n}} {
        set channel [open $run/phases_$case.sp w]
        puts -nonewline $channel [string map [list LEVEL $level] $text]
        close $channel
        set segments::ceilings $ceilings
        incr retries [segments::run $environment $run/phases_$case.sp $stop $first 100e-6 \
                          {vdd v(vdd) ck v(ck) p1 v(p1) p2 v(p2)} $case.all "Wake-up timer phase generator $case"]

        # Keep the record from 85 us on at the top
        set lines [split [string trim [measure::slurp $run/$case.all]] \n]
        set channel [open $run/$case.dat w]
        puts $channel [lindex $lines 0]
        foreach line [lrange $lines 1 end] {
            if {$case eq "floor" || [lindex $line 0] >= 85e-6} {
                puts $channel $line
            }
        }
        close $channel
    }
    puts "phases_range: $retries segments were run again after a stop"

    if {[catch {exec tclsh scripts/phases_range.tcl 2>@1} figures]} {
        measure::fail "the phases_range figures failed: [string trim $figures]"
    }
    puts $figures
}
