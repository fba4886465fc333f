# Test runner

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]

# Collect test files below a folder
proc find_tests {dir} {
    set found [lsort [glob -nocomplain -type f -directory $dir *.test]]
    foreach sub [lsort [glob -nocomplain -type d -directory $dir *]] {
        lappend found {*}[find_tests $sub]
    }
    return $found
}

set passed 0
set failed 0
set misses {}
cd $root

foreach file [find_tests $tests_dir] {
    set name [string range $file [string length $root/] end]
    puts "running $name"
    flush stdout

    # Run each file in its own interpreter and stream its output
    set channel [open |[list [info nameofexecutable] $file -verbose bpse 2>@1] r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                 $line -> total file_passed file_skipped file_failed]} {
            set summary [list $total $file_passed $file_skipped $file_failed]
        }
        if {[regexp {^==== (\S+) .* FAILED$} $line -> test_name]} {
            lappend misses "$name $test_name"
        }
    }
    set crashed [catch {close $channel} message]

    # Count skips and crashes as failures
    if {$summary eq ""} {
        puts "  $name ended without a summary: $message"
        incr failed
        lappend misses "$name (no summary)"
        continue
    }
    lassign $summary total file_passed file_skipped file_failed
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
    if {$file_skipped > 0} {
        lappend misses "$name ($file_skipped skipped)"
    }
    if {$crashed && $file_failed == 0} {
        puts "  $name exited with an error: $message"
        incr failed
        lappend misses "$name (exit status)"
    }
}

if {[llength $misses] > 0} {
    puts "misses:"
    foreach miss $misses {
        puts "  $miss"
    }
}
if {$passed + $failed == 0} {
    puts "no tests found under $tests_dir"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
