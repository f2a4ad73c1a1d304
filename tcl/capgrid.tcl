# Capacitance grid: edge schedule, charge measurement, Liberty values
#
# Every pin is driven by an ideal ramp through each swing of the grid, once
# rising and once falling, at each slew. A current-controlled source copies
# the pin current into a 1 pF integrator, so that the charge is integrated by
# ngspice's own method on its own time points. The pin's charge is read from
# the edge start, less the DC current just before the edge and, past the
# middle of the ramp, the DC current at the new level.

namespace eval orcap::capgrid {
    # settling after every edge and before every measured edge (s)
    variable hold 30e-9
    variable approach 10e-9
    variable move 0.2e-9
    # A value is settled when its error from DC currents still changing is
    # below a tenth of the specification's bound (5% or 10 fF).
    variable settle_fraction 0.005
    variable settle_capacitance 1e-15
    # C(V) comes from slow ramps: the charge over a window of twice
    # cv_window around each bias, at cv_slope (V/s), after cv_settle
    variable cv_slope 1e7
    variable cv_window 10e-3
    variable cv_settle 10e-9
}

# Full 0-100% ramp time of a slew measured between the slew thresholds
proc orcap::capgrid::ramp_time {slew lower upper} {
    if {!($upper > $lower)} {
        error "orcap: slew thresholds $lower and $upper are not ordered"
    }
    if {!($slew > 0)} {
        error "orcap: slew must be positive, got $slew"
    }
    return [expr {$slew / (($upper - $lower) / 100.0)}]
}

# Edge schedule of one transient. pins is a dict pin -> dict rest swings,
# where rest is the level the pin holds outside its slots and swings a list
# of {low high}. Returns a dict with the PWL points of each pin, the stop
# time and the list of measured edges.
# Append a PWL point; a point at the time of the last one must repeat its value
proc orcap::capgrid::add_point {traceVar time value} {
    upvar 1 $traceVar trace
    if {[llength $trace] > 0} {
        set last_time [lindex $trace end-1]
        if {$time < $last_time} {
            error "orcap: PWL point at $time s comes before $last_time s"
        }
        if {$time == $last_time} {
            if {$value != [lindex $trace end]} {
                error "orcap: PWL steps from [lindex $trace end] to $value at $time s"
            }
            return
        }
    }
    lappend trace $time $value
}

proc orcap::capgrid::schedule {pins slew ramp} {
    variable hold
    variable approach
    variable move

    set time 0.0
    set points [dict create]
    set edges {}
    dict for {pin spec} $pins {
        set rest [dict get $spec rest]
        set trace {}
        add_point trace 0.0 $rest
        set level $rest
        set swing_index 0
        foreach swing [dict get $spec swings] {
            lassign $swing low high

            # One unmeasured cycle through the swing first, so that a pin with
            # hysteresis (the PAD receiver trips near 1.95 V rising and lower
            # falling) starts the measured edges in the state that a steady
            # toggle between these two levels keeps it in.
            add_point trace $time $level
            add_point trace [expr {$time + $move}] $high
            set time [expr {$time + $move + $approach}]
            add_point trace $time $high
            add_point trace [expr {$time + $move}] $low
            set time [expr {$time + $move + $approach}]

            foreach {edge from to} [list rise $low $high fall $high $low] {
                set start $time
                set middle [expr {$start + $ramp / 2.0}]
                set finish [expr {$start + $ramp}]
                set stop [expr {$finish + $hold}]
                set window [expr {$hold / 4.0}]

                # corners at the ends of every measurement window, so that
                # ngspice puts a time point on each
                foreach corner [list [expr {$start - $window}] [expr {$start - $window / 2.0}]] {
                    if {$corner > [lindex $trace end-1]} {
                        add_point trace $corner $from
                    }
                }
                add_point trace $start $from
                add_point trace $middle [expr {($from + $to) / 2.0}]
                add_point trace $finish $to
                add_point trace [expr {$stop - 2.0 * $window}] $to
                add_point trace [expr {$stop - $window}] $to
                add_point trace [expr {$stop - $window / 2.0}] $to
                add_point trace $stop $to
                lappend edges [dict create pin $pin edge $edge slew $slew swing $swing_index \
                    from $from to $to start $start middle $middle finish $finish stop $stop]
                set time $stop
            }
            set level $low
            incr swing_index
        }

        # back to rest, and settled before the next pin moves
        if {$level != $rest} {
            add_point trace $time $level
            add_point trace [expr {$time + $move}] $rest
            set time [expr {$time + $move + $approach}]
        }
        dict set points $pin $trace
    }

    # every pin holds its last level to the end
    set time [expr {$time + $approach}]
    dict for {pin trace} $points {
        add_point trace $time [lindex $trace end]
        dict set points $pin $trace
    }
    return [dict create points $points stop $time edges $edges]
}

