# Synthetic measurement cases

namespace eval cases {}

# Sample a piecewise linear signal
#
# Every case samples its signals at all of their breakpoints, so linear
# interpolation of the written table reproduces them exactly and each answer
# follows from the breakpoints alone.
proc cases::sample {points times} {
    set values {}
    set count [expr {[llength $points] / 2}]
    set index 0
    foreach t $times {
        while {$index < $count - 1 && [lindex $points [expr {2 * $index + 2}]] <= $t} {
            incr index
        }
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
        if {$t <= $t0 || $t1 eq ""} {
            lappend values $v0
        } elseif {$t >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Build an uneven time grid through every breakpoint
proc cases::grid {t_stop steps args} {
    set times [list 0.0 $t_stop]
    set t 0.0
    set step [expr {$t_stop / $steps}]
    set phase 0.0
    while {$t < $t_stop} {
        set phase [expr {fmod($phase + 0.6180339887, 1.0)}]
        set t [expr {$t + $step * (0.3 + 1.4 * $phase)}]
        if {$t < $t_stop} {
            lappend times $t
        }
    }
    foreach points $args {
        foreach {time value} $points {
            if {$time >= 0 && $time <= $t_stop} {
                lappend times $time
            }
        }
    }
    return [lsort -real -unique $times]
}

# Multiply two sampled signals
proc cases::product {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

# Write a wrdata table
proc cases::write_table {path names columns} {
    set channel [open $path w]
    set header {}
    foreach name $names {
        lappend header [format %-15s $name]
    }
    puts $channel [string trimright [join $header " "]]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        set fields {}
        foreach column $columns {
            lappend fields [format %.8e [lindex $column $row]]
        }
        puts $channel [join $fields "  "]
    }
    close $channel
}

# Write a parameter file
proc cases::write_par {path parameters} {
    set channel [open $path w]
    foreach {name value} $parameters {
        puts $channel "$name = $value"
    }
    close $channel
}

# Ramp up through a level at an instant
proc cases::rise_at {t fraction ramp high} {
    return [list [expr {$t - $fraction * $ramp}] 0.0 \
                 [expr {$t + (1 - $fraction) * $ramp}] $high]
}

# Ramp down through a level at an instant
proc cases::fall_at {t fraction ramp high} {
    return [list [expr {$t - (1 - $fraction) * $ramp}] $high \
                 [expr {$t + $fraction * $ramp}] 0.0]
}

# Draw a clock from its rising edges
proc cases::clock {edges high} {
    set points {0.0 0.0}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend points {*}[rise_at $start 0.5 10e-9 $high]
        lappend points {*}[fall_at [expr {($start + $end) / 2}] 0.5 10e-9 $high]
    }
    lappend points {*}[rise_at [lindex $edges end] 0.5 10e-9 $high]
    return $points
}

# Place edges from a list of cycle counts and periods
proc cases::edges {first schedule} {
    set edges [list $first]
    set t $first
    foreach {count period} $schedule {
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            set t [expr {$t + $period}]
            lappend edges $t
        }
    }
    return $edges
}

# Rewrite a table without one column
proc cases::drop_column {path name} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set index [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $name]
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join [lreplace [regexp -all -inline {\S+} $line] $index $index] "  "]
    }
    close $channel
}

# Corrupt one field in the middle of a file
proc cases::garble {path {text 1.2.3e-4}} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set row [expr {[llength $lines] / 2}]
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    if {[llength $fields] == 3 && [lindex $fields 1] eq "="} {
        lset fields 2 $text
    } else {
        lset fields 1 $text
    }
    lset lines $row [join $fields "  "]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write a lock bench case
