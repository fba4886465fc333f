# Loop model runs

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts loop_parameters.tcl]
source [file join [file dirname [file normalize [info script]]] segments.tcl]

namespace eval runs {
    variable root [pwd]
    variable name [file rootname [file tail $::argv0]]
    variable converter {}
}

# Read the signoff environment
proc runs::environment {} {
    variable name
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            measure::fail "$key is not set"
        }
    }
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
        if {![file isfile $path]} {
            measure::fail "$path is missing"
        }
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        measure::fail "run folder $::env(SIGNOFF_DIR) does not exist"
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            measure::fail "$tool is not installed"
        }
    }
    return [dict create run $::env(SIGNOFF_DIR) header $::env(SIGNOFF_HEADER) \
                netlist $::env(SIGNOFF_NETLIST) vdd [expr {double($::env(SIGNOFF_VDD))}]]
}

# Copy a deck into the run folder with the corner's header and netlist
# Includes of the project's own files are made absolute, because ngspice runs in the run folder.
proc runs::write_deck {source target environment} {
    variable root
    set lines [split [string trimright [measure::slurp $source] \n] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+((circuits|build)/\S+)$} $line -> path]} {
            set line ".include $root/$path"
        }
        lappend body $line
    }
    set channel [open [dict get $environment run]/$target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [dict get $environment header]"
    puts $channel ".include [dict get $environment netlist]"
    puts $channel [join $body \n]
    close $channel
}

# Run one deck and return its standard output
# A deck that stops early or whose measures fail leaves its figures out, so every error voids the run.
proc runs::ngspice {deck environment} {
    variable name
    set run [dict get $environment run]
    set stem [file rootname $deck]
    puts "$name: running $deck"
    flush stdout
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $deck > $stem.log 2> $stem.err} message]
    cd $here
    set text [measure::slurp $run/$stem.log]
    set errors [measure::slurp $run/$stem.err]
    if {$failed} {
        measure::fail "ngspice failed on $deck, see $stem.log and $stem.err"
    }
    if {[regexp -line {(?i)^.*(timestep too small|simulation\(s\) aborted|^\s*error|measure.*fail).*$} \
             "$text\n$errors" line]} {
        measure::fail "$deck did not finish cleanly: [string trim $line]"
    }
    return $text
}

# Simulate the blocks and gather the model's parameters
# The converter comes first because its charge sets the lock frequency, at which the ring gives vctrl, and the
# amplifier is then biased at that vctrl.
proc runs::parameters {environment} {
    variable root
    variable name
    set run [dict get $environment run]
    set vdd [dict get $environment vdd]
    segments::write_init $run

    # Converter charge and its two poles
    write_deck $root/model/parameters/converter.sp converter.sp $environment
    variable converter [loop::converter_parameters [ngspice converter.sp $environment]]

    # Ring frequency against vctrl
    write_deck $root/model/parameters/ring.sp ring.sp $environment
    ngspice ring.sp $environment
    set table [measure::read_table $run/ring.dat {time ck}]
    set crossings [measure::crossings [dict get $table time] [dict get $table ck] [expr {$vdd / 2.0}] rise]
    set levels [loop::ring_levels $crossings $vdd]
    set target [loop::lock_frequency $converter 0.0]
    set ring [loop::ring_parameters $levels $target]
    foreach entry $levels {
        lassign $entry level frequency
        puts [format "%s: ring at %.3f V: %s" $name $level \
                  [expr {$frequency eq "" ? "no whole period" : [format "%.4g Hz" $frequency]}]]
    }

    # Amplifier at the lock level of vctrl
    set channel [open $run/levels.inc w]
    puts $channel [format ".param vlock=%.6f" [dict get $ring vlock]]
    close $channel
    write_deck $root/model/parameters/amplifier.sp amplifier.sp $environment
    set amplifier [loop::amplifier_parameters [ngspice amplifier.sp $environment]]

    # Combine
    set parameters [dict create vdd $vdd]
    foreach key {vref charge_rate vend_offset pole_s pole_hold} {
        dict set parameters $key [dict get $converter $key]
    }
    foreach key {ring_floor ring_top ring_v1 ring_f1 ring_v2 ring_f2} {
        dict set parameters $key [dict get $ring $key]
    }
    foreach key {gm_per_cl slew offset preset_level} {
        dict set parameters $key [dict get $amplifier $key]
    }
    dict set parameters ready_delay [dict get $converter ready_delay_s]
    foreach key {r_ohm c_f f1_hz} {
        puts [format "%s: %s %.6g" $name $key [dict get $converter $key]]
    }
    puts [format "%s: vctrl at lock %.4f V" $name [dict get $ring vlock]]
    loop::write_parameters $run/loop.par $parameters
    return $parameters
}

# Compile and run the model's lock bench
proc runs::model {environment} {
    variable root
    variable name
    set run [dict get $environment run]
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    set sources [list $root/model/loop_model.sv $root/model/loop_bench.sv $root/rtl/wake_logic.sv \
                     $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]
    foreach path $sources {
        if {![file isfile $path]} {
            measure::fail "$path is missing"
        }
    }
    puts "$name: compiling the loop model"
    flush stdout
    if {[catch {exec iverilog -g2012 -s loop_bench -o $run/loop_bench.vvp {*}$sources 2> $run/iverilog.log}]} {
        measure::fail "iverilog failed, see iverilog.log"
    }
    puts "$name: running the loop model"
    flush stdout
    set here [pwd]
    cd $run
    set failed [catch {exec vvp -n loop_bench.vvp +loop_parameters=loop.par +trace=model_trace.dat \
                           > model.log 2>@1} message]
    cd $here
    set text [measure::slurp $run/model.log]
    if {$failed || [regexp -line {(?i)^.*(fatal|error).*$} $text line]} {
        measure::fail "the loop model failed: [string trim [lindex [split [string trim $text] \n] end]]"
    }
    return [loop::model_figures $text]
}