# Linear interpolation of column values at time t; times must be ascending
proc orcap::capgrid::interpolate {times values t} {
    if {[llength $times] == 0} {
        error "orcap: interpolation on an empty vector"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "orcap: time $t outside the simulated range [lindex $times 0] to [lindex $times end]"
    }
    lassign [bracket $times $t] low high
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Indices of the samples around time t, by bisection; times must be ascending
proc orcap::capgrid::bracket {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $times $mid] <= $t} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [list $low $high]
}

# Measure one edge. times, charge (C, into the pin) and voltage are the simulated vectors. Returns a dict with the
# threshold value (charge to the middle of the edge over the voltage moved
# by then), the full-swing value and the charges.
proc orcap::capgrid::measure_edge {times charge voltage edge} {
    variable settle_fraction
    variable settle_capacitance

    set start [dict get $edge start]
    set middle [dict get $edge middle]
    set stop [dict get $edge stop]
    set finish [dict get $edge finish]
    set window [expr {($stop - $finish) / 4.0}]
    set check [expr {$stop - $window}]
    set third [expr {$stop - 2.0 * $window}]
    set before [expr {$start - $window}]
    set half [expr {$start - $window / 2.0}]

    # every window end must be a simulated point; the schedule puts a PWL
    # corner on each, so a missing one means a schedule and deck mismatch
    foreach time [list $before $half $start $middle $third $check $stop] {
        if {abs([nearest $times $time] - $time) > 1e-12} {
            error "orcap: [dict get $edge pin] [dict get $edge edge] edge has no time point at [format %.6g $time] s"
        }
    }

    # DC currents are charge slopes over a quarter of the hold, which
    # averages out ringing and the small wander of a pin held at mid-rail.
    # The current before the edge is taken out up to the middle of the ramp
    # and the current at the new level after it, because a pin held at
    # mid-rail can draw a DC current of its own (ENABLE_H draws 60 to 80 nA
    # at 1.65 V).
    set q_before [interpolate $times $charge $before]
    set q_half [interpolate $times $charge $half]
    set q0 [interpolate $times $charge $start]
    set dc [expr {($q0 - $q_before) / $window}]
    set dc_early [expr {($q_half - $q_before) / ($window / 2.0)}]
    set dc_late [expr {($q0 - $q_half) / ($window / 2.0)}]
    set q_end [interpolate $times $charge $stop]
    set q_check [interpolate $times $charge $check]
    set dc_after [expr {($q_end - $q_check) / $window}]
    set dc_third [expr {($q_check - [interpolate $times $charge $third]) / $window}]
    set v0 [interpolate $times $voltage $start]

    set q_middle [expr {[interpolate $times $charge $middle] - $q0 - $dc * ($middle - $start)}]
    set v_middle [interpolate $times $voltage $middle]
    set q_stop [expr {$q_end - $q0 - $dc * ($middle - $start) - $dc_after * ($stop - $middle)}]
    set v_stop [interpolate $times $voltage $stop]

    set moved_middle [expr {$v_middle - $v0}]
    set moved_stop [expr {$v_stop - $v0}]
    if {abs($moved_middle) < 1e-6 || abs($moved_stop) < 1e-6} {
        error "orcap: [dict get $edge pin] [dict get $edge edge] edge at [format %.4g $start] s did not move the pin"
    }

    # A DC current that still changes is weighed over the time it is taken
    # out for: the threshold value by the current before the edge, the full
    # value also by the current at the new level, so that a slow tail does
    # not pass as DC current.
    set drift_threshold [expr {abs($dc_early - $dc_late) * ($middle - $start)}]
    set drift [expr {max($drift_threshold, abs($dc_third - $dc_after) * ($stop - $middle))}]
    set allowed_threshold [expr {max($settle_fraction * abs($q_middle), $settle_capacitance * abs($moved_middle))}]
    set allowed [expr {max($settle_fraction * abs($q_stop), $settle_capacitance * abs($moved_stop))}]

    # A pin that conducts more charge over its hold than it stores is not
    # a capacitance (a driver left on against the source, for example).
    set conducted [expr {max(abs($dc), abs($dc_after)) * ($stop - $start)}]

    return [dict create \
        threshold [expr {$q_middle / $moved_middle}] \
        full [expr {$q_stop / $moved_stop}] \
        charge_threshold $q_middle charge_full $q_stop \
        moved_threshold $moved_middle moved_full $moved_stop \
        dc $dc dc_after $dc_after \
        drift_threshold $drift_threshold settled_threshold [expr {$drift_threshold <= $allowed_threshold}] \
        drift $drift settled [expr {$drift <= $allowed}] \
        conducted $conducted conducts [expr {$conducted > abs($q_stop)}]]
}

