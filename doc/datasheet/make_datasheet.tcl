# Datasheet generator

package require Tcl 8.6
package require cmdline
package require csv
package require fileutil
package require json

set script_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $script_dir]]
source [file join $root scripts measure.tcl]

set usage "tclsh doc/datasheet/make_datasheet.tcl ?-config FILE? ?-out FOLDER? RUN REVISION"
set options {
    {config.arg signoff/timer.toml "configuration that the run was made from"}
    {out.arg doc/datasheet "folder for the table, the plots and their captions"}
}
set plot_limit_bytes 61440
set plot_width 640
set plot_height 400
set plot_font "Sans,9"

# Figures whose netlist word does not tell where they come from
set figure_sources {
    model.* model
    agreement.* {model against schematic}
    logic.failures model
    logic.unknown_outputs {gate netlist}
    flow.* {routed netlist}
}
set netlist_words {schematic schematic layout extracted configured configured}

proc progress {text} {
    puts "make_datasheet: $text"
    flush stdout
}

# Read a configuration and the files that it includes
proc read_config {path} {
    if {![file isfile $path]} {
        measure::fail "configuration $path is missing"
    }
    set reader {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $reader $path} text]} {
        measure::fail "$path is no readable TOML: $text"
    }
    set parsed [json::json2dict $text]
    set result [dict create spec {} corner {} library {}]
    if {[dict exists $parsed library]} {
        dict set result library [dict get $parsed library]
    }
    foreach key {spec corner} {
        if {[dict exists $parsed $key]} {
            foreach item [dict get $parsed $key] {
                dict lappend result $key [dict set item _file $path]
            }
        }
    }

    # Put the included rows first
    if {[dict exists $parsed include]} {
        foreach name [lreverse [dict get $parsed include]] {
            set other [read_config $name]
            foreach key {spec corner} {
                dict set result $key [concat [dict get $other $key] [dict get $result $key]]
            }
            dict set result library [dict merge [dict get $other library] [dict get $result library]]
        }
    }
    return $result
}

# Read the values of the run
proc read_values {path rows corners} {
    set lines [split [string trim [measure::slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        measure::fail "$path does not begin with the header row,where,value,unit,netlist"
    }
    set known {}
    foreach row $rows {
        lappend known [dict get $row name]
    }
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            measure::fail "$path line $line_number has [llength $fields] fields, not 5"
        }
        lassign $fields name where value unit netlist
        if {$name ni $known} {
            measure::fail "$path line $line_number names row $name, which the configuration does not have"
        }
        if {![measure::is_number $value]} {
            measure::fail "$path line $line_number has no number: $value"
        }
        if {![dict exists $::netlist_words $netlist]} {
            measure::fail "$path line $line_number has the unknown netlist word $netlist"
        }
        set corner [lindex [split $where " ,"] 0]
        if {$corner ni $corners} {
            measure::fail "$path line $line_number is at $where, which is no corner of the configuration"
        }
        dict lappend values $name [dict create value $value where $where corner $corner netlist $netlist]
    }
    return $values
}

# Format a number for the table
proc number {value} {
    return [format %.4g $value]
}

