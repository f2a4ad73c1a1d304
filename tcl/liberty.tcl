# orcap::liberty: capacitance grid of every pin and the Liberty writer

namespace eval orcap::liberty {
    # reference slew (ns), which must be a point of the kit's input transition index
    variable reference_slew 0.76
    # bias points of each pin's C(V) curve
    variable cv_points 34
}

orcap::declare "orcap::liberty" {-out file [-pins pins] [-jobs count] [-cv_points count]}

proc orcap::liberty {args} {
    sta::parse_key_args "orcap::liberty" args keys {-out -pins -jobs -cv_points} flags {}
    if {[llength $args] != 0} {
        error "orcap::liberty: unexpected arguments '[join $args { }]'"
    }
    if {![info exists keys(-out)]} {
        error "orcap::liberty: -out is required"
    }
    variable ::orcap::current
    if {$current eq ""} {
        error "orcap::liberty: no pad selected; run orcap::pad first"
    }
    set context $current
    set entry [orcap::kit::pad [dict get $context cell]]

    set pins [dict get $entry pins]
    if {[info exists keys(-pins)]} {
        foreach pin $keys(-pins) {
            if {[lsearch -exact $pins $pin] < 0} {
                error "orcap::liberty: '$pin' is not a characterised pin of [dict get $context cell]"
            }
        }
        set pins $keys(-pins)
    }
    set jobs 2
    if {[info exists keys(-jobs)]} {
        set jobs $keys(-jobs)
    } elseif {[info exists ::env(ORCAP_JOBS)]} {
        set jobs $::env(ORCAP_JOBS)
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "orcap::liberty: -jobs must be a positive count, got '$jobs'"
    }
    set cv_points $orcap::liberty::cv_points
    if {[info exists keys(-cv_points)]} {
        set cv_points $keys(-cv_points)
    }
    if {![string is integer -strict $cv_points] || $cv_points < 2} {
        error "orcap::liberty: -cv_points must be a count of at least 2, got '$cv_points'"
    }

    set grid [orcap::liberty::grid $context $pins]
    dict set grid cv_points $cv_points
    set results [orcap::liberty::run_grid $context $grid $jobs]
    set out $keys(-out)
    orcap::liberty::write $context $results $out
    orcap::liberty::write_grid_csv $context $results [file join [dict get $context build] grid.csv]
    orcap::liberty::write_cv_csv $context $results [file join [dict get $context build] cv.csv]
    orcap::liberty::write_datasheet $context $results [file join [dict get $context build] datasheet.md]
    puts "orcap: wrote $out"
    return $out
}

# The grid: slews of the kit's input transition index (smallest, reference,
# largest) and three swings of each pin
proc orcap::liberty::grid {context pins} {
    variable reference_slew
    set header [dict get $context header]
    set thresholds [dict get $header thresholds]
    set lower [dict get $thresholds slew_lower_threshold_pct_rise]
    set upper [dict get $thresholds slew_upper_threshold_pct_rise]
    foreach key {slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} value [list $lower $upper] {
        if {[dict get $thresholds $key] != $value} {
            error "orcap: kit header has different rise and fall slew thresholds"
        }
    }

    set index [orcap::liberty::slew_index $context]
    set slews [list [lindex $index 0] $reference_slew [lindex $index end]]
    if {[lsearch -real $index $reference_slew] < 0} {
        error "orcap: reference slew $reference_slew ns is not in the kit index $index"
    }

    set pad [dict get [orcap::kit::pad [dict get $context cell]] pad]
    set vddio [orcap::rail_voltage $context vddio]
    set vccd [orcap::rail_voltage $context vccd]
    set specs [dict create]
    foreach pin $pins {
        set full [orcap::pin_voltage $context $pin]
        if {$pin eq $pad} {
            set swings [list [list 0.0 $vddio] [list 0.0 $vccd] [list [expr {$vddio / 2.0}] $vddio]]
        } else {
            set swings [list [list 0.0 $full] [list 0.0 [expr {$full / 2.0}]] [list [expr {$full / 2.0}] $full]]
        }
        set rest [expr {[dict get $context levels $pin] * $full}]
        dict set specs $pin [dict create rest $rest swings $swings]
    }
    return [dict create slews $slews lower $lower upper $upper pins $specs]
}