# Sample time nearest to t; times must be ascending
proc orcap::capgrid::nearest {times t} {
    if {[llength $times] == 0} {
        error "orcap: nearest time in an empty vector"
    }
    lassign [bracket $times $t] low high
    set before [lindex $times $low]
    set after [lindex $times $high]
    return [expr {abs($t - $before) <= abs($after - $t) ? $before : $after}]
}

# Least and greatest of a list; fails on an empty list or a non-number
proc orcap::capgrid::range {values} {
    if {[llength $values] == 0} {
        error "orcap: range of an empty list"
    }
    set least ""
    set greatest ""
    foreach value $values {
        if {![string is double -strict $value]} {
            error "orcap: range: '$value' is not a number"
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    return [list $least $greatest]
}

# Liberty values of one pin from its measured edges. reference is the index
# of the reference slew, full the index of the full swing.
proc orcap::capgrid::pin_values {measured reference_slew full_swing} {
    set rise {}
    set fall {}
    set values [dict create]
    foreach entry $measured {
        lassign $entry edge result
        if {[dict get $result conducts]} {
            error "orcap: [dict get $edge pin] [dict get $edge edge] edge (slew [dict get $edge slew], swing [dict get $edge swing]) conducts: its DC current moves [format %.3g [dict get $result conducted]] C over the edge and hold, more than the [format %.3g [expr {abs([dict get $result charge_full])}]] C it stores"
        }
        set reference [expr {[dict get $edge slew] == $reference_slew && [dict get $edge swing] == $full_swing}]
        if {![dict get $result settled_threshold] || ($reference && ![dict get $result settled])} {
            error "orcap: [dict get $edge pin] [dict get $edge edge] edge (slew [dict get $edge slew], swing [dict get $edge swing]) did not settle: drift [format %.3g [dict get $result drift]] C"
        }
        set value [dict get $result threshold]
        if {[dict get $edge edge] eq "rise"} {
            lappend rise $value
        } else {
            lappend fall $value
        }
        if {[dict get $edge slew] == $reference_slew && [dict get $edge swing] == $full_swing} {
            dict set values [dict get $edge edge]_threshold $value
            dict set values [dict get $edge edge]_full [dict get $result full]
        }
    }
    foreach key {rise_threshold fall_threshold rise_full fall_full} {
        if {![dict exists $values $key]} {
            error "orcap: no $key edge at the reference slew and full swing"
        }
    }
    return [dict create \
        rise_capacitance [dict get $values rise_threshold] \
        fall_capacitance [dict get $values fall_threshold] \
        capacitance [expr {([dict get $values rise_full] + [dict get $values fall_full]) / 2.0}] \
        capacitance_rise_full [dict get $values rise_full] \
        capacitance_fall_full [dict get $values fall_full] \
        rise_capacitance_range [range $rise] \
        fall_capacitance_range [range $fall]]
}

proc orcap::capgrid::safe_name {pin} {
    return [string tolower [string map {[ _ ] _} $pin]]
}

# Bias points of a C(V) curve: count points evenly over low to high
proc orcap::capgrid::cv_biases {low high count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "orcap: a C(V) curve needs at least 2 bias points, got '$count'"
    }
    set biases {}
    for {set index 0} {$index < $count} {incr index} {
        lappend biases [expr {$low + ($high - $low) * $index / double($count - 1)}]
    }
    return $biases
}

# Drive sources, integrators and the control block of one session: one
# transient for each slew, the sources altered between them. specs is a dict
# pin -> dict rest swings; slews are in ns. options may hold
#   receiver: dict pin node reference; the receiver's first internal node
#     (a node name inside xpad) and the index of the reference slew. Two held transients at that slew over
#     the full swing follow the grid, one for each edge, with the node held
#     at its level just before that edge in the free run.
#   cv_points: C(V) of every pin at that many bias points over its full
#     swing, from one more transient in which each pin in turn ramps slowly
#     up and down its full swing.
proc orcap::capgrid::session_parts {specs slews lower upper {options {}}} {
    set schedules {}
    foreach slew $slews {
        set ramp [ramp_time [expr {$slew * 1e-9}] $lower $upper]
        lappend schedules [list $slew $ramp [schedule $specs $slew $ramp]]
    }

    set drives {}
    set first [lindex $schedules 0 2]
    foreach pin [dict keys $specs] {
        set safe [safe_name $pin]
        lappend drives [orcap::deck::pwl v$safe $safe [dict get $first points $pin]]
        lappend drives "f$safe q$safe 0 v$safe 1"
        lappend drives "c$safe q$safe 0 1p"
        lappend drives "r$safe q$safe 0 1e12"
    }

    # The hold sources reach the node through 1 TOhm in the free runs, as
    # rshunt does on every node, and through 1 mOhm when they hold it.
    set held {}
    set receiver {}
    if {[dict exists $options receiver]} {
        set receiver [dict get $options receiver]
        set pin [dict get $receiver pin]
        if {![dict exists $specs $pin]} {
            error "orcap: receiver pin $pin is not driven in this session"
        }
        set node [dict get $receiver node]
        if {![regexp {^[A-Za-z0-9_.#]+$} $node]} {
            error "orcap: receiver node '$node' is not a plain node name"
        }
        set reference [dict get $receiver reference]
        if {$reference < 0 || $reference >= [llength $slews]} {
            error "orcap: reference slew index $reference is outside the grid"
        }
        lappend drives "rholdrise $node holdrise 1e12" "vholdrise holdrise 0 0"
        lappend drives "rholdfall $node holdfall 1e12" "vholdfall holdfall 0 0"

        lassign [lindex $schedules $reference] slew ramp
        set spec [dict get $specs $pin]
        set full [dict create $pin [dict create rest [dict get $spec rest] \
            swings [list [lindex [dict get $spec swings] 0]]]]
        set schedule [schedule $full $slew $ramp]
        foreach edge [dict get $schedule edges] {
            dict set held [dict get $edge edge] [dict create slew $slew ramp $ramp \
                schedule $schedule edge $edge output held_[dict get $edge edge].txt]
        }
        foreach edge {rise fall} {
            if {![dict exists $held $edge]} {
                error "orcap: the full swing of $pin has no $edge edge"
            }
        }

        # The hold levels are read in the free reference transient at the
        # held edges' start times, so its full-swing edges must start there.
        foreach free [dict get [lindex $schedules $reference 2] edges] {
            if {[dict get $free pin] eq $pin && [dict get $free swing] == 0} {
                set start [dict get $held [dict get $free edge] edge start]
                if {abs([dict get $free start] - $start) > 1e-15} {
                    error "orcap: the held [dict get $free edge] edge of $pin starts at $start s, the free one at [dict get $free start] s"
                }
            }
        }
    }

    # breakpoints at every ramp corner resolve the edges, so the step limit
    # only has to follow the slew through the holds
    set analyses {}
    set outputs {}
    set number 0
    foreach item $schedules {
        lassign $item slew ramp schedule
        if {$number > 0} {
            foreach pin [dict keys $specs] {
                lappend analyses [alter_pwl $pin [dict get $schedule points $pin]]
            }
        }
        lappend analyses [tran_line $ramp [dict get $schedule stop]]
        set vectors {}
        foreach pin [dict keys $specs] {
            lappend vectors "v([safe_name $pin])" "v(q[safe_name $pin])"
        }
        set output slew$number.txt
        lappend analyses "wrdata $output [join $vectors { }]"

        # the receiver node just before each edge of the full swing
        if {$receiver ne "" && $number == $reference} {
            foreach edge {rise fall} {
                set start [dict get $held $edge edge start]
                lappend analyses [format "meas tran before%s find v(%s) at=%.15g" $edge $node $start]
                lappend analyses "alter @vhold$edge\[dc\] = \$&before$edge"
            }
            lappend analyses "echo \"\$&beforerise \$&beforefall\" > held_levels.txt"
        }
        lappend analyses "destroy all"
        lappend outputs $output
        incr number
    }

    foreach edge [dict keys $held] {
        set run [dict get $held $edge]
        set schedule [dict get $run schedule]
        set safe [safe_name [dict get $receiver pin]]
        foreach pin [dict keys $specs] {
            if {$pin eq [dict get $receiver pin]} {
                lappend analyses [alter_pwl $pin [dict get $schedule points $pin]]
            } else {
                lappend analyses [alter_pwl $pin [list 0.0 [dict get $specs $pin rest]]]
            }
        }
        lappend analyses "alter @rhold$edge\[resistance\] = 1e-3"
        lappend analyses [tran_line [dict get $run ramp] [dict get $schedule stop]]
        lappend analyses "wrdata [dict get $run output] v($safe) v(q$safe) v($node)"
        lappend analyses "destroy all"
        lappend analyses "alter @rhold$edge\[resistance\] = 1e12"
    }
    if {$receiver ne ""} {
        lappend outputs held_levels.txt {*}[lmap edge [dict keys $held] {dict get $held $edge output}]
    }

    # One transient ramps every pin in turn up and down its full swing at
    # cv_slope, so that each branch of a receiver's hysteresis is followed
    # as it is in use, which an operating point inside the window cannot
    # promise: ngspice falls back on gmin stepping there and drops the
    # nodeset.
    set cv {}
    if {[dict exists $options cv_points]} {
        set ramps [cv_schedule $specs [dict get $options cv_points]]
        foreach pin [dict keys $specs] {
            lappend analyses [alter_pwl $pin [dict get $ramps points $pin]]
        }
        set step [cv_step]
        lappend analyses [format "tran %.4g %.6g 0 %.4g" [expr {$step / 10.0}] [dict get $ramps stop] $step]
        set vectors {}
        foreach pin [dict keys $specs] {
            lappend vectors "v([safe_name $pin])" "v(q[safe_name $pin])"
        }
        lappend analyses "wrdata cv.txt [join $vectors { }]"
        lappend analyses "destroy all"
        lappend outputs cv.txt
        set cv [dict get $ramps pins]
    }
    return [dict create drives [join $drives "\n"] analyses [join $analyses "\n"] \
        outputs $outputs schedules $schedules held $held cv $cv receiver $receiver]
}

# Time step limit of the C(V) ramps: an eighth of the window each bias is
# read over (0.25 ns). With a quarter (0.5 ns), the 25 C session of the
# core-side pins stopped with "timestep too small" where ENABLE_VSWITCH_H
# ends its rising ramp at 3.32 V; the same deck ran through with an eighth.
proc orcap::capgrid::cv_step {} {
    variable cv_slope
    variable cv_window
    return [expr {2.0 * $cv_window / $cv_slope / 8.0}]
}

# PWL points of the C(V) transient: each pin in turn leaves its rest level,
# settles just below the low end of its full swing, ramps up to just above
# the high end, settles, ramps down and settles, while the others rest. The
# ramps run two windows past each end, because the integration restarts at
# a ramp corner and reads low there. Returns points, stop and, for each
# pin, its biases and the start time and level of each ramp.
proc orcap::capgrid::cv_schedule {specs count} {
    variable cv_slope
    variable cv_settle
    variable cv_window
    variable move

    set time 0.0
    set traces [dict create]
    foreach pin [dict keys $specs] {
        dict set traces $pin [list 0.0 [dict get $specs $pin rest]]
    }
    set pins [dict create]
    foreach pin [dict keys $specs] {
        set rest [dict get $specs $pin rest]
        lassign [lindex [dict get $specs $pin swings] 0] bottom top
        set low [expr {$bottom - 2.0 * $cv_window}]
        set high [expr {$top + 2.0 * $cv_window}]
        set trace [dict get $traces $pin]
        set length [expr {($high - $low) / $cv_slope}]

        add_point trace $time $rest
        add_point trace [expr {$time + $move}] $low
        set rise [expr {$time + $move + $cv_settle}]
        add_point trace $rise $low
        add_point trace [expr {$rise + $length}] $high
        set fall [expr {$rise + $length + $cv_settle}]
        add_point trace $fall $high
        add_point trace [expr {$fall + $length}] $low
        set time [expr {$fall + $length + $cv_settle}]
        add_point trace $time $low
        add_point trace [expr {$time + $move}] $rest
        set time [expr {$time + $move + $cv_settle}]
        dict set traces $pin $trace
        dict set pins $pin [dict create biases [cv_biases $bottom $top $count] \
            low $low high $high rise $rise fall $fall]
    }
    dict for {pin trace} $traces {
        add_point trace $time [lindex $trace end]
        dict set traces $pin $trace
    }
    return [dict create points $traces stop $time pins $pins]
}

proc orcap::capgrid::alter_pwl {pin points} {
    set values [join [lmap value $points {format %.15g $value}] " "]
    return "alter @v[safe_name $pin]\[pwl\] = \[ $values \]"
}

proc orcap::capgrid::tran_line {ramp stop} {
    set step [expr {$ramp / 10.0}]
    set limit [expr {max($ramp, 1e-9)}]
    return [format "tran %.4g %.6g 0 %.4g" $step $stop $limit]
}

# A vector of a wrdata file, by name; ngspice may write names in lower case
proc orcap::capgrid::column {data name output} {
    foreach key [list $name [string tolower $name]] {
        if {[dict exists $data $key]} {
            return [dict get $data $key]
        }
    }
    error "orcap: $output has no vector $name"
}

# Measure every edge of a finished session; returns pin -> {{edge result} ...}
proc orcap::capgrid::measure_session {folder parts} {
    set results [dict create]
    set schedules [dict get $parts schedules]
    set outputs [lrange [dict get $parts outputs] 0 [expr {[llength $schedules] - 1}]]
    foreach item $schedules output $outputs {
        lassign $item slew ramp schedule
        set data [orcap::deck::read_wrdata [file join $folder $output]]
        set times [lindex [dict values $data] 0]
        foreach edge [dict get $schedule edges] {
            set pin [dict get $edge pin]
            set voltage [column $data "v([safe_name $pin])" $output]
            set charge [lmap value [column $data "v(q[safe_name $pin])" $output] {expr {$value * 1e-12}}]
            dict lappend results $pin [list $edge [measure_edge $times $charge $voltage $edge]]
        }
    }
    return $results
}

# Held runs of a finished session: edge -> measure_edge result of the
# receiver pin with its first internal node held
proc orcap::capgrid::measure_held {folder parts} {
    set results [dict create]
    if {[dict get $parts receiver] eq ""} {
        return $results
    }
    set pin [dict get $parts receiver pin]
    dict for {edge run} [dict get $parts held] {
        set output [dict get $run output]
        set data [orcap::deck::read_wrdata [file join $folder $output]]
        set times [lindex [dict values $data] 0]
        set voltage [column $data "v([safe_name $pin])" $output]
        set charge [lmap value [column $data "v(q[safe_name $pin])" $output] {expr {$value * 1e-12}}]
        dict set results $edge [measure_edge $times $charge $voltage [dict get $run edge]]
    }
    return $results
}

# Miller part of each edge: the charge with the receiver free less the
# charge with its first internal node held, both from the edge start until
# the pin current and the receiver have settled, over the voltage moved.
# free is the pin's list of measured grid edges, held the result of
# measure_held.
proc orcap::capgrid::miller {free held reference_slew full_swing} {
    set parts [dict create]
    foreach edge {rise fall} {
        if {![dict exists $held $edge]} {
            error "orcap: no held $edge edge was measured"
        }
        set found ""
        foreach entry $free {
            lassign $entry info result
            if {[dict get $info edge] eq $edge && [dict get $info slew] == $reference_slew
                    && [dict get $info swing] == $full_swing} {
                set found $result
            }
        }
        if {$found eq ""} {
            error "orcap: no free $edge edge at the reference slew and full swing"
        }
        set fixed [dict get $held $edge]
        foreach {label result} [list free $found held $fixed] {
            if {![dict get $result settled]} {
                error "orcap: the $label $edge edge of the Miller run did not settle: drift [format %.3g [dict get $result drift]] C"
            }
        }
        set moved [dict get $found moved_full]
        if {abs([dict get $fixed moved_full] - $moved) > 1e-3 * abs($moved)} {
            error "orcap: the held $edge edge moved the pin by [format %.6g [dict get $fixed moved_full]] V, the free one by [format %.6g $moved] V"
        }
        dict set parts $edge [expr {([dict get $found charge_full] - [dict get $fixed charge_full]) / $moved}]
    }
    return $parts
}

# C(V) of one ramp. times, charge and voltage are the simulated vectors,
# start the ramp's start time, from and to its levels. Each bias is read
# over the window of twice cv_window around it, less the DC current over
# the last quarter of the settling before the ramp. Returns a list of
# {bias capacitance}.
proc orcap::capgrid::ramp_capacitance {times charge voltage start from to biases} {
    variable cv_slope
    variable cv_window
    variable cv_settle

    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set before [expr {$start - $cv_settle / 4.0}]
    set dc [expr {([interpolate $times $charge $start] - [interpolate $times $charge $before]) / ($start - $before)}]
    set direction [expr {$to > $from ? 1.0 : -1.0}]
    set points {}
    foreach bias $biases {
        set ends {}
        foreach level [list [expr {$bias - $cv_window}] [expr {$bias + $cv_window}]] {
            if {$level < $low - 1e-12 || $level > $high + 1e-12} {
                error "orcap: C(V) bias $bias V is not inside the ramp from $from V to $to V"
            }
            set time [expr {$start + abs($level - $from) / $cv_slope}]
            set simulated [interpolate $times $voltage $time]
            if {abs($simulated - $level) > 1e-6} {
                error "orcap: the C(V) ramp is at [format %.6g $simulated] V at [format %.6g $time] s where [format %.6g $level] V was set"
            }
            lappend ends [list $time $level [interpolate $times $charge $time]]
        }
        lassign $ends first second
        set moved [expr {[lindex $second 1] - [lindex $first 1]}]
        set charge_moved [expr {[lindex $second 2] - [lindex $first 2] - $dc * ([lindex $second 0] - [lindex $first 0])}]
        lappend points [list $bias [expr {$charge_moved / $moved}]]
    }
    return $points
}

# C(V) of a finished session: pin -> dict rising {{bias capacitance} ...}
# falling {...}
proc orcap::capgrid::read_cv {folder parts} {
    set curves [dict create]
    if {[dict size [dict get $parts cv]] == 0} {
        return $curves
    }
    set data [orcap::deck::read_wrdata [file join $folder cv.txt]]
    set times [lindex [dict values $data] 0]
    dict for {pin info} [dict get $parts cv] {
        set voltage [column $data "v([safe_name $pin])" cv.txt]
        set charge [lmap value [column $data "v(q[safe_name $pin])" cv.txt] {expr {$value * 1e-12}}]
        set low [dict get $info low]
        set high [dict get $info high]
        set biases [dict get $info biases]
        dict set curves $pin [dict create \
            rising [ramp_capacitance $times $charge $voltage [dict get $info rise] $low $high $biases] \
            falling [ramp_capacitance $times $charge $voltage [dict get $info fall] $high $low $biases]]
    }
    return $curves
}
