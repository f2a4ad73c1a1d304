# Liberty pin capacitance against direct ngspice runs

source [file join [file dirname [file normalize [info script]]] reference direct.tcl]

namespace eval cap_unseen {
    variable cell sky130_fd_io__top_gpiov2
    variable reference_point {0.76 0}
    variable grid_slews {0.01 0.76 1.5}
    variable grid_swings {0 1 2}
    variable grid_columns {pin edge slew_ns swing from_v to_v threshold_f full_f}
    variable attributes {capacitance rise_capacitance fall_capacitance
        rise_capacitance_range fall_capacitance_range}

    # points between the grid's
    variable unseen_slews {0.38 1.13}
    # Swing ends in volts of the 3.3 V PAD rail. Other pins take the same
    # shares of their own rail.
    variable unseen_levels {{0.0 2.5} {0.8 3.3}}
    variable unseen_rail 3.3

    # limits, capacitance in pF
    variable relative_limit 0.05
    variable absolute_limit 0.010
    variable asymmetry_limit 0.02

    variable default_corner tt_025C_1v80_3v30

    variable passed 0
    variable failed 0
}

# Reporting

proc cap_unseen::report {pass name figures} {
    variable passed
    variable failed
    if {$pass ni {0 1}} {
        error "cap_unseen: pass \"$pass\" of check $name must be 0 or 1"
    }
    if {$pass} {
        incr passed
        puts "PASS $name: $figures"
    } else {
        incr failed
        puts "FAIL $name: $figures"
    }
}

proc cap_unseen::femto {picofarads} {
    format %.2f [expr {$picofarads * 1e3}]
}

proc cap_unseen::signed_femto {picofarads} {
    format %+.2f [expr {$picofarads * 1e3}]
}

proc cap_unseen::point_name {point} {
    lassign $point slew swing
    if {[llength $swing] == 2} {
        return "$slew ns [lindex $swing 0] to [lindex $swing 1] V"
    }
    return "$slew ns swing $swing"
}

# Slews are keyed in their shortest form, so that 0.760 and 0.76 meet.
proc cap_unseen::slew_key {slew} {
    if {![string is double -strict $slew] || $slew <= 0} {
        error "cap_unseen: slew \"$slew\" must be a positive number of ns"
    }
    format %.6g $slew
}

# Inputs

proc cap_unseen::read_grid {path} {
    variable grid_columns
    if {![file isfile $path] || ![file readable $path]} {
        error "cap_unseen: grid.csv $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} {
        error "cap_unseen: $path has no data lines"
    }

    set header [split [string trimright [lindex $lines 0] \r] ,]
    foreach column $grid_columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "cap_unseen: $path header has no column $column"
        }
        set position($column) $index
    }

    set grid [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != [llength $header]} {
            error "cap_unseen: $path line $number has [llength $fields] fields, expected [llength $header]"
        }
        foreach column $grid_columns {
            set value($column) [string trim [lindex $fields $position($column)]]
        }
        set pin $value(pin)
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $pin]} {
            error "cap_unseen: $path line $number: pin \"$pin\" is not a pin name"
        }
        if {$value(edge) ni {rise fall}} {
            error "cap_unseen: $path line $number: edge \"$value(edge)\" must be rise or fall"
        }
        if {![string is double -strict $value(slew_ns)] || $value(slew_ns) <= 0} {
            error "cap_unseen: $path line $number: slew_ns \"$value(slew_ns)\" must be a positive number"
        }
        if {$value(swing) ni {0 1 2}} {
            error "cap_unseen: $path line $number: swing \"$value(swing)\" must be 0, 1 or 2"
        }
        foreach column {from_v to_v threshold_f full_f} {
            if {![string is double -strict $value($column)]} {
                error "cap_unseen: $path line $number: $column \"$value($column)\" is not a number"
            }
        }
        set key [list [slew_key $value(slew_ns)] $value(swing)]
        if {[dict exists $grid $pin $value(edge) $key]} {
            error "cap_unseen: $path line $number repeats $pin $value(edge) at [point_name $key]"
        }
        dict set grid $pin $value(edge) $key [dict create from $value(from_v) to $value(to_v) \
            threshold [expr {$value(threshold_f) * 1e12}] full [expr {$value(full_f) * 1e12}]]
    }
    return $grid
}

