# Long transients in segments

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval segments {
    variable root [pwd]
    variable ceilings {10n 5n 4n 3n}
    variable first_uic 0
}

# Write the start-up file of ngspice into a folder
proc segments::write_init {folder} {
    set pdk $::env(PDK_ROOT)/ihp-sg13g2
    set channel [open $folder/.spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi $pdk/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $channel
}

# Read the signoff environment of a command bench and prepare its run folder
# Every file given must exist too. Returns the run folder, header, netlist and supply.
proc segments::setup {args} {
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            measure::fail "$key is not set"
        }
    }
    foreach needed [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) {*}$args] {
        if {![file isfile $needed]} {
            measure::fail "$needed is missing"
        }
    }
    set run $::env(SIGNOFF_DIR)
    write_init $run
    return [dict create run $run header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
                vdd [expr {double($::env(SIGNOFF_VDD))}]]
}

# Value of a number with an SI suffix
proc segments::number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        measure::fail "a pwl time is not a plain number: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {double($mantissa) * $scale}]
}

# Expression of a pwl value for ngspice
proc segments::value {text} {
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        return "($inner)"
    }
    return "($text)"
}

# Move the pwl sources of a deck to a segment that starts at t0
# Every point at or after t0 is kept, shifted by t0, and the value at t0 is put first, so each source continues
# where it stood. Only pwl sources may depend on time.
proc segments::shift_sources {text t0} {
    set text [regsub -all {\n\+} $text " "]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*[vi]\S*\s.*\m(pulse|sin|exp|sffm|am|trnoise|trrandom)\s*\(} $line]} {
            measure::fail "only pwl sources can be shifted to a segment: $line"
        }
        if {![regexp -nocase {^(\s*[vi]\S*\s+\S+\s+\S+\s+)pwl\s*\((.*)\)\s*$} $line -> head body]} {
            lappend lines $line
            continue
        }
        set fields [regexp -all -inline {\{[^\}]*\}|[^\s{}]+} $body]
        if {[llength $fields] % 2 != 0 || [llength $fields] < 2} {
            measure::fail "a pwl source has an odd list of points: $line"
        }
        set points {}
        foreach {time level} $fields {
            lappend points [number $time] $level
        }
        set shifted {}
        set previous {}
        foreach {time level} $points {
            if {$time >= $t0} {
                if {[llength $shifted] == 0} {
                    if {$previous eq "" || $time == $t0} {
                        set first [value $level]
                    } else {
                        lassign $previous start from
                        set fraction [expr {($t0 - $start) / ($time - $start)}]
                        set first "[value $from]+([value $level]-[value $from])*$fraction"
                    }
                    lappend shifted 0 "{$first}"
                }
                if {$time > $t0} {
                    lappend shifted [format %.9e [expr {$time - $t0}]] "{[value $level]}"
                }
            }
            set previous [list $time $level]
        }
        if {[llength $shifted] == 0} {
            lappend shifted 0 "{[value [lindex $points end]]}"
        }
        lappend lines "${head}pwl($shifted)"
    }
    return [join $lines \n]
}

# Follow the logic through the rows of a segment
# The logic runs while en and ready are both high, and its bridge switches at 60% of the supply on a rise, so
# the count of its clk edges restarts whenever either is low. The state is the count, the last clk level and
# the levels of wake and preset at the last row.
proc segments::logic_state {header rows vdd state} {
    set high [expr {0.6 * $vdd}]
    foreach column {en ready clk wake preset} {
        set $column [lsearch -exact $header $column]
    }
    lassign $state cycles before
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        set level [lindex $fields $clk]
        if {[lindex $fields $en] < $high || [lindex $fields $ready] < $high} {
            set cycles 0
        } elseif {$before ne "" && $before < $high && $level >= $high} {
            incr cycles
        }
        set before $level
    }
    set wake_bit [expr {[lindex $fields $wake] > 0.5 * $vdd}]
    set preset_bit [expr {[lindex $fields $preset] > 0.5 * $vdd}]
    return [list $cycles $before $wake_bit $preset_bit]
}