# Input transition index (ns) of the kit cell's input pin power tables,
# whose template varies input_transition_time
proc orcap::liberty::slew_index {context} {
    set path [dict get $context kit_liberty]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set index {}
    if {[regexp {(?:rise|fall)_power\s*\(\s*"?power_inputs_1"?\s*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"} $text -> values]} {
        set index [lmap value [split $values ,] {expr {double([string trim $value])}}]
    }
    if {[llength $index] < 3} {
        error "orcap: kit Liberty $path gives no input transition index of three or more points"
    }
    return $index
}

# Group the pins into sessions: the pad pin alone, the core-side pins
# shared out over the remaining jobs
proc orcap::liberty::sessions {context pins jobs} {
    set pad [dict get [orcap::kit::pad [dict get $context cell]] pad]
    set groups {}
    set others {}
    foreach pin $pins {
        if {$pin eq $pad} {
            lappend groups [list $pin]
        } else {
            lappend others $pin
        }
    }
    if {[llength $others] == 0} {
        return $groups
    }
    set count [expr {max(1, $jobs - [llength $groups])}]
    set count [expr {min($count, [llength $others])}]
    set split [lrepeat $count {}]
    set index 0
    foreach pin $others {
        lset split [expr {$index % $count}] [concat [lindex $split [expr {$index % $count}]] [list $pin]]
        incr index
    }
    return [concat $groups $split]
}

# Render the deck of one session. Deck nodes are the pad's port names in
# lower case with brackets replaced, which ngspice's vector syntax accepts.
proc orcap::liberty::session_deck {context grid pins name} {
    set specs [dict create]
    foreach pin $pins {
        dict set specs $pin [dict get $grid pins $pin]
    }
    set options [dict create cv_points [dict get $grid cv_points]]
    foreach pin $pins {
        set receiver [orcap::receiver $context $pin]
        if {$receiver ne ""} {
            dict set receiver reference [reference_index $grid]
            dict set options receiver $receiver
        }
    }
    set parts [orcap::capgrid::session_parts $specs [dict get $grid slews] \
        [dict get $grid lower] [dict get $grid upper] $options]

    set text [orcap::deck::render capgrid.sp [dict merge [orcap::deck::pad_fields $context $pins] [dict create \
        TITLE "capacitance grid $name of [dict get $context cell] at [dict get $context corner]" \
        DRIVES [dict get $parts drives] \
        ANALYSES [dict get $parts analyses]]]]
    return [dict replace $parts text $text]
}

# Run every session, side by side, then measure every edge
proc orcap::liberty::run_grid {context grid jobs} {
    set groups [sessions $context [dict keys [dict get $grid pins]] $jobs]
    set runs {}
    set number 0
    foreach pins $groups {
        set name grid$number
        set folder [file join [dict get $context build] run $name]
        set parts [session_deck $context $grid $pins $name]
        lappend runs [dict create folder $folder name $name text [dict get $parts text] \
            outputs [dict get $parts outputs] parts $parts]
        incr number
    }
    orcap::deck::run_all $runs $jobs

    set results [dict create]
    set held [dict create]
    set curves [dict create]
    foreach run $runs {
        set folder [dict get $run folder]
        set parts [dict get $run parts]
        set measured [orcap::capgrid::measure_session $folder $parts]
        dict for {pin entries} $measured {
            dict set results $pin $entries
        }
        if {[dict get $parts receiver] ne ""} {
            dict set held [dict get $parts receiver pin] [orcap::capgrid::measure_held $folder $parts]
        }
        set curves [dict merge $curves [orcap::capgrid::read_cv $folder $parts]]
    }

    set slews [dict get $grid slews]
    set reference_slew [lindex $slews [reference_index $grid]]
    set values [dict create]
    foreach pin [dict keys [dict get $grid pins]] {
        if {![dict exists $results $pin]} {
            error "orcap: no edge of pin $pin was measured"
        }
        dict set values $pin [orcap::capgrid::pin_values [dict get $results $pin] $reference_slew 0]
        if {[dict exists $held $pin]} {
            set parts [orcap::capgrid::miller [dict get $results $pin] [dict get $held $pin] $reference_slew 0]
            dict set values $pin miller_rise [dict get $parts rise]
            dict set values $pin miller_fall [dict get $parts fall]
        }
        if {![dict exists $curves $pin]} {
            error "orcap: no C(V) curve of pin $pin was measured"
        }
    }
    return [dict create grid $grid edges $results values $values cv $curves]
}

proc orcap::liberty::reference_index {grid} {
    set index [lsearch -real [dict get $grid slews] $::orcap::liberty::reference_slew]
    if {$index < 0} {
        error "orcap: reference slew $::orcap::liberty::reference_slew ns is not in the grid"
    }
    return $index
}

proc orcap::liberty::number {value} {
    return [format %.6f $value]
}

# Liberty of the pad at this corner. Interface facts (directions, functions,
# related pins, pg_pins, bus types) come from the kit Liberty, every number
# from our runs; the header's library-level values are the kit's.
proc orcap::liberty::write {context results out} {
    set cell [dict get $context cell]
    set header [dict get $context header]
    set kit_cell [dict get $context kit_cell]
    set corner [dict get $context corner]
    set conditions [dict get $context conditions]
    set unit [dict get $header units capacitive_load_unit]
    set scale [unit_scale $unit]
    set extrapolated [dict get $context extrapolated]

    set lines {}
    lappend lines "/* Pin capacitance of $cell at $corner, written by orcap::liberty"
    lappend lines " * from ngspice runs on the [dict get $context netlist_kind] netlist, state [dict get $context state_name]."
    if {$extrapolated} {
        lappend lines " * extrapolated: [dict get $context temperature] C lies outside the kit's span [join [dict get $context span] { to }] C."
    }
    lappend lines " * Library-level values from the kit's [file tail [dict get $context kit_liberty]]."
    lappend lines " */"
    lappend lines "library (orcap_${cell}_$corner) {"
    lappend lines "  technology (cmos);"
    lappend lines "  delay_model : table_lookup;"
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        if {[dict exists $header units $key]} {
            lappend lines "  $key : \"[dict get $header units $key]\";"
        }
    }
    lappend lines "  capacitive_load_unit ([lindex $unit 0], [lindex $unit 1]);"
    set miller 0
    dict for {pin pin_values} [dict get $results values] {
        if {[dict exists $pin_values miller_rise]} {
            set miller 1
        }
    }
    lappend lines "  define (orcap_extrapolated, library, boolean);"
    if {$miller} {
        lappend lines "  define (orcap_miller_rise, pin, float);"
        lappend lines "  define (orcap_miller_fall, pin, float);"
    }
    lappend lines "  orcap_extrapolated : [expr {$extrapolated ? "true" : "false"}];"
    dict for {key value} [dict get $header thresholds] {
        lappend lines "  $key : $value;"
    }
    lappend lines "  nom_process : [dict get $header nom_process];"
    lappend lines "  nom_temperature : [dict get $context temperature];"
    lappend lines "  nom_voltage : [dict get $header nom_voltage];"
    dict for {name volts} [dict get $header voltage_map] {
        lappend lines "  voltage_map ($name, $volts);"
    }
    lappend lines "  operating_conditions ($corner) {"
    lappend lines "    process : [dict get $header nom_process];"
    lappend lines "    temperature : [dict get $context temperature];"
    lappend lines "    voltage : [dict get $header nom_voltage];"
    lappend lines "    tree_type : balanced_tree;"
    lappend lines "  }"
    lappend lines "  default_operating_conditions : $corner;"
    dict for {name type} [dict get $kit_cell types] {
        lappend lines "  type ($name) {"
        dict for {key value} $type {
            lappend lines "    $key : $value;"
        }
        lappend lines "  }"
    }

    lappend lines "  cell ($cell) {"
    lappend lines "    area : [format %.3f [orcap::liberty::area $context]];"
    lappend lines "    pad_cell : true;"
    lappend lines "    dont_touch : true;"
    lappend lines "    dont_use : true;"
    dict for {name pg} [dict get $kit_cell pg_pins] {
        lappend lines "    pg_pin ($name) {"
        lappend lines "      voltage_name : [dict get $pg voltage_name];"
        lappend lines "      pg_type : [dict get $pg pg_type];"
        lappend lines "    }"
    }

    set values [dict get $results values]
    set in_bus [dict create]
    dict for {bus info} [dict get $kit_cell buses] {
        foreach member [dict get $info members] {
            dict set in_bus $member $bus
        }
    }
    set written_buses {}
    dict for {pin info} [dict get $kit_cell pins] {
        if {[dict exists $in_bus $pin]} {
            set bus [dict get $in_bus $pin]
            if {[lsearch -exact $written_buses $bus] >= 0} {
                continue
            }
            lappend written_buses $bus
            set bus_info [dict get $kit_cell buses $bus]
            lappend lines "    bus ($bus) {"
            lappend lines "      bus_type : [dict get $bus_info bus_type];"
            foreach member [dict get $bus_info members] {
                lappend lines {*}[pin_lines $member [dict get $kit_cell pins $member] $values $scale "      "]
            }
            lappend lines "    }"
        } else {
            lappend lines {*}[pin_lines $pin $info $values $scale "    "]
        }
    }
    lappend lines "  }"
    lappend lines "}"

    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $out.tmp $out
}

proc orcap::liberty::pin_lines {pin info values scale indent} {
    set lines [list "${indent}pin (\"$pin\") \{"]
    foreach key {direction function three_state related_power_pin related_ground_pin is_pad} {
        if {[dict exists $info $key]} {
            set value [dict get $info $key]
            if {$key in {function three_state}} {
                set value "\"$value\""
            }
            lappend lines "$indent  $key : $value;"
        }
    }
    if {[dict exists $values $pin]} {
        set pin_values [dict get $values $pin]
        foreach key {capacitance rise_capacitance fall_capacitance} {
            lappend lines "$indent  $key : [number [expr {[dict get $pin_values $key] / $scale}]];"
        }
        foreach key {rise_capacitance_range fall_capacitance_range} {
            lassign [dict get $pin_values $key] least greatest
            lappend lines "$indent  $key ([number [expr {$least / $scale}]], [number [expr {$greatest / $scale}]]);"
        }
        foreach edge {rise fall} {
            if {[dict exists $pin_values miller_$edge]} {
                lappend lines "$indent  orcap_miller_$edge : [number [expr {[dict get $pin_values miller_$edge] / $scale}]];"
            }
        }
    }
    lappend lines "$indent\}"
    return $lines
}

# Farads of one capacitive_load_unit
proc orcap::liberty::unit_scale {unit} {
    lassign $unit value name
    switch -- [string tolower $name] {
        ff { return [expr {$value * 1e-15}] }
        pf { return [expr {$value * 1e-12}] }
        default { error "orcap: capacitive_load_unit '$unit' is not ff or pf" }
    }
}

# Cell area from the kit LEF SIZE
proc orcap::liberty::area {context} {
    set lef [orcap::kit::path [dict get $context kit] lef]
    set cell [dict get $context cell]
    set channel [open $lef r]
    set inside 0
    set area ""
    while {[gets $channel line] >= 0} {
        if {[regexp "^MACRO $cell\$" [string trim $line]]} {
            set inside 1
        } elseif {$inside && [regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> width height]} {
            set area [expr {$width * $height}]
            break
        }
    }
    close $channel
    if {$area eq ""} {
        error "orcap: kit LEF gives no SIZE for $cell"
    }
    return $area
}

proc orcap::liberty::write_grid_csv {context results out} {
    # full_settled is 0 where the DC current at the new level still changed
    # over the hold; only the reference point's full value is used
    set lines [list "pin,edge,slew_ns,swing,from_v,to_v,threshold_f,full_f,charge_threshold_c,charge_full_c,dc_a,full_settled"]
    set slews [dict get $results grid slews]
    dict for {pin measured} [dict get $results edges] {
        foreach entry $measured {
            lassign $entry edge result
            lappend lines [join [list $pin [dict get $edge edge] [dict get $edge slew] \
                [dict get $edge swing] [dict get $edge from] [dict get $edge to] \
                [format %.6e [dict get $result threshold]] [format %.6e [dict get $result full]] \
                [format %.6e [dict get $result charge_threshold]] [format %.6e [dict get $result charge_full]] \
                [format %.4e [dict get $result dc]] [dict get $result settled]] ,]
        }
    }
    set channel [open $out.tmp w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $out.tmp $out
}

proc orcap::liberty::write_cv_csv {context results out} {
    set lines [list "corner,temperature_c,extrapolated,pin,branch,bias_v,capacitance_f"]
    set head [list [dict get $context corner] [dict get $context temperature] [dict get $context extrapolated]]
    dict for {pin curves} [dict get $results cv] {
        foreach branch {rising falling} {
            foreach point [dict get $curves $branch] {
                lassign $point bias capacitance
                lappend lines [join [list {*}$head $pin $branch [format %.6g $bias] [format %.6e $capacitance]] ,]
            }
        }
    }
    set channel [open $out.tmp w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $out.tmp $out
}

proc orcap::liberty::write_datasheet {context results out} {
    set cell [dict get $context cell]
    set lines {}
    lappend lines "# $cell at [dict get $context corner]"
    lappend lines ""
    set temperature [dict get $context temperature]
    set note ""
    if {[dict get $context extrapolated]} {
        set note " This corner is extrapolated: the kit's Liberty spans [join [dict get $context span] { to }] C."
    }
    if {![dict get $context kit_exact]} {
        set conditions [dict get $context conditions]
        append note [format " The kit ships no Liberty of this pad at %s, %.2f V and %.2f V and %s C, so no kit value is compared here, and the library-level values come from its %s." \
            [dict get $conditions process] [dict get $conditions vccd] [dict get $conditions vddio] $temperature \
            [file tail [dict get $context kit_liberty]]]
    }
    lappend lines "Pin capacitance from ngspice runs on the [dict get $context netlist_kind] netlist in state [dict get $context state_name], at $temperature C.$note"
    lappend lines "Rise and fall values are the charge from the start of the edge to its 50% point over the voltage moved by then, at the reference slew and full swing. The full-swing value is the charge after settling over the swing. Ranges are taken over the grid below. The Miller part of an edge is the charge with the receiver free less the charge with the receiver's first internal node held at its level just before the edge, from the edge start until both have settled, over the swing, at the reference slew and full swing."
    lappend lines ""
    lappend lines "| Pin | Capacitance (fF) | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) | Miller rise (fF) | Miller fall (fF) | Kit (fF) | Difference (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    set kit_cell [dict get $context kit_cell]
    set scale [unit_scale [dict get $context header units capacitive_load_unit]]
    dict for {pin values} [dict get $results values] {
        set kit ""
        set difference ""
        if {![dict get $context kit_exact]} {
            set kit "none"
        } elseif {[dict exists $kit_cell pins $pin capacitance]} {
            set kit_farads [expr {[dict get $kit_cell pins $pin capacitance] * $scale}]
            set kit [format %.2f [expr {$kit_farads * 1e15}]]
            set difference [format %+.1f [expr {100.0 * ([dict get $values capacitance] - $kit_farads) / $kit_farads}]]
        }
        lassign [dict get $values rise_capacitance_range] rise_low rise_high
        lassign [dict get $values fall_capacitance_range] fall_low fall_high
        set miller {}
        foreach edge {rise fall} {
            if {[dict exists $values miller_$edge]} {
                lappend miller [format %.2f [expr {[dict get $values miller_$edge] * 1e15}]]
            } else {
                lappend miller "no receiver"
            }
        }
        lappend lines [format "| %s | %.2f | %.2f | %.2f | %.2f to %.2f | %.2f to %.2f | %s | %s | %s | %s |" $pin \
            [expr {[dict get $values capacitance] * 1e15}] \
            [expr {[dict get $values rise_capacitance] * 1e15}] \
            [expr {[dict get $values fall_capacitance] * 1e15}] \
            [expr {$rise_low * 1e15}] [expr {$rise_high * 1e15}] \
            [expr {$fall_low * 1e15}] [expr {$fall_high * 1e15}] {*}$miller $kit $difference]
    }
    lappend lines ""
    set pad [dict get [orcap::kit::pad $cell] pad]
    if {[dict exists $results values $pad]} {
        set values [dict get $results values $pad]
        lassign [dict get $values rise_capacitance_range] rise_low rise_high
        lassign [dict get $values fall_capacitance_range] fall_low fall_high
        lappend lines [format "OpenSTA loads a pin with the ends of its ranges, the least in min and the greatest in max analysis, and not with rise_capacitance and fall_capacitance, because a range given after those values replaces both. Timing through %s therefore sees %.2f to %.2f fF on a rising and %.2f to %.2f fF on a falling edge, against the %.2f and %.2f fF of rise_capacitance and fall_capacitance." \
            $pad [expr {$rise_low * 1e15}] [expr {$rise_high * 1e15}] \
            [expr {$fall_low * 1e15}] [expr {$fall_high * 1e15}] \
            [expr {[dict get $values rise_capacitance] * 1e15}] [expr {[dict get $values fall_capacitance] * 1e15}]]
        lappend lines ""
    }
    lappend lines "## C(V)"
    lappend lines ""
    lappend lines [format "Capacitance dQ/dV of every pin at %d bias points over its full swing (cv.csv holds every point, and scripts/plot_cv.py draws it). Each pin ramps slowly up and then down its swing at %g mV/ns, and each point is the charge over the %g mV around its bias, less the DC current, so that it is the low-frequency small-signal capacitance wherever nothing switches. The rising ramp follows the branch of a receiver's hysteresis that a rising pin follows, and the falling ramp the other. A point whose window holds the receiver's switching carries its switching charge as well." \
        [dict get $results grid cv_points] [expr {$::orcap::capgrid::cv_slope * 1e-6}] \
        [expr {2.0 * $::orcap::capgrid::cv_window * 1e3}]]
    lappend lines ""
    lappend lines "| Pin | At 0 V (fF) | At full swing (fF) | Least rising (fF) | Greatest rising (fF) | Largest rising less falling (fF) |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {pin curves} [dict get $results cv] {
        set points [dict get $curves rising]
        set least [lindex $points 0]
        set greatest [lindex $points 0]
        foreach point $points {
            if {[lindex $point 1] < [lindex $least 1]} {
                set least $point
            }
            if {[lindex $point 1] > [lindex $greatest 1]} {
                set greatest $point
            }
        }
        set widest [list 0.0 0.0]
        foreach rising $points falling [dict get $curves falling] {
            set difference [expr {[lindex $rising 1] - [lindex $falling 1]}]
            if {abs($difference) > abs([lindex $widest 1])} {
                set widest [list [lindex $rising 0] $difference]
            }
        }
        lappend lines [format "| %s | %.2f | %.2f | %.2f at %.3g V | %.2f at %.3g V | %+.2f at %.3g V |" $pin \
            [expr {[lindex $points 0 1] * 1e15}] [expr {[lindex $points end 1] * 1e15}] \
            [expr {[lindex $least 1] * 1e15}] [lindex $least 0] \
            [expr {[lindex $greatest 1] * 1e15}] [lindex $greatest 0] \
            [expr {[lindex $widest 1] * 1e15}] [lindex $widest 0]]
    }
    lappend lines ""
    lappend lines "## Grid"
    lappend lines ""
    set grid [dict get $results grid]
    lappend lines "Slews (ns, [format %g [dict get $grid lower]]% to [format %g [dict get $grid upper]]%): [join [dict get $grid slews] {, }]. Swings (V) of each pin:"
    lappend lines ""
    lappend lines "| Pin | Full | Lower | Upper |"
    lappend lines "|---|---|---|---|"
    dict for {pin spec} [dict get $grid pins] {
        set cells {}
        foreach swing [dict get $spec swings] {
            lappend cells [format "%.3g to %.3g" {*}$swing]
        }
        lappend lines "| $pin | [join $cells { | }] |"
    }
    lappend lines ""
    lappend lines "## Caveats"
    lappend lines ""
    if {[dict get $context extrapolated]} {
        lappend lines "- Extrapolated: the device models are used at [dict get $context temperature] C, outside the [join [dict get $context span] { to }] C that the kit's Liberty of this pad spans."
    }
    set counts_file [file rootname [dict get $context netlist]].counts
    if {[file exists $counts_file]} {
        set channel [open $counts_file r]
        set counts [read $channel]
        close $channel
        lappend lines "- ESD NFETs below the model's smallest bin width were mapped to the bin edge with the multiplier scaled and their junction areas and perimeters scaled back ([dict get $counts esd_mapped] devices)."
        lappend lines "- Substrate nodes left floating by hierarchical extraction were tied to the substrate supply ([dict get $counts floating_substrate] nodes)."
        lappend lines "- After merging, [dict get $counts capacitors_negative] of [dict get $counts capacitors] capacitors are negative, as Magic's coupling corrections left them."
    }
    set log [file join build extract $cell magic.log]
    if {[dict get $context netlist_kind] eq "extracted" && [file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp {Total of ([0-9]+) errors} $text -> errors]} {
            lappend lines "- Magic reported $errors extraction errors."
        }
    }
    set channel [open $out.tmp w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $out.tmp $out
}
