# Training trajectories and the linearisation tuple controller
#
# One ngspice session runs every training edge of the pin in one transient,
# each edge starting from the state that the edge before it left, and stops
# at every candidate time to dump the device operating points. The
# controller then integrates the local model of the last tuple beside the
# stored solution and places the next tuple where the relative state error
# reaches delta (Model reduction for nonlinear differential algebraic
# equations, sections 3.1 and 6.2).

namespace eval orcap::trajectory {
    # the first edge starts here, from the DC operating point
    variable start 0.1e-9

    # each edge is followed by this hold, with candidates spaced
    # logarithmically through it
    variable hold 10e-9
    variable settling 30

    # one pin and corner must stay within this many bytes of disk
    variable disk_limit 2e9

    # tuples of the last orcap::trajectory: dict context, file, tuples
    variable last {}
}

orcap::declare "orcap::trajectory" {[-ramp rise|fall|both] [-slews slews] [-delta delta]}

proc orcap::trajectory {args} {
    sta::parse_key_args "orcap::trajectory" args keys {-ramp -slews -delta} flags {}
    if {[llength $args] != 0} {
        error "orcap::trajectory: unexpected arguments '[join $args { }]'"
    }
    variable current
    if {$current eq ""} {
        error "orcap::trajectory: no pad is selected; run orcap::pad first"
    }
    set ramp [expr {[info exists keys(-ramp)] ? $keys(-ramp) : "both"}]
    set slews [expr {[info exists keys(-slews)] ? $keys(-slews) : {fast slow}}]
    set delta [expr {[info exists keys(-delta)] ? $keys(-delta) : 0.02}]
    if {![string is double -strict $delta] || !($delta > 0) || $delta >= 1} {
        error "orcap::trajectory: -delta must be a relative error between 0 and 1, got '$delta'"
    }
    set tuples [orcap::trajectory::train $current $ramp $slews $delta]
    return ""
}

# Slews in ns: fast and slow are the smallest and largest of the kit's input
# transition index, and a number is taken as it is
proc orcap::trajectory::slew_values {context slews} {
    if {[llength $slews] == 0} {
        error "orcap::trajectory: -slews is empty; give fast, slow or slews in ns"
    }
    set index [orcap::liberty::slew_index $context]
    set values {}
    foreach slew $slews {
        switch -- $slew {
            fast { set value [lindex $index 0] }
            slow { set value [lindex $index end] }
            default {
                if {![string is double -strict $slew] || !($slew > 0) || $slew == Inf} {
                    error "orcap::trajectory: slew '$slew' is not fast, slow or a positive number of ns"
                }
                set value [expr {double($slew)}]
            }
        }
        if {[lsearch -real $values $value] < 0} {
            lappend values $value
        }
    }
    return $values
}

# Edges of the training transient, in order: each {edge slew trained}. With
# -ramp rise (or fall) an untrained edge takes the pin back between slews,
# so that every trained edge starts from a settled state reached from its
# named side, and none from inside the receiver's hysteresis window.
proc orcap::trajectory::chain {ramp slews} {
    set edges {}
    foreach slew $slews {
        switch -- $ramp {
            both {
                lappend edges [list rise $slew 1] [list fall $slew 1]
            }
            rise {
                lappend edges [list rise $slew 1] [list fall $slew 0]
            }
            fall {
                lappend edges [list rise $slew 0] [list fall $slew 1]
            }
            default {
                error "orcap::trajectory: -ramp must be rise, fall or both, got '$ramp'"
            }
        }
    }
    # no edge after the last trained one
    while {![lindex $edges end 2]} {
        set edges [lrange $edges 0 end-1]
    }
    return $edges
}

# Times of the training transient: the PWL points of the pin, its corners,
# and for each trained edge its candidate times
proc orcap::trajectory::timeline {edges rail lower upper} {
    variable start
    variable hold
    variable settling
    set time $start
    set level 0.0
    set points [list 0.0 $level]
    set corners {}
    set trained {}
    set number 0
    foreach item $edges {
        lassign $item edge slew learn
        set ramp [orcap::capgrid::ramp_time [expr {$slew * 1e-9}] $lower $upper]
        set target [expr {$edge eq "rise" ? $rail : 0.0}]
        lappend points $time $level [expr {$time + $ramp}] $target
        lappend corners $time [expr {$time + $ramp}]
        # the last settling candidate stays 0.1% of the hold short of the
        # next edge, whose first candidate sits on its start
        if {$learn} {
            lappend trained [dict create number $number edge $edge slew $slew start $time ramp $ramp \
                times [orcap::linearise::candidates $time $ramp [expr {0.999 * $hold}] $settling]]
        }
        set level $target
        set time [expr {$time + $ramp + $hold}]
        incr number
    }
    lappend points $time $level
    return [dict create points $points corners $corners trained $trained stop $time]
}

