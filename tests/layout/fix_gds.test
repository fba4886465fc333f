# GDS fix-up tests

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

# Find the Python with KLayout
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so the fix-up can't run"
    }
    return $::env(PYTHON_EXE)
}

# Write the cases into a fresh folder under the layout build
set case_root [file join $root build layout tests fix_gds-[pid]]
file mkdir $case_root
puts "writing fix-up cases to $case_root"
exec [python] [file join tests layout layout_cases.py] write $case_root 2>@1

# Copy a case so that each test mends its own file
set copy_count 0
proc case_copy {name} {
    global case_root copy_count
    set path [file join $case_root [incr copy_count]-$name.gds]
    file copy [file join $case_root $name.gds] $path
    return $path
}

# Run the fix-up and return its exit code and messages
proc fix {args} {
    set status [catch {exec [python] [file join scripts layout fix_gds.py] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "fix_gds.py did not run: $output"
        }
        set code [lindex $error_code 2]
        set output [string trim [regsub {child process exited abnormally$} $output {}]]
    }
    return [dict create code $code output $output]
}

# List the nSD and EXTBlock polygons of a GDS
proc marker_layers {path} {
    return [split [exec [python] [file join tests layout layout_cases.py] report $path] \n]
}

# Read a file as bytes
proc contents {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

test fix-1.1 {rhigh cell gets nSD and EXTBlock over its ends and body grown by 0.18 um} -body {
    set gds [case_copy with_rhigh]
    set result [fix $gds]
    list [dict get $result code] [marker_layers $gds]
} -result {0 {{rhigh_A1B2C3 nSD -0.180 -0.180 0.680 20.900 18.1288} {rhigh_A1B2C3 EXTBlock -0.180 -0.180 0.680 20.900 18.1288}}}

test fix-1.2 {fix-up names the mended cell} -body {
    dict get [fix [case_copy with_rhigh]] output
} -match glob -result {*rhigh_A1B2C3: added nSD and EXTBlock*}

test fix-1.3 {second run leaves the mended file unchanged} -body {
    set gds [case_copy with_rhigh]
    fix $gds
    set first [contents $gds]
    set result [fix $gds]
    list [dict get $result code] [expr {[contents $gds] eq $first}] \
        [string match {*already mended*} [dict get $result output]]
} -result {0 1 1}

test fix-1.4 {output option leaves the input as it was} -body {
    set gds [case_copy with_rhigh]
    set before [contents $gds]
    set output [file join $case_root mended.gds]
    set result [fix $gds -o $output]
    list [dict get $result code] [expr {[contents $gds] eq $before}] [llength [marker_layers $output]]
} -result {0 1 2}

test fix-2.1 {GDS without rhigh is unchanged byte for byte} -body {
    set gds [case_copy without_rhigh]
    set before [contents $gds]
    set result [fix $gds]
    list [dict get $result code] [expr {[contents $gds] eq $before}] [marker_layers $gds]
} -result {0 1 {}}

test fix-3.1 {missing GDS fails} -body {
    set result [fix [file join $case_root absent.gds]]
    list [expr {[dict get $result code] != 0}] [string match {*absent.gds is missing*} [dict get $result output]]
} -result {1 1}

test fix-3.2 {text file under a GDS name fails} -body {
    set result [fix [file join $case_root garbled.gds]]
    list [expr {[dict get $result code] != 0}] [string match {*not a GDS file*} [dict get $result output]]
} -result {1 1}

file delete -force $case_root
catch {file delete [file dirname $case_root]}
cleanupTests
