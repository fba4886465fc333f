# Supply figures tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set tolerances {f_nom_hz 0.01 f_low_hz 0.01 f_high_hz 0.01 shift_pct 1e-4}

test supply-1.1 {low window shifts more, downwards} -body {
    set dir [case_dir]
    set answer [cases::supply_case $dir -shift_low -0.6 -shift_high 0.3]
    check_figures [run_script supply_figures $dir] $answer $tolerances
} -result {}

test supply-1.2 {high window shifts more, upwards} -body {
    set dir [case_dir]
    set answer [cases::supply_case $dir -shift_low -0.3 -shift_high 0.6]
    check_figures [run_script supply_figures $dir] $answer $tolerances
} -result {}

test supply-1.3 {low window shifts more, upwards} -body {
    set dir [case_dir]
    set answer [cases::supply_case $dir -shift_low 0.6 -shift_high -0.3]
    check_figures [run_script supply_figures $dir] $answer $tolerances
} -result {}

test supply-1.4 {high window shifts more, downwards} -body {
    set dir [case_dir]
    set answer [cases::supply_case $dir -shift_low 0.3 -shift_high -0.6]
    check_figures [run_script supply_figures $dir] $answer $tolerances
} -result {}

test supply-2.1 {low window not re-locked} -body {
    set dir [case_dir]
    cases::supply_case $dir -unsettled low
    check_failure [run_script supply_figures $dir] {low window is not settled} \
        {f_nom_hz shift_pct}
} -result {}

test supply-2.2 {high window not re-locked} -body {
    set dir [case_dir]
    cases::supply_case $dir -unsettled high
    check_failure [run_script supply_figures $dir] {high window is not settled} \
        {f_nom_hz shift_pct}
} -result {}

test supply-2.3 {windows swapped in the parameter file} -body {
    set dir [case_dir]
    cases::supply_case $dir
    cases::write_par [file join $dir supply.par] {t_nom 500e-6 t_low 1500e-6 t_high 1000e-6}
    check_failure [run_script supply_figures $dir] {not in rising order} {shift_pct}
} -result {}

test supply-2.4 {window that ends after the record} -body {
    set dir [case_dir]
    cases::supply_case $dir
    cases::write_par [file join $dir supply.par] {t_nom 500e-6 t_low 1000e-6 t_high 1600e-6}
    check_failure [run_script supply_figures $dir] {outside supply.dat} {shift_pct}
} -result {}

test supply-3.1 {missing table} -body {
    set dir [case_dir]
    cases::supply_case $dir
    file delete [file join $dir supply.dat]
    check_failure [run_script supply_figures $dir] {supply.dat is missing} {shift_pct}
} -result {}

test supply-3.2 {missing parameter} -body {
    set dir [case_dir]
    cases::supply_case $dir
    cases::write_par [file join $dir supply.par] {t_nom 500e-6 t_high 1500e-6}
    check_failure [run_script supply_figures $dir] {supply.par has no t_low} {shift_pct}
} -result {}

test supply-3.3 {missing column} -body {
    set dir [case_dir]
    cases::supply_case $dir
    cases::drop_column [file join $dir supply.dat] vdd
    check_failure [run_script supply_figures $dir] {no column vdd} {shift_pct}
} -result {}

test supply-3.4 {garbled table line} -body {
    set dir [case_dir]
    cases::supply_case $dir
    cases::garble [file join $dir supply.dat] nan
    check_failure [run_script supply_figures $dir] {garbled} {shift_pct}
} -result {}

remove_cases
cleanupTests
