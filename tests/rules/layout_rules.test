# Layout rule script tests

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts helpers.tcl]

# Find the Python with KLayout
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so the rule scripts can't run"
    }
    return $::env(PYTHON_EXE)
}

# Write the rule cases once
proc rule_cases {} {
    global rule_case_dir
    if {![info exists rule_case_dir]} {
        set dir [case_dir]
        puts "writing rule cases to $dir"
        exec [python] [file join tests cases make_rule_cases.py] $dir 2>@1
        set rule_case_dir $dir
    }
    return $rule_case_dir
}

# Give the path of a case
proc case_file {name} {
    return [file join [rule_cases] $name.gds]
}

# Run a rule script on a GDS file
proc run_rule {script gds args} {
    set error_file [file join [case_dir] stderr]
    set status [catch {
        exec [python] [file join scripts rules $script.py] $gds {*}$args 2> $error_file
    } output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            error "$script.py did not run: $output"
        }
    }
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    return [dict create code $code stdout $output stderr $errors]
}

# Compare the violation count with the known answer
#
# The count on stdout and the violation lines on stderr must both match.
proc check_count {script case expected args} {
    set figure ${script}_violations
    set result [run_rule $script [case_file $case] {*}$args]
    set problems [check_figures $result [dict create $figure $expected] [dict create $figure 0]]
    set lines [regexp -all -line {^\w+: violation } [dict get $result stderr]]
    if {$lines != $expected} {
        lappend problems "$lines violation lines, expected $expected"
    }
    return $problems
}

test rules-1.1 {0.22 um beside a 0.31 um Metal1 line passes} -body {
    check_count wide_space m1_e_keep 0
} -result {}

test rules-1.2 {0.21 um beside a 0.31 um Metal1 line fails} -body {
    check_count wide_space m1_e_break 1
} -result {}

test rules-1.3 {0.19 um beside a 0.30 um Metal1 line passes} -body {
    check_count wide_space m1_e_narrow 0
} -result {}

test rules-1.4 {Metal1 run of exactly 1 um passes, 1.01 um fails} -body {
    concat [check_count wide_space m1_e_run_keep 0] [check_count wide_space m1_e_run_break 1]
} -result {}

test rules-1.5 {Metal1 beside a 10.1 um line, 0.6 um passes and 0.59 um fails} -body {
    concat [check_count wide_space m1_f_keep 0] [check_count wide_space m1_f_break 1]
} -result {}

test rules-1.6 {Metal1 0.3 um beside a 10 um line passes} -body {
    check_count wide_space m1_f_narrow 0
} -result {}

test rules-1.7 {Metal1 0.3 um beside a 10.1 um line, 10 um run passes and 10.01 um fails} -body {
    concat [check_count wide_space m1_f_run_keep 0] [check_count wide_space m1_f_run_break 1]
} -result {}

test rules-2.1 {0.24 um beside a 0.4 um Metal2 line with a 2 um run passes} -body {
    check_count wide_space m2_e_keep 0
} -result {}

test rules-2.2 {0.23 and 0.20 um beside a 0.4 um Metal2 line with a 2 um run fail} -body {
    concat [check_count wide_space m2_e_break_023 1] [check_count wide_space m2_e_break_020 1]
} -result {}

test rules-2.3 {0.23 um beside a 0.35 um line and 0.21 um beside a 0.39 um line pass} -body {
    concat [check_count wide_space m2_e_narrow_035 0] [check_count wide_space m2_e_narrow_039 0]
} -result {}

test rules-2.4 {0.20 um beside a 0.4 um Metal2 line with a 0.5 or 1 um run passes} -body {
    concat [check_count wide_space m2_e_run_050 0] [check_count wide_space m2_e_run_100 0]
} -result {}

test rules-2.5 {Metal2 beside a 10.1 um line, 0.6 um passes and 0.59 um fails} -body {
    concat [check_count wide_space m2_f_keep 0] [check_count wide_space m2_f_break 1]
} -result {}

test rules-2.6 {two wide lines facing each other count once} -body {
    check_count wide_space m2_two_wide 1
} -result {}

test rules-2.7 {notch between a wide and a narrow arm of one polygon fails} -body {
    check_count wide_space m2_notch 1
} -result {}

test rules-2.8 {line wide over 0.8 um only passes beside a long neighbour} -body {
    check_count wide_space m2_short_wide 0
} -result {}

test rules-2.9 {wide line placed twice from a subcell, once rotated} -body {
    check_count wide_space m2_placed 2
} -result {}

test rules-3.1 {0.23 um beside a 0.4 um line fails on Metal3, Metal4 and Metal5} -body {
    concat [check_count wide_space m3_e_break 1] [check_count wide_space m4_e_break 1] \
        [check_count wide_space m5_e_break 1]
} -result {}

