package require tcltest; namespace import tcltest::*
source [file join [file dirname [info script]] .. orcap.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases capgrid]
set run_root [file join $root build tests capgrid]

# Grid of the kit: three swings of a 1.8 V pin, three slews at 20/80
set grid_specs {PIN {rest 0 swings {{0 1.8} {0 0.9} {0.9 1.8}}}}
set grid_slews {0.01 0.76 1.5}

# Deck runs

proc fill_deck {template fields} {
    global cases
    set channel [open [file join $cases $template] r]
    set text [read $channel]
    close $channel
    set mapping {}
    dict for {key value} $fields {
        if {[string first "{{$key}}" $text] < 0} {
            error "template $template has no field $key"
        }
        lappend mapping "{{$key}}" $value
    }
    set text [string map $mapping $text]
    if {[regexp {\{\{[A-Z_]+\}\}} $text missing]} {
        error "template $template field $missing was not given"
    }
    return $text
}

# A failed or flagged run is an error, never an empty result
proc run_deck {name text} {
    global run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel

    set status [catch {
        exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -n -b "$2.sp" > "$2.log" 2>&1} sh $folder $name
    } message]
    set log [file join $folder $name.log]
    if {![file readable $log]} {
        error "ngspice run $name wrote no log: $message"
    }
    set channel [open $log r]
    set problem [orcap::deck::check_log [read $channel]]
    close $channel
    if {$status} {
        error "ngspice run $name failed: $message $problem (log: $log)"
    }
    if {$problem ne ""} {
        error "ngspice run $name: $problem (log: $log)"
    }
    return $folder
}

proc simulate_session {name template specs} {
    global grid_slews
    set parts [orcap::capgrid::session_parts $specs $grid_slews 20 80]
    set text [fill_deck $template [dict create \
        DRIVES [dict get $parts drives] ANALYSES [dict get $parts analyses]]]
    set folder [run_deck $name $text]
    return [orcap::capgrid::measure_session $folder $parts]
}

proc edge_label {edge} {
    format "%s slew %s swing %s" [dict get $edge edge] [dict get $edge slew] [dict get $edge swing]
}

# Edges whose measured value is off the expected one by more than tolerance
proc off_edges {measured key expected_command tolerance} {
    set off {}
    foreach entry $measured {
        lassign $entry edge result
        set expected [{*}$expected_command $edge]
        set value [dict get $result $key]
        if {abs($value - $expected) > $tolerance * abs($expected)} {
            lappend off [format "%s: %s %.5g pF, expected %.5g pF" [edge_label $edge] $key \
                [expr {$value * 1e12}] [expr {$expected * 1e12}]]
        }
    }
    return $off
}

# Session drives alone

test session-dc-path {drives and integrators solve at DC without a shunt option} -body {
    set parts [orcap::capgrid::session_parts $grid_specs $grid_slews 20 80]
    run_deck no_shunt [fill_deck no_shunt.sp [dict create \
        DRIVES [dict get $parts drives] ANALYSES [dict get $parts analyses]]]
    return ok
} -result ok

# Linear 1 pF capacitor

proc linear_value {edge} {
    return 1e-12
}

test linear-run {1 pF session runs and every edge is measured} -body {
    set linear [simulate_session linear linear.sp $grid_specs]
    list [dict keys $linear] [llength [dict get $linear PIN]]
} -result {PIN 18}

test linear-threshold {threshold value is 1 pF within 0.5% on every edge} -body {
    off_edges [dict get $linear PIN] threshold linear_value 0.005
} -result {}

test linear-full {full value is 1 pF within 0.5% on every edge} -body {
    off_edges [dict get $linear PIN] full linear_value 0.005
} -result {}

test linear-pin-values {Liberty values of a 1 pF pin} -body {
    set values [orcap::capgrid::pin_values [dict get $linear PIN] 0.76 0]
    set off {}
    foreach key {rise_capacitance fall_capacitance capacitance} {
        if {abs([dict get $values $key] - 1e-12) > 0.005e-12} {
            lappend off $key [dict get $values $key]
        }
    }
    foreach key {rise_capacitance_range fall_capacitance_range} {
        foreach value [dict get $values $key] {
            if {abs($value - 1e-12) > 0.005e-12} {
                lappend off $key $value
            }
        }
    }
    set off
} -result {}

# Eight 1 pF pins in one session

# Edges late in a long session sit at large times; the written sources
# must still place every ramp where the measurement looks for it.
set eight_specs {}
foreach index {1 2 3 4 5 6 7 8} {
    dict set eight_specs P$index [dict get $grid_specs PIN]
}

test eight-run {eight-pin session runs and every edge is measured} -body {
    set eight [simulate_session eight eight.sp $eight_specs]
    dict map {pin measured} $eight {llength $measured}
} -result {P1 18 P2 18 P3 18 P4 18 P5 18 P6 18 P7 18 P8 18}