# The Liberty must be written at the corner's temperature
proc cap_unseen::corner_temperature {path temperature} {
    set given [dict get [orcap::libread::header $path] nom_temperature]
    if {$given != $temperature} {
        error "cap_unseen: $path has nom_temperature $given C, the corner asks for $temperature C"
    }
    return $given
}

# Every pin of the cell with the capacitance attributes it carries, in pF
proc cap_unseen::read_liberty {path} {
    variable cell
    if {![file isfile $path] || ![file readable $path]} {
        error "cap_unseen: Liberty $path is missing or unreadable"
    }
    set header [orcap::libread::header $path]
    lassign [dict get $header units capacitive_load_unit] amount unit
    switch -- $unit {
        pf {set scale $amount}
        ff {set scale [expr {$amount * 1e-3}]}
        default {error "cap_unseen: $path capacitive_load_unit unit \"$unit\" must be pf or ff"}
    }

    set pins [dict get [orcap::libread::cell $path $cell] pins]
    set result [dict create]
    dict for {pin attributes} $pins {
        set entry [dict create]
        foreach key {capacitance rise_capacitance fall_capacitance} {
            if {[dict exists $attributes $key]} {
                dict set entry $key [expr {[dict get $attributes $key] * $scale}]
            }
        }
        foreach key {rise_capacitance_range fall_capacitance_range} {
            if {[dict exists $attributes $key]} {
                dict set entry $key [lmap value [dict get $attributes $key] {expr {$value * $scale}}]
            }
        }
        dict set result $pin $entry
    }
    return $result
}

# Full grid of one edge
proc cap_unseen::edge_grid {grid pin edge} {
    variable grid_slews
    variable grid_swings
    if {![dict exists $grid $pin]} {
        error "cap_unseen: pin $pin is not in grid.csv"
    }
    if {![dict exists $grid $pin $edge]} {
        error "cap_unseen: grid.csv has no $edge edge of pin $pin"
    }
    set points [dict get $grid $pin $edge]
    set expected {}
    foreach slew $grid_slews {
        foreach swing $grid_swings {
            set key [list [slew_key $slew] $swing]
            lappend expected $key
            if {![dict exists $points $key]} {
                error "cap_unseen: grid.csv has no $pin $edge at [point_name $key]"
            }
        }
    }
    foreach key [dict keys $points] {
        if {$key ni $expected} {
            error "cap_unseen: grid.csv has $pin $edge at [point_name $key], which is off the grid"
        }
    }
    return $points
}

# Least and greatest threshold value, first on a tie
proc cap_unseen::extremes {points} {
    set least ""
    set greatest ""
    dict for {key entry} $points {
        set value [dict get $entry threshold]
        if {$least eq "" || $value < [dict get $points $least threshold]} {
            set least $key
        }
        if {$greatest eq "" || $value > [dict get $points $greatest threshold]} {
            set greatest $key
        }
    }
    if {$least eq ""} {
        error "cap_unseen: extremes need at least one grid point"
    }
    return [list $least $greatest]
}

# Unseen swings of a pin, a pair of volts each
proc cap_unseen::unseen_swings {pin} {
    variable unseen_levels
    variable unseen_rail
    lassign [reference::swing $pin 0] low high
    lmap levels $unseen_levels {
        lmap level $levels {format %.6g [expr {$low + ($high - $low) * $level / $unseen_rail}]}
    }
}

# Points of one pin, both edges each
proc cap_unseen::pin_plan {grid pin} {
    variable reference_point
    variable grid_slews
    variable grid_swings
    variable unseen_slews
    foreach edge {rise fall} {
        edge_grid $grid $pin $edge
    }

    set grid_keys {}
    foreach slew $grid_slews {
        foreach swing $grid_swings {
            lappend grid_keys [list [slew_key $slew] $swing]
        }
    }
    set slew_keys [lmap slew $unseen_slews {list [slew_key $slew] 0}]
    lassign $reference_point reference_slew reference_swing
    set reference_slew [slew_key $reference_slew]
    set swing_keys [lmap swing [unseen_swings $pin] {list $reference_slew $swing}]

    dict create reference [list $reference_slew $reference_swing] grid $grid_keys \
        slews $slew_keys swings $swing_keys keys [concat $grid_keys $slew_keys $swing_keys]
}

# Comparisons

