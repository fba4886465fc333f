# Current figures tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test current-1.1 {mean over the last 10 whole cycles} -body {
    set dir [case_dir]
    set answer [cases::current_case $dir]
    check_figures [run_script current_figures $dir] $answer {idd_na 1e-3 cycles 0 f_hz 0.01}
} -result {}

test current-2.1 {current of the wrong sign} -body {
    set dir [case_dir]
    cases::current_case $dir -sign -1.0
    check_failure [run_script current_figures $dir] {not positive} {idd_na}
} -result {}

test current-3.1 {missing table} -body {
    set dir [case_dir]
    check_failure [run_script current_figures $dir] {current.dat is missing} {idd_na}
} -result {}

test current-3.2 {missing column} -body {
    set dir [case_dir]
    cases::current_case $dir
    cases::drop_column [file join $dir current.dat] idd
    check_failure [run_script current_figures $dir] {no column idd} {idd_na}
} -result {}

test current-3.3 {garbled table line} -body {
    set dir [case_dir]
    cases::current_case $dir
    cases::garble [file join $dir current.dat] 0x1F
    check_failure [run_script current_figures $dir] {garbled} {idd_na}
} -result {}

test current-3.4 {too few cycles} -body {
    set dir [case_dir]
    cases::current_case $dir -cycles 9
    check_failure [run_script current_figures $dir] {only 10 rising clk edges} {idd_na}
} -result {}

test current-3.5 {run folder that does not exist} -body {
    check_failure [run_script current_figures [file join [case_dir] absent]] \
        {does not exist} {idd_na}
} -result {}

remove_cases
cleanupTests
