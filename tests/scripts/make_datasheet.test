# Datasheet generator tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Run the generator on a run folder into a case folder
proc generate {run} {
    set out [case_dir]
    set status [catch {exec [info nameofexecutable] doc/datasheet/make_datasheet.tcl -out $out $run test 2>@1} \
                    output]
    return [list $status $output [glob -nocomplain -directory $out *]]
}

test datasheet-1.1 {missing run folder fails and writes nothing} -body {
    lassign [generate [file join [case_dir] missing]] status output written
    list $status [regexp {run folder .* is missing} $output] $written
} -result {1 1 {}}

test datasheet-1.2 {garbled values fail and write nothing} -body {
    set run [case_dir]
    file mkdir $run/spec
    set channel [open $run/spec/values.csv w]
    puts $channel "row,where,value,unit,netlist\nfreq_typ,typ,1.2.3,%,schematic"
    close $channel
    lassign [generate $run] status output written
    list $status [expr {[string length $output] > 0}] $written
} -result {1 1 {}}

remove_cases
cleanupTests