test eight-threshold {threshold value is 1 pF within 0.5% on every edge of every pin} -body {
    set off {}
    dict for {pin measured} $eight {
        foreach line [off_edges $measured threshold linear_value 0.005] {
            lappend off "$pin $line"
        }
    }
    set off
} -result {}

test eight-full {full value is 1 pF within 0.5% on every edge of every pin} -body {
    set off {}
    dict for {pin measured} $eight {
        foreach line [off_edges $measured full linear_value 0.005] {
            lappend off "$pin $line"
        }
    }
    set off
} -result {}

# Junction diode

set junction [dict create cjo 1e-12 vj 0.7 m 0.5]

# Depletion charge of the reverse-biased junction at cathode voltage v
proc junction_charge {v} {
    global junction
    dict with junction {
        return [expr {$cjo * $vj / (1.0 - $m) * (pow(1.0 + $v / $vj, 1.0 - $m) - 1.0)}]
    }
}

proc junction_threshold {edge} {
    set from [dict get $edge from]
    set middle [expr {($from + [dict get $edge to]) / 2.0}]
    return [expr {([junction_charge $middle] - [junction_charge $from]) / ($middle - $from)}]
}

proc junction_full {edge} {
    set from [dict get $edge from]
    set to [dict get $edge to]
    return [expr {([junction_charge $to] - [junction_charge $from]) / ($to - $from)}]
}

test junction-run {diode session runs and every edge is measured} -body {
    set diode [simulate_session junction diode.sp $grid_specs]
    list [dict keys $diode] [llength [dict get $diode PIN]]
} -result {PIN 18}

test junction-hand-values {hand values at full swing: rise 0.796, fall 0.588, full 0.692 pF} -body {
    set edge_rise {pin PIN edge rise swing 0 from 0 to 1.8}
    set edge_fall {pin PIN edge fall swing 0 from 1.8 to 0}
    lmap value [list [junction_threshold $edge_rise] [junction_threshold $edge_fall] [junction_full $edge_rise]] {
        format %.3f [expr {$value * 1e12}]
    }
} -result {0.796 0.588 0.692}

test junction-threshold {threshold value within 1% of Q(V) on every edge} -body {
    off_edges [dict get $diode PIN] threshold junction_threshold 0.01
} -result {}

test junction-full {full value within 1% of Q(V) on every edge} -body {
    off_edges [dict get $diode PIN] full junction_full 0.01
} -result {}

test junction-rise-above-fall {rise threshold exceeds fall at every slew and swing} -body {
    set thresholds [dict create]
    foreach entry [dict get $diode PIN] {
        lassign $entry edge result
        dict set thresholds [dict get $edge slew],[dict get $edge swing] [dict get $edge edge] \
            [dict get $result threshold]
    }
    set wrong {}
    dict for {point pair} $thresholds {
        if {!([dict get $pair rise] > [dict get $pair fall])} {
            lappend wrong $point
        }
    }
    list [dict size $thresholds] $wrong
} -result {9 {}}

test junction-pin-values {Liberty values of the diode pin} -body {
    set values [orcap::capgrid::pin_values [dict get $diode PIN] 0.76 0]
    set rise [junction_threshold {pin PIN edge rise swing 0 from 0 to 1.8}]
    set fall [junction_threshold {pin PIN edge fall swing 0 from 1.8 to 0}]
    set full [junction_full {pin PIN edge rise swing 0 from 0 to 1.8}]
    list [expr {abs([dict get $values rise_capacitance] / $rise - 1) < 0.01}] \
        [expr {abs([dict get $values fall_capacitance] / $fall - 1) < 0.01}] \
        [expr {abs([dict get $values capacitance] / $full - 1) < 0.01}]
} -result {1 1 1}

# range

test range-orders {unequal values in both orders} -body {
    list [orcap::capgrid::range {3e-15 1e-15 2.5e-15}] [orcap::capgrid::range {1e-15 2.5e-15 3e-15}] \
        [orcap::capgrid::range {2.5e-15 3e-15 1e-15}]
} -result {{1e-15 3e-15} {1e-15 3e-15} {1e-15 3e-15}}

test range-one {one value is both ends} -body {
    orcap::capgrid::range {7e-13}
} -result {7e-13 7e-13}

test range-empty {empty list fails} -body {
    orcap::capgrid::range {}
} -returnCodes error -result "orcap: range of an empty list"

test range-word {non-number fails} -body {
    orcap::capgrid::range {1e-15 none 2e-15}
} -returnCodes error -result "orcap: range: 'none' is not a number"

# interpolate

set sample_times {0.0 1.0 2.0 4.0}
set sample_values {10.0 13.0 19.0 7.0}

test interpolate-between {off the sample points} -body {
    list [orcap::capgrid::interpolate $sample_times $sample_values 0.5] \
        [orcap::capgrid::interpolate $sample_times $sample_values 1.5]
} -result {11.5 16.0}

test interpolate-last {in the last interval} -body {
    orcap::capgrid::interpolate $sample_times $sample_values 3.0
} -result 13.0

