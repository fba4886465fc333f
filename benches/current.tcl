# Supply current of the locked wake-up timer

set root [pwd]
set run $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set pdk $env(PDK_ROOT)/ihp-sg13g2
set cells $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

foreach needed [list $header $netlist $cells build/logic/wake_logic.spice build/logic/wake_logic_cosim.spice] {
    if {![file exists $needed]} {
        puts stderr "current: missing $needed"
        exit 1
    }
}

# Write the start-up file
set init [open $run/.spiceinit w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi $pdk/libs.tech/ngspice/osdi/$model.osdi"
}
close $init

# Write the shared part of both decks
proc bench_top {title logic enable} {
    global header netlist root
    return "$title
.include $header
.include $netlist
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
"
}

proc run_ngspice {deck log} {
    global run root
    puts "current: running $deck"
    cd $run
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $root
    if {$failed} {
        puts stderr "current: ngspice failed on $deck, see $log"
        exit 1
    }
    set text [read [set handle [open $run/$log]]]
    close $handle
    if {[regexp {(?i)(timestep too small|simulation\(s\) aborted|error:)} $text]} {
        puts stderr "current: $deck did not finish, see $log"
        exit 1
    }
}

# Lock the core with the logic co-simulated
# The logic as transistors makes every time step about ten times dearer, so only the short window after lock
# runs it that way, started from the core node voltages at the end of this run.
set deck [open $run/lock_core.sp w]
puts $deck [bench_top "Wake-up timer lock before the current window" $root/build/logic/wake_logic_cosim.spice \
    "pwl(0 0 5u 0 5.005u {vdd})"]
puts $deck ".option chgtol=1e-16
.control
tran 50n 1.2m 0 5n
wrnodev core_state.ic
.endc
.end"
close $deck
run_ngspice lock_core.sp lock_core.log

# Keep every node of the timer outside the logic
# The ports of the core (vctrl, p1, p2, ck, clk, vref, ready, preset) are carried too. Left out, they restart
# from the operating point and pull the loop off lock at the start of the window.
set handle [open $run/core_state.ic]
set state {}
foreach line [split [read $handle] \n] {
    if {[regexp {^\.ic v\(xdut\.[^)]*\) = } $line] && ![regexp {^\.ic v\(xdut\.xlogic\.} $line]} {
        lappend state $line
    }
}
close $handle
if {[llength $state] < 50} {
    puts stderr "current: only [llength $state] timer nodes in core_state.ic"
    exit 1
}
foreach port {vctrl p1 p2 ck clk vref ready preset} {
    if {[lsearch -glob $state ".ic v(xdut.$port) = *"] < 0} {
        puts stderr "current: port $port is not in core_state.ic"
        exit 1
    }
}
puts "current: [llength $state] timer nodes carried over"

# Set the registers that the locked state fixes
# The co-simulated logic leaves no transistor state, and from a free operating point the reset synchroniser
# can come up cleared and raise preset, which pulls the loop off lock. Once locked, both synchroniser stages
# hold one, and the logic is neither armed nor pulsing during the 1.2 ms lock run.
proc register_state {netlist q level} {
    global vdd
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^(x\\S+) $q \\S+ .* sg13g2_dfrbpq_1\$" $text -> instance]} {
        puts stderr "current: no sg13g2_dfrbpq_1 drives $q in $netlist"
        exit 1
    }
    set high [expr {$level ? $vdd : 0}]
    set low [expr {$level ? 0 : $vdd}]
    set prefix xdut.xlogic.$instance
    return [list ".ic v($prefix.net5) = $high" ".ic v($prefix.net2) = $low" ".ic v($prefix.net1) = $low"]
}
foreach {q level} {n_sync_0 1 n_rst_n 1 n_armed 0 wake 0} {
    lappend state {*}[register_state build/logic/wake_logic.spice $q $level]
}

# Run the whole circuit on transistors from that state
set deck [open $run/current.sp w]
puts $deck [bench_top "Wake-up timer supply current with the logic on transistors" $cells "{vdd}"]
puts $deck ".include $root/build/logic/wake_logic.spice"
puts $deck [join $state \n]
puts $deck ".control
save v(vdd) v(xdut.clk) i(vsup)
* A 5 ns step ceiling resolves the clock edges into the cell pins, which a 50 ns ceiling crossed in one step.
tran 50n 140u 0 5n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let clk = v(xdut.clk)
let idd = -i(vsup)
wrdata current.dat vdd clk idd
.endc
.end"
close $deck
run_ngspice current.sp current.log

# Read the figures
if {[catch {exec tclsh $root/scripts/current_figures.tcl 2>@1} figures]} {
    puts stderr $figures
    exit 1
}
puts $figures
