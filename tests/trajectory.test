package require tcltest; namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
set cases [file join $root tests cases trajectory]
set scratch [file join [tcltest::temporaryDirectory] trajectory_scratch]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * max(abs($expected), 1e-30)}
}

proc all_near {values expected {relative 1e-9}} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values reference $expected {
        if {![near $value $reference $relative]} {
            return 0
        }
    }
    return 1
}

proc increasing {values} {
    foreach earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        if {!($later > $earlier)} {
            return 0
        }
    }
    return 1
}

set pad [orcap::context sky130_fd_io__top_gpiov2 PAD "" "" tt_025C_1v80_3v30 extracted ""]
set rail 3.3
set start $orcap::trajectory::start
set hold $orcap::trajectory::hold
set per_edge [expr {101 + $orcap::trajectory::settling}]
set fast_ramp [expr {0.01e-9 / 0.6}]
set slow_ramp [expr {1.5e-9 / 0.6}]

# edge chain

test chain-both {both ramps give a trained rise and fall at every slew} -body {
    orcap::trajectory::chain both {0.01 1.5}
} -result {{rise 0.01 1} {fall 0.01 1} {rise 1.5 1} {fall 1.5 1}}

test chain-rise {an untrained fall goes between slews, and none follows the last rise} -body {
    orcap::trajectory::chain rise {0.01 1.5}
} -result {{rise 0.01 1} {fall 0.01 0} {rise 1.5 1}}

test chain-fall {an untrained rise takes the pin to the rail before every trained fall} -body {
    orcap::trajectory::chain fall {0.01 1.5}
} -result {{rise 0.01 0} {fall 0.01 1} {rise 1.5 0} {fall 1.5 1}}

test chain-rise-one-slew {one slew and -ramp rise is a single trained rise} -body {
    orcap::trajectory::chain rise {0.5}
} -result {{rise 0.5 1}}

test chain-unknown-ramp {a ramp other than rise, fall or both fails} -body {
    orcap::trajectory::chain up {0.01 1.5}
} -returnCodes error -result {orcap::trajectory: -ramp must be rise, fall or both, got 'up'}

# The receiver's hysteresis window is kept out of training only when every
# trained rise starts from 0 V and every trained fall from the rail, each
# left there by the edge before it. The first edge starts from the DC point
# at 0 V.
test chain-start-levels {every edge starts from the level that the edge before it left} -body {
    set result {}
    foreach ramp {rise fall both} {
        foreach slews {{0.01} {0.01 1.5} {0.01 0.26 1.5}} {
            set level 0.0
            set trained 0
            set misplaced 0
            foreach edge [orcap::trajectory::chain $ramp $slews] {
                lassign $edge kind slew learn
                if {$level != ($kind eq "rise" ? 0.0 : $rail)} {
                    incr misplaced
                }
                incr trained $learn
                set level [expr {$kind eq "rise" ? $rail : 0.0}]
            }
            lappend result "$ramp [llength $slews]: $trained trained, $misplaced misplaced"
        }
    }
    join $result \n
} -result [join {
    {rise 1: 1 trained, 0 misplaced} {rise 2: 2 trained, 0 misplaced} {rise 3: 3 trained, 0 misplaced}
    {fall 1: 1 trained, 0 misplaced} {fall 2: 2 trained, 0 misplaced} {fall 3: 3 trained, 0 misplaced}
    {both 1: 2 trained, 0 misplaced} {both 2: 4 trained, 0 misplaced} {both 3: 6 trained, 0 misplaced}} \n]

test timeline-start-levels {the PWL holds 0 V at every trained rise and the rail at every trained fall} -body {
    set result {}
    foreach ramp {rise fall both} {
        set plan [orcap::trajectory::timeline [orcap::trajectory::chain $ramp {0.01 1.5}] $rail 20 80]
        set levels {}
        foreach edge [dict get $plan trained] {
            foreach {time value} [dict get $plan points] {
                if {$time == [dict get $edge start]} {
                    lappend levels [dict get $edge edge] $value
                }
            }
        }
        lappend result $levels
    }
    set result
} -result {{rise 0.0 rise 0.0} {fall 3.3 fall 3.3} {rise 0.0 fall 3.3 rise 0.0 fall 3.3}}

# slews

test slew-fast-slow {fast and slow are the ends of the kit's input transition index} -body {
    set index [orcap::liberty::slew_index $pad]
    list [lindex $index 0] [lindex $index end] [orcap::trajectory::slew_values $pad {fast slow}]
} -result {0.01 1.5 {0.01 1.5}}

test slew-number {a number of ns is taken as it is} -body {
    orcap::trajectory::slew_values $pad {0.3 slow}
} -result {0.3 1.5}

test slew-duplicates {a slew given twice, by name or by number, is run once} -body {
    orcap::trajectory::slew_values $pad {fast 0.010 slow 1.5 0.3 fast}
} -result {0.01 1.5 0.3}

test slew-refused {medium, 0 and -1 fail} -body {
    lmap slew {medium 0 -1} {
        catch {orcap::trajectory::slew_values $pad [list fast $slew]} message
        set message
    }
} -result {{orcap::trajectory: slew 'medium' is not fast, slow or a positive number of ns} {orcap::trajectory: slew '0' is not fast, slow or a positive number of ns} {orcap::trajectory: slew '-1' is not fast, slow or a positive number of ns}}