proc cap_unseen::compare {liberty direct} {
    variable relative_limit
    variable absolute_limit
    foreach {name value} [list liberty $liberty direct $direct] {
        if {![string is double -strict $value]} {
            error "cap_unseen: $name value \"$value\" must be a number of pF"
        }
    }
    set limit [expr {max($relative_limit * abs($direct), $absolute_limit)}]
    set error [expr {$liberty - $direct}]
    dict create liberty $liberty direct $direct error $error limit $limit \
        pass [expr {abs($error) <= $limit}]
}

# The range is widened by the bound on each side. Its nearest point stands as
# the Liberty figure, so a direct value inside the range has no error.
proc cap_unseen::range_compare {range direct} {
    if {[llength $range] != 2} {
        error "cap_unseen: range \"$range\" must have two values"
    }
    foreach value [concat $range [list $direct]] {
        if {![string is double -strict $value]} {
            error "cap_unseen: value \"$value\" of range ([join $range {, }]) and direct $direct must be a number of pF"
        }
    }
    lassign $range least greatest
    if {$least > $greatest} {
        error "cap_unseen: range ([join $range {, }]) must give its least value first"
    }
    set comparison [compare [expr {min(max($direct, $least), $greatest)}] $direct]
    dict set comparison range $range
    return $comparison
}

# Nearest its limit, first on a tie
proc cap_unseen::worst {comparisons} {
    if {[llength $comparisons] == 0} {
        error "cap_unseen: worst needs at least one comparison"
    }
    set chosen ""
    set chosen_share -1.0
    foreach comparison $comparisons {
        set share [expr {abs([dict get $comparison error]) / [dict get $comparison limit]}]
        if {$share > $chosen_share} {
            set chosen $comparison
            set chosen_share $share
        }
    }
    dict set chosen share $chosen_share
    return $chosen
}

proc cap_unseen::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

# Sign of rise against fall
proc cap_unseen::sign_check {points} {
    variable asymmetry_limit
    set limit [format %g [expr {100 * $asymmetry_limit}]]
    set counted 0
    set wrong {}
    set notes {}
    foreach point $points {
        foreach key {label rise fall project_rise project_fall} {
            if {![dict exists $point $key]} {
                error "cap_unseen: sign point \"$point\" has no $key"
            }
        }
        set rise [dict get $point rise]
        set fall [dict get $point fall]
        set mean [expr {($rise + $fall) / 2.0}]
        if {$mean <= 0} {
            error "cap_unseen: sign point [dict get $point label] has a mean direct value of $mean pF"
        }
        set asymmetry [expr {($rise - $fall) / $mean}]
        set project [expr {[dict get $point project_rise] - [dict get $point project_fall]}]
        set project_asymmetry [expr {$project / $mean}]
        set note [format "%s direct %+.2f%% project %+.2f%%" [dict get $point label] \
            [expr {100 * $asymmetry}] [expr {100 * $project_asymmetry}]]
        if {abs($asymmetry) > $asymmetry_limit} {
            incr counted
            if {[sign $project] != [sign $asymmetry]} {
                lappend wrong [dict get $point label]
                append note " (opposite)"
            }
        } else {
            append note " (below $limit%)"
        }
        lappend notes $note
    }
    if {$counted == 0} {
        set summary "no asymmetric point, the direct rise and fall values differ by $limit% or less at all [llength $points] points"
    } else {
        set summary "$counted of [llength $points] points asymmetric beyond $limit%"
    }
    if {[llength $wrong] > 0} {
        append summary ", opposite sign at [join $wrong {, }]"
    }
    dict create pass [expr {$counted > 0 && [llength $wrong] == 0}] \
        counted $counted wrong $wrong notes $notes summary $summary
}

proc cap_unseen::check_swings {grid pin} {
    set wrong {}
    foreach edge {rise fall} {
        dict for {key entry} [edge_grid $grid $pin $edge] {
            lassign [reference::levels $pin $edge [lindex $key 1]] from to
            if {abs([dict get $entry from] - $from) > 1e-3 || abs([dict get $entry to] - $to) > 1e-3} {
                lappend wrong "$edge [point_name $key] [dict get $entry from] to [dict get $entry to] V, expected $from to $to V"
            }
        }
    }
    return $wrong
}

# Checks of one pin