#
# The clock runs at 80 kHz, then one cycle at 98.5 kHz (outside the 1% band),
# five at 99.5 kHz (inside it) and then alternates 9.95 us and 10.05 us, so
# the last 20 cycles span exactly 200 us while their cycle frequencies
# average slightly above 100 kHz. Phase gaps before the last 40 cycles are
# 10 ns, so a gap taken outside the final window shows.
proc cases::lock_case {dir args} {
    array set option {
        -slow_cycles 30 -gap12 35e-9 -gap21 60e-9 -vdd 1.2 -r_ohm 5.01e6
        -c_f 2.003e-12 -t_stop 1.5e-3 -t_en 10e-6 -clock_stop "" -t_ready 15e-6 -drop {}
    }
    array set option $args
    set vdd $option(-vdd)
    set t_stop $option(-t_stop)

    # Place the clock edges
    set slow_end [expr {20e-6 + $option(-slow_cycles) * 12.5e-6}]
    set t_lock [expr {$slow_end + 1 / 98.5e3}]
    set edges [edges 20e-6 [list $option(-slow_cycles) 12.5e-6 1 [expr {1 / 98.5e3}] \
                                5 [expr {1 / 99.5e3}]]]
    set period 9.95e-6
    while {[lindex $edges end] + $period < $t_stop - 1e-6} {
        lappend edges [expr {[lindex $edges end] + $period}]
        set period [expr {20e-6 - $period}]
    }
    if {$option(-clock_stop) ne ""} {
        set kept {}
        foreach edge $edges {
            if {$edge < $option(-clock_stop)} {
                lappend kept $edge
            }
        }
        set edges $kept
    }

    # Draw the phases
    set p1 {0.0 0.0}
    set p2 {0.0 0.0}
    set late [lindex $edges end-40]
    set cycle -1
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        incr cycle
        set cycle_period [expr {$end - $start}]
        if {$start < $late} {
            lassign {10e-9 10e-9} gap12 gap21
        } else {
            lassign [list $option(-gap12) $option(-gap21)] gap12 gap21
        }
        set p1_rise [expr {$start + 0.5e-6}]
        set p1_fall [expr {$start + 0.45 * $cycle_period}]
        set p2_rise [expr {$p1_fall + $gap12}]
        set p2_fall [expr {$end + 0.5e-6 - $gap21}]
        lappend p1 {*}[rise_at $p1_rise 0.1 20e-9 $vdd] {*}[fall_at $p1_fall 0.1 20e-9 $vdd]
        if {$cycle ni $option(-drop)} {
            lappend p2 {*}[rise_at $p2_rise 0.1 20e-9 $vdd] {*}[fall_at $p2_fall 0.1 20e-9 $vdd]
        }
    }

    # Draw the enable
    if {$option(-t_en) eq "none"} {
        set en {0.0 0.0}
        set option(-t_en) 0.0
    } else {
        set en [list 0.0 0.0 {*}[rise_at $option(-t_en) 0.5 1e-6 $vdd]]
    }

    # Draw the ready output
    if {$option(-t_ready) eq "none"} {
        set ready {0.0 0.0}
    } else {
        set ready [list 0.0 0.0 {*}[rise_at $option(-t_ready) 0.5 1e-6 $vdd]]
    }

    set clk [clock $edges $vdd]
    set times [grid $t_stop 3000 $en $clk $p1 $p2 $ready]
    write_table [file join $dir lock.dat] {time en clk p1 p2 ready} \
        [list $times [sample $en $times] [sample $clk $times] \
              [sample $p1 $times] [sample $p2 $times] [sample $ready $times]]
    write_par [file join $dir lock.par] [list vdd $vdd r_ohm $option(-r_ohm) \
        c_f $option(-c_f) t_stop $t_stop]

    set frequency 100e3
    return [dict create \
        freq_hz $frequency \
        freq_error_pct [expr {100 * ($frequency * $option(-r_ohm) * $option(-c_f) - 1)}] \
        lock_us [expr {1e6 * ($t_lock - $option(-t_en))}] \
        gap_ns [expr {1e9 * min($option(-gap12), $option(-gap21))}] \
        missed_phases [llength $option(-drop)]]
}