test slew-empty {an empty slew list fails} -body {
    orcap::trajectory::slew_values $pad {}
} -returnCodes error -result {orcap::trajectory: -slews is empty; give fast, slow or slews in ns}

# Tcl reads 1e400 as an infinite double, which would give the training
# transient an infinite ramp
test slew-infinite {1e400, Inf and inf fail} -body {
    lmap slew {1e400 Inf inf} {
        catch {orcap::trajectory::slew_values $pad [list fast $slew]} message
        set message
    }
} -result {{orcap::trajectory: slew '1e400' is not fast, slow or a positive number of ns} {orcap::trajectory: slew 'Inf' is not fast, slow or a positive number of ns} {orcap::trajectory: slew 'inf' is not fast, slow or a positive number of ns}}

test slew-not-a-number {NaN fails} -body {
    orcap::trajectory::slew_values $pad {NaN}
} -returnCodes error -result {orcap::trajectory: slew 'NaN' is not fast, slow or a positive number of ns}

test slew-large-finite {a large but finite slew is taken} -body {
    orcap::trajectory::slew_values $pad {1e300}
} -result 1e+300

# timeline of the training transient

test timeline-points {PWL points, corners and stop of a fast rise and fall} -body {
    set plan [orcap::trajectory::timeline {{rise 0.01 1} {fall 0.01 1}} $rail 20 80]
    set second [expr {$start + $fast_ramp + $hold}]
    set end [expr {$second + $fast_ramp + $hold}]
    list [all_near [dict get $plan points] [list 0.0 0.0 $start 0.0 [expr {$start + $fast_ramp}] 3.3 \
            $second 3.3 [expr {$second + $fast_ramp}] 0.0 $end 0.0]] \
        [all_near [dict get $plan corners] [list $start [expr {$start + $fast_ramp}] $second [expr {$second + $fast_ramp}]]] \
        [near [dict get $plan stop] $end]
} -result {1 1 1}

test timeline-candidates {101 candidates on each ramp plus the settling ones, from the edge start to 99.9% of its hold} -body {
    set plan [orcap::trajectory::timeline {{rise 0.01 1} {fall 0.01 1}} $rail 20 80]
    lmap edge [dict get $plan trained] {
        set times [dict get $edge times]
        set begin [dict get $edge start]
        list [llength $times] [near [lindex $times 0] $begin] [near [lindex $times 100] [expr {$begin + $fast_ramp}]] \
            [near [lindex $times end] [expr {$begin + $fast_ramp + 0.999 * $hold}]] [increasing $times]
    }
} -result [list [list $per_edge 1 1 1 1] [list $per_edge 1 1 1 1]]

test timeline-ramp-time {the 0-100% ramp of a slew is the slew over 60% of the swing} -body {
    set plan [orcap::trajectory::timeline {{rise 0.01 1} {fall 0.01 0} {rise 1.5 1}} $rail 20 80]
    lmap edge [dict get $plan trained] {
        list [dict get $edge number] [dict get $edge edge] [dict get $edge slew] \
            [format %.6g [dict get $edge ramp]] [format %.6g [expr {[dict get $edge slew] * 1e-9 / 0.6}]]
    }
} -result {{0 rise 0.01 1.66667e-11 1.66667e-11} {2 rise 1.5 2.5e-09 2.5e-09}}

test timeline-untrained {an untrained edge moves the pin and adds corners but no candidates} -body {
    set plan [orcap::trajectory::timeline {{rise 0.01 1} {fall 0.01 0} {rise 1.5 1}} $rail 20 80]
    set third [expr {$start + 2 * ($fast_ramp + $hold)}]
    list [llength [dict get $plan trained]] [llength [dict get $plan corners]] \
        [near [dict get [lindex [dict get $plan trained] 1] start] $third] \
        [near [dict get $plan stop] [expr {$third + $slow_ramp + $hold}]] \
        [lindex [dict get $plan points] end]
} -result {2 6 1 1 3.3}

# stops against their candidates

set stop_plan [orcap::trajectory::timeline {{rise 0.01 1}} $rail 20 80]
set stop_targets [orcap::linearise::stop_times [dict get [lindex [dict get $stop_plan trained] 0] times] [dict get $stop_plan corners]]

proc all_targets {plan} {
    set targets {}
    foreach edge [dict get $plan trained] {
        lappend targets {*}[orcap::linearise::stop_times [dict get $edge times] [dict get $plan corners]]
    }
    return $targets
}

# Stops as stops.txt gives them, {index point time} with six digits, and
# their times as the raw file holds them, half an attosecond past each
# candidate
proc landed_stops {targets} {
    set stops {}
    set index 0
    foreach target $targets {
        lappend stops [list $index [expr {11 + 3 * $index}] [format %.6g $target]]
        incr index
    }
    return $stops
}

proc landed_times {targets} {
    lmap target $targets {expr {$target + 0.5e-18}}
}

test stops-on-candidates {stops just past their candidates pass} -body {
    orcap::trajectory::check_stops [landed_stops $stop_targets] [landed_times $stop_targets] $stop_plan
} -result {}

