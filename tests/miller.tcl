# Miller part and C(V) near the trip point against direct ngspice runs

source [file join [file dirname [file normalize [info script]]] reference miller.tcl]

namespace eval miller {
    variable cell sky130_fd_io__top_gpiov2
    variable pin PAD
    variable default_corner tt_025C_1v80_3v30
    variable cv_columns {corner temperature_c pin branch bias_v capacitance_f}

    # limits, in F. The C(V) rows take the limit of the direct rising
    # Miller part, and the sign row counts an asymmetry of more than
    # asymmetry_share of the larger direct Miller part.
    variable relative_limit 0.05
    variable absolute_limit 10e-15
    variable asymmetry_share 0.02

    # The direct run must show that it has settled and held: the Miller
    # part moves by at most this share of its limit over the last 10 ns of
    # the hold, in_b moves by at most this share of the rail over them and
    # by at least half the rail over the edge, the hold keeps in_b within
    # this many volts, and each C(V) operating point has in_b within this
    # share of the rail of the rising sweep at its bias.
    variable settle_share 0.1
    variable receiver_settle 0.01
    variable receiver_switch 0.5
    variable hold_tolerance 1e-3
    variable branch_tolerance 0.05

    variable passed 0
    variable failed 0
}

# Reporting

proc miller::report {pass name figures} {
    variable passed
    variable failed
    if {$pass ni {0 1}} {
        error "miller: pass \"$pass\" of check $name must be 0 or 1"
    }
    if {$pass} {
        incr passed
        puts "PASS $name: $figures"
    } else {
        incr failed
        puts "FAIL $name: $figures"
    }
}

proc miller::femto {farads} {
    format %.2f [expr {$farads * 1e15}]
}

proc miller::signed_femto {farads} {
    format %+.2f [expr {$farads * 1e15}]
}

proc miller::summary {} {
    variable passed
    variable failed
    puts "miller: $passed passed, $failed failed"
    expr {$failed == 0 && $passed > 0 ? 0 : 1}
}

# Decisions

proc miller::limit {direct} {
    variable relative_limit
    variable absolute_limit
    expr {max($relative_limit * abs($direct), $absolute_limit)}
}

# Ours against direct, within limit (F) or by default the limit of the
# direct value; share is the error over the limit
proc miller::compare {ours direct {limit ""}} {
    foreach {name value} [list ours $ours direct $direct] {
        if {![string is double -strict $value] || $value != $value} {
            error "miller: $name value \"$value\" must be a number of F"
        }
    }
    if {$limit eq ""} {
        set limit [limit $direct]
    } elseif {![string is double -strict $limit] || !($limit > 0)} {
        error "miller: limit \"$limit\" must be a positive number of F"
    }
    set error [expr {$ours - $direct}]
    dict create ours $ours direct $direct error $error limit $limit share [expr {abs($error) / $limit}] \
        pass [expr {abs($error) <= $limit}]
}

proc miller::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

# Sign of rise less fall of ours against the direct parts. A pair whose
# direct parts differ by asymmetry_share of the larger or less has no
# sign to check and fails as such, as the sign row of the accuracy gate
# does.
proc miller::sign_check {direct_rise direct_fall ours_rise ours_fall} {
    variable asymmetry_share
    foreach {name value} [list "direct rise" $direct_rise "direct fall" $direct_fall \
        "ours rise" $ours_rise "ours fall" $ours_fall] {
        if {![string is double -strict $value] || $value != $value} {
            error "miller: $name value \"$value\" must be a number of F"
        }
    }
    set direct [expr {$direct_rise - $direct_fall}]
    set ours [expr {$ours_rise - $ours_fall}]
    set least [expr {$asymmetry_share * max(abs($direct_rise), abs($direct_fall))}]
    set checkable [expr {abs($direct) > $least}]
    dict create direct $direct ours $ours least $least checkable $checkable \
        pass [expr {$checkable && [sign $ours] == [sign $direct]}]
}

# Rising sweep

# Trip of the rising sweep: between the first level at or below half and
# the one before it, which must exist
proc miller::sweep_trip {step levels half} {
    set index 0
    foreach level $levels {
        if {![string is double -strict $level] || $level != $level} {
            error "miller: sweep level \"$level\" is not a number of volts"
        }
        if {$level <= $half} {
            if {$index == 0} {
                error "miller: in_b is at or below [format %.4g $half] V at the start of the sweep"
            }
            set before [lindex $levels [expr {$index - 1}]]
            return [expr {$step * ($index - 1 + ($before - $half) / ($before - $level))}]
        }
        incr index
    }
    error "miller: in_b stays above [format %.4g $half] V over the whole sweep"
}