# Session that stops at every candidate of every trained edge and dumps the
# device operating points there. The node voltages of every time point are
# written once, in binary, at the end; stops.txt gives the time point of
# each stop in candidate order.
proc orcap::trajectory::capture_deck {context pin edges name} {
    set cell [dict get $context cell]
    set temperature [dict get $context temperature]
    set safe [orcap::capgrid::safe_name $pin]
    set thresholds [dict get $context header thresholds]
    set plan [timeline $edges [orcap::pin_voltage $context $pin] \
        [dict get $thresholds slew_lower_threshold_pct_rise] [dict get $thresholds slew_upper_threshold_pct_rise]]

    # the step follows the fastest trained ramp
    set step 1
    foreach edge [dict get $plan trained] {
        set step [expr {min($step, [dict get $edge ramp] / 100.0)}]
    }

    set analyses {}
    set outputs {stops.txt trajectory.raw}
    set index 0
    foreach edge [dict get $plan trained] {
        foreach time [orcap::linearise::stop_times [dict get $edge times] [dict get $plan corners]] {
            set condition [format %.15g $time]
            if {$index > 0} {
                lappend analyses "delete all"
            }
            lappend analyses "stop when time > $condition"
            if {$index == 0} {
                lappend analyses [format "tran %.4g %.6g 0 50p" $step [dict get $plan stop]]
            } else {
                lappend analyses resume
            }
            lappend analyses "let point = length(time) - 1"
            lappend analyses "let now = time\[point\]"
            lappend analyses "echo \"$index \$&point \$&now\" >> stops.txt"
            lappend analyses {*}[orcap::linearise::dump_lines stop$index.dump $temperature]
            lappend outputs stop$index.dump
            incr index
        }
    }
    lappend analyses "delete all"
    lappend analyses resume
    lappend analyses "write trajectory.raw all"

    set text [orcap::deck::render trajectory.sp [dict merge [orcap::deck::pad_fields $context [list $pin]] [dict create \
        TITLE "trajectory $name of $cell pin $pin, [llength [dict get $plan trained]] trained edges, at [dict get $context corner]" \
        DRIVE [orcap::deck::pwl v$safe $safe [dict get $plan points]] \
        ANALYSES [join $analyses "\n"]]]]
    return [dict create text $text outputs $outputs plan $plan count $index]
}

# Folder of a pin's tuples, and the key that ties them to pad, pin, state,
# corner and netlist
proc orcap::trajectory::folder {context} {
    return [file join [dict get $context build] [orcap::capgrid::safe_name [dict get $context pin]]]
}

proc orcap::trajectory::key {context} {
    return [list [dict get $context cell] [dict get $context pin] [dict get $context state_name] \
        [dict get $context corner] [dict get $context netlist_kind]]
}

# The controller on one trained edge. stops are {index point time} in time
# order, dump the command prefix that gives the dump file of a stop index,
# keep the command prefix called with the stop and the model of each tuple
# placed. A tuple goes on the first stop; from each tuple the local model
# runs beside the stored solution, and the next tuple goes on the last
# candidate before the relative state error reaches delta, or on the far
# candidate of an interval that jumps past it. Returns the stop positions.
proc orcap::trajectory::place {circuit raw stops delta dump keep} {
    if {[llength $stops] == 0} {
        error "orcap: an edge without candidates cannot be linearised"
    }
    set positions {}
    set position 0
    while 1 {
        lassign [lindex $stops $position] index point time
        set model [orcapla::assemble $circuit [{*}$dump $index] -state $raw $point]
        lappend positions $position
        try {
            {*}$keep [lindex $stops $position] $model
            set points [lmap stop [lrange $stops $position end] {lindex $stop 1}]
            if {[llength $points] < 2} {
                break
            }
            set result [orcapla::integrate $model $raw $points $delta]
        } finally {
            orcapla::free $model
        }
        set next [dict get $result next]
        if {$next < 0} {
            break
        }
        if {$next < 1} {
            error "orcap: the controller did not advance from stop $position"
        }
        incr position $next
    }
    return $positions
}

