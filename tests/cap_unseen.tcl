# Liberty pin capacitance against direct ngspice runs

source [file join [file dirname [file normalize [info script]]] reference direct.tcl]

namespace eval cap_unseen {
    variable cell sky130_fd_io__top_gpiov2
    variable reference_point {0.76 0}
    # one point of every slew and every swing, whatever the ranges chose
    variable diagonal {{0.01 0} {0.76 1} {1.5 2}}
    variable grid_slews {0.01 0.76 1.5}
    variable grid_swings {0 1 2}
    variable grid_columns {pin edge slew_ns swing from_v to_v threshold_f full_f}

    # limits, capacitance in pF
    variable relative_limit 0.05
    variable absolute_limit 0.010
    variable asymmetry_limit 0.02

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

# Pins with a capacitance, in pF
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
    set ranges [range_attributes $path]
    set result [dict create]
    dict for {pin attributes} $pins {
        if {![dict exists $attributes capacitance]} {
            continue
        }
        set entry [dict create capacitance [expr {[dict get $attributes capacitance] * $scale}]]
        foreach {key name} {rise_capacitance rise fall_capacitance fall} {
            if {[dict exists $attributes $key]} {
                dict set entry $name [expr {[dict get $attributes $key] * $scale}]
            }
        }
        foreach {key name} {rise_capacitance_range rise_range fall_capacitance_range fall_range} {
            if {[dict exists $ranges $pin $key]} {
                dict set entry $name [lmap value [dict get $ranges $pin $key] {expr {$value * $scale}}]
            }
        }
        dict set result $pin $entry
    }
    return $result
}

