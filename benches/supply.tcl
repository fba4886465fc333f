# Supply shift of the locked frequency

source [file join [file dirname [file normalize [info script]]] segments.tcl]

measure::main {
    set environment [segments::setup build/logic/wake_logic_cosim.spice]
    set run [dict get $environment run]

    # Run the transient
    # The first segment runs past the release of preset at every corner, as in the lock bench.
    set columns {en v(en) clk v(xdut.clk) ready v(xdut.ready) wake v(wake) preset v(xdut.preset) vdd v(vdd)}
    set retries [segments::run $environment benches/supply.sp 2.2e-3 200e-6 100e-6 $columns run.dat \
                     "Wake-up timer supply shift"]
    puts "supply: $retries segments were run again after a stop"

    # Write what the supply figures read
    set table [measure::read_table $run/run.dat {vdd clk}]
    set channel [open $run/supply.dat w]
    puts $channel "time vdd clk"
    foreach time [dict get $table time] level [dict get $table vdd] clk [dict get $table clk] {
        puts $channel "$time $level $clk"
    }
    close $channel
    set channel [open $run/supply.par w]
    puts $channel "t_nom = 1.0e-3\nt_low = 1.6e-3\nt_high = 2.2e-3"
    close $channel

    if {[catch {exec tclsh scripts/supply_figures.tcl 2>@1} figures]} {
        measure::fail "the supply figures failed: [string trim $figures]"
    }
    puts $figures
    puts "retried_segments = $retries"
}