# Run the training session, place the tuples of every trained edge, and
# write tuples.tcl with a saved local model and the dump of each. A tuples
# file of the same deck and delta whose files are all there is reused.
proc orcap::trajectory::train {context ramp slews delta} {
    variable last
    orcap::linearise::load_extension
    set pin [dict get $context pin]
    set safe [orcap::capgrid::safe_name $pin]
    set values [slew_values $context $slews]
    set edges [chain $ramp $values]
    set name trajectory_$safe
    set run [file join [dict get $context build] run $name]
    set parts [capture_deck $context $pin $edges $name]
    set deck_md5 [md5_text [dict get $parts text]]
    set folder [folder $context]
    set file [file join $folder tuples.tcl]

    if {![catch {read_tuples $file} existing] && [dict get $existing deck] eq $deck_md5 &&
        [dict get $existing delta] == $delta} {
        puts "orcap: reused [llength [dict get $existing tuples]] tuples of $file"
        set last [dict create key [key $context] file $file tuples [dict get $existing tuples]]
        return [dict get $existing tuples]
    }

    set started [clock milliseconds]
    orcap::deck::run_all [list [dict create folder $run name $name text [dict get $parts text] \
        outputs [dict get $parts outputs]]] 1
    set capture_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set disk [disk_check $pin $run [dict get $parts outputs]]
    puts [format "orcap: training session %.0f s, %d candidates, %.2f GB of dumps and node voltages" \
        $capture_seconds [dict get $parts count] [expr {$disk / 1e9}]]

    set circuit [file join $run circuit.txt]
    set channel [open $circuit w]
    puts $channel [orcap::linearise::circuit_text [dict get $context netlist] [dict get $context cell] \
        [dict get $context temperature] $pin [orcap::linearise::ground_nodes $context $pin] 1e12 {}]
    close $channel

    set stops [orcap::linearise::read_stops [file join $run stops.txt] [dict get $parts count]]
    file delete -force [file join $folder tuples]
    file mkdir [file join $folder tuples]
    set raw [orcapla::rawfile [file join $run trajectory.raw]]
    set tuples {}
    set first 0
    try {
        check_stops $stops [orcapla::times $raw [lmap stop $stops {lindex $stop 1}]] [dict get $parts plan]
        foreach edge [dict get $parts plan trained] {
            set count [llength [dict get $edge times]]
            set edge_stops [lrange $stops $first [expr {$first + $count - 1}]]
            set label [list [dict get $edge edge] [dict get $edge slew]]
            set positions [place $circuit $raw $edge_stops $delta \
                [list apply {{run index} {file join $run stop$index.dump}} $run] \
                [list orcap::trajectory::keep $folder $run $label]]
            puts "orcap: [llength $positions] tuples on the [lindex $label 0] edge at [lindex $label 1] ns"
            foreach stop $edge_stops {
                file delete [file join $run stop[lindex $stop 0].dump]
            }
            incr first $count
        }
    } finally {
        orcapla::free $raw
    }
    file delete [file join $run trajectory.raw]

    set tuples [read_tuples_kept $folder]
    write_tuples $file $context $deck_md5 $delta $ramp $values $tuples $capture_seconds
    puts "orcap: [llength $tuples] tuples in $file"
    set last [dict create key [key $context] file $file tuples $tuples]
    return $tuples
}

# Tuples placed on the ramp of a trained edge itself, after its start and
# up to its end. The first tuple of an edge sits on its start candidate,
# which stops 20 fs early, so it never counts. edge is a trained edge of the
# timeline (start and ramp in s).
proc orcap::trajectory::ramp_tuples {tuples edge} {
    foreach key {start ramp} {
        if {![dict exists $edge $key] || ![string is double -strict [dict get $edge $key]]} {
            error "orcap: edge has no $key time"
        }
    }
    set start [dict get $edge start]
    set end [expr {$start + [dict get $edge ramp]}]
    set found {}
    foreach tuple $tuples {
        set time [dict get $tuple time]
        if {![string is double -strict $time]} {
            error "orcap: tuple time '$time' is not a number"
        }
        if {$time > $start && $time <= $end} {
            lappend found $tuple
        }
    }
    return $found
}

# Bytes that the training session of a pin left in run; a missing output
# or more than disk_limit fails
proc orcap::trajectory::disk_check {pin run outputs} {
    variable disk_limit
    set disk 0
    foreach output $outputs {
        set path [file join $run $output]
        if {![file isfile $path]} {
            error "orcap: the training session of $pin left no $path"
        }
        incr disk [file size $path]
    }
    if {$disk > $disk_limit} {
        error [format "orcap: the training session of %s left %d bytes (%.2f GB), above the %g GB for one pin and corner" \
            $pin $disk [expr {$disk / 1e9}] [expr {$disk_limit / 1e9}]]
    }
    return $disk
}