proc cap_unseen::direct_value {direct pin edge key quantity} {
    lassign $key slew swing
    set point [list $pin $edge $slew $swing]
    if {![dict exists $direct $point]} {
        error "cap_unseen: no direct run of $pin $edge at [point_name $key]"
    }
    expr {[dict get $direct $point $quantity] * 1e12}
}

proc cap_unseen::check_value {pin name source liberty direct where} {
    set comparison [compare $liberty $direct]
    dict set comparison name $name
    report [dict get $comparison pass] "$pin $name" [format "%s %s fF, direct %s fF (%s), error %s fF, limit %s fF" \
        $source [femto $liberty] [femto $direct] $where [signed_femto [dict get $comparison error]] \
        [femto [dict get $comparison limit]]]
    return $comparison
}

# A Liberty figure against its direct value, or a failure where the Liberty
# lacks it; a list of zero or one comparison
proc cap_unseen::check_attribute {pin name entry attribute index direct where} {
    if {![dict exists $entry $attribute]} {
        report 0 "$pin $name" "not compared, the Liberty gives no $attribute for this pin"
        return {}
    }
    set liberty [dict get $entry $attribute]
    if {$index ne ""} {
        set liberty [lindex $liberty $index]
    }
    list [check_value $pin $name Liberty $liberty $direct $where]
}

proc cap_unseen::print_worst {label comparisons} {
    if {[llength $comparisons] == 0} {
        return
    }
    set chosen [worst $comparisons]
    puts [format "  %s worst: %s, error %s fF against a limit of %s fF (%.0f%% of the limit)" \
        $label [dict get $chosen name] [signed_femto [dict get $chosen error]] \
        [femto [dict get $chosen limit]] [expr {100 * [dict get $chosen share]}]]
}

# First part: the reference point and the nine grid points
proc cap_unseen::check_pin {pin entry grid plan direct} {
    set reference [dict get $plan reference]
    set comparisons {}

    # values at the reference point
    set full [expr {([direct_value $direct $pin rise $reference full]
        + [direct_value $direct $pin fall $reference full]) / 2.0}]
    lappend comparisons {*}[check_attribute $pin capacitance $entry capacitance "" $full \
        "mean of the full values at [point_name $reference]"]
    foreach edge {rise fall} {
        lappend comparisons {*}[check_attribute $pin ${edge}_capacitance $entry ${edge}_capacitance "" \
            [direct_value $direct $pin $edge $reference threshold] "$edge 50% value at [point_name $reference]"]
    }

    # range ends against the direct extremes
    foreach edge {rise fall} {
        set measured [dict create]
        set listed [dict create]
        foreach key [dict get $plan grid] {
            dict set measured $key threshold [direct_value $direct $pin $edge $key threshold]
            dict set listed $key threshold [dict get $grid $pin $edge $key threshold]
        }
        set direct_ends [extremes $measured]
        set grid_ends [extremes $listed]
        foreach end {least greatest} index {0 1} key $direct_ends grid_key $grid_ends {
            lappend comparisons {*}[check_attribute $pin "${edge}_capacitance_range $end" $entry \
                ${edge}_capacitance_range $index [dict get $measured $key threshold] \
                "direct $end $edge 50% value, at [point_name $key]; grid.csv $end at [point_name $grid_key]"]
        }
    }

    # every grid.csv 50% value
    foreach key [dict get $plan grid] {
        foreach edge {rise fall} {
            lappend comparisons [check_value $pin "grid $edge [point_name $key]" grid.csv \
                [dict get $grid $pin $edge $key threshold] [direct_value $direct $pin $edge $key threshold] \
                "$edge 50% value"]
        }
    }
    print_worst $pin $comparisons

    # sign of rise against fall
    set points {}
    foreach key [dict get $plan grid] {
        if {$key eq $reference} {
            if {![dict exists $entry rise_capacitance] || ![dict exists $entry fall_capacitance]} {
                continue
            }
            set project_rise [dict get $entry rise_capacitance]
            set project_fall [dict get $entry fall_capacitance]
        } else {
            set project_rise [dict get $grid $pin rise $key threshold]
            set project_fall [dict get $grid $pin fall $key threshold]
        }
        lappend points [dict create label [point_name $key] \
            rise [direct_value $direct $pin rise $key threshold] \
            fall [direct_value $direct $pin fall $key threshold] \
            project_rise $project_rise project_fall $project_fall]
    }
    set outcome [sign_check $points]
    report [dict get $outcome pass] "$pin sign" "[dict get $outcome summary]; [join [dict get $outcome notes] {; }]"
}

