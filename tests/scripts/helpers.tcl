# Measurement script test helpers

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests cases make_cases.tcl]
cd $root

# Make a fresh case folder under build
set case_root [file join $root build tests [file rootname [file tail [info script]]]-[pid]]
set case_count 0
proc case_dir {} {
    global case_root case_count
    set dir [file join $case_root [incr case_count]]
    file mkdir $dir
    return $dir
}

# Remove the case folders
proc remove_cases {} {
    global case_root
    file delete -force $case_root
}

# Run a script on a case folder
proc run_script {name dir} {
    global root
    set ::env(SIGNOFF_DIR) $dir
    set error_file $dir.stderr
    set status [catch {
        exec [info nameofexecutable] [file join scripts $name.tcl] 2> $error_file
    } output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            set code -1
            set output ""
        }
    }
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    return [dict create code $code stdout $output stderr $errors]
}

# Parse the figures of a run
proc figures {result} {
    set values [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Compare figures against the known answer
#
# Returns an empty string when the run passed and every named figure lies
# within its tolerance, otherwise a list of the differences.
proc check_figures {result answer tolerances} {
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]: [string trim [dict get $result stderr]]"
    }
    set values [figures $result]
    dict for {name tolerance} $tolerances {
        set expected [dict get $answer $name]
        if {![dict exists $values $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $values $name] - $expected) > $tolerance} {
            lappend problems "$name = [dict get $values $name], expected $expected"
        }
    }
    return $problems
}

# Check that a run failed for the expected reason
#
# Returns an empty string when the run exited non-zero with a message on
# stderr that matches pattern and printed none of the forbidden figures.
proc check_failure {result pattern {forbidden {}}} {
    set problems {}
    if {[dict get $result code] <= 0} {
        lappend problems "exit [dict get $result code], expected failure"
    }
    if {![regexp -nocase -- $pattern [dict get $result stderr]]} {
        lappend problems "stderr does not match '$pattern': [string trim [dict get $result stderr]]"
    }
    if {[regexp {internal error} [dict get $result stderr]]} {
        lappend problems "internal error: [string trim [dict get $result stderr]]"
    }
    set values [figures $result]
    foreach name $forbidden {
        if {[dict exists $values $name]} {
            lappend problems "$name printed"
        }
    }
    return $problems
}
