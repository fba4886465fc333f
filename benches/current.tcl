# Supply current of the locked wake-up timer

source [file join [file dirname [file normalize [info script]]] segments.tcl]

set root [pwd]
set routed build/flow/wake_logic_routed.spice
set cosim build/logic/wake_logic_cosim.spice

# Write the shared part of both decks
proc bench_top {title logic enable} {
    global root
    return "$title
.include $root/circuits/timer_core.spice
.include $root/circuits/wake_timer.spice
.include $logic

vsup vdd 0 {vdd}
ven en_src 0 $enable
ren en_src en 1k
rps3 ps3 0 10k
rps2 ps2 0 10k
rps1 ps1 0 10k
rps0 ps0 0 10k
rws3 ws3 0 10k
rws2 ws2 0 10k
rws1 ws1 0 10k
rws0 ws0 0 10k
xdut vdd 0 en ps3 ps2 ps1 ps0 ws3 ws2 ws1 ws0 wake wake_timer
cwake wake 0 50f

* charge tolerance of the lock bench
.option chgtol=1e-16
"
}

# Find the register whose output reaches a net, through the flow's buffers
proc register_of {text net} {
    for {set hop 0} {$hop < 4} {incr hop} {
        if {[regexp -line "^(x\\S+) $net \\S+ .* sg13g2_dfrbpq_1\$" $text -> instance]} {
            return $instance
        }
        if {![regexp -line "^x\\S+ $net (\\S+) vdd vss sg13g2_buf_\\d+\$" $text -> net]} {
            break
        }
    }
    measure::fail "no sg13g2_dfrbpq_1 drives $net in the routed netlist, directly or through buffers"
}

# Node voltages that set a register of the routed netlist
proc register_state {text q level vdd} {
    set instance [register_of $text $q]
    set high [expr {$level ? $vdd : 0}]
    set low [expr {$level ? 0 : $vdd}]
    set prefix xdut.xlogic.$instance
    return [list ".ic v($prefix.net5) = $high" ".ic v($prefix.net2) = $low" ".ic v($prefix.net1) = $low"]
}

measure::main {
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            measure::fail "$key is not set"
        }
    }
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    foreach needed [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $cells $routed $cosim] {
        if {![file isfile $needed]} {
            measure::fail "$needed is missing"
        }
    }
    set run $::env(SIGNOFF_DIR)
    set vdd [expr {double($::env(SIGNOFF_VDD))}]
    set environment [dict create run $run header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) vdd $vdd]
    segments::write_init $run

    # Lock the core with the logic co-simulated
    # The logic as transistors makes every time step about ten times dearer, so only the short window after
    # lock runs it that way, started from the node voltages of the core at the end of this run.
    set deck [open $run/lock_core.sp w]
    puts $deck [bench_top "Wake-up timer lock before the current window" $root/$cosim \
                    "pwl(0 0 5u 0 5.005u {vdd})"]
    close $deck
    set columns {en v(en) clk v(xdut.clk) ready v(xdut.ready) wake v(wake) preset v(xdut.preset)}
    set retries [segments::run $environment $run/lock_core.sp 1.2e-3 200e-6 100e-6 $columns lock.dat \
                     "Wake-up timer lock before the current window"]
    set last [lindex [lsort -dictionary [glob -directory $run state_*.ic]] end]

    # Keep every node of the timer outside the logic
    # The ports of the core (vctrl, p1, p2, ck, clk, vref, ready, preset) are carried too. Left out, they restart
    # from the operating point and pull the loop off lock at the start of the window.
    set state {}
    foreach line [split [measure::slurp $last] \n] {
        if {[regexp {^\.ic v\(xdut\.[^)]*\) = } $line] && ![regexp {^\.ic v\(xdut\.xlogic\.} $line]} {
            lappend state $line
        }
    }
    if {[llength $state] < 50} {
        measure::fail "only [llength $state] timer nodes in [file tail $last]"
    }
    foreach port {vctrl p1 p2 ck clk vref ready preset} {
        if {[lsearch -glob $state ".ic v(xdut.$port) = *"] < 0} {
            measure::fail "port $port is not in [file tail $last]"
        }
    }
    puts "current: [llength $state] timer nodes carried over"

    # Set the registers that the locked state fixes
    # The co-simulated logic leaves no transistor state, and from a free operating point the reset synchroniser
    # can come up cleared and raise preset, which pulls the loop off lock. Once locked, both synchroniser stages
    # hold one, and the logic is neither armed nor pulsing during the 1.2 ms lock run.
    set text [measure::slurp $routed]
    foreach {q level} {n_sync_0 1 n_rst_n 1 n_armed 0 wake 0} {
        lappend state {*}[register_state $text $q $level $vdd]
    }

    # Run the whole circuit on transistors from that state
    # The window runs in its own folder, in segments of 35 us, with the routed netlist of the logic, so the
    # leakage of the cells that the flow adds is counted.
    set window $run/window
    file mkdir $window
    segments::write_init $window
    set deck [open $window/current.sp w]
    puts $deck [bench_top "Wake-up timer supply current with the logic on transistors" $cells "{vdd}"]
    puts $deck ".include $root/$routed"
    puts $deck [join $state \n]
    close $deck
    # The window stopped at the same instant, 11.85 us in, with 5, 4 and 6 ns ceilings, so it gets one try.
    dict set environment run $window
    set segments::ceilings {5n}
    incr retries [segments::run $environment $window/current.sp 140e-6 35e-6 35e-6 \
                      {vdd v(vdd) clk v(xdut.clk) isup i(vsup)} window.dat \
                      "Wake-up timer supply current with the logic on transistors"]
    puts "current: $retries segments were run again after a stop"

    # Write the current drawn from the supply
    set table [measure::read_table $window/window.dat {vdd clk isup}]
    set channel [open $run/current.dat w]
    puts $channel "time vdd clk idd"
    foreach time [dict get $table time] level [dict get $table vdd] clk [dict get $table clk] \
            current [dict get $table isup] {
        puts $channel "$time $level $clk [expr {-$current}]"
    }
    close $channel

    # Read the figures
    if {[catch {exec tclsh $root/scripts/current_figures.tcl 2>@1} figures]} {
        measure::fail [string trim $figures]
    }
    puts $figures
    puts "retried_segments = $retries"
}