test stops-shared-corner {an edge's last settling candidate stays 10 ps short of the next edge, whose first candidate stops 20 fs before its corner} -body {
    set plan [orcap::trajectory::timeline {{rise 0.01 1} {fall 0.01 1}} $rail 20 80]
    set targets [all_targets $plan]
    set corner [lindex [dict get $plan corners] 2]
    list [format %.6g [expr {($corner - [lindex $targets $per_edge-1]) * 1e15}]] \
        [format %.6g [expr {($corner - [lindex $targets $per_edge]) * 1e15}]] \
        [orcap::trajectory::check_stops [landed_stops $targets] [landed_times $targets] $plan]
} -result {10000 20 {}}

test stops-six-digits-unused {the six-digit times of stops.txt are not judged} -body {
    set stops [lmap stop [landed_stops $stop_targets] {lreplace $stop 2 2 0}]
    orcap::trajectory::check_stops $stops [landed_times $stop_targets] $stop_plan
} -result {}

test stops-tolerance-inside {a stop 0.9e-18 s below its candidate or past the next one passes} -body {
    set below [landed_times $stop_targets]
    lset below 50 [expr {[lindex $stop_targets 50] - 0.9e-18}]
    set past [landed_times $stop_targets]
    lset past 50 [expr {[lindex $stop_targets 51] + 0.9e-18}]
    list [orcap::trajectory::check_stops [landed_stops $stop_targets] $below $stop_plan] \
        [orcap::trajectory::check_stops [landed_stops $stop_targets] $past $stop_plan]
} -result {{} {}}

test stops-below {a stop 1.1e-18 s below its candidate fails} -body {
    set times [landed_times $stop_targets]
    lset times 50 [expr {[lindex $stop_targets 50] - 1.1e-18}]
    orcap::trajectory::check_stops [landed_stops $stop_targets] $times $stop_plan
} -returnCodes error -match glob -result {orcap: stop 50 landed at * s (time point 161) for the candidate at * s}

test stops-past-next {a stop 1.1e-18 s past the next candidate fails} -body {
    set times [landed_times $stop_targets]
    lset times 50 [expr {[lindex $stop_targets 51] + 1.1e-18}]
    orcap::trajectory::check_stops [landed_stops $stop_targets] $times $stop_plan
} -returnCodes error -match glob -result {orcap: stop 50 landed at * s (time point 161) for the candidate at * s}

test stops-last {the last stop has no next candidate and may land well past its own} -body {
    set times [landed_times $stop_targets]
    lset times end [expr {[lindex $stop_targets end] + 1e-12}]
    orcap::trajectory::check_stops [landed_stops $stop_targets] $times $stop_plan
} -result {}

# -slews {slow fast} puts the fast edges 25 ns into the session, where the
# candidates are 167 fs apart and six digits resolve 100 fs. A stop 10 fs
# past the next candidate prints the same six digits as that candidate.
set late [expr {2 * $per_edge + 50}]

test stops-past-next-late {a stop 10 fs past the next candidate of a late fast edge fails} -body {
    set plan [orcap::trajectory::timeline [orcap::trajectory::chain both {1.5 0.01}] $rail 20 80]
    set targets [all_targets $plan]
    set times [landed_times $targets]
    set next [lindex $targets $late+1]
    lset times $late [expr {$next + 10e-15}]
    list [expr {[format %.6g [lindex $times $late]] eq [format %.6g $next]}] \
        [catch {orcap::trajectory::check_stops [landed_stops $targets] $times $plan} message] $message
} -match glob -result "1 1 {orcap: stop $late landed at 2.5108* s (time point *) for the candidate at 2.5108* s}"

test stops-backwards {a time point before the previous stop's fails} -body {
    set stops [landed_stops $stop_targets]
    lset stops 60 1 100
    orcap::trajectory::check_stops $stops [landed_times $stop_targets] $stop_plan
} -returnCodes error -match glob -result {orcap: stop 60 landed at * s (time point 100) for the candidate at * s}

test stops-same-point {two stops on one time point pass} -body {
    set stops [landed_stops $stop_targets]
    lset stops 61 1 [lindex $stops 60 1]
    orcap::trajectory::check_stops $stops [landed_times $stop_targets] $stop_plan
} -result {}

test stops-count {one stop too few fails} -body {
    set stops [lrange [landed_stops $stop_targets] 0 end-1]
    orcap::trajectory::check_stops $stops [lrange [landed_times $stop_targets] 0 end-1] $stop_plan
} -returnCodes error -result "orcap: [expr {$per_edge - 1}] stops and [expr {$per_edge - 1}] times for $per_edge candidates"

test stops-times-count {one time too few fails} -body {
    orcap::trajectory::check_stops [landed_stops $stop_targets] [lrange [landed_times $stop_targets] 0 end-1] $stop_plan
} -returnCodes error -result "orcap: $per_edge stops and [expr {$per_edge - 1}] times for $per_edge candidates"

# stop conditions near the PWL corners

test stop-times-guard {a candidate within 20 fs of a corner stops 20 fs before it} -body {
    set corner 1e-9
    set times [lmap offset {-30 -21 -19 -5 0 5 19 21 30} {expr {$corner + $offset * 1e-15}}]
    lmap stop [orcap::linearise::stop_times $times [list 0.1e-9 $corner]] {
        format %.3f [expr {($stop - $corner) * 1e15}]
    }
} -result {-30.000 -21.000 -20.000 -20.000 -20.000 -20.000 -20.000 21.000 30.000}

