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

    # Lock the analog core on transistors
    # preset falls where the logic released it in the model's lock, and R and C are those of the converter
    # deck's copies, which the lock figures need for their error against 1/(RC).
    set release [expr {5.005e-6 + 1e-6 * [dict get $model preset_release_us]}]
    set deck [string map [list RELEASE_END [format %.9e [expr {$release + 0.5e-9}]] \
                              RELEASE [format %.9e $release]] [measure::slurp model/parameters/lock.sp]]
    set channel [open $run/lock_core.sp w]
    puts -nonewline $channel $deck
    close $channel
    set columns {en v(en) clk v(clk) p1 v(p1) p2 v(p2) ready v(ready) vctrl v(vctrl)}
    set retries [segments::run $environment $run/lock_core.sp 1.5e-3 100e-6 100e-6 $columns lock.dat \
                     "Loop model agreement lock"]
    puts "agreement: $retries segments of the core lock were run again after a stop"
    set channel [open $run/lock.par w]
    puts $channel "vdd = [dict get $environment vdd]"
    puts $channel "r_ohm = [dict get $runs::converter r_ohm]"
    puts $channel "c_f = [dict get $runs::converter c_f]"
    puts $channel "t_stop = 1.5e-3"
    close $channel
    set ::env(SIGNOFF_DIR) $run
    if {[catch {exec tclsh scripts/lock_figures.tcl 2>@1} output]} {
        measure::fail "the lock figures failed: [string trim $output]"
    }
    set transistor [loop::printed $output {freq_hz lock_us} lock]
    set transistor_frequency [dict get $transistor freq_hz]
    puts [format "agreement: the transistors lock at %.6g Hz, %.1f us after en" $transistor_frequency \
              [dict get $transistor lock_us]]

    puts "agreement: model_freq_hz is from the real-number loop model, freq_hz from the transistor lock run"
    puts [format "model_freq_hz = %.6g" $model_frequency]
    puts [format "freq_hz = %.6g" $transistor_frequency]
    puts [format "agreement_pct = %.4f" [expr {100.0 * ($model_frequency / $transistor_frequency - 1.0)}]]
}