test rules-3.2 {Metal4 0.59 um beside a 10.1 um line fails} -body {
    check_count wide_space m4_f_break 1
} -result {}

test rules-4.1 {TopMetal2 beside a 5.1 um line, 5.0 um passes and 4.9 um fails} -body {
    concat [check_count wide_space tm2_keep 0] [check_count wide_space tm2_break 1]
} -result {}

test rules-4.2 {TopMetal2 4.0 um beside a 5.0 um line passes} -body {
    check_count wide_space tm2_narrow 0
} -result {}

test rules-4.3 {TopMetal2 run of exactly 50 um passes, 50.1 um fails} -body {
    concat [check_count wide_space tm2_run_keep 0] [check_count wide_space tm2_run_break 1]
} -result {}

test rules-4.4 {exactly three wide-line breaks among passing pairs} -body {
    check_count wide_space wide_three 3
} -result {}

test rules-4.5 {layout without metal gives no figure} -body {
    check_failure [run_rule wide_space [case_file no_metal]] {none of the checked metals} wide_space_violations
} -result {}

test rules-5.1 {N+ strip whose far end is 19 or 20 um from a tie passes} -body {
    concat [check_count lu_b lu_keep_19 0] [check_count lu_b lu_keep_20 0]
} -result {}

test rules-5.2 {N+ strip whose far end is 21 um from the only tie fails} -body {
    check_count lu_b lu_break_21 1
} -result {}

test rules-5.3 {N+ inside NWell is ignored} -body {
    check_count lu_b lu_nwell_nplus 0
} -result {}

test rules-5.4 {tie inside NWell does not count} -body {
    check_count lu_b lu_nwell_tie 1
} -result {}

test rules-5.5 {distance off a tie corner is Euclidean, 19.80 um passes and 20.22 um fails} -body {
    concat [check_count lu_b lu_diagonal_keep 0] [check_count lu_b lu_diagonal_break 1]
} -result {}

test rules-5.6 {exactly three N+ areas beyond reach} -body {
    check_count lu_b lu_three 3
} -result {}

test rules-5.7 {every N+ area fails without a tie, none without N+} -body {
    concat [check_count lu_b lu_no_tie 2] [check_count lu_b lu_ties_only 0]
} -result {}

test rules-5.8 {layout without Activ gives no figure} -body {
    check_failure [run_rule lu_b [case_file no_activ]] {no Activ} lu_b_violations
} -result {}

test rules-6.1 {missing GDS} -body {
    set gds [file join [rule_cases] absent.gds]
    concat [check_failure [run_rule wide_space $gds] {is missing} wide_space_violations] \
        [check_failure [run_rule lu_b $gds] {is missing} lu_b_violations]
} -result {}

test rules-6.2 {text file under a GDS name} -body {
    set gds [case_file garbled]
    concat [check_failure [run_rule wide_space $gds] {not a GDS file} wide_space_violations] \
        [check_failure [run_rule lu_b $gds] {not a GDS file} lu_b_violations]
} -result {}

test rules-6.3 {GDS cut short} -body {
    set gds [case_file truncated]
    concat [check_failure [run_rule wide_space $gds] {garbled} wide_space_violations] \
        [check_failure [run_rule lu_b $gds] {garbled} lu_b_violations]
} -result {}

test rules-6.4 {GDS without cells} -body {
    set gds [case_file no_cells]
    concat [check_failure [run_rule wide_space $gds] {no top cell} wide_space_violations] \
        [check_failure [run_rule lu_b $gds] {no top cell} lu_b_violations]
} -result {}

test rules-6.5 {two top cells need a choice} -body {
    set gds [case_file two_tops]
    concat [check_failure [run_rule wide_space $gds] {2 top cells \(alpha, beta\)} wide_space_violations] \
        [check_failure [run_rule lu_b $gds] {2 top cells \(alpha, beta\)} lu_b_violations]
} -result {}

test rules-6.6 {top cell chosen with --cell} -body {
    concat [check_count wide_space two_tops 1 --cell alpha] [check_count wide_space two_tops 0 --cell beta] \
        [check_count lu_b two_tops 1 --cell alpha] [check_count lu_b two_tops 0 --cell beta]
} -result {}

test rules-6.7 {unknown cell} -body {
    set gds [case_file two_tops]
    concat [check_failure [run_rule wide_space $gds --cell nocell] {has no cell nocell} wide_space_violations] \
        [check_failure [run_rule lu_b $gds --cell nocell] {has no cell nocell} lu_b_violations]
} -result {}

remove_cases
cleanupTests