# Write a supply bench case
#
# After each supply step one long cycle spans the step and three run 5%
# fast before the window settles at its own frequency. shift_low and
# shift_high are in percent of the nominal frequency.
proc cases::supply_case {dir args} {
    array set option {
        -shift_low -0.6 -shift_high 0.3 -unsettled "" -t_nom 500e-6 -t_low 1000e-6
        -t_high 1500e-6
    }
    array set option $args
    set f_nom 100e3
    set frequency(nom) $f_nom
    set frequency(low) [expr {$f_nom * (1 + $option(-shift_low) / 100)}]
    set frequency(high) [expr {$f_nom * (1 + $option(-shift_high) / 100)}]
    set t_nom $option(-t_nom)
    set t_low $option(-t_low)
    set t_high $option(-t_high)

    # Step the supply
    set vdd [list 0.0 1.2 $t_nom 1.2 [expr {$t_nom + 10e-6}] 1.08 \
                  $t_low 1.08 [expr {$t_low + 10e-6}] 1.32 $t_high 1.32]

    # Place the clock edges
    set edges [list 10e-6]
    foreach window {nom low high} t_start [list 0.0 $t_nom $t_low] \
            t_end [list $t_nom $t_low $t_high] {
        set period [expr {1 / $frequency($window)}]
        set cycle 0
        if {$window ne "nom"} {
            lappend edges [expr {$t_start + 2e-6}]
        }
        while {[lindex $edges end] + $period < $t_end - 1e-6} {
            incr cycle
            if {$window ne "nom" && $cycle <= 3} {
                set step [expr {$period / 1.05}]
            } else {
                set step $period
            }
            if {$window eq $option(-unsettled)
                    && [lindex $edges end] + 5 * $period < $t_end - 1e-6
                    && [lindex $edges end] + 6 * $period >= $t_end - 1e-6} {
                set step [expr {$period / 1.02}]
            }
            lappend edges [expr {[lindex $edges end] + $step}]
        }
    }

    set unit [clock $edges 1.0]
    set times [grid $t_high 3000 $vdd $unit]
    set vdd_values [sample $vdd $times]
    write_table [file join $dir supply.dat] {time vdd clk} \
        [list $times $vdd_values [product $vdd_values [sample $unit $times]]]
    write_par [file join $dir supply.par] [list t_nom $t_nom t_low $t_low t_high $t_high]

    set shift_low $option(-shift_low)
    set shift_high $option(-shift_high)
    return [dict create \
        f_nom_hz $frequency(nom) f_low_hz $frequency(low) f_high_hz $frequency(high) \
        shift_pct [expr {abs($shift_high) > abs($shift_low) ? $shift_high : $shift_low}]]
}

# Write the start-up bench cases
#
# ir is 50 nA in the en case and -40 nA in the ramp case (the sign follows
# the probe). In the en case ir overshoots by 10% and falls back, in the ramp
# case it approaches from below. isu is held at its residual from 30 us after
# ir settles.
proc cases::startup_case {dir args} {
    array set option {
        -start_en 40e-6 -start_ramp 25e-6 -residual_en 0.4e-9 -residual_ramp 0.7e-9
        -ready_en normal -ready_ramp normal
    }
    array set option $args
    set t_stop 300e-6

    # Write the enable case
    set t_en 20e-6
    set current 50e-9
    set t_settle [expr {$t_en + $option(-start_en)}]
    set en [list 0.0 0.0 {*}[rise_at $t_en 0.5 1e-6 1.2]]
    set ir [list 0.0 0.0 $t_en 0.0 [expr {$t_settle - 5e-6}] [expr {1.1 * $current}] \
                 [expr {$t_settle + 5e-6}] $current]
    set isu [list 0.0 0.0 $t_en 0.0 [expr {$t_en + 1e-6}] 200e-9 \
                  [expr {$t_settle + 30e-6}] $option(-residual_en)]
    switch -- $option(-ready_en) {
        normal {set ready [rise_at [expr {$t_settle + 5e-6}] 0.5 100e-9 1.2]}
        before {set ready [rise_at [expr {$t_en - 5e-6}] 0.5 100e-9 1.2]}
        twice {
            set ready [list {*}[rise_at [expr {$t_settle + 5e-6}] 0.5 100e-9 1.2] \
                           {*}[fall_at [expr {$t_settle + 10e-6}] 0.5 100e-9 1.2] \
                           {*}[rise_at [expr {$t_settle + 15e-6}] 0.5 100e-9 1.2]]
        }
        never {set ready {0.0 0.0}}
    }
    set vdd [list 0.0 1.2]
    set times [grid $t_stop 2000 $en $ir $isu $ready]
    write_table [file join $dir startup_en.dat] {time en vdd ir isu ready} \
        [list $times [sample $en $times] [sample $vdd $times] [sample $ir $times] \
              [sample $isu $times] [sample $ready $times]]

    # Write the supply ramp case, with en and ready scaled by vdd
    set t_ramp 95e-6
    set current -40e-9
    set t_settle [expr {$t_ramp + $option(-start_ramp)}]
    set vdd [list 0.0 0.0 100e-6 1.2]
    set ir [list 0.0 0.0 40e-6 0.0 [expr {$t_settle - 5e-6}] [expr {0.9 * $current}] \
                 [expr {$t_settle + 5e-6}] $current]
    set isu [list 0.0 0.0 40e-6 -300e-9 [expr {$t_settle + 30e-6}] \
                  [expr {-$option(-residual_ramp)}]]
    set t_ready [expr {$t_ramp + 5e-6}]
    switch -- $option(-ready_ramp) {
        normal {set ready [rise_at $t_ready 0.5 100e-9 1.0]}
        early {set ready [rise_at [expr {$t_ramp + 0.5e-6}] 0.5 100e-9 1.0]}
        glitch {
            set ready [list {*}[rise_at 70e-6 0.5 100e-9 1.0] {*}[fall_at 80e-6 0.5 100e-9 1.0] \
                           {*}[rise_at $t_ready 0.5 100e-9 1.0]]
        }
        falls {
            set ready [list {*}[rise_at $t_ready 0.5 100e-9 1.0] \
                           {*}[fall_at 250e-6 0.5 100e-9 1.0]]
        }
        low {
            set ready [list {*}[rise_at 5e-6 0.5 100e-9 1.0] {*}[fall_at 30e-6 0.5 100e-9 1.0] \
                           {*}[rise_at $t_ready 0.5 100e-9 1.0]]
        }
    }
    set times [grid $t_stop 2000 $vdd $ir $isu $ready]
    set vdd_values [sample $vdd $times]
    write_table [file join $dir startup_ramp.dat] {time en vdd ir isu ready} \
        [list $times $vdd_values $vdd_values [sample $ir $times] [sample $isu $times] \
              [product $vdd_values [sample $ready $times]]]

    set start_en [expr {1e6 * $option(-start_en)}]
    set start_ramp [expr {1e6 * $option(-start_ramp)}]
    set residual_en [expr {1e9 * $option(-residual_en)}]
    set residual_ramp [expr {1e9 * $option(-residual_ramp)}]
    return [dict create \
        start_us [expr {max($start_en, $start_ramp)}] \
        residual_na [expr {max($residual_en, $residual_ramp)}] \
        start_en_us $start_en start_ramp_us $start_ramp \
        residual_en_na $residual_en residual_ramp_na $residual_ramp]
}

