# Wake logic constraints

# Clock from the ring
# The ring is bounded at 2.5 times its locked frequency, about 410 kHz (2.4 us) at the fast corner, so a 1 us
# period keeps a margin of more than two over the fastest clock that the logic can see.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Leave the ports free
# The pin words are sampled twice before use and en and ready only reach the reset synchroniser, so every port
# is asynchronous to clk and carries no input or output delay.

# Find the driver of a pin
proc wake_driver {pin} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} {
        return ""
    }
    return [get_pins -quiet -of_objects $net -filter "direction == output"]
}

# Tell a toggling register
# A register whose D is fed by its own Q_N, directly or through buffers, divides its clock by two.
proc wake_is_toggle {register} {
    set pin [get_pins -quiet -of_objects $register -filter "lib_pin_name == D"]
    for {set depth 0} {$pin ne "" && $depth < 4} {incr depth} {
        set driver [wake_driver $pin]
        if {$driver eq ""} {
            return 0
        }
        set cell [get_cells -of_objects $driver]
        if {[get_full_name $cell] eq [get_full_name $register]} {
            return [expr {[get_property $driver lib_pin_name] eq "Q_N"}]
        }
        set inputs [get_pins -quiet -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} {
            return 0
        }
        set pin $inputs
    }
    return 0
}

# Trace a clock pin back to its source
# Walks back through every cell that is not a register. Returns clk when the pin is reached from the clk
# port, else the output pin of the nearest toggling register, or nothing.
proc wake_trace_clock {pin} {
    set front [list $pin]
    set visited {}
    set found ""
    for {set depth 0} {$depth < 64 && [llength $front] > 0} {incr depth} {
        set next {}
        foreach load $front {
            set net [get_nets -quiet -of_objects $load]
            if {$net ne "" && [llength [get_ports -quiet -of_objects $net]] > 0} {
                if {[get_full_name [get_ports -of_objects $net]] eq "clk"} {
                    return clk
                }
                continue
            }
            set driver [wake_driver $load]
            if {$driver eq ""} {
                continue
            }
            set cell [get_cells -of_objects $driver]
            set name [get_full_name $cell]
            if {[dict exists $visited $name]} {
                continue
            }
            dict set visited $name 1
            if {[dict exists $::wake_registers $name]} {
                if {$found eq "" && [wake_is_toggle $cell]} {
                    set found $driver
                }
                continue
            }
            lappend next {*}[get_pins -quiet -of_objects $cell -filter "direction == input"]
        }
        set front $next
    }
    return $found
}

# Find the ripple stages
# Each stage is a register clocked from a toggling register's output, directly or through gates. They are
# listed so that every master comes before the stages that it clocks. Note that armed, which a stage output
# clocks, feeds the gates of the stages below it, so the stage clocks lie on loops through register arcs.
# OpenSTA cuts each loop where its search first closes it, and set_disable_timing does not move the cut, so
# the timing script checks that every stage register still receives its clock.
set ::wake_registers {}
foreach register [all_registers -cells] {
    dict set ::wake_registers [get_full_name $register] 1
}
set clocked {}
set stages {}
set pending [all_registers -edge_triggered -cells]
set progress 1
while {$progress} {
    set progress 0
    set waiting {}
    foreach register $pending {
        set name [get_full_name $register]
        set found [wake_trace_clock [get_pins -of_objects $register -filter "is_register_clock == 1"]]
        if {$found eq "clk"} {
            dict set clocked $name clk
            set progress 1
            continue
        }
        set source [expr {$found eq "" ? "" : [get_full_name [get_cells -of_objects $found]]}]
        if {$source eq "" || ![dict exists $clocked $source]} {
            lappend waiting $register
            continue
        }
        set clock [string map {/ _ . _ [ _ ] _} [get_full_name $found]]
        lappend stages [list $register $found [dict get $clocked $source] $clock]
        dict set clocked $name $clock
        set progress 1
    }
    set pending $waiting
}
foreach register $pending {
    puts "wake_logic.sdc: no clock reaches [get_full_name $register], left unclocked"
}

# Divided clocks once the tree is built
# A generated clock on a divider's own output stops the tree builder, so the ripple stages are clocked only
# from the post-tree timing repair on. Every stage edge falls on a rising edge of clk, so each stage clock is
# given twice the clk period, which keeps every edge pair that the real stage can form. OpenSTA keeps times
# in single precision and loses nanoseconds at the true periods (up to half a second). A clock on Q_N is
# inverted, so that it rises as the clock on Q of the same register falls.
# Each -source is the pin where the master clock is defined, because OpenSTA hangs on a -source at a
# register's clock pin. The clocks sit on the register outputs and not on the gates after them, so that
# their latency is never traced through the register that drives a gate's other input (armed).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    foreach stage $stages {
        lassign $stage register output master clock
        if {[llength [get_clocks -quiet $clock]] == 0} {
            set options [list -divide_by [expr {$master eq "clk" ? 2 : 1}] -master_clock $master]
            if {[get_property $output lib_pin_name] eq "Q_N"} {
                lappend options -invert
            }
            create_generated_clock -name $clock {*}$options \
                -source [get_property [get_clocks $master] sources] $output
        }
    }
    set_propagated_clock [all_clocks]

    # Cut removal checks on the ripple stages
    # Every divider sits at zero while the reset is asserted, so no stage clock moves, and the first stage
    # edge after the release comes a whole clk period or more later.
    foreach stage $stages {
        set register [lindex $stage 0]
        set_false_path -hold -to [get_pins -of_objects $register -filter "lib_pin_name =~ *SET_B"]
    }
}
