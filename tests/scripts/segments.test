# Segmented transient tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches segments.tcl]

# Run a body that must fail with a measurement error matching a pattern
proc fails_with {pattern body} {
    if {![catch {uplevel 1 $body} message options]} {
        return "no failure"
    }
    if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
        return "internal error: $message"
    }
    if {![regexp -nocase -- $pattern $message]} {
        return "message '$message' does not match '$pattern'"
    }
    return {}
}

# Evaluate a shifted pwl list at its points, with vdd set
proc points {line vdd} {
    regexp {pwl\((.*)\)} $line -> body
    set values {}
    foreach {time level} [regexp -all -inline {\{[^\}]*\}|[^\s{}]+} $body] {
        set expression [string map [list vdd $vdd] [string trim $level "{}"]]
        lappend values [format %.6g $time] [format %.6g [expr $expression]]
    }
    return $values
}

# Make rows of a recorded segment: time en ready clk wake preset
proc rows {samples} {
    set rows {}
    set time 0
    foreach sample $samples {
        lappend rows "[incr time] $sample"
    }
    return $rows
}

set header {time en ready clk wake preset}

# Source shifting

test segments-1.1 {pwl shifted into a segment keeps the level at its start} -body {
    set line [segments::shift_sources "vrc rc 0 pwl(0 0.04 40u 0.04 41u 0.06 80u 0.06)" 40.5e-6]
    points $line 1.2
} -result {0 0.05 5e-07 0.06 3.95e-05 0.06}

test segments-1.2 {pwl with a parameter level and a continuation line} -body {
    set line [segments::shift_sources "ven en_src 0 pwl(0 0 5u 0\n+ 5.005u {vdd})" 100e-6]
    points $line 1.2
} -result {0 1.2}

test segments-1.3 {pwl at the first segment is unchanged in value} -body {
    set line [segments::shift_sources "vcc cc 0 pwl(0 0 300u 0 301u 0.07)" 0]
    points $line 1.2
} -result {0 0 0.0003 0 0.000301 0.07}

test segments-1.4 {a pulse source fails} -body {
    fails_with {only pwl} {segments::shift_sources "vp p 0 pulse(0 1 1u 1n 1n 1u 2u)" 1e-6}
} -result {}

test segments-1.5 {a garbled pwl time fails} -body {
    fails_with {not a plain number} {segments::shift_sources "vp p 0 pwl(0 0 1x 1)" 1e-6}
} -result {}

test segments-1.6 {an odd pwl list fails} -body {
    fails_with {odd list} {segments::shift_sources "vp p 0 pwl(0 0 1u)" 1e-6}
} -result {}

# Logic cycles

test segments-2.1 {clk rises counted once en and ready are high} -body {
    set samples {{0 0 0 0 1} {1.2 1.2 0 0 1} {1.2 1.2 1.2 0 1} {1.2 1.2 0 0 1} {1.2 1.2 1.2 0 0}}
    lrange [segments::logic_state $header [rows $samples] 1.2 {0 {} 0 1}] 0 0
} -result {2}

test segments-2.2 {ready low restarts the count} -body {
    set samples {{1.2 1.2 0 0 0} {1.2 1.2 1.2 0 0} {1.2 0 0 0 1} {1.2 1.2 0 0 1} {1.2 1.2 1.2 0 1}}
    lrange [segments::logic_state $header [rows $samples] 1.2 {5 0 0 0}] 0 0
} -result {1}

test segments-2.3 {count carries over and a rise across segments counts} -body {
    set samples {{1.2 1.2 1.2 0 0} {1.2 1.2 0 0 0}}
    segments::logic_state $header [rows $samples] 1.2 {7 0.1 0 0}
} -result {8 0 0 0}

test segments-2.4 {a clk that stays under 60% of the supply is no edge} -body {
    set samples {{1.2 1.2 0 0 0} {1.2 1.2 0.7 0 0} {1.2 1.2 0 0 0}}
    lrange [segments::logic_state $header [rows $samples] 1.2 {3 {} 0 0}] 0 0
} -result {3}

test segments-2.5 {wake and preset levels at the last row} -body {
    set samples {{1.2 1.2 0 0 1.2} {1.2 1.2 0 1.1 0.05}}
    lrange [segments::logic_state $header [rows $samples] 1.2 {0 {} 0 1}] 2 3
} -result {1 0}

remove_cases
cleanupTests
