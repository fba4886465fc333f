# Loop phase margin from the model

source [file join [file dirname [file normalize [info script]]] loop_runs.tcl]

measure::main {
    set environment [runs::environment]
    set parameters [runs::parameters $environment]
    set figures [runs::model $environment]

    puts "model: the figures below are from the real-number loop model with the block parameters above"
    if {[dict get $figures model_locked] == 0} {
        puts "model: the model did not lock within 1% before its stop at 1.5 ms, so it prints no lock figures"
    }
    foreach key {balance_hz unity_gain_hz clock_to_unity phase_margin_deg model_freq_hz model_lock_us vctrl_mv} {
        if {[dict exists $figures $key]} {
            puts [format "%s = %.6g" $key [dict get $figures $key]]
        }
    }
}