# Level at bias on a sweep from 0 V, linear between the points on either
# side
proc miller::level_at {step levels bias} {
    set position [expr {$bias / $step}]
    set last [expr {[llength $levels] - 1}]
    if {$last < 1 || $position < -1e-9 || $position > $last + 1e-9} {
        error "miller: bias [format %.6g $bias] V lies outside the sweep"
    }
    set index [expr {min(max(int(floor($position)), 0), $last - 1)}]
    set from [lindex $levels $index]
    expr {$from + ($position - $index) * ([lindex $levels [expr {$index + 1}]] - $from)}
}

# The trip and the in_b level at each bias from the sweep's levels. We
# take a sweep in 10 mV steps to cross in the same 50 mV step as this one,
# so only a bias within one step of the trip can lie on the other side of
# the finer trip, and such a bias leaves the trip undecided. A fine sweep
# over that step alone is no way out: it starts from a fresh operating
# point, and on the pad it left the rising branch at its first step.
proc miller::rising_sweep {levels biases high} {
    set step $reference::miller::sweep_step
    set expected [expr {int(round(($high + $step) / $step)) + 1}]
    if {[llength $levels] != $expected} {
        error "miller: the sweep has [llength $levels] points, expected $expected"
    }
    set trip [sweep_trip $step $levels [expr {$high / 2.0}]]
    dict create trip $trip levels [lmap bias $biases {level_at $step $levels $bias}]
}

# Bias points around the trip

# The bias points just below and just above the trip, from a list of
# {bias capacitance} in any order. A bias within margin of the trip is
# passed over, because a sweep in steps of margin cannot tell its side.
proc miller::bracket {points trip {margin 0.0}} {
    if {![string is double -strict $trip]} {
        error "miller: trip point \"$trip\" is not a number of volts"
    }
    set below ""
    set above ""
    foreach point $points {
        set bias [lindex $point 0]
        if {$bias < $trip - $margin && ($below eq "" || $bias > [lindex $below 0])} {
            set below $point
        }
        if {$bias > $trip + $margin && ($above eq "" || $bias < [lindex $above 0])} {
            set above $point
        }
    }
    if {$below eq ""} {
        error "miller: cv.csv has no $::miller::pin bias below the trip point at [format %.4g $trip] V"
    }
    if {$above eq ""} {
        error "miller: cv.csv has no $::miller::pin bias above the trip point at [format %.4g $trip] V"
    }
    list $below $above
}

# Problems of a direct Miller measurement of one edge: free and held are
# the edge values of both runs, part the Miller part at both ends of the
# hold, level the held level and high the rail. An empty list is a valid
# measurement.
proc miller::edge_problems {free held part level high} {
    variable settle_share
    variable receiver_settle
    variable receiver_switch
    variable hold_tolerance

    set problems {}
    set moved [expr {[dict get $free inblate] - [dict get $free inbstart]}]
    if {abs($moved) < $receiver_switch * $high} {
        lappend problems [format "in_b moved %.3g V in the free run, less than half the %.3g V rail" $moved $high]
    }
    set drift [expr {[dict get $free inblate] - [dict get $free inbearly]}]
    if {abs($drift) > $receiver_settle * $high} {
        lappend problems [format "in_b still moved %.3g V over the last part of the hold" $drift]
    }
    set wander [expr {max([dict get $held inbhigh] - $level, $level - [dict get $held inblow])}]
    if {$wander > $hold_tolerance} {
        lappend problems [format "the hold let in_b move %.3g V from %.6g V" $wander $level]
    }
    set change [expr {[dict get $part late] - [dict get $part early]}]
    set allowed [expr {$settle_share * [limit [dict get $part late]]}]
    if {abs($change) > $allowed} {
        lappend problems "the Miller part moved [signed_femto $change] fF over the last part of the hold, more than [femto $allowed] fF"
    }
    return $problems
}

# Inputs

# Corner conditions by the reference's own reading of the name
proc miller::corner {name} {
    reference::set_corner $name
}

