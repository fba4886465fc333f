# Lock of the whole circuit from enable

source [file join [file dirname [file normalize [info script]]] segments.tcl]

set stop 1.5e-3
set columns {
    en v(en) clk v(xdut.clk) p1 v(xdut.p1) p2 v(xdut.p2) ready v(xdut.ready) vctrl v(xdut.vctrl)
    vsample v(xdut.xcore.vsample) s v(xdut.xcore.s) vref v(xdut.vref) da v(xdut.xcore.xamplifier.da)
    preset v(xdut.preset) wake v(wake) vdd v(vdd) irc i(vrc) icc i(vcc)
}

# Mean of a column over a window
proc window {table column from to} {
    return [measure::window_mean [dict get $table time] [dict get $table $column] $from $to]
}

measure::main {
    set environment [segments::setup build/logic/wake_logic_cosim.spice]
    set run [dict get $environment run]

    # Run the transient
    # The first segment runs past the release of preset at every corner, so each later one starts with the
    # logic's outputs low.
    set retries [segments::run $environment benches/lock.sp $stop 200e-6 100e-6 $columns run.dat \
                     "Wake-up timer lock"]
    puts "lock: $retries segments were run again after a stop"
    set table [measure::read_table $run/run.dat [dict keys [dict create {*}$columns]]]

    # Read the resistor copy at each level, then at the vref of the run
    set vref [window $table vref 1.3e-3 1.5e-3]
    set levels {}
    foreach {level from to} {0.04 20e-6 40e-6 0.06 60e-6 80e-6 0.08 100e-6 120e-6 0.10 140e-6 160e-6
                             0.12 180e-6 200e-6} {
        lappend levels $level [expr {$level / abs([window $table irc $from $to])}]
    }
    set r_ohm {}
    for {set k 0} {$k < [llength $levels] - 2} {incr k 2} {
        lassign [lrange $levels $k [expr {$k + 3}]] low r_low high r_high
        if {$r_ohm eq "" || $vref > $low} {
            set r_ohm [expr {$r_low + ($vref - $low) / ($high - $low) * ($r_high - $r_low)}]
        }
    }

    # Read the capacitor from its ramp current
    set c_f [expr {abs([window $table icc 300.1e-6 300.9e-6]) * 1e-6 / 0.07}]

    # Take the levels once locked
    set vdd [window $table vdd 1.3e-3 1.5e-3]
    set vctrl [window $table vctrl 1.3e-3 1.5e-3]
    set da [window $table da 1.3e-3 1.5e-3]
    set vsample [window $table vsample 1.3e-3 1.5e-3]

    # Find the preset release and the highest wake before the hold-off ends
    set times [dict get $table time]
    set falls [measure::crossings $times [dict get $table preset] 0.6 fall]
    if {[llength $falls] == 0} {
        measure::fail "preset never falls through 0.6 V"
    }
    set wake_max -Inf
    foreach time $times level [dict get $table wake] {
        if {$time >= 5e-6 && $level > $wake_max} {
            set wake_max $level
        }
    }

    # Write what the lock figures read
    set channel [open $run/lock.par w]
    puts $channel "vdd = $vdd\nr_ohm = $r_ohm\nc_f = $c_f\nt_stop = $stop"
    close $channel
    set channel [open $run/lock.dat w]
    puts $channel "time en clk p1 p2 ready vctrl vsample s"
    foreach time $times en [dict get $table en] clk [dict get $table clk] p1 [dict get $table p1] \
            p2 [dict get $table p2] ready [dict get $table ready] vc [dict get $table vctrl] \
            vs [dict get $table vsample] s [dict get $table s] {
        puts $channel "$time $en $clk $p1 $p2 $ready $vc $vs $s"
    }
    close $channel

    # Report
    puts "vref_v = [format %.6g $vref]"
    puts "r_ohm = [format %.6g $r_ohm]"
    puts "c_f = [format %.6g $c_f]"
    puts "preset_release_us = [format %.4f [expr {1e6 * [lindex $falls 0] - 5}]]"
    puts "wake_max_v = [format %.4g $wake_max]"
    puts "vctrl_mv = [format %.4f [expr {1e3 * $vctrl}]]"
    puts "vctrl_da_mv = [format %.4f [expr {1e3 * ($vctrl - $da)}]]"
    puts "vsample_offset_mv = [format %.4f [expr {1e3 * ($vsample - $vref)}]]"
    puts "retried_segments = $retries"
    if {[catch {exec tclsh scripts/lock_figures.tcl 2>@1} figures]} {
        measure::fail "the lock figures failed: [string trim $figures]"
    }
    puts $figures
}
