# Waveform measurement library

namespace eval measure {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Report a measurement failure
proc measure::fail {message} {
    throw MEASURE $message
}

# Run a script body and turn failures into exit status 1
proc measure::main {body} {
    set name [file rootname [file tail $::argv0]]
    set status [catch {uplevel #0 $body} message options]
    flush stdout
    if {$status == 1} {
        if {[lindex [dict get $options -errorcode] 0] eq "MEASURE"} {
            puts stderr "$name: $message"
        } else {
            puts stderr "$name: internal error: $message"
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit 0
}

# Locate an input in the run folder
proc measure::input {file_name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        fail "run folder $::env(SIGNOFF_DIR) does not exist"
    }
    set path [file join $::env(SIGNOFF_DIR) $file_name]
    if {![file isfile $path]} {
        fail "$file_name is missing from $::env(SIGNOFF_DIR)"
    }
    return $path
}

# Check one number
proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Read a file whole
proc measure::slurp {path} {
    if {![file isfile $path]} {
        fail "[file tail $path] is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a parameter file
proc measure::read_par {path required} {
    set file_name [file tail $path]
    set parameters [dict create]
    set line_number 0
    foreach line [split [slurp $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]
                || ![is_number $value]} {
            fail "$file_name line $line_number is garbled: $line"
        }
        if {[dict exists $parameters $name]} {
            fail "$file_name sets $name twice"
        }
        dict set parameters $name [expr {double($value)}]
    }
    foreach name $required {
        if {![dict exists $parameters $name]} {
            fail "$file_name has no $name"
        }
    }
    return $parameters
}

# Read a wrdata table
proc measure::read_table {path required} {
    set file_name [file tail $path]
    set lines [split [slurp $path] \n]

    # Parse the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        fail "$file_name does not start with a header whose first column is time"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        fail "$file_name names a column twice"
    }
    foreach name $required {
        if {$name ni $header} {
            fail "$file_name has no column $name"
        }
    }
    set width [llength $header]

    # Parse the rows
    set columns [dict create]
    foreach name $header {
        set data($name) {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$file_name line $line_number has [llength $fields] fields, not $width"
        }
        foreach name $header value $fields {
            if {![is_number $value]} {
                fail "$file_name line $line_number is garbled: $value"
            }
            lappend data($name) $value
        }
    }
    if {[llength $data(time)] < 2} {
        fail "$file_name holds fewer than two rows"
    }

    # Check the time axis
    set previous [lindex $data(time) 0]
    set row 1
    foreach t [lrange $data(time) 1 end] {
        incr row
        if {$t < $previous} {
            fail "$file_name goes back in time at row $row ($t s)"
        }
        set previous $t
    }

    foreach name $header {
        dict set columns $name $data($name)
    }
    puts stderr "[file rootname [file tail $::argv0]]: read $file_name, [llength $data(time)] rows"
    return $columns
}

# Scale a column
proc measure::scale {values factor} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $factor}]
    }
    return $result
}

# Find threshold crossings
#
# level is a number or a list with one threshold for each sample. A sample
# exactly on the threshold counts as low, so rises and falls always alternate.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "unknown direction $direction"
    }
    set count [llength $values]
    if {[llength $level] == 1} {
        set level [lrepeat $count $level]
    } elseif {[llength $level] != $count} {
        error "threshold list does not match the values"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - [lindex $level 0]}]
    foreach t [lrange $times 1 end] value [lrange $values 1 end] threshold [lrange $level 1 end] {
        set difference [expr {$value - $threshold}]
        if {$direction eq "rise" ? ($previous <= 0 && $difference > 0)
                                 : ($previous > 0 && $difference <= 0)} {
            lappend result [expr {$previous_time + ($t - $previous_time)
                                  * $previous / ($previous - $difference)}]
        }
        set previous_time $t
        set previous $difference
    }
    return $result
}

# Interpolate a value at one instant
proc measure::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        fail "[format %g $t] s lies outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return [expr {double($v1)}]
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Pick the edges of a settled window
#
# The last cycle must end within two mean periods of t_end, because a clock
# that stopped early would otherwise report its last good frequency.
proc measure::window_edges {edges t_end cycles} {
    set before {}
    foreach edge $edges {
        if {$edge <= $t_end} {
            lappend before $edge
        }
    }
    if {[llength $before] < $cycles + 1} {
        fail "only [llength $before] rising clk edges before [format %g $t_end] s,\
              [expr {$cycles + 1}] needed"
    }
    set window [lrange $before end-$cycles end]
    set period [expr {([lindex $window end] - [lindex $window 0]) / $cycles}]
    if {$t_end - [lindex $window end] > 2 * $period} {
        fail "clk stops at [format %g [lindex $window end]] s, well before\
              [format %g $t_end] s"
    }
    return $window
}

# Compute the frequency of each cycle
proc measure::cycle_frequencies {edges} {
    set result {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        if {$end <= $start} {
            fail "two clk edges at the same instant ([format %g $end] s)"
        }
        lappend result [expr {1.0 / ($end - $start)}]
    }
    return $result
}

# Average the frequency over a run of edges
proc measure::mean_frequency {edges} {
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        fail "clk edges span no time"
    }
    return [expr {([llength $edges] - 1) / $span}]
}

# Average a signal over a window
proc measure::window_mean {times values t_start t_end} {
    if {$t_end <= $t_start} {
        fail "empty averaging window at [format %g $t_start] s"
    }
    set area 0.0
    set previous_time $t_start
    set previous [value_at $times $values $t_start]
    foreach t $times value $values {
        if {$t <= $t_start} {
            continue
        }
        if {$t >= $t_end} {
            break
        }
        set area [expr {$area + 0.5 * ($previous + $value) * ($t - $previous_time)}]
        set previous_time $t
        set previous $value
    }
    set value [value_at $times $values $t_end]
    set area [expr {$area + 0.5 * ($previous + $value) * ($t_end - $previous_time)}]
    return [expr {$area / ($t_end - $t_start)}]
}

# Average the tail of the record
proc measure::final_value {times values fraction} {
    set t_end [lindex $times end]
    set t_start [expr {$t_end - $fraction * ($t_end - [lindex $times 0])}]
    return [window_mean $times $values $t_start $t_end]
}

# Print one figure
proc measure::figure {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        fail "$name has no valid value ($value)"
    }
    puts "$name = [format %.8g $value]"
}