test interpolate-points {exactly on each point} -body {
    lmap t $sample_times {orcap::capgrid::interpolate $sample_times $sample_values $t}
} -result {10.0 13.0 19.0 7.0}

test interpolate-before {before the first point fails} -body {
    orcap::capgrid::interpolate $sample_times $sample_values -0.1
} -returnCodes error -match glob -result "orcap: time -0.1 outside the simulated range 0.0 to 4.0"

test interpolate-after {after the last point fails} -body {
    orcap::capgrid::interpolate $sample_times $sample_values 4.5
} -returnCodes error -match glob -result "orcap: time 4.5 outside the simulated range 0.0 to 4.0"

test interpolate-empty {empty vector fails} -body {
    orcap::capgrid::interpolate {} {} 0.0
} -returnCodes error -result "orcap: interpolation on an empty vector"

# ramp_time

test ramp-reference {0.76 ns at 20/80 is a 0.76/0.6 ns ramp} -body {
    expr {abs([orcap::capgrid::ramp_time 0.76 20 80] - 0.76 / 0.6) < 1e-12}
} -result 1

test ramp-unordered {thresholds out of order fail} -body {
    orcap::capgrid::ramp_time 0.76 80 20
} -returnCodes error -result "orcap: slew thresholds 80 and 20 are not ordered"

test ramp-zero-slew {zero slew fails} -body {
    orcap::capgrid::ramp_time 0 20 80
} -returnCodes error -result "orcap: slew must be positive, got 0"

# schedule

proc trace_value {trace t} {
    set times {}
    set values {}
    foreach {time value} $trace {
        lappend times $time
        lappend values $value
    }
    return [orcap::capgrid::interpolate $times $values $t]
}

proc rest_high {} {
    orcap::capgrid::schedule {PIN {rest 1 swings {{0 1.8}}}} 0.76 [expr {0.76e-9 / 0.6}]
}

test schedule-approach {a pin resting at 1 goes once through its swing, then waits at 0 before its first edge} -body {
    set schedule [rest_high]
    set trace [dict get $schedule points PIN]
    set first [lindex [dict get $schedule edges] 0]
    set start [dict get $first start]
    set before {}
    foreach {time value} $trace {
        if {$time < $start} {
            lappend before $value
        }
    }
    list [lrange $trace 0 1] [tcl::mathfunc::max {*}$before] \
        [format %.3f [trace_value $trace [expr {$start - $::orcap::capgrid::approach / 2.0}]]] \
        [format %.3f [trace_value $trace $start]]
} -result {{0.0 1} 1.8 0.000 0.000}

test schedule-increasing {PWL times of a pin resting high strictly increase} -body {
    set specs [dict create PIN [dict create rest 1.8 swings [dict get $grid_specs PIN swings]]]
    set trace [dict get [orcap::capgrid::schedule $specs 0.76 [expr {0.76e-9 / 0.6}]] points PIN]
    set repeated {}
    set previous ""
    foreach {time value} $trace {
        if {$previous ne "" && !($time > $previous)} {
            lappend repeated [format %.4g $time]
        }
        set previous $time
    }
    set repeated
} -result {}

test schedule-middle {middle of each ramp is at half the swing, half the ramp in} -body {
    set schedule [rest_high]
    set trace [dict get $schedule points PIN]
    set ramp [expr {0.76e-9 / 0.6}]
    lmap edge [dict get $schedule edges] {
        list [format %.6f [trace_value $trace [dict get $edge middle]]] \
            [expr {abs([dict get $edge middle] - [dict get $edge start] - $ramp / 2.0) < 1e-18}]
    }
} -result {{0.900000 1} {0.900000 1}}

test schedule-order {rise comes before fall} -body {
    set edges [dict get [rest_high] edges]
    list [lmap edge $edges {dict get $edge edge}] \
        [expr {[dict get [lindex $edges 0] stop] <= [dict get [lindex $edges 1] start]}]
} -result {{rise fall} 1}

test schedule-stop {stop time is after the last edge settles} -body {
    set schedule [rest_high]
    set last [lindex [dict get $schedule edges] end]
    expr {[dict get $schedule stop] > [dict get $last stop]}
} -result 1

test schedule-session-edges {session_parts schedules both edges of every swing at every slew} -body {
    set specs {A {rest 0 swings {{0 1.8} {0 0.9} {0.9 1.8}}} B {rest 1.8 swings {{0 1.8} {0 0.9} {0.9 1.8}}}}
    set parts [orcap::capgrid::session_parts $specs {0.01 0.76 1.5} 20 80]
    set points [dict create]
    foreach item [dict get $parts schedules] {
        foreach edge [dict get [lindex $item 2] edges] {
            dict lappend points [dict get $edge pin] \
                [list [dict get $edge slew] [dict get $edge swing] [dict get $edge edge]]
        }
    }
    set expected {}
    foreach slew {0.01 0.76 1.5} {
        foreach swing {0 1 2} {
            foreach edge {rise fall} {
                lappend expected [list $slew $swing $edge]
            }
        }
    }
    set counts {}
    dict for {pin found} $points {
        dict set counts $pin [list [llength $found] [expr {[lsort $found] eq [lsort $expected]}]]
    }
    list $counts [llength [dict get $parts outputs]]
} -result {{A {18 1} B {18 1}} 3}

