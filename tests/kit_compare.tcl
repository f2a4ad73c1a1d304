# Pin capacitance against the kit Liberty

source [file join [file dirname [file normalize [info script]]] .. tcl libread.tcl]

namespace eval orcap::kit_compare {
    variable limit 0.25
    variable bin_percent 10
    variable compared_keys {capacitance rise_capacitance fall_capacitance}
    variable written_keys {capacitance rise_capacitance fall_capacitance
        rise_capacitance_range fall_capacitance_range}
    variable number_pattern {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$}
    variable our_corner {^(tt|ss|ff|sf|fs)(?:_(tt|ss|ff|sf|fs))?_(n?)([0-9]+)C_([0-9]+)v([0-9]+)_([0-9]+)v([0-9]+)$}
    variable kit_corner {^(tt|ss|ff|sf|fs)(?:_(tt|ss|ff|sf|fs))?_([0-9]+)p([0-9]+)v_x_([0-9]+)p([0-9]+)v_(n?)([0-9]+)C$}
}

proc orcap::kit_compare::is_number {value} {
    variable number_pattern
    regexp $number_pattern $value
}

proc orcap::kit_compare::check_numbers {procedure argument values} {
    foreach value $values {
        if {![is_number $value]} {
            error "orcap: $procedure: $argument must be a list of decimal numbers, got \"$value\""
        }
    }
}

# Figures