# Second part: slews and swings between the grid's
proc cap_unseen::check_unseen {pin entry plan direct} {
    set comparisons {}

    # 50% values inside the ranges widened by the bound
    foreach key [concat [dict get $plan slews] [dict get $plan swings]] {
        foreach edge {rise fall} {
            set attribute ${edge}_capacitance_range
            set name "unseen $edge [point_name $key]"
            set value [direct_value $direct $pin $edge $key threshold]
            if {![dict exists $entry $attribute]} {
                report 0 "$pin $name" "not compared, the Liberty gives no $attribute for this pin"
                continue
            }
            set range [dict get $entry $attribute]
            if {[catch {range_compare $range $value} comparison]} {
                report 0 "$pin $name" $comparison
                continue
            }
            dict set comparison name $name
            lappend comparisons $comparison
            report [dict get $comparison pass] "$pin $name" [format \
                "Liberty %s %s to %s fF, direct %s fF (%s 50%% value), error %s fF, limit %s fF" \
                $attribute [femto [lindex $range 0]] [femto [lindex $range 1]] [femto $value] $edge \
                [signed_femto [dict get $comparison error]] [femto [dict get $comparison limit]]]
        }
    }

    # full values at full swing against capacitance
    foreach key [dict get $plan slews] {
        foreach edge {rise fall} {
            lappend comparisons {*}[check_attribute $pin "unseen $edge full [point_name $key]" $entry \
                capacitance "" [direct_value $direct $pin $edge $key full] "$edge full value"]
        }
    }
    print_worst "$pin unseen" $comparisons
}

# Every pin of grid.csv and of -pins carries all five attributes
proc cap_unseen::check_attributes {liberty pins} {
    variable attributes
    foreach pin $pins {
        if {![dict exists $liberty $pin]} {
            foreach attribute $attributes {
                report 0 "$pin $attribute" "the Liberty has no pin $pin"
            }
            continue
        }
        set missing 0
        foreach attribute $attributes {
            if {![dict exists $liberty $pin $attribute]} {
                report 0 "$pin $attribute" "missing from the Liberty"
                incr missing
            }
        }
        if {$missing == 0} {
            report 1 "$pin attributes" "the Liberty gives [join $attributes {, }]"
        }
    }
}

# Command line

proc cap_unseen::usage {} {
    return "usage: tclsh tests/cap_unseen.tcl LIBERTY GRIDCSV ?-pins {PIN ...}? ?-corner CORNER?"
}

proc cap_unseen::parse_arguments {arguments} {
    variable default_corner
    set files {}
    set pins ""
    set corner $default_corner
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-pins"} {
            # From a shell, -pins {PAD OE_N} arrives as two words, "{PAD" and
            # "OE_N}", so the words are joined up to the closing brace.
            incr index
            set words [lindex $arguments $index]
            if {[string index $words 0] eq "\{"} {
                while {[string index $words end] ne "\}" && $index + 1 < [llength $arguments]} {
                    incr index
                    append words " " [lindex $arguments $index]
                }
            }
            if {[catch {llength $words} count] || $count == 0} {
                error "cap_unseen: -pins needs a list of pin names such as {PAD OE_N}; [usage]"
            }
            set pins [expr {[string index $words 0] eq "\{" ? [lindex $words 0] : $words}]
            if {[llength $pins] == 0} {
                error "cap_unseen: -pins needs a list of pin names such as {PAD OE_N}; [usage]"
            }
        } elseif {$argument eq "-corner"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "cap_unseen: -corner needs a corner name such as tt_025C_1v80_3v30; [usage]"
            }
            set corner [lindex $arguments $index]
        } elseif {[string match -* $argument]} {
            error "cap_unseen: option \"$argument\" must be -pins or -corner; [usage]"
        } else {
            lappend files $argument
        }
    }
    if {[llength $files] != 2} {
        error "cap_unseen: expected a Liberty file and a grid.csv, got [llength $files] file arguments; [usage]"
    }
    return [list {*}$files $pins $corner]
}

