# Wake logic flow

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set libraries {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
set cores 2

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/flow/run_flow.tcl FOLDER"
    exit 2
}
set run [file normalize [lindex $argv 0]]

# Stop with a message
proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

# Run a command into a log and report its time
proc run_logged {label log args} {
    set start [clock milliseconds]
    puts "run_flow: $label"
    flush stdout
    if {[catch {exec {*}$args > $log 2>@1}]} {
        fail "$label failed, see $log"
    }
    puts [format "run_flow: %s done in %.1f s" $label [expr {([clock milliseconds] - $start) / 1000.0}]]
    flush stdout
}

# Read a file whole
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists env($variable)] || ![file isdirectory $env($variable)]} {
        fail "$variable does not name a folder"
    }
}
set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set typical_lib $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $cells/spice/sg13g2_stdcell.spice
file mkdir $run

# Synthesise from the RTL
# The project's synthesis script works from the current folder, so it runs in a folder of its own that
# links the RTL, and writes the netlist below it.
set synth $run/synth
file delete -force $synth
file mkdir $synth
file link -symbolic $synth/rtl $root/rtl
cd $synth
run_logged "synthesis" $synth/yosys.log yosys -q -l $synth/synth.log -c $root/scripts/logic/synth.tcl
set netlist $synth/build/logic/wake_logic.v
if {![file isfile $netlist]} {
    fail "synthesis wrote no $netlist"
}

# Run the stock flow in one call
# The flow runs from the run folder, so that nothing lands in FLOW_HOME. A call for each stage would redo
# every stage before it, so the stages are reported from the log as they start.
cd $run
foreach folder {objects results logs reports} {
    file delete -force $run/$folder
}
set make [list make -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$run \
    OBJECTS_DIR=$run/objects RESULTS_DIR=$run/results LOG_DIR=$run/logs REPORTS_DIR=$run/reports \
    WAKE_NETLIST=$netlist NUM_CORES=$cores finish]
set start [clock milliseconds]
set log [open $run/flow.log w]
set pipe [open |[concat $make [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
        puts [format "run_flow: %6.1f s  %s" [expr {([clock milliseconds] - $start) / 1000.0}] $stage]
        flush stdout
    }
}
close $log
if {[catch {close $pipe}]} {
    fail "the flow failed, see $run/flow.log"
}
puts [format "run_flow: flow done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
foreach needed {6_final.odb 6_final.v 6_final.def 6_final.spef 6_final.gds} {
    if {![file isfile $run/results/$needed]} {
        fail "the flow wrote no results/$needed"
    }
}

# Time the routed block at each corner alone
# One session per corner keeps a divided clock's latency from mixing the corners.
set env(WAKE_RESULTS) $run/results
set env(WAKE_SDC_FILE) $root/flow/constraint.sdc
dict for {corner library} $libraries {
    set env(WAKE_CORNER) $corner
    set env(WAKE_LIB) $cells/lib/$library
    set env(WAKE_REPORT) $run/reports/6_timing_$corner.rpt
    run_logged "timing at $corner" $run/logs/6_timing_$corner.log \
        openroad -no_init -no_splash -threads 1 -exit $root/scripts/flow/corner_timing.tcl
}

# Convert the routed netlist to JSON
set json $run/wake_logic_routed.json
run_logged "routed netlist to JSON" $run/logs/routed_json.log yosys -q -p \
    "read_liberty -lib $typical_lib; read_verilog $run/results/6_final.v; hierarchy -top wake_logic;\
     write_json $json"

# Order the ports as the RTL declares them, buses from the top bit down
# The flow's netlist lists them in an order of its own, so the synthesised netlist gives the order.
set verilog [slurp $netlist]
if {![regexp {module\s+wake_logic\s*\(([^)]*)\)} $verilog -> header]} {
    fail "no wake_logic module in $netlist"
}
set ports {}
foreach port [split [string map {, " "} $header]] {
    if {$port eq ""} {
        continue
    }
    if {[regexp "(?:input|output|inout)\\s*\\\[(\\d+):(\\d+)\\\]\\s*$port\\s*;" $verilog -> top bottom]} {
        for {set bit $top} {$bit >= $bottom} {incr bit -1} {
            lappend ports $port$bit
        }
    } else {
        lappend ports $port
    }
}

# Write the cells as SPICE
set spice $run/wake_logic_routed.spice
run_logged "routed netlist to SPICE" $run/logs/routed_spice.log \
    python3 $root/scripts/logic/netlist_to_spice.py $json $cell_spice $spice.body --ports $ports

# Count the cells that the netlist leaves out
# The flow's netlist drops the physical-only cells. Each must be empty in the kit's SPICE, so that leaving
# it out of the deck drops no device.
set placed {}
set def [slurp $run/results/6_final.def]
if {![regexp {COMPONENTS \d+ ;(.*)END COMPONENTS} $def -> components]} {
    fail "no COMPONENTS in results/6_final.def"
}
foreach {-> master} [regexp -all -inline -- {-\s+\S+\s+(\S+)} $components] {
    dict incr placed $master
}
set kept {}
set verilog [slurp $run/results/6_final.v]
foreach {-> master} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s+\S+\s*\(} $verilog] {
    dict incr kept $master
}
set bodies {}
set subckt ""
foreach line [split [slurp $cell_spice] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt]} {
        dict set bodies $subckt {}
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set subckt ""
    } elseif {$subckt ne ""} {
        dict lappend bodies $subckt $line
    }
}
set left_out {}
dict for {master count} $placed {
    set missing [expr {$count - ([dict exists $kept $master] ? [dict get $kept $master] : 0)}]
    if {$missing == 0} {
        continue
    }
    if {![dict exists $bodies $master]} {
        fail "$master is left out of the netlist and has no subcircuit in the kit's SPICE"
    }
    foreach line [dict get $bodies $master] {
        if {[regexp {^\s*[A-Za-z]} $line]} {
            fail "$master is left out of the netlist but holds devices ($line)"
        }
    }
    lappend left_out "$master x $missing"
}

# Put the list of what was left out under the title
set lines [split [string trimright [slurp $spice.body]] \n]
set note [list "* Routed by the stock OpenROAD flow. Left out, since their kit subcircuits hold no device:"]
if {[llength $left_out] == 0} {
    set note [list "* Routed by the stock OpenROAD flow. No cell of the layout is left out."]
} else {
    lappend note "* [join $left_out {, }]"
}
set channel [open $spice w]
puts $channel [join [concat [lrange $lines 0 0] $note [lrange $lines 1 end]] \n]
close $channel
file delete $spice.body
puts "run_flow: wrote $spice"