# measure_edge on synthetic vectors

set synthetic_edge {pin PIN edge rise slew 0.76 swing 0 from 0 to 1.8
    start 5e-9 middle 5.5e-9 finish 6e-9 stop 10e-9}

# Corners of a 1.8 V ramp from 5 to 6 ns and of the charge: a linear
# capacitance, a DC leak over the whole run and a drift from 9 ns, the
# start of the last quarter of the hold
proc synthetic {capacitance leak drift} {
    set times {0.0 4e-9 4.5e-9 5e-9 5.5e-9 6e-9 8e-9 9e-9 10e-9 12e-9}
    set voltage {0.0 0.0 0.0 0.0 0.9 1.8 1.8 1.8 1.8 1.8}
    set charge {}
    foreach t $times v $voltage {
        lappend charge [expr {$capacitance * $v + $leak * $t + $drift * max(0.0, $t - 9e-9)}]
    }
    return [list $times $charge $voltage]
}

test measure-leak {DC leak is subtracted from the step charge} -body {
    lassign [synthetic 1e-12 2e-6 0.0] times charge voltage
    set result [orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge]
    list [format %.6e [dict get $result charge_full]] [format %.6e [dict get $result charge_threshold]] \
        [format %.6e [dict get $result dc]] [format %.6e [dict get $result full]] \
        [format %.6e [dict get $result threshold]] [dict get $result settled]
} -result {1.800000e-12 9.000000e-13 2.000000e-06 1.000000e-12 1.000000e-12 1}

# Drift over the last quarter of the hold that is the given fraction of
# the allowed one: drift = k * settle_fraction * (C V + drift)
# A current that still changes at the end of the hold: the charge climbs
# with slope s over the third quarter (8 to 9 ns) and stays flat over the
# last (9 to 10 ns). s is set so that s times the 4.5 ns from the middle of
# the ramp to the stop is fraction times the allowed drift of the edge.
proc tail {fraction} {
    set allowed_fraction $::orcap::capgrid::settle_fraction
    set slope [expr {$fraction * $allowed_fraction * 1.8e-12 / (4.5e-9 - $fraction * $allowed_fraction * 1e-9)}]
    set times {0.0 4e-9 4.5e-9 5e-9 5.5e-9 6e-9 8e-9 9e-9 10e-9}
    set voltage {0.0 0.0 0.0 0.0 0.9 1.8 1.8 1.8 1.8}
    set charge {}
    foreach t $times v $voltage {
        lappend charge [expr {1e-12 * $v + $slope * min(1e-9, max(0.0, $t - 8e-9))}]
    }
    return [list $times $charge $voltage]
}

test measure-settle-inside {tail just inside settle_fraction settles} -body {
    lassign [tail 0.98] times charge voltage
    dict get [orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge] settled
} -result 1

test measure-settle-outside {tail just outside settle_fraction does not settle} -body {
    lassign [tail 1.02] times charge voltage
    dict get [orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge] settled
} -result 0

# A current before the edge that still changes: the charge climbs with
# slope a over the first half of the window before the edge (4 to 4.5 ns)
# and stays flat over the second, worth fraction times the allowed drift of
# the 50% value (0.5% of its 0.9 pC) over the half ramp
proc early {fraction} {
    set slope [expr {$fraction * 0.005 * 0.9e-12 / 0.5e-9}]
    set times {0.0 4e-9 4.5e-9 5e-9 5.5e-9 6e-9 8e-9 9e-9 10e-9}
    set voltage {0.0 0.0 0.0 0.0 0.9 1.8 1.8 1.8 1.8}
    set charge {}
    foreach t $times v $voltage {
        lappend charge [expr {1e-12 * $v + $slope * min(0.5e-9, max(0.0, $t - 4e-9))}]
    }
    return [list $times $charge $voltage]
}

test measure-early-inside {a pre-edge current change just inside the limit settles} -body {
    lassign [early 0.98] times charge voltage
    dict get [orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge] settled_threshold
} -result 1

test measure-early-outside {a pre-edge current change just outside the limit does not settle} -body {
    lassign [early 1.02] times charge voltage
    dict get [orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge] settled_threshold
} -result 0

test measure-dc-after {a DC current that starts with the edge is conduction, not charge} -body {
    set times {0.0 4e-9 4.5e-9 5e-9 5.5e-9 6e-9 8e-9 9e-9 10e-9 12e-9}
    set voltage {0.0 0.0 0.0 0.0 0.9 1.8 1.8 1.8 1.8 1.8}
    set charge {}
    foreach t $times v $voltage {
        lappend charge [expr {1e-12 * $v + 3e-6 * max(0.0, $t - 5.5e-9)}]
    }
    set result [orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge]
    list [format %.6e [dict get $result full]] [dict get $result settled] [format %.3e [dict get $result dc_after]]
} -result {1.000000e-12 1 3.000e-06}

