# Layout rule bench tests

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

# Find the Python with KLayout
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    error "PYTHON_EXE is not set, so the rule scripts can't run"
}
set python $env(PYTHON_EXE)

# Write the cases into a fresh folder under the layout build
set case_root [file join $root build layout tests run_rules-[pid]]
file mkdir $case_root
puts "writing layout cases to $case_root"
exec $python [file join tests layout layout_cases.py] write $case_root 2>@1
set tied [file join $case_root tied.gds]

# Write a netlist that defines the given subcircuits
proc netlist {args} {
    global case_root
    set path [file join $case_root cells-[llength $args].spice]
    set channel [open $path w]
    puts $channel "* extracted"
    foreach name $args {
        puts $channel ".subckt $name a b\nr1 a b 1k\n.ends $name"
    }
    close $channel
    return $path
}

# Run the rule bench with an environment and return its exit code, figures and messages
proc run_rules {gds environment} {
    global env
    set names {SIGNOFF_NETLIST PYTHON_EXE}
    foreach name $names {
        if {[info exists env($name)]} {
            set saved($name) $env($name)
        }
        unset -nocomplain env($name)
    }
    foreach {name value} $environment {
        set env($name) $value
    }
    set status [catch {exec [info nameofexecutable] [file join scripts layout run_rules.tcl] $gds 2>@1} output options]

    # Restore the two variables one by one
    # Unsetting the whole env array left them in the environment of the next child.
    foreach name $names {
        unset -nocomplain env($name)
        if {[info exists saved($name)]} {
            set env($name) $saved($name)
        }
    }
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        set output [string trim [regsub {child process exited abnormally$} $output {}]]
    }
    set figures [regexp -all -inline -line {^\w+ = \S+$} $output]
    return [list $code $figures [regexp -all -inline -line {^run_rules: .*$} $output]]
}

test run-rules-1.1 {cell from the netlist, both figures printed} -body {
    lrange [run_rules $tied [list PYTHON_EXE $python SIGNOFF_NETLIST [netlist tied]]] 0 1
} -result {0 {{lu_b_violations = 0} {wide_space_violations = 0}}}

test run-rules-1.2 {without a netlist the single top cell is checked} -body {
    lrange [run_rules $tied [list PYTHON_EXE $python]] 0 1
} -result {0 {{lu_b_violations = 0} {wide_space_violations = 0}}}

test run-rules-2.1 {netlist of another cell fails} -body {
    set result [run_rules $tied [list PYTHON_EXE $python SIGNOFF_NETLIST [netlist other]]]
    list [lindex $result 0] [lindex $result 1] [string match {*could not check*} [lindex $result 2]]
} -result {1 {} 1}

test run-rules-2.2 {netlist of two cells fails before checking} -body {
    set result [run_rules $tied [list PYTHON_EXE $python SIGNOFF_NETLIST [netlist tied other]]]
    list [lindex $result 0] [lindex $result 1] [string match {*2 subcircuits*} [lindex $result 2]]
} -result {1 {} 1}

test run-rules-2.3 {missing GDS fails} -body {
    lrange [run_rules [file join $case_root absent.gds] [list PYTHON_EXE $python]] 0 1
} -result {1 {}}

test run-rules-2.4 {missing PYTHON_EXE fails} -body {
    set result [run_rules $tied {}]
    list [lindex $result 0] [string match {*PYTHON_EXE is not set*} [lindex $result 2]]
} -result {1 1}

file delete -force $case_root
catch {file delete [file dirname $case_root]}
cleanupTests