# Keep text from reading as markup
proc plain {text} {
    return [regsub -all {([*`|\\]|_(?=\s|$))} $text {\\\1}]
}

# Say where a value was taken
proc place {where} {
    set parts [split $where ,]
    set words [lindex [split [lindex $parts 0]] 0]
    foreach change [lrange [split [lindex $parts 0]] 1 end] {
        if {[regexp {^([a-z_]+)=(.+)$} $change -> name level]} {
            switch -- $name {
                vdd { lappend words "$level V" }
                temp { lappend words "$level C" }
                default { lappend words "$name $level" }
            }
        }
    }
    return [join $words ", "]
}

# Break text into lines
proc wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

proc join_words {words} {
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Pick the typical corner
proc typical_corner {corners} {
    foreach corner $corners {
        if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
            return [dict get $corner name]
        }
    }
    return [dict get [lindex $corners 0] name]
}

# Corners at which a row must give values
proc row_corners {row corner_names typical} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    if {[dict exists $row samples]} {
        return [list $typical]
    }
    return $corner_names
}

proc condition {row corner_names typical} {
    set corners [row_corners $row $corner_names $typical]
    if {$corners eq $corner_names && [llength $corners] > 1} {
        set text "every corner"
    } else {
        set text "[join_words $corners] corner"
    }
    if {[dict exists $row at]} {
        dict for {name levels} [dict get $row at] {
            set unit [dict get {vdd V temp C} $name]
            append text ", at $name of [join_words $levels] $unit"
        }
    }
    if {[dict exists $row samples]} {
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "worst"}]
        set labels {3sigma "3 sigma about the mean" sigma sigma mean mean sigma/mean "sigma over mean" worst "worst sample"}
        set label [dict get $labels $statistic]
        append text ", [dict get $row samples] mismatch samples, $label"
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        append text ". Stretch goal, which gates nothing"
    }
    return $text
}

proc limit {row} {
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne "" && $high ne "" && $low == -$high} {
        return "±[number $high]"
    }
    if {$low ne "" && $high ne ""} {
        return "[number $low] to [number $high]"
    }
    if {$low ne ""} {
        return "at least [number $low]"
    }
    if {$high ne ""} {
        return "at most [number $high]"
    }
    return none
}

# Tell whether a swept value lies at its corner's own level
proc own_level {where corners} {
    lassign [split [lindex [split $where ,] 0]] name
    foreach change [lrange [split [lindex [split $where ,] 0]] 1 end] {
        if {[regexp {^([a-z_]+)=(.+)$} $change -> key level]} {
            foreach corner $corners {
                if {[dict get $corner name] eq $name
                        && (![dict exists $corner $key] || [dict get $corner $key] != $level)} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Fill the cells of one row
proc row_cells {row found corners typical} {
    global figure_sources netlist_words
    set none "no value"
    set corner_names [lmap corner $corners {dict get $corner name}]
    if {[llength $found] == 0} {
        return [list $none $none $none $none]
    }

    # Split the values by corner
    set present {}
    set typical_values {}
    set all {}
    set words {}
    foreach entry $found {
        lappend present [dict get $entry corner]
        lappend all [list [dict get $entry value] [dict get $entry where]]
        lappend words [dict get $netlist_words [dict get $entry netlist]]
        if {[dict get $entry corner] eq $typical} {
            lappend typical_values [list [dict get $entry value] [dict get $entry where]]
        }
    }
    set missing {}
    foreach corner [row_corners $row $corner_names $typical] {
        if {$corner ni $present} {
            lappend missing $corner
        }
    }

    # Take the least and greatest over every corner
    if {[llength $missing] > 0} {
        set least "no value at [join_words $missing]"
        set greatest $least
    } else {
        set sorted [lsort -real -index 0 $all]
        set least "[number [lindex $sorted 0 0]] ([place [lindex $sorted 0 1]])"
        set greatest "[number [lindex $sorted end 0]] ([place [lindex $sorted end 1]])"
    }

    # Take the typical value
    # A 3-sigma row gives the two bounds about the mean, so the mean is their middle. A row swept over
    # supply or temperature gives the value at the corner's own level.
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "worst"}]
    if {[llength $typical_values] == 0} {
        set typical_text $none
    } elseif {$statistic eq "3sigma" && [llength $typical_values] == 2} {
        set typical_text "[number [expr {([lindex $typical_values 0 0] + [lindex $typical_values 1 0]) / 2.0}]] (mean)"
    } elseif {[llength $typical_values] == 1} {
        set typical_text [number [lindex $typical_values 0 0]]
    } else {
        set typical_text ""
        foreach entry $typical_values {
            if {[own_level [lindex $entry 1] $corners]} {
                set typical_text [number [lindex $entry 0]]
            }
        }
        if {$typical_text eq ""} {
            set sorted [lsort -real -index 0 $typical_values]
            set typical_text "[number [lindex $sorted 0 0]] to [number [lindex $sorted end 0]]"
        }
    }

    # Say where the figure comes from
    set source [join [lsort -unique $words] ", "]
    foreach {pattern text} $figure_sources {
        if {[string match $pattern [dict get $row figure]]} {
            set source $text
        }
    }
    return [list $least $typical_text $greatest $source]
}

# Write one list-table
proc table {channel title widths header rows} {
    puts $channel ".. list-table:: $title"
    puts $channel "   :header-rows: 1"
    puts $channel "   :widths: $widths"
    puts $channel ""
    foreach cells [linsert $rows 0 $header] {
        set first 1
        foreach cell $cells {
            if {$cell eq ""} {
                set cell "\\ "
            }
            puts $channel "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    puts $channel ""
}

# Write the characteristics table
proc write_characteristics {path config values run revision} {
    set corners [dict get $config corner]
    set corner_names {}
    foreach corner $corners {
        lappend corner_names [dict get $corner name]
    }
    set typical [typical_corner $corners]

    set channel [open $path w]
    puts $channel ".. Generated by doc/datasheet/make_datasheet.tcl from the sign-off run $run of revision $revision."
    puts $channel ".. Edit the generator or the run, not this file."
    puts $channel ""
    set text "The tables below were generated by doc/datasheet/make_datasheet.tcl from the sign-off run $run of\
        revision $revision. Min and Max are the least and greatest values over the corners of each row, with the\
        corner where each was found, and Typ is the value at the $typical corner. A row whose run gave no value\
        says so in place of a number."
    puts $channel [join [wrap $text 110] \n]
    puts $channel ""

    # List the corners
    set lines {}
    foreach corner $corners {
        set passives {}
        foreach part {res cap hbt} {
            lappend passives [expr {[dict exists $corner $part] ? [dict get $corner $part] : "typical"}]
        }
        if {[llength [lsort -unique $passives]] == 1} {
            set passives [lindex $passives 0]
        } else {
            set passives "resistor [lindex $passives 0], capacitor [lindex $passives 1], bipolar [lindex $passives 2]"
        }
        lappend lines [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" \
                           "[dict get $corner temp] C" $passives]
    }
    table $channel Corners "15 15 15 15 40" {Corner Process Supply Temperature Passives} $lines

    # List the rows of each configuration file
    set files {}
    foreach row [dict get $config spec] {
        if {[dict get $row _file] ni $files} {
            lappend files [dict get $row _file]
        }
    }
    foreach file $files {
        set lines {}
        foreach row [dict get $config spec] {
            if {[dict get $row _file] ne $file} {
                continue
            }
            set name [dict get $row name]
            set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
            lassign [row_cells $row $found $corners $typical] least typical_text greatest source
            set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            lappend lines [list "``$name`` [plain $about]" [plain [condition $row $corner_names $typical]] \
                               $least $typical_text $greatest $unit [limit $row] $source]
        }
        set title "Rows of the design review and budget lines"
        if {[string match *.limits.toml $file]} {
            set title "Rows of the specification"
        }
        table $channel $title "28 16 12 10 12 5 9 8" {Row Condition Min Typ Max Unit Limit From} $lines
    }
    close $channel
}

# Read the last time of a wrdata table
proc last_time {path} {
    set channel [open $path r]
    set size [file size $path]
    seek $channel [expr {max(0, $size - 8192)}]
    set text [read $channel]
    close $channel
    set last [lindex [split [string trim $text] \n] end]
    set time [lindex [regexp -all -inline {\S+} $last] 0]
    if {![measure::is_number $time]} {
        return -1
    }
    return $time
}

# Read the figures that a run printed
proc printed {path names} {
    set result [dict create]
    foreach line [split [measure::slurp $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && $name in $names && [measure::is_number $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Write the frequency of each clk cycle at its end
proc cycle_data {path table level} {
    set edges [measure::crossings [dict get $table time] [dict get $table clk] $level rise]
    if {[llength $edges] < 3} {
        measure::fail "[file tail $path] has fewer than three clk edges"
    }
    set frequencies [measure::cycle_frequencies $edges]
    set channel [open $path w]
    foreach end [lrange $edges 1 end] frequency $frequencies {
        puts $channel [format "%.9g %.6g" $end $frequency]
    }
    close $channel
    return $frequencies
}

# Write a trace thinned to a few thousand points
proc trace_data {path table column factor} {
    set times [dict get $table time]
    set values [dict get $table $column]
    set step [expr {max(1, [llength $times] / 2000)}]
    set channel [open $path w]
    for {set index 0} {$index < [llength $times]} {incr index $step} {
        puts $channel [format "%.9g %.6g" [lindex $times $index] [expr {[lindex $values $index] * $factor}]]
    }
    close $channel
}

proc draw {work name script} {
    global plot_width plot_height plot_font
    set path [file join $work $name.gp]
    set header "set terminal pngcairo size $plot_width,$plot_height font \"$plot_font\"\n"
    append header "cd \"$work\"\nset output \"$name.png\"\n"
    fileutil::writeFile $path "$header$script"
    if {[catch {exec -ignorestderr gnuplot $path} message]} {
        measure::fail "gnuplot failed on $name: $message"
    }
    if {![file isfile [file join $work $name.png]]} {
        measure::fail "gnuplot wrote no $name.png"
    }
}

measure::main {
    # Read the command line
    if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
        measure::fail $message
    }
    if {[llength $argv] != 2} {
        measure::fail "usage: $usage"
    }
    lassign $argv run revision
    if {[string trim $revision] eq ""} {
        measure::fail "the revision name is empty"
    }
    cd $root

    # Read the configuration
    set config [read_config $option(config)]
    set corners [dict get $config corner]
    set corner_names {}
    foreach corner $corners {
        lappend corner_names [dict get $corner name]
    }
    if {[llength $corners] == 0 || [llength [dict get $config spec]] == 0} {
        measure::fail "$option(config) has no corners or no rows"
    }
    set typical [typical_corner $corners]
    progress "read $option(config): [llength [dict get $config spec]] rows, corners [join $corner_names {, }]"

    # Find every input
    set missing {}
    if {![file isdirectory $run]} {
        measure::fail "run folder $run is missing"
    }
    set values_path [file join $run spec values.csv]
    if {![file isfile $values_path]} {
        lappend missing "values of the rows: $values_path is missing"
    }

    # Find a lock record that ran to its end
    set lock_corner ""
    set lock_folder [file join $run spec lock]
    set tried {}
    foreach corner [concat [list $typical] [lsearch -all -inline -not $corner_names $typical]] {
        set data [file join $lock_folder $corner lock.dat]
        set par [file join $lock_folder $corner lock.par]
        if {![file isfile $data] || ![file isfile $par]} {
            continue
        }
        set t_stop [dict get [measure::read_par $par {t_stop vdd r_ohm c_f}] t_stop]
        set t_end [last_time $data]
        if {$t_end >= $t_stop * (1 - 1e-9)} {
            set lock_corner $corner
            break
        }
        lappend tried "$corner ends at [format %.4g [expr {$t_end * 1e6}]] us"
    }
    if {$lock_corner eq "" && [llength $tried] == 0} {
        lappend missing "lock transient: no corner folder under $lock_folder holds lock.dat and lock.par"
    } elseif {$lock_corner eq ""} {
        lappend missing "lock transient: no lock.dat under $lock_folder ran to its end ([join $tried {, }])"
    }

    # Find the supply record
    set supply_data [file join $run spec supply $typical supply.dat]
    set supply_par [file join $run spec supply $typical supply.par]
    if {![file isfile $supply_data] || ![file isfile $supply_par]} {
        lappend missing "frequency against supply: [file join $run spec supply $typical] has no supply.dat and supply.par"
    } else {
        set supply_times [measure::read_par $supply_par {t_nom t_low t_high}]
        set t_high [dict get $supply_times t_high]
        set t_end [last_time $supply_data]
        if {$t_end < $t_high * (1 - 1e-9)} {
            lappend missing [format "frequency against supply: %s ends at %.4g us, before %.4g us" \
                                 $supply_data [expr {$t_end * 1e6}] [expr {$t_high * 1e6}]]
        }
    }

    # Find the current split
    set blocks {reference converter amplifier ring phases}
    set split_log [file join $run spec current_split $typical run.log]
    if {![file isfile $split_log]} {
        lappend missing "supply current by block: $split_log is missing"
    } else {
        set split [printed $split_log [lmap block $blocks {string cat $block _na}]]
        foreach block $blocks {
            if {![dict exists $split ${block}_na]} {
                lappend missing "supply current by block: $split_log prints no ${block}_na"
            }
        }
    }

    # Find the mismatch samples
    set mismatch_rows {}
    foreach row [dict get $config spec] {
        if {[dict get $row figure] eq "mismatch.freq_error_pct"} {
            lappend mismatch_rows $row
        }
    }
    set sample_folder [file join $run spec mismatch]
    set sample_logs [lsort -dictionary [glob -nocomplain -directory $sample_folder ${typical}_sample_*/run.log]]
    set samples {}
    if {[llength $mismatch_rows] == 0} {
        lappend missing "mismatch histogram: $option(config) has no row on mismatch.freq_error_pct"
    } elseif {[llength $sample_logs] < 2} {
        lappend missing "mismatch histogram: $sample_folder holds no sample runs at $typical"
    } else {
        foreach log $sample_logs {
            set figures [printed $log freq_error_pct]
            if {![dict exists $figures freq_error_pct]} {
                lappend missing "mismatch histogram: $log prints no freq_error_pct"
            } else {
                lappend samples [dict get $figures freq_error_pct]
            }
        }
    }

    # Find the block layouts
    set layouts {}
    if {![dict exists $config library cells]} {
        lappend missing "layout: $option(config) lists no cells"
    } else {
        foreach cell [dict get $config library cells] {
            set gds [file join build layout $cell.gds]
            if {![file isfile $gds]} {
                lappend missing "layout: $gds is missing (make layout builds it)"
            }
            lappend layouts $cell $gds
        }
    }

    if {[llength $missing] > 0} {
        measure::fail "stopped, as inputs are missing:\n  [join $missing "\n  "]"
    }

    # Read the values
    set values [read_values $values_path [dict get $config spec] $corner_names]
    progress "read $values_path: [dict size $values] rows with values"
    set bound_row [dict get [lindex $mismatch_rows 0] name]
    set bounds {}
    foreach entry [expr {[dict exists $values $bound_row] ? [dict get $values $bound_row] : {}}] {
        lappend bounds [dict get $entry value]
    }
    if {[llength $bounds] != 2} {
        measure::fail "$values_path gives no 3-sigma bounds of row $bound_row"
    }
    set where [dict get [lindex [dict get $values $bound_row] 0] where]
    set expected [lindex [regexp -inline {of (\d+) samples} $where] 1]
    if {$expected ne "" && $expected != [llength $samples]} {
        measure::fail "$values_path gives the statistic of $expected samples, but $sample_folder holds [llength $samples]"
    }

    set work [file join [fileutil::tempdir] make_datasheet.[pid]]
    file delete -force $work
    file mkdir $work
    try {
        set captions {}

        # Write the table
        write_characteristics [file join $work characteristics.rst] $config $values $run $revision
        progress "wrote characteristics.rst"

        # Draw the lock transient
        set par [measure::read_par [file join $lock_folder $lock_corner lock.par] {vdd r_ohm c_f t_stop}]
        set table [measure::read_table [file join $lock_folder $lock_corner lock.dat] {en clk p1 p2 ready vctrl vsample s}]
        set vdd [dict get $par vdd]
        set count [llength [cycle_data [file join $work lock.dat] $table [expr {$vdd / 2}]]]
        trace_data [file join $work vctrl.dat] $table vctrl 1000.0
        set t_en [lindex [measure::crossings [dict get $table time] [dict get $table en] [expr {$vdd / 2}] rise] 0]
        if {$t_en eq ""} {
            measure::fail "en never rises in the lock record of $lock_corner"
        }
        set f_rc [expr {1.0 / ([dict get $par r_ohm] * [dict get $par c_f])}]
        unset table
        draw $work lock [string map [list @T_EN@ $t_en @F_RC@ $f_rc] {
            set xlabel "Time from en (us)"
            set ylabel "clk frequency (kHz)"
            set y2label "vctrl (mV)"
            set ytics nomirror
            set y2tics
            set key bottom right
            set grid
            plot (@F_RC@/1e3) with lines dashtype 2 linecolor rgb "#808080" title "1/(RC)", \
                 "lock.dat" using (($1-@T_EN@)*1e6):($2/1e3) with lines linecolor rgb "#1f5fa8" linewidth 1.5 title "clk, cycle by cycle", \
                 "vctrl.dat" using (($1-@T_EN@)*1e6):2 axes x1y2 with lines linecolor rgb "#c04020" title "vctrl"
        }]
        lappend captions lock [format "Lock transient at the %s corner, cycle by cycle from the rising edges of clk, with vctrl\
            and 1/(RC) of the copies of R and C (%.2f kHz). Bench lock, %d clk cycles, from the sign-off run %s of revision %s." \
            $lock_corner [expr {$f_rc / 1e3}] $count $run $revision]
        progress "drew the lock transient at $lock_corner"

        # Draw the frequency against supply
        set table [measure::read_table $supply_data {vdd clk}]
        set frequencies [cycle_data [file join $work supply.dat] $table [measure::scale [dict get $table vdd] 0.5]]
        trace_data [file join $work vdd.dat] $table vdd 1.0
        set levels {}
        foreach window {t_nom t_low t_high} {
            set t_end [dict get $supply_times $window]
            set level [measure::window_mean [dict get $table time] [dict get $table vdd] [expr {$t_end - 50e-6}] $t_end]
            lappend levels [format "%.3g V" $level]
        }
        unset table

        # Zoom on the locked frequency
        # The axis spans 3% either side of the median cycle, so that a shift of a fraction of a percent shows.
        # The acquisition after en lies below the axis and is shown by the lock transient.
        set median [lindex [lsort -real $frequencies] [expr {[llength $frequencies] / 2}]]
        draw $work supply [string map [list @LOW@ [expr {$median * 0.97e-3}] @HIGH@ [expr {$median * 1.03e-3}]] {
            set xlabel "Time (ms)"
            set ylabel "clk frequency (kHz)"
            set y2label "vdd (V)"
            set ytics nomirror
            set y2tics
            set yrange [@LOW@:@HIGH@]
            set y2range [1.0:1.4]
            set key bottom right
            set grid
            plot "supply.dat" using ($1*1e3):($2/1e3) with lines linecolor rgb "#1f5fa8" linewidth 1.5 title "clk, cycle by cycle", \
                 "vdd.dat" using ($1*1e3):2 axes x1y2 with lines linecolor rgb "#c04020" title "vdd"
        }]
        lappend captions supply [format "Frequency against supply at the %s corner, locked at %s and then stepped to %s and %s.\
            The frequency axis spans 3%% either side of the median cycle, so the acquisition after en lies below it. Bench\
            supply, %d clk cycles, from the sign-off run %s of revision %s." $typical {*}$levels [llength $frequencies] $run $revision]
        progress "drew the frequency against supply"

        # Draw the current split
        set channel [open [file join $work current.dat] w]
        set total 0.0
        set index 0
        foreach block $blocks {
            set value [dict get $split ${block}_na]
            set total [expr {$total + $value}]
            puts $channel [format "%d %s %.6g" $index $block $value]
            incr index
        }
        close $channel
        draw $work current {
            set ylabel "Supply current (nA)"
            set style fill solid 0.6 border -1
            set boxwidth 0.6
            set yrange [0:*]
            set offsets 0.5, 0.5, graph 0.08, 0
            set grid ytics
            unset key
            plot "current.dat" using 1:3:xtic(2) with boxes linecolor rgb "#1f5fa8", \
                 "current.dat" using 1:3:(sprintf("%.1f", $3)) with labels offset 0,0.8
        }
        lappend captions current [format "Supply current of each analog block at the %s corner, with vctrl held where the ring\
            runs at 1/(RC), averaged over ten clk cycles. Each block is read on a supply of its own, so iconv, which\
            charges the converter, is counted with the reference. The five blocks draw %.1f nA together, without the\
            wake logic. Bench current_split, from the sign-off run %s of revision %s." $typical $total $run $revision]
        progress "drew the current split"

        # Draw the mismatch histogram
        set bin 0.5
        set channel [open [file join $work mismatch.dat] w]
        foreach sample $samples {
            puts $channel $sample
        }
        close $channel
        set limits {}
        set lines {}
        set keys {}
        set span [concat $samples $bounds]
        foreach row $mismatch_rows {
            set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
            set key [expr {$stretch ? "stretch limit" : "limit"}]
            if {$key ni $keys} {
                lappend keys $key
            }
            foreach key {min max} {
                if {[dict exists $row $key]} {
                    set level [dict get $row $key]
                    lappend span $level
                    lappend lines "set arrow from $level, graph 0 to $level, graph 1 nohead back dashtype 2\
                        linecolor rgb \"[expr {$stretch ? "#a0a0a0" : "#404040"}]\""
                }
            }
            lappend limits "[limit $row]% for [dict get $row name][expr {$stretch ? ", a stretch row" : ""}]"
        }
        foreach bound $bounds {
            lappend lines "set arrow from $bound, graph 0 to $bound, graph 1 nohead back linecolor rgb \"#c04020\" linewidth 1.5"
        }
        set bounds [lsort -real $bounds]
        set span [lsort -real $span]
        lappend lines "set xrange \[[expr {floor([lindex $span 0]) - 1}]:[expr {ceil([lindex $span end]) + 1}]\]"
        set key_lines ""
        foreach key $keys {
            append key_lines ", NaN with lines dashtype 2 linecolor rgb \"[expr {$key eq "limit" ? "#404040" : "#a0a0a0"}]\" title \"$key\""
        }
        draw $work mismatch [string map [list @BIN@ $bin @LINES@ [join $lines \n] @KEYS@ $key_lines] {
            set xlabel "Locked-frequency error (%)"
            set ylabel "Samples"
            set style fill solid 0.6 border -1
            set boxwidth @BIN@
            set yrange [0:*]
            set offsets 0, 0, 1, 0
            set grid ytics
            set key below horizontal
            @LINES@
            bin(x) = @BIN@ * floor(x / @BIN@ + 0.5)
            plot "mismatch.dat" using (bin($1)):(1) smooth frequency with boxes linecolor rgb "#1f5fa8" title "samples", \
                 NaN with lines linecolor rgb "#c04020" linewidth 1.5 title "3-sigma bounds"@KEYS@
        }]
        lappend captions mismatch [format "Locked-frequency error of each of %d mismatch samples at the %s corner, in bins of\
            %s%%, with the 3-sigma bounds of %s%% and %s%% about the mean and the limits of %s. Bench mismatch, from the\
            sign-off run %s of revision %s." [llength $samples] $typical $bin [number [lindex $bounds 0]] \
            [number [lindex $bounds 1]] [join_words $limits] $run $revision]
        progress "drew the mismatch histogram"

        # Render the block layouts
        set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
        if {[catch {exec $python [file join $script_dir render_layout.py] [file join $work layout.png] \
                         $plot_width $plot_height {*}$layouts 2>@1} message]} {
            measure::fail "the layout rendering failed: $message"
        }
        set sizes {}
        foreach line [split $message \n] {
            if {[regexp {^block (\S+) (\S+) (\S+)$} $line -> cell block_width block_height]} {
                lappend sizes "$cell [format %.0f $block_width] um by [format %.0f $block_height] um"
            } else {
                puts $line
            }
        }
        if {[llength $sizes] != [dict size $layouts]} {
            measure::fail "the layout rendering gave [llength $sizes] block sizes for [dict size $layouts] blocks"
        }
        lappend captions layout "The drawn blocks ([join_words $sizes]), each from its Magic\
            script by make layout in the checkout that generated this datasheet, rendered with KLayout. They are placed\
            side by side for this view only, since the timer has no assembled top-level layout yet."
        progress "rendered the layout"

        # Check the plot sizes
        foreach {name caption} $captions {
            set size [file size [file join $work $name.png]]
            if {$size > $plot_limit_bytes} {
                measure::fail "$name.png is [expr {$size / 1024}] kB, over the [expr {$plot_limit_bytes / 1024}] kB allowed for a plot"
            }
        }

        # Write the figures with their captions
        set folder [file tail [file normalize $option(out)]]
        set channel [open [file join $work plots.rst] w]
        puts $channel ".. Generated by doc/datasheet/make_datasheet.tcl from the sign-off run $run of revision $revision."
        puts $channel ".. Edit the generator or the run, not this file."
        foreach {name caption} $captions {
            puts $channel ""
            puts $channel ".. figure:: $folder/$name.png"
            puts $channel "   :width: $plot_width"
            puts $channel ""
            foreach line [wrap $caption 108] {
                puts $channel "   $line"
            }
        }
        close $channel

        # Move the outputs into place
        file mkdir $option(out)
        foreach name {characteristics.rst plots.rst lock.png supply.png current.png mismatch.png layout.png} {
            file copy -force [file join $work $name] [file join $option(out) $name]
            progress "wrote [file join $option(out) $name] ([file size [file join $option(out) $name]] bytes)"
        }
    } finally {
        file delete -force $work
    }
}
