# Start-up figures tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tolerances {
    start_us 1e-3 residual_na 1e-4 start_en_us 1e-3 start_ramp_us 1e-3
    residual_en_na 1e-4 residual_ramp_na 1e-4
}
set start_figures {start_us start_en_us start_ramp_us}

test startup-1.1 {en case starts slower, ramp case leaves more residual} -body {
    set dir [case_dir]
    set answer [cases::startup_case $dir -start_en 40e-6 -start_ramp 25e-6 \
                    -residual_en 0.4e-9 -residual_ramp 0.7e-9]
    check_figures [run_script startup_figures $dir] $answer $tolerances
} -result {}

test startup-1.2 {ramp case starts slower, en case leaves more residual} -body {
    set dir [case_dir]
    set answer [cases::startup_case $dir -start_en 25e-6 -start_ramp 40e-6 \
                    -residual_en 0.7e-9 -residual_ramp 0.4e-9]
    check_figures [run_script startup_figures $dir] $answer $tolerances
} -result {}

test startup-1.3 {start-up beyond the limit is still measured} -body {
    set dir [case_dir]
    set answer [cases::startup_case $dir -start_en 130e-6 -residual_ramp 2.5e-9]
    check_figures [run_script startup_figures $dir] $answer $tolerances
} -result {}

test startup-2.1 {ready high before en} -body {
    set dir [case_dir]
    set answer [cases::startup_case $dir -ready_en before]
    set result [run_script startup_figures $dir]
    concat [check_failure $result {ready rises before en} $start_figures] \
        [check_figures [dict replace $result code 0] $answer {residual_na 1e-4}]
} -result {}

test startup-2.2 {ready rising twice after en} -body {
    set dir [case_dir]
    cases::startup_case $dir -ready_en twice
    check_failure [run_script startup_figures $dir] {rises 2 times in the en case} $start_figures
} -result {}

test startup-2.3 {ready never rising} -body {
    set dir [case_dir]
    cases::startup_case $dir -ready_en never
    check_failure [run_script startup_figures $dir] {rises 0 times in the en case} $start_figures
} -result {}

test startup-2.4 {ready rising under 1 us after the ramp} -body {
    set dir [case_dir]
    cases::startup_case $dir -ready_ramp early
    check_failure [run_script startup_figures $dir] {0.500 us after vdd} $start_figures
} -result {}

test startup-2.5 {ready pulsing during the ramp} -body {
    set dir [case_dir]
    cases::startup_case $dir -ready_ramp glitch
    check_failure [run_script startup_figures $dir] {rises 2 times in the ramp case} $start_figures
} -result {}

test startup-2.7 {ready high only below half of the final supply} -body {
    set dir [case_dir]
    set answer [cases::startup_case $dir -ready_ramp low]
    check_figures [run_script startup_figures $dir] $answer $tolerances
} -result {}

test startup-2.6 {ready falling after it rose} -body {
    set dir [case_dir]
    cases::startup_case $dir -ready_ramp falls
    check_failure [run_script startup_figures $dir] {ready falls at 250.000 us} $start_figures
} -result {}

test startup-3.1 {missing ramp table} -body {
    set dir [case_dir]
    cases::startup_case $dir
    file delete [file join $dir startup_ramp.dat]
    check_failure [run_script startup_figures $dir] {startup_ramp.dat is missing} \
        [concat $start_figures residual_na]
} -result {}

test startup-3.2 {missing column} -body {
    set dir [case_dir]
    cases::startup_case $dir
    cases::drop_column [file join $dir startup_en.dat] isu
    check_failure [run_script startup_figures $dir] {startup_en.dat has no column isu} \
        [concat $start_figures residual_na]
} -result {}

test startup-3.3 {garbled table line} -body {
    set dir [case_dir]
    cases::startup_case $dir
    cases::garble [file join $dir startup_ramp.dat] 4.2e-0.7
    check_failure [run_script startup_figures $dir] {startup_ramp.dat line [0-9]+ is garbled} \
        [concat $start_figures residual_na]
} -result {}

test startup-3.4 {short table line} -body {
    set dir [case_dir]
    cases::startup_case $dir
    set channel [open [file join $dir startup_en.dat] a]
    puts $channel "3.10000000e-04  1.20000000e+00"
    close $channel
    check_failure [run_script startup_figures $dir] {has 2 fields, not 6} \
        [concat $start_figures residual_na]
} -result {}

remove_cases
cleanupTests