proc orcap::kit_compare::median {values} {
    check_numbers median values $values
    set count [llength $values]
    if {$count == 0} {
        error "orcap: median: values must hold at least one number, got an empty list"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [expr {double([lindex $sorted $middle])}]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

proc orcap::kit_compare::median_size {differences} {
    check_numbers median_size differences $differences
    median [lmap difference $differences {expr {abs($difference)}}]
}

proc orcap::kit_compare::relative_difference {ours kit} {
    if {![is_number $ours]} {
        error "orcap: relative_difference: ours must be a decimal number, got \"$ours\""
    }
    if {![is_number $kit] || $kit <= 0} {
        error "orcap: relative_difference: kit must be a positive decimal number, got \"$kit\""
    }
    expr {(double($ours) - $kit) / $kit}
}

proc orcap::kit_compare::within_limit {median limit} {
    if {![is_number $median] || $median < 0} {
        error "orcap: within_limit: median must be a decimal number of at least 0, got \"$median\""
    }
    if {![is_number $limit] || $limit < 0} {
        error "orcap: within_limit: limit must be a decimal number of at least 0, got \"$limit\""
    }
    expr {$median <= $limit}
}

# Bins of 10 % from -100 % to +100 %, with one open bin on each side, so that
# a unit slip of 1000 still fits on one screen.
proc orcap::kit_compare::bin_index {difference} {
    variable bin_percent
    if {![is_number $difference]} {
        error "orcap: bin_index: difference must be a decimal number, got \"$difference\""
    }
    set edge [expr {100 / $bin_percent}]

    # A value within 1e-9 below a bin edge counts in the bin above, so that
    # rounding in the division cannot move an exact 30 % into 20..30.
    set index [expr {entier(floor($difference * 100.0 / $bin_percent + 1e-9))}]
    if {$index < -$edge} {
        return [expr {-$edge - 1}]
    }
    if {$index >= $edge} {
        return $edge
    }
    return $index
}

proc orcap::kit_compare::bin_label {index} {
    variable bin_percent
    if {![string is integer -strict $index]} {
        error "orcap: bin_label: index must be an integer, got \"$index\""
    }
    set edge [expr {100 / $bin_percent}]
    if {$index < -$edge} {
        return "..-100"
    }
    if {$index >= $edge} {
        return "100.."
    }
    return "[expr {$index * $bin_percent}]..[expr {($index + 1) * $bin_percent}]"
}

proc orcap::kit_compare::histogram {differences} {
    check_numbers histogram differences $differences
    if {[llength $differences] == 0} {
        return {}
    }
    set counts [dict create]
    foreach difference $differences {
        dict incr counts [bin_index $difference]
    }
    set indices [lsort -integer [dict keys $counts]]
    set bins {}
    for {set index [lindex $indices 0]} {$index <= [lindex $indices end]} {incr index} {
        set count 0
        if {[dict exists $counts $index]} {
            set count [dict get $counts $index]
        }
        lappend bins [list [bin_label $index] $count]
    }
    return $bins
}

proc orcap::kit_compare::histogram_lines {bins} {
    set lines {}
    foreach bin $bins {
        if {[llength $bin] != 2 || ![string is integer -strict [lindex $bin 1]]} {
            error "orcap: histogram_lines: bins must be pairs of label and count, got \"$bin\""
        }
        lassign $bin label count
        lappend lines [string trimright [format "%8s | %s" $label [string repeat "#" $count]]]
    }
    return $lines
}

# Liberty facts

proc orcap::kit_compare::cell_name {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "orcap: Liberty $file is missing or unreadable"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    set names {}
    foreach {match name} [regexp -all -inline {\mcell\s*\(\s*"?([^\s"(),]+)"?\s*\)\s*\{} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] != 1} {
        error "orcap: $file: expected one cell group, found [llength $names] ([join $names {, }])"
    }
    lindex $names 0
}

# Corner names in our form (tt_025C_1v80_3v30, tt_n40C_1v80_3v30) and in the
# kit's (tt_tt_1p80v_x_3p30v_025C), as process, temperature and voltages
proc orcap::kit_compare::corner_fields {name} {
    variable our_corner
    variable kit_corner
    if {![regexp $our_corner $name -> first second sign degrees core core_fraction io io_fraction]
            && ![regexp $kit_corner $name -> first second core core_fraction io io_fraction sign degrees]} {
        error "orcap: corner name \"$name\" is not of the form tt_025C_1v80_3v30 or tt_tt_1p80v_x_3p30v_025C"
    }
    set temperature [scan $degrees %d]
    if {$sign eq "n"} {
        set temperature [expr {-$temperature}]
    }
    dict create process [orcap::libread::normal_process [expr {$second eq "" ? $first : "${first}_$second"}]] \
        temperature $temperature \
        voltages [list [expr {double("$core.$core_fraction")}] [expr {double("$io.$io_fraction")}]]
}

# The corner of a Liberty, from the name of its operating conditions, which
# must agree with their temperature, nom_temperature and the voltage_map
proc orcap::kit_compare::corner {file} {
    set header [orcap::libread::header $file]
    set conditions [dict get $header operating_conditions]
    set condition [dict get $header default_operating_conditions]
    if {$condition eq ""} {
        if {[dict size $conditions] != 1} {
            error "orcap: $file: several operating_conditions and no default_operating_conditions"
        }
        set condition [lindex [dict keys $conditions] 0]
    }
    if {[catch {corner_fields $condition} named]} {
        regsub {^orcap: } $named "" named
        error "orcap: $file: operating_conditions $condition: $named"
    }

    set temperature [dict get $conditions $condition temperature]
    if {$temperature != [dict get $header nom_temperature]} {
        error "orcap: $file: operating_conditions $condition is at $temperature C\
            but nom_temperature is [dict get $header nom_temperature]"
    }
    if {$temperature != [dict get $named temperature]} {
        error "orcap: $file: operating_conditions $condition names [dict get $named temperature] C\
            but gives temperature $temperature"
    }

    # supplies
    set voltages {}
    foreach supply {VCCD VDDIO} named_volts [dict get $named voltages] {
        if {![dict exists $header voltage_map $supply]} {
            error "orcap: $file: voltage_map has no $supply"
        }
        set volts [dict get $header voltage_map $supply]
        if {abs($volts - $named_volts) > 1e-9} {
            error "orcap: $file: operating_conditions $condition names $supply $named_volts V\
                but voltage_map gives $volts V"
        }
        lappend voltages $volts
    }
    if {abs([dict get $header nom_voltage] - [lindex $voltages 0]) > 1e-9} {
        error "orcap: $file: nom_voltage [dict get $header nom_voltage] differs from VCCD [lindex $voltages 0]"
    }

    dict create cell [cell_name $file] name $condition process [dict get $named process] \
        temperature $temperature voltages $voltages
}

proc orcap::kit_compare::corner_text {corner} {
    if {![dict exists $corner process] || ![dict exists $corner temperature]
            || ![dict exists $corner voltages] || [llength [dict get $corner voltages]] != 2} {
        error "orcap: corner_text: corner must hold process, temperature and two voltages, got \"$corner\""
    }
    lassign [dict get $corner voltages] core io
    return "[dict get $corner process], [dict get $corner temperature] C, VCCD $core V, VDDIO $io V"
}

# The kit reader picks the nearest temperature, and this gate wants exactly
# the same corner. Returns the kit file (empty where the kit ships none at
# this temperature) and, as shipped, the temperature and file of every kit
# Liberty at the same process and voltages.
proc orcap::kit_compare::kit_file {libdir corner} {
    if {$libdir eq ""} {
        error "orcap: PDK_ROOT is not set, so the kit Liberty folder is unknown"
    }
    foreach key {cell process temperature voltages} {
        if {![dict exists $corner $key]} {
            error "orcap: kit_file: corner must hold cell, process, temperature and voltages, has no $key"
        }
    }
    set cell [dict get $corner cell]
    set process [orcap::libread::normal_process [dict get $corner process]]
    set temperature [dict get $corner temperature]
    set voltages [dict get $corner voltages]

    # fails where the kit has no file at this process and these voltages
    orcap::libread::find_kit_liberty $libdir $cell $process $temperature $voltages

    set found {}
    set shipped {}
    set temperatures {}
    foreach entry [orcap::libread::kit_corners $libdir $cell] {
        lappend temperatures [dict get $entry temperature]
        if {[dict get $entry suffix] ne "" || [dict get $entry process] ne $process
                || [llength [dict get $entry voltages]] != [llength $voltages]} {
            continue
        }
        set same 1
        foreach wanted $voltages given [dict get $entry voltages] {
            if {abs($wanted - $given) > 1e-9} {
                set same 0
            }
        }
        if {!$same} {
            continue
        }
        lappend shipped [list [dict get $entry temperature] [dict get $entry file]]
        if {[dict get $entry temperature] == $temperature} {
            lappend found [dict get $entry file]
        }
    }
    if {[llength $found] > 1} {
        error "orcap: several kit Liberty files for cell $cell at [corner_text $corner]:\
            [join [lmap file $found {file tail $file}] {, }]"
    }
    set temperatures [lsort -integer $temperatures]
    dict create file [lindex $found 0] shipped [lsort -integer -index 0 $shipped] \
        span [list [lindex $temperatures 0] [lindex $temperatures end]]
}

proc orcap::kit_compare::shipped_text {shipped} {
    join [lmap entry $shipped {
        format "%s C (%s)" [lindex $entry 0] [file tail [lindex $entry 1]]
    }] ", "
}

proc orcap::kit_compare::femtofarads {file} {
    lassign [dict get [orcap::libread::header $file] units capacitive_load_unit] scale unit
    switch -- $unit {
        pf {
            return [expr {$scale * 1000.0}]
        }
        ff {
            return [expr {$scale * 1.0}]
        }
        default {
            error "orcap: $file: capacitive_load_unit unit \"$unit\" is not one of pf, ff"
        }
    }
}

# Comparison

proc orcap::kit_compare::compare {ours kit cellname} {
    variable compared_keys
    foreach {argument value} [list ours $ours kit $kit cellname $cellname] {
        if {$value eq ""} {
            error "orcap: compare: $argument must be a non-empty name, got an empty string"
        }
    }

    set our_scale [femtofarads $ours]
    set kit_scale [femtofarads $kit]
    set our_pins [dict get [orcap::libread::cell $ours $cellname] pins]
    set kit_pins [dict get [orcap::libread::cell $kit $cellname] pins]

    set rows {}
    set unmatched {}
    set measured 0
    dict for {pin given} $our_pins {
        if {![dict exists $given capacitance]} {
            continue
        }
        incr measured
        foreach key $compared_keys {
            if {![dict exists $given $key]} {
                continue
            }
            if {![dict exists $kit_pins $pin $key]} {
                lappend unmatched [list $pin $key]
                continue
            }
            set ours_ff [expr {[dict get $given $key] * $our_scale}]
            set kit_ff [expr {[dict get $kit_pins $pin $key] * $kit_scale}]
            if {$kit_ff <= 0} {
                error "orcap: $kit: pin $pin $key is [dict get $kit_pins $pin $key],\
                    and a relative difference needs a positive kit value"
            }
            lappend rows [list $pin $key $ours_ff $kit_ff [relative_difference $ours_ff $kit_ff]]
        }
    }
    if {$measured == 0} {
        error "orcap: $ours: no pin of cell $cellname has a capacitance"
    }
    if {[llength $rows] == 0} {
        error "orcap: $ours: no pin capacitance of cell $cellname has a value in the kit file $kit"
    }
    dict create rows $rows unmatched $unmatched
}

proc orcap::kit_compare::evaluate {liberty libdir} {
    variable limit
    if {$liberty eq ""} {
        error "orcap: evaluate: liberty must name our Liberty file, got an empty string"
    }
    set corner [corner $liberty]
    set match [kit_file $libdir $corner]
    set kit [dict get $match file]
    if {$kit eq ""} {
        return [dict create corner $corner kit "" shipped [dict get $match shipped] \
            span [dict get $match span] compared 0 pass 1]
    }
    set result [compare $liberty $kit [dict get $corner cell]]

    set differences [lmap row [dict get $result rows] {lindex $row 4}]
    set middle [median_size $differences]
    dict set result corner $corner
    dict set result kit $kit
    dict set result shipped [dict get $match shipped]
    dict set result compared 1
    dict set result median $middle
    dict set result limit $limit
    dict set result pass [within_limit $middle $limit]
    dict set result histogram [histogram $differences]
    return $result
}

# Output

proc orcap::kit_compare::check_result {procedure result} {
    set keys {corner kit shipped compared pass}
    if {[dict exists $result compared] && [dict get $result compared]} {
        lappend keys rows unmatched median limit histogram
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "orcap: $procedure: result must come from evaluate, has no $key"
        }
    }
}

# The lines that say why nothing was compared
proc orcap::kit_compare::absent_lines {result} {
    set corner [dict get $result corner]
    set voltages [dict get $corner voltages]
    set lines [list "the kit ships no Liberty of [dict get $corner cell] at [dict get $corner name]\
            ([corner_text $corner]), so nothing is compared" \
        "at [dict get $corner process], VCCD [lindex $voltages 0] V, VDDIO [lindex $voltages 1] V\
            the kit ships [shipped_text [dict get $result shipped]]"]
    if {[dict exists $result span]} {
        lassign [dict get $result span] low high
        set temperature [dict get $corner temperature]
        if {$temperature < $low || $temperature > $high} {
            lappend lines "$temperature C lies outside the $low C to $high C of every kit Liberty of\
                [dict get $corner cell], so the corner is extrapolated"
        }
    }
    return $lines
}

proc orcap::kit_compare::print {result} {
    check_result print $result
    set corner [dict get $result corner]
    puts "kit_compare: [dict get $corner cell] at [corner_text $corner]"
    if {![dict get $result compared]} {
        foreach line [absent_lines $result] {
            puts "kit_compare: $line"
        }
        return
    }
    puts "kit_compare: kit Liberty [dict get $result kit]"
    puts [format "%-18s %-17s %10s %10s %10s" pin attribute "ours fF" "kit fF" "diff %"]
    foreach row [dict get $result rows] {
        lassign $row pin key ours kit difference
        puts [format "%-18s %-17s %10.3f %10.3f %+10.2f" $pin $key $ours $kit [expr {$difference * 100}]]
    }
    foreach item [dict get $result unmatched] {
        puts "kit_compare: the kit gives no [lindex $item 1] for pin [lindex $item 0]"
    }
    puts [format "median |difference| %.2f %%, limit %.2f %%: %s" \
        [expr {[dict get $result median] * 100}] [expr {[dict get $result limit] * 100}] \
        [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
    puts "histogram of signed differences, %"
    foreach line [histogram_lines [dict get $result histogram]] {
        puts $line
    }
}

proc orcap::kit_compare::report_text {liberty result failure} {
    set lines {}
    if {[dict exists $result corner]} {
        lappend lines "# Kit comparison of [dict get $result corner cell] pin capacitance" ""
    } else {
        lappend lines "# Kit comparison of pin capacitance" ""
    }
    if {[dict exists $result kit] && [dict get $result kit] ne ""} {
        set kit [dict get $result kit]
        if {[info exists ::env(PDK_ROOT)]} {
            set kit [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $kit]
        }
        lappend lines "This report was generated by tests/kit_compare.tcl from the Liberty\
            `$liberty` and the kit file `$kit`." ""
    } elseif {[dict exists $result kit]} {
        lappend lines "This report was generated by tests/kit_compare.tcl from the Liberty\
            `$liberty`." ""
    } else {
        lappend lines "This report was generated by tests/kit_compare.tcl from the Liberty\
            `$liberty`; no kit file could be chosen." ""
    }
    if {$failure ne ""} {
        lappend lines "The comparison could not run: $failure" "" "Result: **fail**."
        return [join $lines "\n"]\n
    }

    check_result report_text $result
    if {![dict get $result compared]} {
        foreach line [absent_lines $result] {
            lappend lines "[string toupper [string index $line 0]][string range $line 1 end]." ""
        }
        lappend lines "Result: **not compared**."
        return [join $lines "\n"]\n
    }
    lappend lines "| Pin | Attribute | Ours (fF) | Kit (fF) | Difference (%) |"
    lappend lines "|-----|-----------|----------:|---------:|---------------:|"
    foreach row [dict get $result rows] {
        lassign $row pin key ours kit difference
        lappend lines [format "| %s | %s | %.3f | %.3f | %+.2f |" $pin $key $ours $kit [expr {$difference * 100}]]
    }
    lappend lines ""
    set unmatched [lmap item [dict get $result unmatched] {join $item " "}]
    if {[llength $unmatched] > 0} {
        lappend lines "The kit gives no value for [join $unmatched {, }], so these are not compared." ""
    }
    lappend lines [format "The median absolute difference is %.2f %% against a limit of %.2f %%: **%s**." \
        [expr {[dict get $result median] * 100}] [expr {[dict get $result limit] * 100}] \
        [expr {[dict get $result pass] ? "pass" : "fail"}]] ""
    lappend lines "Signed differences in 10 % bins:" "" "```text"
    lappend lines {*}[histogram_lines [dict get $result histogram]]
    lappend lines "```"
    return [join $lines "\n"]\n
}

# A reader never sees a half-written report: it goes to a temporary name first.
proc orcap::kit_compare::write_report {file text} {
    if {$file eq ""} {
        error "orcap: write_report: file must name the report, got an empty string"
    }
    set temporary "$file.[pid].tmp"
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $file
    } message]} {
        catch {close $channel}
        file delete -force $temporary
        error "orcap: report $file could not be written: $message"
    }
}