proc cap_unseen::range_attributes {path} {
    variable cell
    set library [orcap::libread::parse $path $cell]
    set cells [orcap::libread::groups [lindex $library 3] cell]
    if {[llength $cells] == 0} {
        error "cap_unseen: $path has no cell $cell"
    }
    set body [lindex $cells 0 3]
    set pin_groups [orcap::libread::groups $body pin]
    foreach bus [orcap::libread::groups $body bus] {
        lappend pin_groups {*}[orcap::libread::groups [lindex $bus 3] pin]
    }

    set result [dict create]
    foreach group $pin_groups {
        lassign $group kind type names pin_body
        foreach key {rise_capacitance_range fall_capacitance_range} {
            set found [orcap::libread::complexes $pin_body $key]
            if {[llength $found] == 0} {
                continue
            }
            set values [lindex $found end]
            if {[llength $values] != 2} {
                error "cap_unseen: $path: $key of pin [join $names ,] needs two values, got ([join $values ,])"
            }
            set numbers [lmap value $values {orcap::libread::number $path "pin [join $names ,] $key" $value}]
            foreach name $names {
                dict set result $name $key $numbers
            }
        }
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

# Range ends, first on a tie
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

# Points of one pin, both edges each
proc cap_unseen::pin_plan {grid pin} {
    variable reference_point
    variable diagonal
    set plan [dict create reference $reference_point]
    foreach edge {rise fall} {
        lassign [extremes [edge_grid $grid $pin $edge]] least greatest
        dict set plan ${edge}_least $least
        dict set plan ${edge}_greatest $greatest
    }
    set keys {}
    foreach key [concat [dict values $plan] $diagonal] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    dict set plan keys $keys
    dict set plan diagonal $diagonal
    return $plan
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
        set note [format "%s direct %+.1f%% project %+.1f%%" [dict get $point label] \
            [expr {100 * $asymmetry}] [expr {100 * $project_asymmetry}]]
        if {abs($asymmetry) > $asymmetry_limit} {
            incr counted
            if {[sign $project] != [sign $asymmetry]} {
                lappend wrong [dict get $point label]
                append note " (opposite)"
            }
        } else {
            append note " (below [format %g [expr {100 * $asymmetry_limit}]]%)"
        }
        lappend notes $note
    }
    dict create pass [expr {$counted > 0 && [llength $wrong] == 0}] \
        counted $counted wrong $wrong notes $notes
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

proc cap_unseen::check_pin {pin entry grid plan direct} {
    set reference [dict get $plan reference]
    set comparisons {}

    # values at the reference point
    set full [expr {([direct_value $direct $pin rise $reference full]
        + [direct_value $direct $pin fall $reference full]) / 2.0}]
    set checks [list \
        capacitance capacitance $full "mean of the full values at [point_name $reference]" \
        rise_capacitance rise [direct_value $direct $pin rise $reference threshold] \
            "rise threshold value at [point_name $reference]" \
        fall_capacitance fall [direct_value $direct $pin fall $reference threshold] \
            "fall threshold value at [point_name $reference]"]

    # range ends, where grid.csv found them
    foreach edge {rise fall} {
        foreach end {least greatest} index {0 1} {
            set key [dict get $plan ${edge}_$end]
            set grid_value [dict get $grid $pin $edge $key threshold]
            lappend checks "${edge}_capacitance_range $end" ${edge}_range/$index \
                [direct_value $direct $pin $edge $key threshold] \
                "$edge threshold value at [point_name $key], grid.csv [femto $grid_value] fF"
        }
    }

    # grid.csv at one point of every slew and swing, so that an error in a
    # whole row of the grid shows even where it moved no range end
    foreach key [dict get $plan diagonal] {
        foreach edge {rise fall} {
            set grid_value [dict get $grid $pin $edge $key threshold]
            lappend checks "grid $edge [point_name $key]" grid/$grid_value \
                [direct_value $direct $pin $edge $key threshold] "$edge threshold value"
        }
    }

    foreach {name field value where} $checks {
        lassign [split $field /] key index
        set source Liberty
        if {$key eq "grid"} {
            set source grid.csv
            set liberty $index
        } elseif {![dict exists $entry $key]} {
            report 0 "$pin $name" "the Liberty gives no $key for this pin"
            continue
        } else {
            set liberty [dict get $entry $key]
            if {$index ne ""} {
                set liberty [lindex $liberty $index]
            }
        }
        set comparison [compare $liberty $value]
        dict set comparison name $name
        lappend comparisons $comparison
        report [dict get $comparison pass] "$pin $name" [format "%s %s fF, direct %s fF (%s), error %s fF, limit %s fF" \
            $source [femto $liberty] [femto $value] $where [signed_femto [dict get $comparison error]] \
            [femto [dict get $comparison limit]]]
    }
    if {[llength $comparisons] > 0} {
        set chosen [worst $comparisons]
        puts [format "  %s worst: %s, error %s fF against a limit of %s fF (%.0f%% of the limit)" \
            $pin [dict get $chosen name] [signed_femto [dict get $chosen error]] \
            [femto [dict get $chosen limit]] [expr {100 * [dict get $chosen share]}]]
    }

    # sign of rise against fall
    set points {}
    foreach key [dict get $plan keys] {
        if {$key eq $reference} {
            if {![dict exists $entry rise] || ![dict exists $entry fall]} {
                continue
            }
            set project_rise [dict get $entry rise]
            set project_fall [dict get $entry fall]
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
    set summary "[dict get $outcome counted] of [llength $points] points asymmetric beyond the limit"
    if {[llength [dict get $outcome wrong]] > 0} {
        append summary ", opposite sign at [join [dict get $outcome wrong] {, }]"
    }
    report [dict get $outcome pass] "$pin sign" "$summary; [join [dict get $outcome notes] {; }]"
}

# Command line

proc cap_unseen::usage {} {
    return "usage: tclsh tests/cap_unseen.tcl LIBERTY GRIDCSV ?-pins {PIN ...}?"
}

proc cap_unseen::parse_arguments {arguments} {
    set files {}
    set pins ""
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
        } elseif {[string match -* $argument]} {
            error "cap_unseen: option \"$argument\" must be -pins; [usage]"
        } else {
            lappend files $argument
        }
    }
    if {[llength $files] != 2} {
        error "cap_unseen: expected a Liberty file and a grid.csv, got [llength $files] file arguments; [usage]"
    }
    return [list {*}$files $pins]
}

proc cap_unseen::summary {} {
    variable passed
    variable failed
    puts "cap_unseen: $passed passed, $failed failed"
    expr {$failed == 0 && $passed > 0 ? 0 : 1}
}

proc cap_unseen::main {arguments} {
    variable passed 0
    variable failed 0

    if {[catch {parse_arguments $arguments} parsed]} {
        report 0 arguments $parsed
        return [summary]
    }
    lassign $parsed liberty_path grid_path wanted

    # inputs
    if {[catch {read_liberty $liberty_path} liberty]} {
        report 0 Liberty $liberty
        return [summary]
    }
    if {[dict size $liberty] == 0} {
        report 0 Liberty "$liberty_path gives no pin a capacitance"
        return [summary]
    }
    if {[catch {read_grid $grid_path} grid]} {
        report 0 grid.csv $grid
        return [summary]
    }
    set absent {}
    foreach pin [dict keys $liberty] {
        if {![dict exists $grid $pin]} {
            lappend absent $pin
        }
    }
    if {[llength $absent] > 0} {
        report 0 "grid.csv pins" "no grid points for Liberty pins [join $absent {, }]"
    } else {
        report 1 "grid.csv pins" "every Liberty pin with a capacitance has grid points ([join [dict keys $liberty] {, }])"
    }

    # pins and their points
    if {$wanted eq ""} {
        set wanted [dict keys $liberty]
    }
    set plans [dict create]
    set points {}
    foreach pin $wanted {
        if {![dict exists $liberty $pin]} {
            report 0 "$pin plan" "the Liberty gives this pin no capacitance"
            continue
        }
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

    # direct runs
    if {[catch {reference::measure $points} direct]} {
        report 0 "direct runs" $direct
        return [summary]
    }
    foreach session $reference::timing {
        set edges [dict get $session edges]
        puts [format "  %s: %d edges, wall %.0f s, load %.0f s, edges %s s" [dict get $session session] \
            [llength $edges] [dict get $session wall] [dict get $session load] \
            [join [lmap span $edges {format %.0f $span}] {, }]]
    }

    # First part
    dict for {pin plan} $plans {
        if {[catch {check_pin $pin [dict get $liberty $pin] $grid $plan $direct} message]} {
            report 0 "$pin checks" $message
        }
    }

    # Second part

    return [summary]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [cap_unseen::main $::argv]
}