# A steady leak whose charge over the 5 ns from edge start to stop is the
# given fraction of the 1.8 pC that the edge stores
proc leak_case {fraction} {
    lassign [synthetic 1e-12 [expr {$fraction * 1.8e-12 / 5e-9}] 0.0] times charge voltage
    orcap::capgrid::measure_edge $times $charge $voltage $::synthetic_edge
}

test measure-conducts-inside {a leak just inside the conduction limit is charge} -body {
    set result [leak_case 0.98]
    list [dict get $result conducts] [format %.4f [expr {[dict get $result conducted] / abs([dict get $result charge_full])}]]
} -result {0 0.9800}

test measure-conducts-outside {a leak just past the conduction limit conducts} -body {
    set result [leak_case 1.02]
    list [dict get $result conducts] [format %.4f [expr {[dict get $result conducted] / abs([dict get $result charge_full])}]]
} -result {1 1.0200}

test measure-rc-tail {a slow tail that would pass for DC current does not settle} -body {
    # 1 pF plus 0.3 pF behind 16.7 kOhm (5 ns), as an RC tail after the ramp
    set times {}
    set voltage {}
    set charge {}
    foreach t {0.0 4e-9 4.5e-9 5e-9 5.5e-9 6e-9 7e-9 8e-9 9e-9 10e-9} {
        set v [expr {$t <= 5e-9 ? 0.0 : ($t >= 6e-9 ? 1.8 : 1.8 * ($t - 5e-9) / 1e-9)}]
        set tail [expr {$t <= 6e-9 ? 0.0 : 0.3e-12 * 1.8 * (1.0 - exp(-($t - 6e-9) / 5e-9))}]
        lappend times $t
        lappend voltage $v
        lappend charge [expr {1e-12 * $v + $tail}]
    }
    dict get [orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge] settled
} -result 0

test measure-missing-point {an edge without a time point at a window end fails} -body {
    set times {0.0 4.8e-9 5e-9 5.5e-9 6e-9 9e-9 10e-9 12e-9}
    set voltage {0.0 0.0 0.0 0.9 1.8 1.8 1.8 1.8}
    set charge [lmap v $voltage {expr {1e-12 * $v}}]
    orcap::capgrid::measure_edge $times $charge $voltage $synthetic_edge
} -returnCodes error -match glob -result {orcap: PIN rise edge has no time point at 4e-09 s}

test measure-still-pin {edge that does not move the pin fails} -body {
    lassign [synthetic 1e-12 0.0 0.0] times charge voltage
    set flat [lrepeat [llength $times] 1.8]
    orcap::capgrid::measure_edge $times $charge $flat $synthetic_edge
} -returnCodes error -result "orcap: PIN rise edge at 5e-09 s did not move the pin"

# pin_values

# Edges of the full grid with a value of their own each
proc grid_entries {} {
    set entries {}
    set index 0
    foreach slew {0.01 0.76 1.5} {
        foreach swing {0 1 2} {
            foreach edge {rise fall} {
                incr index
                set threshold [expr {(1.0 + $index / 100.0) * 1e-12}]
                set full [expr {(2.0 + $index / 100.0) * 1e-12}]
                lappend entries [list [dict create pin PIN edge $edge slew $slew swing $swing] \
                    [dict create threshold $threshold full $full settled 1 drift 0.0 \
                        conducts 0 conducted 0.0 charge_full [expr {$full * 1.8}] \
                        settled_threshold 1 drift_threshold 0.0]]
            }
        }
    }
    return $entries
}

test pin-values-grid {reference edges, mean of the full values and ranges} -body {
    set values [orcap::capgrid::pin_values [grid_entries] 0.76 0]
    lmap key {rise_capacitance fall_capacitance capacitance rise_capacitance_range fall_capacitance_range} {
        lmap value [dict get $values $key] {format %.4f [expr {$value * 1e12}]}
    }
} -result {1.0700 1.0800 2.0750 {1.0100 1.1700} {1.0200 1.1800}}

test pin-values-conducts {an edge that conducts more than it stores fails} -body {
    set entries [grid_entries]
    lassign [lindex $entries 6] edge result
    dict set result conducts 1
    dict set result conducted 2e-11
    lset entries 6 [list $edge $result]
    orcap::capgrid::pin_values $entries 0.76 0
} -returnCodes error -match glob -result {orcap: PIN rise edge (slew 0.76, swing 0) conducts: *}