# Written values

# Pins of a grid.csv, in their first order
proc orcap::kit_compare::grid_pins {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "orcap: grid.csv $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set header [split [string trim [lindex $lines 0]] ,]
    set column [lsearch -exact $header pin]
    if {$column < 0} {
        error "orcap: $path has no pin column"
    }
    set pins {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            error "orcap: $path line $number has [llength $fields] fields, expected [llength $header]"
        }
        set pin [lindex $fields $column]
        if {$pin eq ""} {
            error "orcap: $path line $number has no pin"
        }
        if {$pin ni $pins} {
            lappend pins $pin
        }
    }
    if {[llength $pins] == 0} {
        error "orcap: $path has no data lines"
    }
    return $pins
}

# Values that our Liberty leaves out for pins that were measured, as
# {pin key} pairs
proc orcap::kit_compare::missing_values {liberty pins} {
    variable written_keys
    set given [dict get [orcap::libread::cell $liberty [cell_name $liberty]] pins]
    set missing {}
    foreach pin $pins {
        foreach key $written_keys {
            if {![dict exists $given $pin $key]} {
                lappend missing [list $pin $key]
            }
        }
    }
    return $missing
}

# Gate

proc orcap::kit_compare::gate {liberty report libdir {measured {}}} {
    set passed 0
    set failed 0
    set result [dict create]
    set failure ""

    # every measured pin carries its five values
    if {[llength $measured] > 0} {
        if {[catch {missing_values $liberty $measured} missing]} {
            puts "kit_compare: error: $missing"
            incr failed
        } elseif {[llength $missing] > 0} {
            foreach item $missing {
                puts "kit_compare: FAIL pin [lindex $item 0] has no [lindex $item 1]"
            }
            incr failed [llength $missing]
        } else {
            puts "kit_compare: PASS every measured pin carries its values ([join $measured {, }])"
            incr passed
        }
    }

    if {[catch {evaluate $liberty $libdir} value]} {
        set failure $value
        puts "kit_compare: error: $failure"
        incr failed 2
    } else {
        set result $value
        print $result

        # A corner where the kit ships no Liberty counts as one pass, because
        # the search ran and its result is printed and reported.
        if {[dict get $result pass]} {
            incr passed
        } else {
            incr failed
        }
    }

    if {$report ne ""} {
        if {[catch {write_report $report [report_text $liberty $result $failure]} message]} {
            puts "kit_compare: error: $message"
            incr failed
        } else {
            puts "kit_compare: report $report"
        }
    }
    return [list $passed $failed]
}

