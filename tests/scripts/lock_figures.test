# Lock figures tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tolerances {freq_hz 0.01 freq_error_pct 1e-4 lock_us 1e-3 gap_ns 0.05 missed_phases 0}

test lock-1.1 {frequency step with the shorter gap from p1 to p2} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -gap12 35e-9 -gap21 60e-9]
    check_figures [run_script lock_figures $dir] $answer $tolerances
} -result {}

test lock-1.2 {frequency step with the shorter gap from p2 to p1} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -gap12 60e-9 -gap21 35e-9]
    check_figures [run_script lock_figures $dir] $answer $tolerances
} -result {}

test lock-1.3 {overlapping phases give a negative gap} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -gap12 60e-9 -gap21 -5e-9]
    check_figures [run_script lock_figures $dir] $answer {gap_ns 0.05}
} -result {}

test lock-1.4 {frequency above 1/(RC) gives a negative error} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -r_ohm 4.9e6 -c_f 2e-12]
    check_figures [run_script lock_figures $dir] $answer {freq_error_pct 1e-4}
} -result {}

test lock-1.5 {lock just inside the latest allowed instant} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -slow_cycles 93]
    check_figures [run_script lock_figures $dir] $answer $tolerances
} -result {}

test lock-2.1 {late lock prints only the gap} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -slow_cycles 94]
    set result [run_script lock_figures $dir]
    concat [check_failure $result {no lock figure} {freq_hz freq_error_pct lock_us}] \
        [check_figures [dict replace $result code 0] $answer {gap_ns 0.05}]
} -result {}

test lock-2.2 {clock that stops before t_stop} -body {
    set dir [case_dir]
    cases::lock_case $dir -clock_stop 1.2e-3
    check_failure [run_script lock_figures $dir] {clk stops} {freq_hz lock_us}
} -result {}

test lock-2.3 {enable that never rises} -body {
    set dir [case_dir]
    cases::lock_case $dir -t_en none
    check_failure [run_script lock_figures $dir] {en never rises} {freq_hz lock_us}
} -result {}

test lock-2.4 {too few clock edges} -body {
    set dir [case_dir]
    cases::lock_case $dir -clock_stop 200e-6
    check_failure [run_script lock_figures $dir] {edges} {freq_hz lock_us}
} -result {}

test lock-3.1 {missing table} -body {
    set dir [case_dir]
    cases::lock_case $dir
    file delete [file join $dir lock.dat]
    check_failure [run_script lock_figures $dir] {lock.dat is missing} {freq_hz gap_ns}
} -result {}

test lock-3.2 {missing parameter file} -body {
    set dir [case_dir]
    cases::lock_case $dir
    file delete [file join $dir lock.par]
    check_failure [run_script lock_figures $dir] {lock.par is missing} {freq_hz gap_ns}
} -result {}

test lock-3.3 {missing column} -body {
    set dir [case_dir]
    cases::lock_case $dir
    cases::drop_column [file join $dir lock.dat] p2
    check_failure [run_script lock_figures $dir] {no column p2} {freq_hz gap_ns}
} -result {}

test lock-3.4 {garbled table line} -body {
    set dir [case_dir]
    cases::lock_case $dir
    cases::garble [file join $dir lock.dat]
    check_failure [run_script lock_figures $dir] {garbled} {freq_hz gap_ns}
} -result {}

test lock-3.5 {garbled parameter line} -body {
    set dir [case_dir]
    cases::lock_case $dir
    cases::garble [file join $dir lock.par] 5.01meg
    check_failure [run_script lock_figures $dir] {lock.par line 3 is garbled} {freq_hz gap_ns}
} -result {}

test lock-3.6 {table that ends before t_stop} -body {
    set dir [case_dir]
    cases::lock_case $dir
    cases::write_par [file join $dir lock.par] {vdd 1.2 r_ohm 5.01e6 c_f 2.003e-12 t_stop 2e-3}
    check_failure [run_script lock_figures $dir] {before t_stop} {freq_hz gap_ns}
} -result {}

remove_cases

test lock-3.1 {one cycle without p2 counts one missed phase} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -drop {40}]
    check_figures [run_script lock_figures $dir] $answer {missed_phases 0 freq_hz 0.01}
} -result {}

test lock-3.2 {three cycles without p2, one of them before ready} -body {
    set dir [case_dir]
    set answer [cases::lock_case $dir -drop {0 40 41} -t_ready 25e-6]
    dict set answer missed_phases 2
    check_figures [run_script lock_figures $dir] $answer {missed_phases 0}
} -result {}

test lock-3.3 {ready that never rises} -body {
    set dir [case_dir]
    cases::lock_case $dir -t_ready none
    check_failure [run_script lock_figures $dir] {ready never rises} {missed_phases freq_hz}
} -result {}

cleanupTests