# Write a current bench case
#
# The clock runs at 100 kHz with edges every 10 us from 10 us to 150 us. Each
# cycle k carries a triangle of 2 us base and (1 + 0.1 k) uA peak on a 100 nA
# floor, with a larger floor outside the last 10 cycles, and the grid is dense
# inside the triangles, so a plain mean of the samples reads high.
proc cases::current_case {dir args} {
    array set option {-sign 1.0 -cycles 14}
    array set option $args
    set t_stop 155e-6
    set edges [edges 10e-6 [list $option(-cycles) 10e-6]]

    set idd [list 0.0 500e-9]
    set dense {}
    set charge 0.0
    set index 0
    foreach start [lrange $edges 0 end-1] {
        set peak [expr {(1 + 0.1 * $index) * 1e-6}]
        set floor [expr {$index < 4 ? 500e-9 : 100e-9}]
        lappend idd [expr {$start + 3e-6}] $floor [expr {$start + 4e-6}] [expr {$floor + $peak}] \
                    [expr {$start + 5e-6}] $floor
        if {$index == 3} {
            lappend idd 49e-6 100e-9
        }
        for {set point 1} {$point < 40} {incr point} {
            lappend dense [expr {$start + 3e-6 + $point * 50e-9}] 0.0
        }
        if {$index >= 4} {
            set charge [expr {$charge + 1e-6 * $peak}]
        }
        incr index
    }
    lappend idd 150e-6 100e-9 151e-6 2e-6
    set signed {}
    foreach {t value} $idd {
        lappend signed $t [expr {$option(-sign) * $value}]
    }

    set clk [clock $edges 1.2]
    set times [grid $t_stop 500 $clk $signed $dense]
    write_table [file join $dir current.dat] {time vdd clk idd} \
        [list $times [sample {0.0 1.2} $times] [sample $clk $times] [sample $signed $times]]

    return [dict create idd_na [expr {1e9 * (100e-9 + $charge / 100e-6)}] \
                cycles 10 f_hz 100e3]
}

# Write every case into a folder
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tests/cases/make_cases.tcl FOLDER"
        exit 1
    }
    foreach kind {lock supply startup current} {
        set folder [file join [lindex $::argv 0] $kind]
        file mkdir $folder
        puts "$kind: [cases::${kind}_case $folder]"
    }
}