proc cap_unseen::summary {} {
    variable passed
    variable failed
    puts "cap_unseen: $passed passed, $failed failed"
    expr {$failed == 0 && $passed > 0 ? 0 : 1}
}

proc cap_unseen::union {args} {
    set result {}
    foreach item [concat {*}$args] {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

proc cap_unseen::main {arguments} {
    variable passed 0
    variable failed 0
    variable default_corner

    if {[catch {parse_arguments $arguments} parsed]} {
        report 0 arguments $parsed
        return [summary]
    }
    lassign $parsed liberty_path grid_path wanted corner
    if {[catch {reference::jobs} jobs]} {
        report 0 ORCAP_JOBS $jobs
        return [summary]
    }
    if {[catch {reference::set_corner $corner} conditions]} {
        report 0 corner $conditions
        return [summary]
    }

    # inputs
    if {[catch {read_liberty $liberty_path} liberty]} {
        report 0 Liberty $liberty
        return [summary]
    }
    if {[catch {corner_temperature $liberty_path [dict get $conditions temperature]} message]} {
        report 0 Liberty $message
        return [summary]
    }
    set valued {}
    dict for {pin entry} $liberty {
        if {[dict size $entry] > 0} {
            lappend valued $pin
        }
    }
    if {[llength $valued] == 0} {
        report 0 Liberty "$liberty_path gives no pin a capacitance"
        return [summary]
    }
    if {[catch {read_grid $grid_path} grid]} {
        report 0 grid.csv $grid
        return [summary]
    }
    check_attributes $liberty [union [dict keys $grid] $wanted]
    set absent {}
    foreach pin $valued {
        if {![dict exists $grid $pin]} {
            lappend absent $pin
        }
    }
    if {[llength $absent] > 0} {
        report 0 "grid.csv pins" "no grid points for Liberty pins [join $absent {, }]"
    } else {
        report 1 "grid.csv pins" "every Liberty pin with a capacitance has grid points ([join $valued {, }])"
    }

    # pins and their points
    if {$wanted eq ""} {
        set wanted [union [dict keys $grid] $valued]
    }
    set plans [dict create]
    set points {}
    foreach pin $wanted {
        if {[catch {pin_plan $grid $pin} plan]} {
            report 0 "$pin plan" $plan
            continue
        }
        if {[catch {check_swings $grid $pin} wrong]} {
            report 0 "$pin swings" $wrong
            continue
        }
        if {[llength $wrong] > 0} {
            report 0 "$pin swings" [join $wrong {; }]
        } else {
            report 1 "$pin swings" "grid.csv levels match the reference swings"
        }
        dict set plans $pin $plan
        foreach key [dict get $plan keys] {
            foreach edge {rise fall} {
                lappend points [list $pin $edge {*}$key]
            }
        }
    }
    if {[dict size $plans] == 0} {
        report 0 "direct runs" "no pin left to run"
        return [summary]
    }

    # Both parts go into one call, so that each session loads the models
    # once. Sessions of another corner than the default get folders of
    # their own.
    set options [list -workers $jobs]
    if {$corner ne $default_corner} {
        lappend options -name session_${corner}_
    }
    if {[catch {reference::measure $points {*}$options} direct]} {
        report 0 "direct runs" $direct
        return [summary]
    }
    foreach session $reference::timing {
        set spans [dict get $session spans]
        if {[dict get $session reused]} {
            puts [format "  %s: %d pairs, reused from an earlier run" [dict get $session session] [llength $spans]]
            continue
        }
        puts [format "  %s: %d pairs, wall %.0f s, load %.0f s, pairs %s s" [dict get $session session] \
            [llength $spans] [dict get $session wall] [dict get $session load] \
            [join [lmap span $spans {format %.0f $span}] {, }]]
    }

    # First part
    dict for {pin plan} $plans {
        set entry [expr {[dict exists $liberty $pin] ? [dict get $liberty $pin] : {}}]
        if {[catch {check_pin $pin $entry $grid $plan $direct} message]} {
            report 0 "$pin checks" $message
        }
    }

    # Second part
    dict for {pin plan} $plans {
        set entry [expr {[dict exists $liberty $pin] ? [dict get $liberty $pin] : {}}]
        if {[catch {check_unseen $pin $entry $plan $direct} message]} {
            report 0 "$pin unseen checks" $message
        }
    }

    return [summary]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [cap_unseen::main $::argv]
}