test stop-times-far {candidates away from every corner are kept as they are} -body {
    set times {0.2e-9 0.5e-9 0.9e-9}
    expr {[orcap::linearise::stop_times $times {0.1e-9 1e-9}] eq $times}
} -result 1

test stop-times-fast-ramp {the guard leaves the 167 fs spacing of the fastest ramp in order} -body {
    set plan [orcap::trajectory::timeline {{rise 0.01 1}} $rail 20 80]
    set edge [lindex [dict get $plan trained] 0]
    set stops [orcap::linearise::stop_times [dict get $edge times] [dict get $plan corners]]
    set moved 0
    foreach time [dict get $edge times] stop $stops {
        if {$time != $stop} {
            incr moved
        }
    }
    list $moved [increasing $stops] \
        [format %.1f [expr {([lindex $stops 1] - [lindex $stops 0]) * 1e15}]] \
        [format %.1f [expr {([lindex $stops 100] - [lindex $stops 99]) * 1e15}]]
} -result {2 1 186.7 146.7}

# orcap::deck::finish voids a run whose log matches check_log
test log-breakpoint-past {a stop that would set a breakpoint in the past voids the run} -body {
    orcap::deck::check_log "Circuit: trajectory\nWarning: would set breakpoint in the past\ndone\n"
} -result {Warning: would set breakpoint in the past}

# tuples.tcl

proc tuple_files {folder count} {
    set tuples {}
    for {set number 0} {$number < $count} {incr number} {
        set state [write_file [file join $folder tuples t$number.dump] "orcap dump 1\ntemperature 25\nend\n"]
        set model [write_file [file join $folder tuples t$number.model] "model $number\n"]
        lappend tuples [dict create time [format %.15g [expr {1e-10 + $number * 1.5e-12}]] \
            trajectory [list rise 0.01] state [file normalize $state] model [file normalize $model]]
    }
    return $tuples
}

test tuples-round-trip {tuples written and read back keep the training line and every tuple} -body {
    set folder [file join $scratch round]
    set tuples [tuple_files $folder 3]
    set file [file join $folder tuples.tcl]
    orcap::trajectory::write_tuples $file $pad 0123456789abcdef 0.02 both {0.01 1.5} $tuples 41.7
    set back [orcap::trajectory::read_tuples $file]
    set same 1
    foreach written $tuples read [dict get $back tuples] {
        foreach key {time trajectory} {
            if {[dict get $written $key] ne [dict get $read $key]} {
                set same 0
            }
        }
        foreach key {state model} {
            if {[file normalize [dict get $written $key]] ne [file normalize [dict get $read $key]]} {
                set same 0
            }
        }
    }
    list [dict get $back deck] [dict get $back delta] [dict get $back ramp] [dict get $back slews] \
        [llength [dict get $back tuples]] $same
} -result {0123456789abcdef 0.02 both {0.01 1.5} 3 1}

test tuples-relative {the tuple file names its state and model files from its own folder} -body {
    set folder [file join $scratch relative]
    set file [file join $folder tuples.tcl]
    orcap::trajectory::write_tuples $file $pad 0123456789abcdef 0.02 rise {0.01} [tuple_files $folder 1] 3.0
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [string match "# Linearisation tuples of sky130_fd_io__top_gpiov2 pin PAD (oe off) at tt_025C_1v80_3v30*" [lindex $lines 0]] \
        [lindex $lines 2] [lindex $lines 3]
} -result {1 {training deck 0123456789abcdef delta 0.02 ramp rise slews 0.01} {tuple 1e-10 {rise 0.01} tuples/t0.dump tuples/t0.model}}

test tuples-outside-folder {a tuple file outside the tuples folder is refused} -body {
    set folder [file join $scratch outside]
    set tuples [tuple_files [file join $scratch elsewhere] 1]
    orcap::trajectory::write_tuples [file join $folder tuples.tcl] $pad 0123456789abcdef 0.02 both {0.01} $tuples 1.0
} -returnCodes error -match glob -result {orcap: */elsewhere/tuples/t0.dump is not under */outside}

set bad_folder [file join $scratch bad]
set bad_file [file join $bad_folder tuples.tcl]
tuple_files $bad_folder 1
set training_line "training deck 0123456789abcdef delta 0.02 ramp both slews {0.01 1.5}"
set tuple_line "tuple 1e-10 {rise 0.01} tuples/t0.dump tuples/t0.model"

proc read_bad {lines} {
    write_file $::bad_file "# hand tuples\n[join $lines \n]\n"
    orcap::trajectory::read_tuples $::bad_file
}

test tuples-hand {a hand tuple file with a comment, the training line and a tuple is read} -body {
    set result [read_bad [list $training_line $tuple_line]]
    list [dict get $result delta] [llength [dict get $result tuples]] [dict get [lindex [dict get $result tuples] 0] time]
} -result {0.02 1 1e-10}

