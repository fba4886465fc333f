# Timing copy tests

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Read the device lines of one subcircuit
proc devices {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $name (.*)\$" $text -> ports]} {
        error "no subcircuit $name in [file tail $path]"
    }
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name " $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp {^x} $line]} {
            lappend lines [lsearch -all -inline -not -exact [regexp -all -inline {\S+} $line] mm_ok=0]
        }
    }
    if {[llength $lines] == 0} {
        error "subcircuit $name in [file tail $path] has no devices"
    }
    return [list [regexp -all -inline {\S+} $ports] $lines]
}

test timing-copy-1.1 {resistor copy has the devices of the timing resistor} -body {
    expr {[devices $root/circuits/reference.spice timing_resistor]
          eq [devices $root/circuits/timing_copy.spice timing_resistor_copy]}
} -result 1

test timing-copy-1.2 {capacitor copy has the devices of the timing capacitor} -body {
    expr {[devices $root/circuits/converter.spice timing_capacitor]
          eq [devices $root/circuits/timing_copy.spice timing_capacitor_copy]}
} -result 1

test timing-copy-2.1 {a missing subcircuit is an error} -body {
    devices $root/circuits/timing_copy.spice timing_inductor
} -returnCodes error -result {no subcircuit timing_inductor in timing_copy.spice}

cleanupTests
