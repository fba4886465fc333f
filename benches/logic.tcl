# Wake logic testbench and reset test

set root [pwd]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Check the run folder, the tools and the sources
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set run [file normalize $env(SIGNOFF_DIR)]
set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set cell_models [list $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]

foreach tool {yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
foreach needed [list rtl/wake_logic.sv scripts/logic/synth.tcl model/loop_model.sv \
                    tests/logic/wake_logic_model_tb.sv tests/logic/wake_logic_reset_tb.sv {*}$cell_models] {
    if {![file isfile $needed]} {
        fail "missing $needed"
    }
}
file mkdir $run

# Run one step, echo its output as it comes and return its lines
# Icarus warns once for every edge-sensitive specify path of the cell models that it skips, so those lines
# are kept out of the echo.
proc run_step {name command} {
    puts "logic: $name"
    flush stdout
    if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
        fail "$name could not start: $pipe"
    }
    set lines {}
    while {[gets $pipe line] >= 0} {
        lappend lines $line
        if {![string match {*ifnone with an edge-sensitive path*} $line]} {
            puts "  | $line"
            flush stdout
        }
    }
    if {[catch {close $pipe} message]} {
        fail "$name failed: $message"
    }
    return $lines
}

# Read one figure from the last lines of a test
proc read_figure {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp "^$name (\[0-9\]+)\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        fail "expected one line '$name N' from the test, found [llength $values]"
    }
    return [lindex $values 0]
}

# Synthesise the logic into the run folder
set env(LOGIC_BUILD) $run
run_step "synthesising rtl/wake_logic.sv" [list yosys -q -l $run/synth.log -c scripts/logic/synth.tcl]
if {![file isfile $run/wake_logic.v]} {
    fail "synthesis wrote no $run/wake_logic.v"
}

# Build and run the testbench around the loop model
run_step "compiling the testbench around the loop model" \
    [list iverilog -g2012 -o $run/model_tb.vvp -s wake_logic_model_tb tests/logic/wake_logic_model_tb.sv \
         model/loop_model.sv rtl/wake_logic.sv {*}$cell_models]
set lines [run_step "running the testbench around the loop model" [list vvp -n $run/model_tb.vvp]]
set checks [read_figure $lines checks]
set failures [read_figure $lines failures]
if {$checks == 0} {
    fail "the testbench made no checks"
}

# Build and run the reset test on the synthesised netlist
run_step "compiling the reset test on the netlist" \
    [list iverilog -g2012 -o $run/reset_tb.vvp -s wake_logic_reset_tb tests/logic/wake_logic_reset_tb.sv \
         $run/wake_logic.v {*}$cell_models]
set lines [run_step "running the reset test on the netlist" [list vvp -n $run/reset_tb.vvp]]
set unknown_outputs [read_figure $lines unknown_outputs]

puts "logic: $failures of $checks checks failed, $unknown_outputs unknown output values after reset"
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