# Compile the co-simulated logic to replay its cycles
proc segments::replay_logic {run cycles} {
    variable root
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    set model $run/wake_logic_replay.vvp
    if {[catch {exec iverilog -g2012 -s wake_logic_cosim -P wake_logic_cosim.ReplayCycles=$cycles -o $model \
                    $root/scripts/logic/wake_logic_cosim.sv $root/rtl/wake_logic.sv $cells/sg13g2_stdcell.v \
                    $cells/sg13g2_udp.v 2> $run/replay.log}]} {
        measure::fail "iverilog failed on the replay model, see replay.log"
    }
    set text [measure::slurp $root/build/logic/wake_logic_cosim.spice]
    set count [regsub {sim_args=\["[^"]*"\]} $text "sim_args=\[\"$model\"\]" text]
    if {$count != 1} {
        measure::fail "build/logic/wake_logic_cosim.spice has no single sim_args to point at the replay model"
    }

    set channel [open $run/wake_logic_replay.spice w]
    puts $channel $text
    close $channel
    return $run/wake_logic_replay.spice
}

# Run a deck's transient in segments
# The deck holds the circuit only, and its own .ic lines start the first segment. Each later segment starts
# from the node voltages that the one before wrote (.ic, so the operating point fills in the devices' inner
# nodes), with the deck's pwl sources shifted to its
# start and the co-simulated logic replayed to its cycle count. ngspice 45 restarts a rejected step of the
# kit's OSDI transistors from the failed Newton iterate, where the gate current model can return NaN, so any
# fast edge can stop a long run on 'timestep too small'. A segment that stops is run again from the same
# state with the next step ceiling of the list, and the run fails once every ceiling has stopped. The 10 ns
# ceiling comes first, because the lock bench at typical gave the same figures with it as with 5 ns (locked
# frequency within 0.004%, gap within 0.2 ns) in 10.7 instead of 17 minutes of CPU.
# The first segment runs to FIRST, from the deck's initial conditions alone (uic) if first_uic is set, and the
# others are LENGTH long. Returns the number of segments run again.
# The columns, a list of name and vector pairs, are written to OUTPUT with the time of the whole run. Where a
# column is an expression, SAVES lists the vectors that it needs.
proc segments::run {environment deck stop first length columns output {title "segment"} {saves {}}} {
    variable root
    variable ceilings
    variable first_uic
    set name [file rootname [file tail $::argv0]]
    set run [dict get $environment run]
    set lines [split [string trimright [measure::slurp $deck] \n] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+((circuits|build)/\S+)$} $line -> path]} {
            set line ".include $root/$path"
        }
        lappend body $line
    }
    set body [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [join $body \n]]
    set logic [regexp {build/logic/wake_logic_cosim\.spice} $body]
    set names {}
    set vectors {}
    set lets {}
    foreach {column vector} $columns {
        lappend names $column
        lappend vectors $vector
        lappend lets "let $column = $vector"
    }
    foreach needed {en ready clk wake preset} {
        if {$logic && $needed ni $names} {
            measure::fail "a run with the co-simulated logic must record $needed"
        }
    }

    set starts [list 0.0]
    for {set t0 $first} {$t0 < $stop - 1e-12} {set t0 [expr {$t0 + $length}]} {
        lappend starts $t0
    }
    set segments [llength $starts]
    set rows {}
    set logic_state {0 {} 0 1}
    set retries 0
    for {set index 0} {$index < $segments} {set index [expr {$index + 1}]} {
        set t0 [lindex $starts $index]
        set span [expr {[lindex [concat $starts $stop] [expr {$index + 1}]] - $t0}]
        set text [shift_sources $body $t0]
        if {$index > 0} {
            regsub -all -line {^\.ic .*$} $text {} text
            append text "\n.include state_[expr {$index - 1}].ic"
            if {$logic} {
                lassign $logic_state cycles level wake preset
                if {$wake || $preset} {
                    measure::fail [format "segment %d would start with wake %d and preset %d, but the bridge\
                        starts the logic's outputs low" $index $wake $preset]
                }
                set replay [replay_logic $run $cycles]
                set text [string map [list $root/build/logic/wake_logic_cosim.spice $replay] $text]
                puts [format "%s: segment %d replays %d logic cycles" $name $index $cycles]
            }
        }

        set done 0
        foreach ceiling $ceilings {
            set channel [open $run/segment.sp w]
            puts $channel "$title $index"
            puts $channel ".include [dict get $environment header]"
            puts $channel ".include [dict get $environment netlist]"
            puts $channel $text
            puts $channel ".control
set num_threads=1
save [join [expr {[llength $saves] ? $saves : $vectors}]]
tran 20n [format %.6e $span] 0 $ceiling[expr {$index == 0 && $first_uic ? " uic" : ""}]
wrnodev state_$index.ic
set wr_singlescale
set wr_vecnames
[join $lets \n]
wrdata segment_$index.dat [join $names]
.endc
.end"
            close $channel
            set here [pwd]
            cd $run
            set failed [catch {exec ngspice -b segment.sp > segment_$index.log 2> segment_$index.err}]
            cd $here
            set errors [measure::slurp $run/segment_$index.err]
            if {[regexp {Timestep too small; time = (\S+),} $errors -> stop_time]} {
                puts [format "%s: segment %d stopped at %.3f us with a %s ceiling, running it again" $name $index \
                          [expr {1e6 * ($t0 + $stop_time)}] $ceiling]
                incr retries
                continue
            }
            if {$failed || [regexp -line {(?i)^\s*error.*$} $errors line]} {
                measure::fail "segment $index failed, see segment_$index.log and segment_$index.err"
            }
            set done 1
            break
        }
        if {!$done} {
            measure::fail "segment $index stopped with every ceiling of {$ceilings}"
        }

        # Append the segment on the time of the whole run
        set data [split [string trim [measure::slurp $run/segment_$index.dat]] \n]
        set header [regexp -all -inline {\S+} [lindex $data 0]]
        set added {}
        foreach line [lrange $data [expr {$index == 0 ? 1 : 2}] end] {
            set fields [regexp -all -inline {\S+} $line]
            lset fields 0 [format %.9e [expr {[lindex $fields 0] + $t0}]]
            lappend added [join $fields " "]
        }
        lappend rows {*}$added
        if {$logic} {
            set logic_state [logic_state $header $added [dict get $environment vdd] $logic_state]
        }
        puts [format "%s: %.0f us done" $name [expr {1e6 * ($t0 + $span)}]]
        flush stdout
    }
    set channel [open $run/$output w]
    puts $channel [join $header]
    puts $channel [join $rows \n]
    close $channel
    return $retries
}