# nom_temperature and the Miller parts of the pin, in F
proc miller::read_liberty {path} {
    variable cell
    variable pin
    if {![file isfile $path] || ![file readable $path]} {
        error "miller: Liberty $path is missing or unreadable"
    }
    set header [orcap::libread::header $path]
    lassign [dict get $header units capacitive_load_unit] amount unit
    switch -- $unit {
        pf {set scale [expr {$amount * 1e-12}]}
        ff {set scale [expr {$amount * 1e-15}]}
        default {error "miller: $path capacitive_load_unit unit \"$unit\" must be pf or ff"}
    }

    set library [orcap::libread::parse $path $cell]
    set cells [orcap::libread::groups [lindex $library 3] cell]
    if {[llength $cells] == 0} {
        error "miller: $path has no cell $cell"
    }
    set found ""
    foreach node [orcap::libread::groups [lindex $cells 0 3] pin] {
        if {$pin in [lindex $node 2]} {
            set found $node
        }
    }
    if {$found eq ""} {
        error "miller: $path has no pin $pin in cell $cell"
    }
    set attributes [orcap::libread::attributes [lindex $found 3]]
    set result [dict create nom_temperature [dict get $header nom_temperature]]
    foreach edge {rise fall} {
        set key orcap_miller_$edge
        if {![dict exists $attributes $key]} {
            continue
        }
        set value [dict get $attributes $key]
        if {![string is double -strict $value]} {
            error "miller: $path pin $pin $key \"$value\" is not a number"
        }
        dict set result $edge [expr {$value * $scale}]
    }
    return $result
}