proc orcap::kit_compare::main {arguments} {
    global env
    set usage "usage: tclsh tests/kit_compare.tcl OUR_LIBERTY \[-report FILE\] \[-grid GRIDCSV\] \[-pins {PIN ...}\]"
    set liberty ""
    set report ""
    set grid ""
    set pins {}
    set problem ""
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word in {-report -grid -pins}} {
            incr i
            if {$i >= [llength $arguments]} {
                set problem "$word needs a value"
                break
            }
            set value [lindex $arguments $i]
            switch -- $word {
                -report {set report $value}
                -grid {set grid $value}
                -pins {
                    if {[catch {llength $value} count] || $count == 0} {
                        set problem "-pins needs a list of pin names"
                        break
                    }
                    lappend pins {*}$value
                }
            }
        } elseif {[string match -* $word]} {
            set problem "unknown option $word, the options are -report FILE, -grid GRIDCSV and -pins {PIN ...}"
            break
        } elseif {$liberty eq ""} {
            set liberty $word
        } else {
            set problem "one Liberty file expected, got $liberty and $word"
            break
        }
    }
    if {$problem eq "" && $liberty eq ""} {
        set problem "OUR_LIBERTY is missing"
    }
    if {$problem ne ""} {
        puts "kit_compare: error: $problem; $usage"
        puts "kit_compare: 0 passed, 2 failed"
        return 1
    }

    set libdir ""
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set libdir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_io lib]
    }
    if {$grid ne ""} {
        if {[catch {grid_pins $grid} grid_pins]} {
            puts "kit_compare: error: $grid_pins"
            puts "kit_compare: 0 passed, 1 failed"
            return 1
        }
        foreach pin $grid_pins {
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    lassign [gate $liberty $report $libdir $pins] passed failed
    puts "kit_compare: $passed passed, $failed failed"
    expr {$failed > 0 || $passed == 0}
}

if {[info script] eq $::argv0} {
    exit [orcap::kit_compare::main $::argv]
}