test tuples-missing-state {a tuple whose state file is missing fails} -body {
    read_bad [list $training_line "tuple 1e-10 {rise 0.01} tuples/t7.dump tuples/t0.model"]
} -returnCodes error -result "orcap: $bad_file line 3: [file join $bad_folder tuples/t7.dump] is missing"

test tuples-missing-model {a tuple whose model file is missing fails} -body {
    read_bad [list $training_line "tuple 1e-10 {rise 0.01} tuples/t0.dump tuples/t7.model"]
} -returnCodes error -result "orcap: $bad_file line 3: [file join $bad_folder tuples/t7.model] is missing"

test tuples-garbled {a line that is not a Tcl list fails} -body {
    read_bad [list $training_line "tuple 1e-10 \{rise 0.01 tuples/t0.dump tuples/t0.model"]
} -returnCodes error -result "orcap: $bad_file line 3 cannot be read"

test tuples-short {a tuple line of four words fails} -body {
    read_bad [list $training_line "tuple 1e-10 tuples/t0.dump tuples/t0.model"]
} -returnCodes error -result "orcap: $bad_file line 3: tuple line of 4 words"

test tuples-time {a tuple time that is not a number fails} -body {
    read_bad [list $training_line "tuple 1e-1O {rise 0.01} tuples/t0.dump tuples/t0.model"]
} -returnCodes error -result "orcap: $bad_file line 3: time '1e-1O' is not a number"

test tuples-unknown-entry {an entry other than training or tuple fails} -body {
    read_bad [list $training_line "tupel 1e-10 {rise 0.01} tuples/t0.dump tuples/t0.model"]
} -returnCodes error -result "orcap: $bad_file line 3: unknown entry 'tupel'"

test tuples-short-training {a training line without its slews fails} -body {
    read_bad [list "training deck 0123456789abcdef delta 0.02 ramp both" $tuple_line]
} -returnCodes error -result "orcap: $bad_file line 2: training line of 7 words"

test tuples-no-training {a file without a training line fails} -body {
    read_bad [list $tuple_line]
} -returnCodes error -result "orcap: $bad_file has no training line"

test tuples-none {a file without tuples fails} -body {
    read_bad [list $training_line]
} -returnCodes error -result "orcap: $bad_file holds no tuples"

test tuples-missing-file {a missing tuple file fails} -body {
    orcap::trajectory::read_tuples [file join $scratch none tuples.tcl]
} -returnCodes error -result "orcap: tuple file [file join $scratch none tuples.tcl] is missing"

# Command arguments. Training and the model build are replaced for these
# tests, so that an argument that slips through records a call instead of
# starting ngspice.

proc stub_commands {} {
    set ::saved [list $::orcap::current $::orcap::trajectory::last \
        [expr {[info exists ::env(ORCAP_JOBS)] ? [list $::env(ORCAP_JOBS)] : {}}]]
    set ::calls {}
    rename ::orcap::trajectory::train ::saved_train
    rename ::orcap::tpwl::build ::saved_build
    proc ::orcap::trajectory::train {args} {
        lappend ::calls [list train {*}$args]
        return {}
    }
    proc ::orcap::tpwl::build {args} {
        lappend ::calls [list build {*}$args]
        return {}
    }
}

proc restore_commands {} {
    rename ::orcap::trajectory::train {}
    rename ::orcap::tpwl::build {}
    rename ::saved_train ::orcap::trajectory::train
    rename ::saved_build ::orcap::tpwl::build
    lassign $::saved ::orcap::current ::orcap::trajectory::last jobs
    if {[llength $jobs] > 0} {
        set ::env(ORCAP_JOBS) [lindex $jobs 0]
    } else {
        unset -nocomplain ::env(ORCAP_JOBS)
    }
}