# The pin's C(V) points of cv.csv on each branch: dict rising {{bias
# capacitance} ...} falling {...}, in file order. Every row must name the
# corner and its temperature, and both branches the same biases.
proc miller::read_cv {path corner temperature} {
    variable cv_columns
    variable pin
    if {![file isfile $path] || ![file readable $path]} {
        error "miller: cv.csv $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [split [string trimright [lindex $lines 0] \r] ,]
    foreach column $cv_columns {
        set position($column) [lsearch -exact $header $column]
        if {$position($column) < 0} {
            error "miller: $path header has no column $column"
        }
    }
    set curves [dict create rising {} falling {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != [llength $header]} {
            error "miller: $path line $number has [llength $fields] fields, expected [llength $header]"
        }
        foreach column $cv_columns {
            set value($column) [string trim [lindex $fields $position($column)]]
        }
        if {$value(corner) ne $corner} {
            error "miller: $path line $number is at corner $value(corner), not $corner"
        }
        if {![string is double -strict $value(temperature_c)] || $value(temperature_c) != $temperature} {
            error "miller: $path line $number gives temperature_c \"$value(temperature_c)\", the corner asks for $temperature C"
        }
        if {$value(pin) ne $pin} {
            continue
        }
        set branch $value(branch)
        if {$branch ni {rising falling}} {
            error "miller: $path line $number: branch \"$branch\" is neither rising nor falling"
        }
        foreach column {bias_v capacitance_f} {
            if {![string is double -strict $value($column)] || $value($column) != $value($column)} {
                error "miller: $path line $number: $column \"$value($column)\" is not a number"
            }
        }
        foreach point [dict get $curves $branch] {
            if {[lindex $point 0] == $value(bias_v)} {
                error "miller: $path line $number repeats $pin $branch at $value(bias_v) V"
            }
        }
        dict lappend curves $branch [list $value(bias_v) [expr {double($value(capacitance_f))}]]
    }
    foreach branch {rising falling} {
        set count [llength [dict get $curves $branch]]
        if {$count < 2} {
            error "miller: $path has $count $pin points on the $branch branch, at least 2 are needed"
        }
    }
    set rising [lmap point [dict get $curves rising] {lindex $point 0}]
    set falling [lmap point [dict get $curves falling] {lindex $point 0}]
    if {[lsort -real $rising] ne [lsort -real $falling]} {
        error "miller: $path gives $pin other biases on the falling branch ([join $falling {, }]) than on the rising one ([join $rising {, }])"
    }
    return $curves
}

# Checks

# Direct Miller part of one edge: direct (F), problems (empty when the
# measurement is valid) and the figures behind it
proc miller::direct_edge {edge session} {
    set results [dict get $session results]
    set high [dict get $session high]
    set free [dict get $results free $edge]
    set held [dict get $results held_$edge $edge]
    set moved [expr {$edge eq "rise" ? $high : -$high}]
    set ramp [dict get $session times ramp]
    set hold $reference::miller::hold
    set span $reference::miller::settle_span

    set free_charge [reference::miller::edge_charges $free $ramp $hold $span]
    set held_charge [reference::miller::edge_charges $held $ramp $hold $span]
    set part [reference::miller::part $free_charge $held_charge $moved]
    set figures [format "free %.2f fF, held %.2f fF, in_b %.3f V to %.3f V free and held at %.4f V" \
        [expr {[dict get $free_charge late] / $moved * 1e15}] [expr {[dict get $held_charge late] / $moved * 1e15}] \
        [dict get $free inbstart] [dict get $free inblate] [dict get $held inbstart]]
    dict create direct [dict get $part late] figures $figures \
        problems [edge_problems $free $held $part [dict get $free inbstart] $high]
}

# The direct part of an edge whose measurement is valid, or empty
proc miller::decided {measured edge} {
    if {![dict exists $measured $edge direct] || [llength [dict get $measured $edge problems]] > 0} {
        return ""
    }
    dict get $measured $edge direct
}

proc miller::check_edge {edge ours measured} {
    variable pin
    set name "$pin Miller $edge"
    if {![dict exists $measured $edge direct]} {
        report 0 $name "no direct value: [dict get $measured $edge message]"
        return
    }
    set direct [dict get $measured $edge direct]
    set figures [dict get $measured $edge figures]
    set problems [dict get $measured $edge problems]
    if {[llength $problems] > 0} {
        report 0 $name "direct [femto $direct] fF not decided: [join $problems {; }] ($figures)"
        return
    }
    if {$ours eq ""} {
        report 0 $name "not compared, the Liberty gives no orcap_miller_$edge for $pin (direct [femto $direct] fF)"
        return
    }
    set comparison [compare $ours $direct]
    report [dict get $comparison pass] $name [format "Liberty %s fF, direct %s fF (%s), error %s fF, limit %s fF, error over limit %.2f" \
        [femto $ours] [femto $direct] $figures [signed_femto [dict get $comparison error]] \
        [femto [dict get $comparison limit]] [dict get $comparison share]]
}

proc miller::check_sign {liberty measured} {
    variable pin
    variable asymmetry_share
    set name "$pin Miller sign"
    foreach edge {rise fall} {
        if {![dict exists $liberty $edge]} {
            report 0 $name "not checked, the Liberty gives no orcap_miller_$edge for $pin"
            return
        }
        set direct($edge) [decided $measured $edge]
        if {$direct($edge) eq ""} {
            report 0 $name "not checked, the direct $edge part is not decided"
            return
        }
    }
    set outcome [sign_check $direct(rise) $direct(fall) [dict get $liberty rise] [dict get $liberty fall]]
    set figures [format "rise less fall: Liberty %s fF, direct %s fF" \
        [signed_femto [dict get $outcome ours]] [signed_femto [dict get $outcome direct]]]
    if {![dict get $outcome checkable]} {
        report 0 $name [format "not checkable, the direct parts differ by %s fF, no more than %g%% of the larger (%s fF); %s" \
            [femto [expr {abs([dict get $outcome direct])}]] [expr {100 * $asymmetry_share}] \
            [femto [dict get $outcome least]] $figures]
        return
    }
    if {[dict get $outcome pass]} {
        report 1 $name "same sign ($figures)"
    } else {
        report 0 $name "opposite sign ($figures)"
    }
}

# C(V) at the biases on each side of the trip, within the limit of the
# direct rising Miller part. Inside the receiver's hysteresis window the
# direct operating point may lie on either branch (ngspice's gmin stepping
# drops a nodeset), so each point is compared with cv.csv's branch that
# in_b shows: the rising sweep's level, or the other rail.
proc miller::check_cv {curves session measured} {
    variable pin
    variable branch_tolerance
    set points [dict get $curves rising]
    set results [dict get $session results]
    set high [dict get $session high]
    set biases [lmap point $points {lindex $point 0}]
    set rise [decided $measured rise]
    if {$rise eq ""} {
        report 0 "$pin C(V)" "not compared, the limit needs the direct rising Miller part, which is not decided"
        return
    }
    set limit [limit $rise]
    if {[catch {rising_sweep [dict get $results sweep] $biases $high} sweep]} {
        report 0 "$pin C(V)" "the rising trip is not decided: $sweep"
        return
    }
    set trip [dict get $sweep trip]
    set chosen [dict get $results bracket]
    lassign [bracket $points $trip $reference::miller::sweep_step] below above
    foreach point [list $below $above] side {below above} {
        lassign $point bias ours
        set name "$pin C(V) $side trip"
        set ran [dict get $chosen $side]
        if {abs($ran - $bias) > 1e-6} {
            report 0 $name [format "the session solved its point %s the trip at %.6g V, cv.csv's nearest bias there is %.6g V" $side $ran $bias]
            continue
        }
        if {![dict exists $results op $side] || ![dict exists $results ac $side]} {
            report 0 $name [format "the session solved no point %s the trip at %.6g V" $side $bias]
            continue
        }
        set swept [lindex [dict get $sweep levels] [lsearch -exact $biases $bias]]
        set level [dict get $results op $side]
        set direct [dict get $results ac $side]
        set where [format "%.4g V, %s the rising trip at %.4g V; in_b %.3f V at the operating point, %.3f V on the rising sweep" \
            $bias $side $trip $level $swept]
        set other [expr {$swept > $high / 2.0 ? 0.0 : $high}]
        if {abs($level - $swept) <= $branch_tolerance * $high} {
            set branch rising
        } elseif {abs($level - $other) <= $branch_tolerance * $high} {
            set branch falling
            set ours [lindex [lsearch -inline -real -index 0 [dict get $curves falling] $bias] 1]
        } else {
            report 0 $name "direct [femto $direct] fF not decided: the operating point is on neither branch ($where)"
            continue
        }
        set comparison [compare $ours $direct $limit]
        report [dict get $comparison pass] $name [format "cv.csv %s fF on the %s branch, direct %s fF (%s), error %s fF, limit %s fF of the direct rising Miller part, error over limit %.2f" \
            [femto $ours] $branch [femto $direct] $where [signed_femto [dict get $comparison error]] \
            [femto [dict get $comparison limit]] [dict get $comparison share]]
    }
}

# Command line

proc miller::usage {} {
    return "usage: tclsh tests/miller.tcl LIBERTY CV_CSV ?-corner CORNER?"
}

proc miller::parse_arguments {arguments} {
    variable default_corner
    set files {}
    set corner $default_corner
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-corner"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "miller: -corner needs a corner name such as tt_025C_1v80_3v30; [usage]"
            }
            set corner [lindex $arguments $index]
        } elseif {[string match -* $argument]} {
            error "miller: option \"$argument\" must be -corner; [usage]"
        } else {
            lappend files $argument
        }
    }
    if {[llength $files] != 2} {
        error "miller: expected a Liberty file and a cv.csv, got [llength $files] file arguments; [usage]"
    }
    return [list {*}$files $corner]
}

