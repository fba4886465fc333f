# Measurement library tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts measure.tcl]

# Write a small file into a case folder
proc write_file {name text} {
    set path [file join [case_dir] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test measure-1.1 {parameters in exponent forms} -body {
    set path [write_file a.par "vdd = 1.2\nr_ohm = 5E+06\n\nc_f=2e-12\nt_stop = .5e-3\n"]
    set parameters [measure::read_par $path {vdd r_ohm c_f t_stop}]
    list [dict get $parameters r_ohm] [dict get $parameters c_f] [dict get $parameters t_stop]
} -result {5000000.0 2e-12 0.0005}

test measure-1.2 {parameter with a unit suffix} -body {
    measure::read_par [write_file a.par "vdd = 1.2\nr_ohm = 5meg\n"] {vdd r_ohm}
} -returnCodes error -result {a.par line 2 is garbled: r_ohm = 5meg}

test measure-1.3 {parameter missing} -body {
    measure::read_par [write_file a.par "vdd = 1.2\n"] {vdd t_stop}
} -returnCodes error -result {a.par has no t_stop}

test measure-1.4 {parameter set twice} -body {
    measure::read_par [write_file a.par "vdd = 1.2\nvdd = 1.3\n"] {vdd}
} -returnCodes error -result {a.par sets vdd twice}

test measure-2.1 {columns are found by name} -body {
    set path [write_file a.dat "time clk en\n0.0e+00 1.0e+00 2.0e+00\n1.0e-06 3.0e+00 4.0e+00\n"]
    set table [measure::read_table $path {en clk}]
    list [dict get $table en] [dict get $table clk]
} -result {{2.0e+00 4.0e+00} {1.0e+00 3.0e+00}}

test measure-2.2 {not-a-number in a table} -body {
    measure::read_table [write_file a.dat "time clk\n0.0 1.0\n1.0 nan\n"] {clk}
} -returnCodes error -result {a.dat line 3 is garbled: nan}

test measure-2.3 {time going back} -body {
    measure::read_table [write_file a.dat "time clk\n0.0 1.0\n2.0 1.0\n1.0 1.0\n"] {clk}
} -returnCodes error -result {a.dat goes back in time at row 3 (1.0 s)}

test measure-2.4 {table without a header} -body {
    measure::read_table [write_file a.dat "0.0 1.0\n1.0 1.0\n"] {clk}
} -returnCodes error -match glob -result {*first column is time}

test measure-2.5 {empty table} -body {
    measure::read_table [write_file a.dat ""] {clk}
} -returnCodes error -match glob -result {*first column is time}

test measure-3.1 {rising and falling crossings are interpolated} -body {
    set times {0.0 1.0 3.0 4.0 8.0}
    set values {0.0 1.0 0.0 0.2 1.0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {{0.5 5.5} 2.0}

test measure-3.2 {a sample on the threshold counts as low} -body {
    set times {0.0 1.0 2.0 3.0 4.0}
    set values {0.0 0.5 0.0 0.5 1.0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {3.0 {}}

test measure-3.3 {threshold that follows the samples} -body {
    measure::crossings {0.0 1.0 2.0} {0.0 1.0 1.0} {0.6 0.6 0.4} rise
} -result 0.6

test measure-4.1 {trapezoidal mean over uneven steps} -body {
    set times {0.0 1.0 1.1 1.2 4.0}
    set values {0.0 0.0 10.0 0.0 0.0}
    format %.9f [measure::window_mean $times $values 0.5 3.5]
} -result 0.333333333

test measure-4.2 {window ends between samples} -body {
    measure::window_mean {0.0 2.0} {0.0 2.0} 0.5 1.5
} -result 1.0

test measure-5.1 {window frequency over the time spanned} -body {
    set edges {0.0 1.0 3.0 4.0 6.0}
    list [measure::window_edges $edges 6.5 2] [measure::mean_frequency {3.0 4.0 6.0}]
} -result {{3.0 4.0 6.0} 0.6666666666666666}

test measure-5.2 {figure without a valid value} -body {
    measure::figure freq_hz Inf
} -returnCodes error -result {freq_hz has no valid value (Inf)}

remove_cases
cleanupTests