test pin-values-unsettled {an edge whose threshold value did not settle fails} -body {
    set entries [grid_entries]
    lassign [lindex $entries 13] edge result
    dict set result settled_threshold 0
    dict set result drift 2e-14
    lset entries 13 [list $edge $result]
    orcap::capgrid::pin_values $entries 0.76 0
} -returnCodes error -result "orcap: PIN fall edge (slew 1.5, swing 0) did not settle: drift 2e-14 C"

test pin-values-unsettled-full {an unsettled full value fails at the reference point only} -body {
    set entries [grid_entries]
    lassign [lindex $entries 13] edge result
    dict set result settled 0
    lset entries 13 [list $edge $result]
    orcap::capgrid::pin_values $entries 0.76 0
    lassign [lindex $entries 7] edge result
    dict set result settled 0
    dict set result drift 3e-14
    lset entries 7 [list $edge $result]
    orcap::capgrid::pin_values $entries 0.76 0
} -returnCodes error -result "orcap: PIN fall edge (slew 0.76, swing 0) did not settle: drift 3e-14 C"

test pin-values-no-reference {a missing reference edge fails} -body {
    set entries [grid_entries]
    lassign [lindex $entries 7] edge
    list [dict get $edge slew] [dict get $edge swing] [dict get $edge edge] \
        [catch {orcap::capgrid::pin_values [lreplace $entries 7 7] 0.76 0} message] $message
} -result {0.76 0 fall 1 {orcap: no fall_threshold edge at the reference slew and full swing}}


# wrdata and logs

test wrdata-good {columns of a wrdata file by name} -body {
    set data [orcap::deck::read_wrdata [file join $cases good.txt]]
    list [dict keys $data] [dict get $data v(PIN)] [llength [dict get $data time]]
} -result {{time v(PIN) v(qpin)} {0.000000000000e+00 9.000000000000e-01 1.800000000000e+00} 3}

test wrdata-short-row {a row with a missing column fails} -body {
    orcap::deck::read_wrdata [file join $cases short_row.txt]
} -returnCodes error -match glob -result "orcap: */short_row.txt line 3 has 2 values, expected 3"

test wrdata-word {a value that is not a number fails} -body {
    orcap::deck::read_wrdata [file join $cases word.txt]
} -returnCodes error -match glob -result "orcap: */word.txt line 4: 'overflow' is not a number"

test wrdata-nan {a NaN value fails where it is read} -body {
    orcap::deck::read_wrdata [file join $cases nan.txt]
} -returnCodes error -match glob -result "orcap: */nan.txt line 3: 'nan' is not a number"

test wrdata-missing {a missing file fails} -body {
    orcap::deck::read_wrdata [file join $cases nofile.txt]
} -returnCodes error -match glob -result "orcap: simulation output */nofile.txt is missing"

test log-clean {a clean ngspice log passes} -body {
    set channel [open [file join $cases clean_log.txt] r]
    set text [read $channel]
    close $channel
    list [string length $text] [orcap::deck::check_log $text]
} -match glob -result {[1-9]* {}}

test log-timestep {timestep too small is flagged} -body {
    orcap::deck::check_log "Circuit: pad\ndoAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22: trouble with node \"pad\"\nngspice-45 done"
} -result {doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22: trouble with node "pad"}

test log-error {an Error: line is flagged} -body {
    orcap::deck::check_log "Circuit: pad\nError: no such vector v(nope)\nngspice-45 done"
} -result {Error: no such vector v(nope)}

test log-aborted {aborted simulation is flagged} -body {
    orcap::deck::check_log "Circuit: pad\ntran simulation(s) aborted\nngspice-45 done"
} -result {tran simulation(s) aborted}

# Miller part and C(V) on a hand case: an inverter whose input is PIN.
# Overlap capacitance is cgso*W and cgdo*W: the gate sees Cgs = 10 fF +
# 20 fF and Cgd = 10 fF + 20 fF. With the output held, the gate moves
# against a fixed drain and stores (Cgs + Cgd) = 60 fF over the swing.
# Free, the output swings the other way by 1.8 V, so Cgd sees twice the
# swing and the pin stores 90 fF: the Miller part is Cgd, 30 fF, on both
# edges. At 0 V and 1.8 V one device is off and the other carries no
# current, so the stage has no gain and C(V) there is 60 fF.

set inverter_specs {PIN {rest 0 swings {{0 1.8} {0 0.9} {0.9 1.8}}}}
set inverter_options {receiver {pin PIN node xpad.out reference 1} cv_points 3}

test miller-inverter-run {free, held and C(V) runs of the inverter in one session} -body {
    set parts [orcap::capgrid::session_parts $inverter_specs $grid_slews 20 80 $inverter_options]
    set folder [run_deck inverter [fill_deck inverter.sp [dict create \
        DRIVES [dict get $parts drives] ANALYSES [dict get $parts analyses]]]]
    set free [dict get [orcap::capgrid::measure_session $folder $parts] PIN]
    set held [orcap::capgrid::measure_held $folder $parts]
    set curves [orcap::capgrid::read_cv $folder $parts]
    list [llength $free] [lsort [dict keys $held]] [dict keys $curves]
} -result {18 {fall rise} PIN}