# Every stop must land at or just past its candidate and not past the next
# one, or a dump would stand for the wrong time. times are the stops' times
# from the raw file, because stops.txt has six digits only.
proc orcap::trajectory::check_stops {stops times plan} {
    set targets {}
    foreach edge [dict get $plan trained] {
        lappend targets {*}[orcap::linearise::stop_times [dict get $edge times] [dict get $plan corners]]
    }
    if {[llength $targets] != [llength $stops] || [llength $times] != [llength $stops]} {
        error "orcap: [llength $stops] stops and [llength $times] times for [llength $targets] candidates"
    }
    set previous -1
    foreach stop $stops time $times target $targets next [lrange $targets 1 end] {
        lassign $stop index point
        set high [expr {$next eq "" ? Inf : $next + 1e-18}]
        if {$time < $target - 1e-18 || $time > $high || $point < $previous} {
            error "orcap: stop $index landed at $time s (time point $point) for the candidate at $target s"
        }
        set previous $point
    }
}

# Keep one tuple: its dump and its saved local model under tuples/
proc orcap::trajectory::keep {folder run label stop model} {
    lassign $stop index point time
    set number [llength [glob -nocomplain -directory [file join $folder tuples] *.model]]
    set base [file join $folder tuples t$number]
    file copy -force [file join $run stop$index.dump] $base.dump
    orcapla::save $model $base.model
    set channel [open $base.tuple w]
    puts $channel [list tuple [format %.15g $time] $label tuples/t$number.dump tuples/t$number.model]
    close $channel
}

proc orcap::trajectory::read_tuples_kept {folder} {
    set tuples {}
    set number 0
    while {[file exists [file join $folder tuples t$number.tuple]]} {
        set channel [open [file join $folder tuples t$number.tuple] r]
        set line [string trim [read $channel]]
        close $channel
        file delete [file join $folder tuples t$number.tuple]
        lassign $line word time label state model
        lappend tuples [dict create time $time trajectory $label \
            state [file join $folder $state] model [file join $folder $model]]
        incr number
    }
    return $tuples
}

proc orcap::trajectory::md5_text {text} {
    set path [file join [pwd] build .md5.[pid]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set sum [orcap::deck::checksum $path]
    file delete $path
    return $sum
}

# tuples.tcl: one command a line, read back by read_tuples
proc orcap::trajectory::write_tuples {file context deck_md5 delta ramp slews tuples seconds} {
    set folder [file dirname $file]
    set lines [list "# Linearisation tuples of [dict get $context cell] pin [dict get $context pin]\
([dict get $context state_name]) at [dict get $context corner], generated by orcap::trajectory" \
        [format "# training session %.0f s, %d tuples" $seconds [llength $tuples]] \
        [list training deck $deck_md5 delta $delta ramp $ramp slews $slews]]
    foreach tuple $tuples {
        lappend lines [list tuple [dict get $tuple time] [dict get $tuple trajectory] \
            [relative $folder [dict get $tuple state]] [relative $folder [dict get $tuple model]]]
    }
    orcap::tpwl::write_file $file [join $lines "\n"]\n
}

proc orcap::trajectory::relative {folder path} {
    set prefix [file normalize $folder]/
    set full [file normalize $path]
    if {[string first $prefix $full] != 0} {
        error "orcap: $path is not under $folder"
    }
    return [string range $full [string length $prefix] end]
}

# tuples.tcl back: dict deck, delta, ramp, slews and tuples (time,
# trajectory, state and model paths); a missing state or model file fails
proc orcap::trajectory::read_tuples {file} {
    if {![file readable $file]} {
        error "orcap: tuple file $file is missing"
    }
    set folder [file dirname $file]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set result [dict create tuples {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            error "orcap: $file line $number cannot be read"
        }
        switch -- [lindex $line 0] {
            training {
                if {[llength $line] != 9} {
                    error "orcap: $file line $number: training line of [llength $line] words"
                }
                foreach {key value} [lrange $line 1 end] {
                    dict set result $key $value
                }
            }
            tuple {
                if {[llength $line] != 5} {
                    error "orcap: $file line $number: tuple line of [llength $line] words"
                }
                lassign $line word time label state model
                if {![string is double -strict $time]} {
                    error "orcap: $file line $number: time '$time' is not a number"
                }
                foreach path [list $state $model] {
                    if {![file exists [file join $folder $path]]} {
                        error "orcap: $file line $number: [file join $folder $path] is missing"
                    }
                }
                dict lappend result tuples [dict create time $time trajectory $label \
                    state [file join $folder $state] model [file join $folder $model]]
            }
            default {
                error "orcap: $file line $number: unknown entry '[lindex $line 0]'"
            }
        }
    }
    foreach key {deck delta} {
        if {![dict exists $result $key]} {
            error "orcap: $file has no training line"
        }
    }
    if {[llength [dict get $result tuples]] == 0} {
        error "orcap: $file holds no tuples"
    }
    return $result
}