proc miller::main {arguments} {
    variable passed 0
    variable failed 0
    variable pin

    if {[catch {parse_arguments $arguments} parsed]} {
        report 0 arguments $parsed
        return [summary]
    }
    lassign $parsed liberty_path cv_path corner_name
    if {[catch {corner $corner_name} conditions]} {
        report 0 corner $conditions
        return [summary]
    }
    set temperature [dict get $conditions temperature]

    # inputs
    if {[catch {read_liberty $liberty_path} liberty]} {
        report 0 Liberty $liberty
        return [summary]
    }
    if {[dict get $liberty nom_temperature] != $temperature} {
        report 0 "Liberty nom_temperature" "$liberty_path is at [dict get $liberty nom_temperature] C, corner $corner_name at $temperature C"
        return [summary]
    }
    if {[catch {read_cv $cv_path $corner_name $temperature} curves]} {
        report 0 cv.csv $curves
        return [summary]
    }
    set points [dict get $curves rising]

    # direct runs
    if {[catch {reference::miller::run [lmap point $points {lindex $point 0}]} session]} {
        report 0 "direct runs" $session
        return [summary]
    }
    if {[dict get $session reused]} {
        puts "  reference session at $corner_name reused from [dict get $session folder]"
    } else {
        puts [format "  reference session at %s: wall %.0f s, load %.0f s, free %.0f s, held rise %.0f s, held fall %.0f s, sweep %.0f s, two C(V) points %.0f s" \
            $corner_name [dict get $session wall] {*}[dict get $session spans]]
    }
    puts "  in_b is [dict get $session node]"

    set measured [dict create]
    foreach edge {rise fall} {
        if {[catch {direct_edge $edge $session} values]} {
            dict set measured $edge message $values
        } else {
            dict set measured $edge $values
        }
    }
    foreach edge {rise fall} {
        set ours [expr {[dict exists $liberty $edge] ? [dict get $liberty $edge] : ""}]
        if {[catch {check_edge $edge $ours $measured} message]} {
            report 0 "$pin Miller $edge" $message
        }
    }
    if {[catch {check_sign $liberty $measured} message]} {
        report 0 "$pin Miller sign" $message
    }
    if {[catch {check_cv $curves $session $measured} message]} {
        report 0 "$pin C(V)" $message
    }
    return [summary]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [miller::main $::argv]
}