test miller-inverter-held {held output: the pin stores Cgs + Cgd, 60 fF, on both edges} -body {
    lmap edge {rise fall} {
        set value [dict get $held $edge full]
        expr {abs($value - 60e-15) < 0.3e-15 ? "ok" : "$edge [expr {$value * 1e15}] fF"}
    }
} -result {ok ok}

test miller-inverter-free {free output: the pin stores Cgs + 2 Cgd, 90 fF, on both edges} -body {
    set values {}
    foreach entry $free {
        lassign $entry edge result
        if {[dict get $edge slew] == 0.76 && [dict get $edge swing] == 0} {
            set value [dict get $result full]
            lappend values [expr {abs($value - 90e-15) < 0.45e-15 ? "ok" : "[dict get $edge edge] [expr {$value * 1e15}] fF"}]
        }
    }
    set values
} -result {ok ok}

test miller-inverter-part {the Miller part is Cgd, 30 fF, on both edges} -body {
    set parts [orcap::capgrid::miller $free $held 0.76 0]
    lmap edge {rise fall} {
        set value [dict get $parts $edge]
        expr {abs($value - 30e-15) < 0.3e-15 ? "ok" : "$edge [expr {$value * 1e15}] fF"}
    }
} -result {ok ok}

test miller-inverter-levels {the held levels are the output's rails before each edge} -body {
    set channel [open [file join $run_root inverter held_levels.txt] r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    lmap word $words expected {1.8 0} {expr {abs($word - $expected) < 1e-3 ? "ok" : $word}}
} -result {ok ok}

test cv-inverter {C(V) at 0 V and 1.8 V is Cgs + Cgd, 60 fF, and larger at 0.9 V, where the stage has gain, on both ramps} -body {
    lmap branch {rising falling} {
        set points [dict get $curves PIN $branch]
        list [lmap point $points {lindex $point 0}] \
            [expr {abs([lindex $points 0 1] - 60e-15) < 0.3e-15}] \
            [expr {abs([lindex $points 2 1] - 60e-15) < 0.3e-15}] \
            [expr {[lindex $points 1 1] > 90e-15}]
    }
} -result {{{0.0 0.9 1.8} 1 1 1} {{0.0 0.9 1.8} 1 1 1}}

test miller-swapped-edges {held edges swapped against the free ones fail} -body {
    set broken [dict create rise [dict get $held fall] fall [dict get $held rise]]
    orcap::capgrid::miller $free $broken 0.76 0
} -returnCodes error -match glob -result {orcap: the held rise edge moved the pin by -1.8* V, the free one by 1.8* V}

test miller-no-held {a missing held edge fails} -body {
    orcap::capgrid::miller $free [dict remove $held fall] 0.76 0
} -returnCodes error -result {orcap: no held fall edge was measured}

test miller-no-free {a missing free edge at the reference point fails} -body {
    orcap::capgrid::miller $free $held 0.5 0
} -returnCodes error -result {orcap: no free rise edge at the reference slew and full swing}

test miller-unsettled {a held edge that did not settle fails} -body {
    set unsettled $held
    dict set unsettled rise settled 0
    orcap::capgrid::miller $free $unsettled 0.76 0
} -returnCodes error -match glob -result {orcap: the held rise edge of the Miller run did not settle: drift *}

test miller-other-swing {a held edge that moved the pin by another voltage fails} -body {
    set other [dict get $held rise]
    dict set other moved_full 1.7
    orcap::capgrid::miller $free [dict replace $held rise $other] 0.76 0
} -returnCodes error -match glob -result {orcap: the held rise edge moved the pin by 1.7 V, the free one by 1.8* V}

test miller-moved-limit {a held edge that moved the pin 0.09% off the free one is taken, 0.11% off fails} -body {
    foreach entry $free {
        lassign $entry edge result
        if {[dict get $edge edge] eq "rise" && [dict get $edge slew] == 0.76 && [dict get $edge swing] == 0} {
            set moved [dict get $result moved_full]
        }
    }
    set results {}
    foreach share {0.0009 0.0011} {
        set other [dict get $held rise]
        dict set other moved_full [expr {$moved * (1.0 + $share)}]
        lappend results [catch {orcap::capgrid::miller $free [dict replace $held rise $other] 0.76 0}]
    }
    set results
} -result {0 1}

test receiver-not-driven {a receiver pin that the session does not drive fails} -body {
    orcap::capgrid::session_parts $inverter_specs $grid_slews 20 80 \
        {receiver {pin OTHER node xpad.out reference 1}}
} -returnCodes error -result {orcap: receiver pin OTHER is not driven in this session}

test receiver-bad-node {a receiver node that is not a plain node name fails} -body {
    orcap::capgrid::session_parts $inverter_specs $grid_slews 20 80 \
        {receiver {pin PIN {node} {xpad.out 0} reference 1}}
} -returnCodes error -result {orcap: receiver node 'xpad.out 0' is not a plain node name}

test receiver-after-other-pin {a receiver pin whose edges come after another pin's fails, because the hold levels would be read at the wrong times} -body {
    orcap::capgrid::session_parts [dict create OTHER {rest 0 swings {{0 1.8}}} \
        PIN {rest 0 swings {{0 1.8} {0 0.9} {0.9 1.8}}}] $grid_slews 20 80 \
        {receiver {pin PIN node xpad.out reference 1}}
} -returnCodes error -match glob -result {orcap: the held rise edge of PIN starts at * s, the free one at * s}

test cv-biases {bias points include both ends} -body {
    lmap bias [orcap::capgrid::cv_biases 0 3.3 4] {format %.12g $bias}
} -result {0 1.1 2.2 3.3}

test cv-biases-one {a curve of one point fails} -body {
    orcap::capgrid::cv_biases 0 3.3 1
} -returnCodes error -result {orcap: a C(V) curve needs at least 2 bias points, got '1'}

# ramp_capacitance on made-up vectors: a 1 pF pin with 1 nA of DC current,
# its ramp from 0 V to 1 V at 10 mV/ns starting at 10 ns
proc ramp_vectors {{shift 0}} {
    set times {}
    set charge {}
    set voltage {}
    for {set k 0} {$k <= 2400} {incr k} {
        set time [expr {$k * 0.05e-9}]
        set volts [expr {$time < 10e-9 ? 0.0 : min(1.0, ($time - 10e-9) * 1e7)}]
        lappend times $time
        lappend voltage [expr {$volts + $shift}]
        lappend charge [expr {1e-12 * $volts + 1e-9 * $time}]
    }
    list $times $charge $voltage
}

test cv-ramp-linear {a 1 pF pin with DC current reads 1 pF next to the ends and inside} -body {
    lassign [ramp_vectors] times charge voltage
    lmap point [orcap::capgrid::ramp_capacitance $times $charge $voltage 10e-9 0.0 1.0 {0.01 0.5 0.99}] {
        format "%.3g %.6f" [lindex $point 0] [expr {[lindex $point 1] * 1e12}]
    }
} -result {{0.01 1.000000} {0.5 1.000000} {0.99 1.000000}}

test cv-ramp-past-end {a bias whose window reaches past the ramp fails} -body {
    lassign [ramp_vectors] times charge voltage
    orcap::capgrid::ramp_capacitance $times $charge $voltage 10e-9 0.0 1.0 {0.0}
} -returnCodes error -result {orcap: C(V) bias 0.0 V is not inside the ramp from 0.0 V to 1.0 V}

test cv-ramp-falling {the same pin read on a falling ramp} -body {
    set times {}
    set charge {}
    set voltage {}
    for {set k 0} {$k <= 2400} {incr k} {
        set time [expr {$k * 0.05e-9}]
        set volts [expr {$time < 10e-9 ? 1.0 : max(0.0, 1.0 - ($time - 10e-9) * 1e7)}]
        lappend times $time
        lappend voltage $volts
        lappend charge [expr {1e-12 * $volts + 1e-9 * $time}]
    }
    lmap point [orcap::capgrid::ramp_capacitance $times $charge $voltage 10e-9 1.0 0.0 {0.01 0.5 0.99}] {
        format "%.6f" [expr {[lindex $point 1] * 1e12}]
    }
} -result {1.000000 1.000000 1.000000}

test cv-ramp-wrong-level {a ramp that is not where the schedule puts it fails} -body {
    lassign [ramp_vectors 0.01] times charge voltage
    orcap::capgrid::ramp_capacitance $times $charge $voltage 10e-9 0.0 1.0 {0.5}
} -returnCodes error -match glob -result {orcap: the C(V) ramp is at 0.5* V at * s where 0.49 V was set}

test cv-ramp-level-limit {a ramp 0.9 uV off its schedule is read, 1.1 uV off fails} -body {
    lmap shift {0.9e-6 1.1e-6} {
        lassign [ramp_vectors $shift] times charge voltage
        catch {orcap::capgrid::ramp_capacitance $times $charge $voltage 10e-9 0.0 1.0 {0.5}}
    }
} -result {0 1}

test cv-ramp-outside {a ramp read past the simulated time fails} -body {
    lassign [ramp_vectors] times charge voltage
    orcap::capgrid::ramp_capacitance $times $charge $voltage 200e-9 0.0 1.0 {0.5}
} -returnCodes error -match glob -result {orcap: time * outside the simulated range *}

test cv-missing {a missing C(V) file fails} -body {
    orcap::capgrid::read_cv [file join $run_root nowhere] {cv {PIN {biases {0.0 1.8} low -0.02 high 1.82 rise 1e-8 fall 2e-8}}}
} -returnCodes error -match glob -result {orcap: simulation output */cv.txt is missing}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $run_root
# the shared folder of test runs goes too once it is empty
catch {file delete [file dirname $run_root]}
exit [expr {$failed > 0}]