proc failure {command} {
    if {[catch {uplevel #0 $command} message]} {
        return $message
    }
    return "no failure"
}

set out [file join $scratch model gpiov2_pad_load.sub]
set tuples_of_pad [dict create key [orcap::trajectory::key $pad] file tuples.tcl tuples {{time 1e-10}}]

test trajectory-no-pad {orcap::trajectory before orcap::pad fails} -setup stub_commands -body {
    set orcap::current {}
    list [failure orcap::trajectory] [llength $calls]
} -cleanup restore_commands -result {{orcap::trajectory: no pad is selected; run orcap::pad first} 0}

test trajectory-delta {-delta of 0, 1 and x fail} -setup stub_commands -body {
    set orcap::current $pad
    list {*}[lmap delta {0 1 x} {failure [list orcap::trajectory -delta $delta]}] [llength $calls]
} -cleanup restore_commands -result {{orcap::trajectory: -delta must be a relative error between 0 and 1, got '0'} {orcap::trajectory: -delta must be a relative error between 0 and 1, got '1'} {orcap::trajectory: -delta must be a relative error between 0 and 1, got 'x'} 0}

test trajectory-extra {a word that is no option fails} -setup stub_commands -body {
    set orcap::current $pad
    failure {orcap::trajectory both}
} -cleanup restore_commands -result {orcap::trajectory: unexpected arguments 'both'}

test trajectory-defaults {without options both ramps are trained at fast and slow with delta 0.02} -setup stub_commands -body {
    set orcap::current $pad
    orcap::trajectory
    lassign [lindex $calls 0] name context ramp slews delta
    list [llength $calls] $name [dict get $context pin] $ramp $slews $delta
} -cleanup restore_commands -result {1 train PAD both {fast slow} 0.02}

test trajectory-options {ramp, slews and delta reach the training} -setup stub_commands -body {
    set orcap::current $pad
    orcap::trajectory -ramp rise -slews {fast 0.5} -delta 0.05
    lrange [lindex $calls 0] 2 end
} -cleanup restore_commands -result {rise {fast 0.5} 0.05}

test tpwl-reduce {-reduce foo fails} -setup stub_commands -body {
    set orcap::current $pad
    set orcap::trajectory::last $tuples_of_pad
    failure [list orcap::tpwl -reduce foo -out $out]
} -cleanup restore_commands -result {orcap::tpwl: -reduce must be prima or pmtbr, got 'foo'}

test tpwl-order {-order 0 and 2.5 fail} -setup stub_commands -body {
    set orcap::current $pad
    set orcap::trajectory::last $tuples_of_pad
    list {*}[lmap order {0 2.5} {failure [list orcap::tpwl -order $order -out $out]}] [llength $calls]
} -cleanup restore_commands -result {{orcap::tpwl: -order must be a positive integer, got '0'} {orcap::tpwl: -order must be a positive integer, got '2.5'} 0}

test tpwl-beta {-beta 0 and -1 fail} -setup stub_commands -body {
    set orcap::current $pad
    set orcap::trajectory::last $tuples_of_pad
    list {*}[lmap beta {0 -1} {failure [list orcap::tpwl -beta $beta -out $out]}] [llength $calls]
} -cleanup restore_commands -result {{orcap::tpwl: -beta must be a positive number, got '0'} {orcap::tpwl: -beta must be a positive number, got '-1'} 0}

test tpwl-jobs {-jobs 0 fails} -setup stub_commands -body {
    set orcap::current $pad
    set orcap::trajectory::last $tuples_of_pad
    failure [list orcap::tpwl -jobs 0 -out $out]
} -cleanup restore_commands -result {orcap::tpwl: -jobs must be a positive count, got '0'}

test tpwl-no-out {a missing -out fails} -setup stub_commands -body {
    set orcap::current $pad
    set orcap::trajectory::last $tuples_of_pad
    list [failure {orcap::tpwl -reduce pmtbr}] [llength $calls]
} -cleanup restore_commands -result {{orcap::tpwl: -out is required} 0}

test tpwl-no-pad {orcap::tpwl before orcap::pad fails} -setup stub_commands -body {
    set orcap::current {}
    failure [list orcap::tpwl -out $out]
} -cleanup restore_commands -result {orcap::tpwl: no pad is selected; run orcap::pad and orcap::trajectory first}

test tpwl-no-tuples {orcap::tpwl before orcap::trajectory fails} -setup stub_commands -body {
    set orcap::current $pad
    set orcap::trajectory::last {}
    list [failure [list orcap::tpwl -out $out]] [llength $calls]
} -cleanup restore_commands -result {{orcap::tpwl: no tuples for sky130_fd_io__top_gpiov2 PAD at tt_025C_1v80_3v30; run orcap::trajectory first} 0}

test tpwl-other-pin {tuples of another pin are not used} -setup stub_commands -body {
    set orcap::current $pad
    set core [orcap::context sky130_fd_io__top_gpiov2 OE_N "" "" tt_025C_1v80_3v30 extracted ""]
    set orcap::trajectory::last [dict create key [orcap::trajectory::key $core] file tuples.tcl tuples {{time 1e-10}}]
    failure [list orcap::tpwl -out $out]
} -cleanup restore_commands -result {orcap::tpwl: no tuples for sky130_fd_io__top_gpiov2 PAD at tt_025C_1v80_3v30; run orcap::trajectory first}

test tpwl-defaults {beta 25, PRIMA of order 6 and the jobs of ORCAP_JOBS reach the build} -setup stub_commands -body {
    set orcap::current $pad
    set orcap::trajectory::last $tuples_of_pad
    set env(ORCAP_JOBS) 3
    orcap::tpwl -out $out
    lassign [lindex $calls 0] name context tuples beta method order file jobs
    list $name [dict get $context pin] $tuples $beta $method $order [expr {$file eq $out}] $jobs
} -cleanup restore_commands -result {build PAD {{time 1e-10}} 25 prima 6 1 3}

# Tuple controller on a diode clamp behind a resistor. The trajectory of
# C dv/dt = (u - v)/R - Is (exp(v/Vt) - 1) at n1, for a ramp u at p, comes
# from a backward-Euler integration in steps of 1 ps at most. Each
# candidate has a raw point and a dump of the diode there.

set diode_folder [file join $scratch diode]
set diode_circuit [file join $cases diode_rc.circuit]

# values of diode_rc.circuit, and the diode's own charge capacitance
set R 1000.0
set C 0.15e-12
set cd 0.05e-12
set Is 1e-14
set Vt 0.0257

proc drive {time} {
    set begin 0.1e-9
    set ramp 2e-9
    if {$time <= $begin} {
        return 0.0
    }
    expr {0.8 * min(1.0, ($time - $begin) / $ramp)}
}

# backward Euler from 0 V to every candidate time, giving {time u v} each
proc diode_trajectory {times} {
    global R C cd Is Vt
    set total [expr {$C + $cd}]
    set v 0.0
    set now 0.0
    set states {}
    foreach target $times {
        set steps [expr {max(1, int(ceil(($target - $now) / 1e-12)))}]
        set h [expr {($target - $now) / $steps}]
        for {set k 1} {$k <= $steps} {incr k} {
            set u [drive [expr {$now + $k * $h}]]
            set previous $v
            for {set iteration 0} {$iteration < 50} {incr iteration} {
                set e [expr {exp($v / $Vt)}]
                set f [expr {$total * ($v - $previous) / $h - ($u - $v) / $R + $Is * ($e - 1.0)}]
                set slope [expr {$total / $h + 1.0 / $R + $Is / $Vt * $e}]
                set change [expr {$f / $slope}]
                set v [expr {$v - $change}]
                if {abs($change) < 1e-13} {
                    break
                }
            }
        }
        set now $target
        lappend states [list $target [drive $target] $v]
    }
    return $states
}

proc write_trajectory_raw {path rows} {
    set header "Title: diode clamp\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: 4\nNo. Points: [llength $rows]\nVariables:\n"
    append header "\t0\ttime\ttime\n\t1\tv(p)\tvoltage\n\t2\tv(n1)\tvoltage\n\t3\ti(vp)\tcurrent\nBinary:\n"
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach row $rows {
        lassign $row time u v
        # ngspice's branch current flows into the source, against the pin current
        puts -nonewline $channel [binary format d4 [list $time $u $v [expr {-($u - $v) / $::R}]]]
    }
    close $channel
    return $path
}

proc write_diode_dump {path v} {
    global cd Is Vt
    set e [expr {exp($v / $Vt)}]
    write_file $path [join [list "orcap dump 1" "temperature 25" "d1:" \
        [format "%11s %21.15g" gd [expr {$Is / $Vt * $e}]] \
        [format "%11s %21.15g" cd $cd] \
        [format "%11s %21.15g" id [expr {$Is * ($e - 1.0)}]] end] \n]\n
}

set diode_times [orcap::linearise::candidates 0.1e-9 2e-9 10e-9 10]
set diode_states [diode_trajectory $diode_times]
set diode_raw [write_trajectory_raw [file join $diode_folder trajectory.raw] $diode_states]
set diode_stops {}
set index 0
foreach state $diode_states {
    write_diode_dump [file join $diode_folder stop$index.dump] [lindex $state 2]
    lappend diode_stops [list $index $index [lindex $state 0]]
    incr index
}

proc diode_dump {index} {
    file join $::diode_folder stop$index.dump
}

proc keep_tuple {stop model} {
    lappend ::kept [list $stop $model [orcapla::entry $model x n1]]
}

proc diode_place {delta {stops {}} {raw {}}} {
    orcap::linearise::load_extension
    set ::kept {}
    if {$stops eq ""} {
        set stops $::diode_stops
    }
    if {$raw eq ""} {
        set raw $::diode_raw
    }
    orcap::trajectory::place $::diode_circuit $raw $stops $delta ::diode_dump ::keep_tuple
}

# stops of a raw file

test stops-raw-times {the times of the stops' raw points pass the check} -body {
    orcap::linearise::load_extension
    set plan [dict create corners {0.1e-9 2.1e-9} trained [list [dict create times $diode_times]]]
    set points [lmap stop $diode_stops {lindex $stop 1}]
    set times [orcapla::times $diode_raw $points]
    list [expr {$times eq [lmap stop $diode_stops {lindex $stop 2}]}] \
        [orcap::trajectory::check_stops $diode_stops $times $plan]
} -result {1 {}}

test stops-raw-outside {a time point past the raw file fails} -body {
    orcap::linearise::load_extension
    orcapla::times $diode_raw [list 0 [llength $diode_stops]]
} -returnCodes error -result "orcapla: point [llength $diode_stops] is outside the raw file's [llength $diode_stops] points"

test place-first-stop {the first tuple is on the first stop at every delta} -body {
    lmap delta {0.05 0.01 10} {lindex [diode_place $delta] 0}
} -result {0 0 0}

test place-increasing {tuple positions increase and stay on the edge's stops} -body {
    lmap delta {0.05 0.01} {
        set positions [diode_place $delta]
        list [increasing $positions] [expr {[lindex $positions end] < [llength $diode_stops]}]
    }
} -result {{1 1} {1 1}}

test place-delta {a smaller delta places more tuples} -body {
    set coarse [diode_place 0.05]
    set fine [diode_place 0.01]
    list [expr {[llength $coarse] >= 2}] [expr {[llength $fine] > [llength $coarse]}]
} -result {1 1}

test place-never-reached {a delta that the error never reaches leaves one tuple} -body {
    diode_place 10
} -result 0

test place-follows-integrate {the second tuple is the last stop before the first tuple's error reaches delta} -body {
    set positions [diode_place 0.05]
    set model [orcapla::assemble $diode_circuit [diode_dump 0] -state $diode_raw 0]
    set points [lmap stop $diode_stops {lindex $stop 1}]
    set errors [dict get [orcapla::integrate $model $diode_raw $points 0.05] errors]
    orcapla::free $model
    set reached [expr {[llength $errors] - 1}]
    list [expr {[lindex $errors end] >= 0.05}] [expr {[lindex $errors end-1] < 0.05}] \
        [expr {[lindex $positions 1] == max($reached, 1)}]
} -result {1 1 1}

test place-keep {every tuple is kept with its stop and a model at that state, and the model is freed after} -body {
    set positions [diode_place 0.01]
    set result {}
    foreach position $positions item $kept {
        lassign $item stop model volts
        lappend result [expr {$stop eq [lindex $diode_stops $position]}] \
            [near $volts [lindex $diode_states $position 2] 1e-12] \
            [catch {orcapla::info $model}]
    }
    list [expr {[llength $kept] == [llength $positions]}] [lsort -unique $result]
} -result {1 1}

# In the training session an edge's stops carry the session's stop index
# and raw time point, which differ from the position on the edge.
test place-index-and-point {dumps are found by stop index, states by raw point, and positions count stops} -body {
    set offset 3
    set rows [list {0.0 0.0 0.0} {0.02e-9 0.0 0.0} {0.05e-9 0.0 0.0} {*}$diode_states]
    set raw [write_trajectory_raw [file join $diode_folder shifted.raw] $rows]
    set folder [file join $diode_folder shifted]
    set stops {}
    foreach stop $diode_stops state $diode_states {
        lassign $stop index point time
        set number [expr {$index + 200}]
        file copy -force [diode_dump $index] [file join $diode_folder stop$number.dump]
        lappend stops [list $number [expr {$point + $offset}] $time]
    }
    set shifted [diode_place 0.01 $stops $raw]
    set first [lindex $kept 0 0]
    set plain [diode_place 0.01]
    list [expr {$shifted eq $plain}] $first
} -result {1 {200 3 1e-10}}

test place-no-stops {an edge without candidates fails} -body {
    orcap::trajectory::place $diode_circuit $diode_raw {} 0.01 ::diode_dump ::keep_tuple
} -returnCodes error -result {orcap: an edge without candidates cannot be linearised}

# tuples on the ramp of a trained edge: start 100 ps, ramp 16.7 ps

proc tuple_times {times} {
    lmap time $times {dict create time $time}
}

set fast_edge [dict create start 1e-10 ramp 1.67e-11]

test ramp-tuples-ends {the start candidate does not count, the ramp end does, just past it does not} -body {
    lmap tuple [orcap::trajectory::ramp_tuples [tuple_times {9.998e-11 1.00001e-10 1.1668e-10 1.167e-10 1.16701e-10 5e-9}] $fast_edge] {
        dict get $tuple time
    }
} -result {1.00001e-10 1.1668e-10 1.167e-10}

test ramp-tuples-order {tuples in the other order give the same ones, in their own order} -body {
    lmap tuple [orcap::trajectory::ramp_tuples [tuple_times {5e-9 1.16701e-10 1.167e-10 1.1668e-10 1.00001e-10 9.998e-11}] $fast_edge] {
        dict get $tuple time
    }
} -result {1.167e-10 1.1668e-10 1.00001e-10}

test ramp-tuples-none {a session whose tuples all lie off the ramp gives none} -body {
    orcap::trajectory::ramp_tuples [tuple_times {9.998e-11 2e-10 4e-9}] $fast_edge
} -result {}

test ramp-tuples-no-ramp {an edge without its ramp time fails} -body {
    orcap::trajectory::ramp_tuples [tuple_times {1.1e-10}] [dict create start 1e-10]
} -returnCodes error -result {orcap: edge has no ramp time}

test ramp-tuples-garbled {a tuple time that is not a number fails} -body {
    orcap::trajectory::ramp_tuples [tuple_times {1.1e-10 soon}] $fast_edge
} -returnCodes error -result {orcap: tuple time 'soon' is not a number}

# disk of a training session; sparse files stand in for large outputs, so
# that 2 GB of them take no space

proc sparse_file {path size} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    chan seek $channel [expr {$size - 1}]
    puts -nonewline $channel x
    close $channel
    return $path
}

set disk_folder [file join $scratch disk]

test disk-limit {outputs of 2 GB in all pass, one byte more fails} -body {
    sparse_file [file join $disk_folder trajectory.raw] 1500000000
    sparse_file [file join $disk_folder stop0.dump] 500000000
    set inside [orcap::trajectory::disk_check PAD $disk_folder {trajectory.raw stop0.dump}]
    sparse_file [file join $disk_folder stop0.dump] 500000001
    list $inside [failure [list orcap::trajectory::disk_check PAD $disk_folder {trajectory.raw stop0.dump}]]
} -cleanup {
    file delete -force $disk_folder
} -result {2000000000 {orcap: the training session of PAD left 2000000001 bytes (2.00 GB), above the 2 GB for one pin and corner}}

test disk-missing {a missing output fails} -body {
    sparse_file [file join $disk_folder stops.txt] 100
    orcap::trajectory::disk_check PAD $disk_folder {stops.txt trajectory.raw}
} -cleanup {
    file delete -force $disk_folder
} -returnCodes error -result "orcap: the training session of PAD left no [file join $disk_folder trajectory.raw]"

file delete -force $scratch
cleanupTests
