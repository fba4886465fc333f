# Layout rule checks of a drawn block

proc fail {text} {
    puts stderr "run_rules: $text"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/layout/run_rules.tcl BLOCK.gds"
}
set gds [lindex $argv 0]
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    fail "PYTHON_EXE is not set, so the rule scripts can't run"
}

# Take the cell from the extracted netlist
# Under signoff, the rules are checked on the cell whose extraction is signed off, so a GDS whose top cell is
# another block fails instead of passing. Without a netlist the scripts take the single top cell.
set cell_option {}
if {[info exists env(SIGNOFF_NETLIST)]} {
    if {[catch {open $env(SIGNOFF_NETLIST) r} channel]} {
        fail "can't read the netlist: $channel"
    }
    set names [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $channel]]
    close $channel
    set cells [lmap {match name} $names {set name}]
    if {[llength $cells] != 1} {
        fail "$env(SIGNOFF_NETLIST) holds [llength $cells] subcircuits, so the block to check is unknown"
    }
    set cell_option [list --cell [lindex $cells 0]]
    puts stderr "run_rules: checking cell [lindex $cells 0] of $gds"
}

# Run both scripts, each printing its own figure
set failed {}
foreach script {lu_b wide_space} {
    puts stderr "run_rules: running $script"
    if {[catch {exec $env(PYTHON_EXE) [file join scripts rules $script.py] $gds {*}$cell_option 2>@stderr} output]} {
        lappend failed $script
        set output [string trim [regsub {child process exited abnormally$} $output {}]]
    }
    if {$output ne ""} {
        puts $output
    }
}
if {[llength $failed] > 0} {
    fail "[join $failed {, }] could not check $gds"
}
