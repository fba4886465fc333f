# Loop model against the transistors

source [file join [file dirname [file normalize [info script]]] loop_runs.tcl]

measure::main {
    set environment [runs::environment]
    set run [dict get $environment run]
    set parameters [runs::parameters $environment]
    set model [runs::model $environment]
    if {[dict get $model model_locked] == 0} {
        measure::fail "the loop model did not lock within 1% before its stop at 1.5 ms"
    }
    set model_frequency [dict get $model model_freq_hz]
    puts [format "agreement: the loop model locks at %.6g Hz" $model_frequency]

    # Lock the whole circuit on transistors
    # The lock deck runs unchanged, and its own figures script reads the frequency over its last cycles.
    runs::write_deck benches/lock.sp lock.sp $environment
    runs::ngspice lock.sp $environment
    set ::env(SIGNOFF_DIR) $run
    if {[catch {exec tclsh scripts/lock_figures.tcl 2>@1} output]} {
        measure::fail "the lock figures failed: [string trim $output]"
    }
    set transistor [loop::printed $output {freq_hz} lock]
    set transistor_frequency [dict get $transistor freq_hz]
    puts [format "agreement: the transistors lock at %.6g Hz" $transistor_frequency]

    puts "agreement: model_freq_hz is from the real-number loop model, freq_hz from the transistor lock run"
    puts [format "model_freq_hz = %.6g" $model_frequency]
    puts [format "freq_hz = %.6g" $transistor_frequency]
    puts [format "agreement_pct = %.4f" [expr {100.0 * ($model_frequency / $transistor_frequency - 1.0)}]]
}
