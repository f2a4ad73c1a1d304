package require tcltest; namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
set cases [file join $root tests cases trajectory]
set scratch [file join [tcltest::temporaryDirectory] blend_scratch]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

# Currents whose trapezoid charge is exactly the given charge at every time
# point. They alternate in sign after each corner, as an undamped
# trapezoidal integrator would, which is harmless here because only charge
# is compared.
proc currents_of {times charges} {
    set currents [list 0.0]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set step [expr {[lindex $times $k] - [lindex $times $k-1]}]
        lappend currents [expr {2.0 * ([lindex $charges $k] - [lindex $charges $k-1]) / $step - [lindex $currents end]}]
    }
    return $currents
}

proc run_of {times volts charges} {
    dict create time $times volts $volts current [currents_of $times $charges]
}

# charge

test charge-trapezoid {trapezoid charge of a hand current sequence} -body {
    lmap value [orcap::tpwl::charge {0 1e-9 3e-9 4e-9} {0 2e-3 2e-3 -1e-3}] {format %.6g $value}
} -result {0 1e-12 5e-12 5.5e-12}

test charge-one-point {a single time point has no charge} -body {
    orcap::tpwl::charge {1e-9} {5e-3}
} -result 0.0

test charge-currents-of {the hand currents of this file give back their charge} -body {
    set times {0 1e-9 2.5e-9 3e-9 7e-9}
    set charges {0 1e-12 4e-12 4e-12 -2e-12}
    all_near [orcap::tpwl::charge $times [currents_of $times $charges]] $charges 1e-12
} -result 1

# The window rises from 0 V to 3.3 V in 1 ns from 1 ns and holds for 4 ns.
# Runs are on a grid of whole picoseconds with the PWL corners always on it.

set window [dict create name rise from 0.0 to 3.3 start 1e-9 ramp 1e-9 end 6e-9]

proc ramp_volts {time} {
    expr {3.3 * max(0.0, min(1.0, ($time - 1e-9) / 1e-9))}
}

proc ramp_times {step {last 7000} {extra {}}} {
    set picoseconds [lmap corner {1000 2000 6000} {expr {$corner <= $last ? $corner : 0}}]
    lappend picoseconds {*}$extra
    for {set ps 0} {$ps <= $last} {incr ps $step} {
        lappend picoseconds $ps
    }
    lmap ps [lsort -integer -unique $picoseconds] {expr {$ps / 1e12}}
}

proc ramp_run {step capacitance} {
    set times [ramp_times $step]
    set volts [lmap time $times {ramp_volts $time}]
    run_of $times $volts [lmap volt $volts {expr {$capacitance * $volt}}]
}

proc judge {netlist model} {
    set result [orcap::tpwl::compare_window $::window $netlist $model]
    list [format %.4f [dict get $result worst]] [expr {[dict get $result worst] <= 1.0}]
}

test compare-relative {a 1 pF load is held to 5% of its charge: 4% off passes, 6% fails} -body {
    set netlist [ramp_run 10 1e-12]
    lmap capacitance {1.04e-12 0.96e-12 1.06e-12 0.94e-12} {judge $netlist [ramp_run 10 $capacitance]}
} -result {{0.8000 1} {0.8000 1} {1.2000 0} {1.2000 0}}

test compare-floor {a 0.1 pF load is held to 10 fF: 9 fF off passes, 11 fF fails} -body {
    set netlist [ramp_run 10 0.1e-12]
    lmap capacitance {0.109e-12 0.091e-12 0.111e-12} {judge $netlist [ramp_run 10 $capacitance]}
} -result {{0.9000 1} {0.9000 1} {1.1000 0}}

test compare-effective {the effective capacitance of both runs at the end of the ramp} -body {
    set result [orcap::tpwl::compare_window $window [ramp_run 10 1e-12] [ramp_run 10 1.04e-12]]
    list [format %.4g [expr {[dict get $result effective] * 1e12}]] \
        [format %.4g [expr {[dict get $result model_effective] * 1e12}]]
} -result {1 1.04}

# Model charge off at single time points, given in picoseconds, by a
# charge of its own at each
proc bumped_run {netlist bumps} {
    set times [dict get $netlist time]
    set charges [lmap time $times {
        set ps [expr {round($time * 1e12)}]
        expr {1e-12 * [ramp_volts $time] + ([dict exists $bumps $ps] ? [dict get $bumps $ps] : 0.0)}
    }]
    run_of $times [dict get $netlist volts] $charges
}

proc judge_part {netlist model} {
    set result [orcap::tpwl::compare_window $::window $netlist $model]
    list [format %.4f [dict get $result worst]] [expr {[dict get $result worst] <= 1.0}] \
        [format %.4g [dict get $result time]] [dict get $result part]
}

test compare-start {errors before the pin has moved 1% of its swing are not judged} -body {
    set times [ramp_times 10 7000 {1009 1011}]
    set volts [lmap time $times {ramp_volts $time}]
    set netlist [run_of $times $volts [lmap volt $volts {expr {1e-12 * $volt}}]]
    # 1 pC off at 1.009 ns (0.9% of the swing) and at 1.011 ns (1.1%)
    lmap ps {1009 1011} {lindex [judge $netlist [bumped_run $netlist [list $ps 1e-12]]] 1}
} -result {1 0}

# At 1.02 ns the pin has moved 2% of its swing, 66 mV. A model charge off
# by dC times 66 mV there is dC off in capacitance form, against 5% of
# 1 pF or against 10 fF for 0.1 pF.
test compare-two-percent-relative {at 2% of the swing a 1 pF load is held to 50 fF: 49 fF off passes, 51 fF fails} -body {
    set netlist [ramp_run 10 1e-12]
    set dv [ramp_volts 1.02e-9]
    lmap off {49e-15 -49e-15 51e-15 -51e-15} {judge_part $netlist [bumped_run $netlist [list 1020 [expr {$off * $dv}]]]}
} -result {{0.9800 1 1.02e-09 below} {0.9800 1 1.02e-09 below} {1.0200 0 1.02e-09 below} {1.0200 0 1.02e-09 below}}

test compare-two-percent-floor {at 2% of the swing a 0.1 pF load is held to 10 fF: 9.9 fF off passes, 10.1 fF fails} -body {
    set times [ramp_times 10]
    set volts [lmap time $times {ramp_volts $time}]
    set netlist [run_of $times $volts [lmap volt $volts {expr {0.1e-12 * $volt}}]]
    set dv [ramp_volts 1.02e-9]
    lmap off {9.9e-15 -9.9e-15 10.1e-15 -10.1e-15} {
        set charges [lmap time $times volt $volts {
            expr {0.1e-12 * $volt + (round($time * 1e12) == 1020 ? $off * $dv : 0.0)}
        }]
        judge_part $netlist [run_of $times $volts $charges]
    }
} -result {{0.9900 1 1.02e-09 below} {0.9900 1 1.02e-09 below} {1.0100 0 1.02e-09 below} {1.0100 0 1.02e-09 below}}

test compare-parts {an error at 9% of the swing is judged in capacitance form, one at 11% in charge form} -body {
    set netlist [ramp_run 10 1e-12]
    lmap ps {1090 1110} {lrange [judge_part $netlist [bumped_run $netlist [list $ps 1e-12]]] 1 end}
} -result {{0 1.09e-09 below} {0 1.11e-09 above}}

# A bump at 5% of the swing (165 mV, bound 5% of 165 fC) and one in the
# hold (bound 5% of 3.3 pC); the larger share of its own bound is the worst
test compare-worst-part-order {the worst of two unequal errors in both parts is found whichever comes first} -body {
    set netlist [ramp_run 10 1e-12]
    set early_limit [expr {0.05 * 1e-12 * [ramp_volts 1.05e-9]}]
    set late_limit [expr {0.05 * 3.3e-12}]
    lmap shares {{0.6 0.9} {0.9 0.6}} {
        lassign $shares early late
        set result [orcap::tpwl::compare_window $window $netlist \
            [bumped_run $netlist [list 1050 [expr {$early * $early_limit}] 3000 [expr {$late * $late_limit}]]]]
        list [format %.4f [dict get $result worst]] [format %.4g [dict get $result time]] [dict get $result part]
    }
} -result {{0.9000 3e-09 above} {0.9000 1.05e-09 below}}

# Bumps of model charge at two time points of the hold, where the limit is
# 5% of the final 3.3 pC. The larger bump is the worst in either order.
test compare-worst-order {the worst of two unequal errors is found whichever comes first} -body {
    set netlist [ramp_run 10 1e-12]
    set times [dict get $netlist time]
    set limit [expr {0.05 * 3.3e-12}]
    set result {}
    foreach shares {{0.6 0.9} {0.9 0.6}} {
        lassign $shares early late
        set charges [lmap time $times {
            set ps [expr {round($time * 1e12)}]
            expr {1e-12 * [ramp_volts $time] + ($ps == 3000 ? $early * $limit : 0.0) + ($ps == 5000 ? $late * $limit : 0.0)}
        }]
        set worst [orcap::tpwl::compare_window $window $netlist [run_of $times [dict get $netlist volts] $charges]]
        lappend result [format %.4f [dict get $worst worst]] [format %.4g [dict get $worst time]]
    }
    set result
} -result {0.9000 5e-09 0.9000 3e-09}

test compare-other-grid {a model on another time grid is interpolated onto the netlist's} -body {
    set netlist [ramp_run 10 1e-12]
    list [judge $netlist [ramp_run 7 1.04e-12]] \
        [expr {[dict get [orcap::tpwl::compare_window $window $netlist [ramp_run 7 1e-12]] worst] < 1e-6}]
} -result {{0.8000 1} 1}

test compare-no-points {a run without a time point in the window fails} -body {
    set times [ramp_times 10 900]
    set model [run_of $times [lmap time $times {ramp_volts $time}] [lmap time $times {expr {0.0}}]]
    orcap::tpwl::compare_window $window [ramp_run 10 1e-12] $model
} -returnCodes error -result {orcap: the run holds no time points between 1e-9 and 6e-9 s}

proc stalled_run {top} {
    set times [ramp_times 10]
    set volts [lmap time $times {expr {min($top, [ramp_volts $time])}}]
    run_of $times $volts [lmap volt $volts {expr {1e-12 * $volt}}]
}

test compare-never-moves {a window whose pin stops at 0.97% of its swing fails} -body {
    set netlist [stalled_run 0.032]
    orcap::tpwl::compare_window $window $netlist $netlist
} -returnCodes error -result {orcap: window rise never moves 1% of its swing}

test compare-barely-moves {a window whose pin stops at 1.03% of its swing is judged, in capacitance form only} -body {
    set netlist [stalled_run 0.034]
    set result [orcap::tpwl::compare_window $window $netlist $netlist]
    list [expr {[dict get $result judged] > 0}] [expr {[dict get $result judged_below] == [dict get $result judged]}] \
        [dict get $result part]
} -result {1 1 below}

# playback waveforms

set waves [orcap::tpwl::playback_waves 3.3]
set plan [orcap::tpwl::playback_plan $waves 20 80]

proc value_at {points time} {
    foreach {t value} $points {
        if {$t == $time} {
            return $value
        }
    }
    return none
}

test playback-waves {six edges, two moves, the sine, a move to the rail and the fastest edges last, in order} -body {
    lmap wave $waves {list {*}[lrange $wave 0 1] [lindex $wave 5]}
} -result {{rise_0.3ns edge 1} {fall_0.3ns edge 1} {rise_1.1ns edge 1} {fall_1.1ns edge 1} {rise_0V_2.5V edge 1} {move_2.5V_3.3V move 1} {fall_3.3V_0.8V edge 1} {move_0.8V_0.3V move 1} {sine_100MHz sine 1} {move_3.0V_3.3V move 1} {fall_0.01ns edge 0} {rise_0.01ns edge 0}}

test playback-fastest {both edges at the kit's fastest slew swing the full rail} -body {
    lmap wave [lrange $waves end-1 end] {lrange $wave 2 4}
} -result {{3.3 0.0 0.01} {0.0 3.3 0.01}}

test checked-range {the gated waveforms give the stated slews and pad voltages, the sine's swing included} -body {
    orcap::tpwl::checked_range $waves
} -result {0.3 6.0 0.0 3.3}

test checked-range-order {the least and greatest slew and level do not depend on the order} -body {
    list [orcap::tpwl::checked_range {{a edge 1.0 2.0 0.7 1} {b edge 2.0 0.5 0.2 1} {c edge 0.5 3.0 4.0 0} {d edge 3.0 1.0 5.0 1}}] \
        [orcap::tpwl::checked_range {{d edge 3.0 1.0 5.0 1} {c edge 0.5 3.0 4.0 0} {b edge 2.0 0.5 0.2 1} {a edge 1.0 2.0 0.7 1}}]
} -result {{0.2 5.0 0.5 3.0} {0.2 5.0 0.5 3.0}}

test trained-line {the header names the trained edges, slews, swing and delta} -body {
    list [orcap::tpwl::trained_line {ramp both slews 1.5 delta 0.01 rail 3.3}] \
        [orcap::tpwl::trained_line {ramp rise slews {0.01 1.5} delta 0.02 rail 3.3}]
} -result {{trained  rising and falling edges at 1.5 ns (20% to 80%), 0 V to 3.3 V, delta 0.01} {trained  rising edges at 0.01 and 1.5 ns (20% to 80%), 0 V to 3.3 V, delta 0.02}}

test checked-line {the header states the checked range and what was reported outside it} -body {
    set played [dict create windows [list [dict create name rise_0.3ns worst 0.4 gated 1] \
        [dict create name fall_0.01ns worst 2.567 gated 0] [dict create name rise_0.01ns worst 8.11 gated 0]]]
    list [orcap::tpwl::checked_line {0.3 6.0 0.0 3.3} $played] \
        [orcap::tpwl::checked_line {0.3 6.0 0.0 3.3} [dict create windows [list [dict create name rise_0.3ns worst 0.4 gated 1]]]]
} -result {{checked  slews 0.3 ns to 6 ns, pad 0 V to 3.3 V, against the transistor netlist; outside that range, reported and not gated: fall_0.01ns 2.57, rise_0.01ns 8.11 of the bound} {checked  slews 0.3 ns to 6 ns, pad 0 V to 3.3 V, against the transistor netlist}}

test checked-range-none {a chain without a gated waveform fails} -body {
    orcap::tpwl::checked_range {{a edge 0.0 3.3 0.01 0}}
} -returnCodes error -result {orcap: no playback waveform is gated}

test playback-chain {every waveform starts where the one before left the pin} -body {
    set level 0.0
    set breaks 0
    foreach wave $waves {
        lassign $wave name kind from to slew
        if {$from != $level} {
            incr breaks
        }
        set level $to
    }
    set breaks
} -result 0

test playback-windows {every waveform is judged, the moves as well, and only the fastest edges are not gated} -body {
    lmap window [dict get $plan windows] {list [dict get $window name] [dict get $window gated]}
} -result {{rise_0.3ns 1} {fall_0.3ns 1} {rise_1.1ns 1} {fall_1.1ns 1} {rise_0V_2.5V 1} {move_2.5V_3.3V 1} {fall_3.3V_0.8V 1} {move_0.8V_0.3V 1} {sine_100MHz 1} {move_3.0V_3.3V 1} {fall_0.01ns 0} {rise_0.01ns 0}}

test playback-corners {every window starts on a PWL corner at its from level} -body {
    lmap window [dict get $plan windows] {
        expr {[value_at [dict get $plan points] [dict get $window start]] == [dict get $window from]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test playback-no-gaps {the windows cover the whole waveform after its first start, one after the other} -body {
    set windows [dict get $plan windows]
    set gaps {}
    foreach earlier [lrange $windows 0 end-1] later [lrange $windows 1 end] {
        lappend gaps [format %.4g [expr {([dict get $later start] - [dict get $earlier end]) * 1e9}]]
    }
    list $gaps [format %.4g [expr {([dict get $plan stop] - [dict get [lindex $windows end] end]) * 1e9}]]
} -result {{0 0 0 0 0 0 0 0 0 0 0} 0}

test playback-sine-range {the sine stays between 0 V and the rail, and swings around its ramp} -body {
    set window [lindex [dict get $plan windows] 8]
    set values {}
    foreach {time value} [dict get $plan points] {
        if {$time >= [dict get $window start] && $time <= [dict get $window start] + [dict get $window ramp]} {
            lappend values $value
        }
    }
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    list [expr {$low >= 0.0}] [expr {$high <= 3.3}] [expr {[llength $values] > 50}] [format %.3f [lindex $values end]]
} -result {1 1 1 3.000}

test playback-times {PWL times rise, and the stop and step follow the waveforms} -body {
    set times {}
    foreach {time value} [dict get $plan points] {
        lappend times $time
    }
    set rising 1
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {!($later > $earlier)} {
            set rising 0
        }
    }
    set ramps [expr {(2 * 0.3 + 2 * 1.1 + 5 * 0.5 + 6.0 + 2 * 0.01) / 0.6}]
    list $rising [format %.6g [expr {[dict get $plan stop] * 1e9}]] [format %.6g [expr {0.5 + $ramps + 12 * 2.0}]] \
        [format %.4g [dict get $plan step]]
} -result {1 43.3667 43.3667 1.667e-13}

# CPU time and run data

test cpu-seconds {the transient time of an ngspice log} -body {
    orcap::tpwl::cpu_seconds [file join $cases trantime.log]
} -result 12.5

test cpu-seconds-absent {a log without the transient time fails} -body {
    set text [string map {"Transient analysis time = 12.5\n" ""} [read_text [file join $cases trantime.log]]]
    set log [write_file [file join $scratch notime.log] $text]
    orcap::tpwl::cpu_seconds $log
} -returnCodes error -result "orcap: [file join $scratch notime.log] gives no transient analysis time"

test cpu-seconds-missing {a missing log fails} -body {
    orcap::tpwl::cpu_seconds [file join $scratch none.log]
} -returnCodes error -result "orcap: ngspice log [file join $scratch none.log] is missing"

test read-run {time, pin voltage and the current into the pin} -body {
    set run [orcap::tpwl::read_run [file join $cases run.txt] pad vpad]
    list [all_near [dict get $run time] {0 1e-10 2e-10 3e-10}] [all_near [dict get $run volts] {0 0.33 0.66 0.66}] \
        [all_near [dict get $run current] {0 3.3e-3 3.3e-3 -1.5e-6}]
} -result {1 1 1}

test read-run-column {a run without the source's current fails} -body {
    orcap::tpwl::read_run [file join $cases run.txt] pad vpin
} -returnCodes error -result "orcap: [file join $cases run.txt] has no column i(vpin)"

# Hand models of the load subcircuit. Each tuple holds G and C as rows, its
# reduced state z, static current j and pin voltage input.

proc hand_tuple {G C z j input} {
    dict create G $G C $C z $z j $j input $input
}

# Element counts of text_model follow from its zeros. The mean G has one
# zero entry, the tuples' G differ only in row 1 column 1 and their C only
# in row 2 column 2, tuple 1 has k = j - G z = 0 and a zero second state,
# and B and L have one zero each.
set text_model [dict create size 2 B {1e-4 0} L {2e-3 0} tuples [list \
    [hand_tuple {{1e-3 0} {2e-4 2e-3}} {{1e-15 0} {0 2e-15}} {0.5 0} {5e-4 1e-4} 0.4] \
    [hand_tuple {{3e-3 0} {2e-4 2e-3}} {{1e-15 0} {0 4e-15}} {1.5 -0.2} {1e-3 5e-4} 2.9]]]

# Three tuples of unequal G, C and j, with beta 2 so that every weight
# counts at the held state
set node_model [dict create size 2 B {1e-4 -5e-5} L {2e-3 -1e-3} tuples [list \
    [hand_tuple {{1e-3 2e-4} {-1e-4 2e-3}} {{1e-15 0} {0 2e-15}} {0.2 0.1} {3e-5 -2e-5} 0.3] \
    [hand_tuple {{1.5e-3 -1e-4} {3e-4 1.2e-3}} {{2e-15 5e-16} {5e-16 1e-15}} {1.0 -0.3} {1.2e-3 1e-4} 1.5] \
    [hand_tuple {{8e-4 0} {1e-4 2.5e-3}} {{3e-15 0} {0 3e-15}} {0.4 0.9} {2e-4 2.3e-3} 2.8]]]

# AC models, with capacitances that carry about half the admittance at
# 100 MHz
set single_model [dict create size 3 B {-1e-3 2e-4 5e-4} L {1e-3 -5e-4 2e-4} tuples [list \
    [hand_tuple {{2e-3 -3e-4 1e-4} {-2e-4 1.5e-3 -1e-4} {1e-4 -1e-4 1e-3}} \
        {{2e-12 -5e-13 0} {-5e-13 1e-12 2e-13} {0 2e-13 3e-12}} {0.6 -0.1 0.3} {1e-4 -2e-4 5e-5} 1.2]]]
set pair_model [dict create size 2 B {-1e-3 2e-4} L {1e-3 -5e-4} tuples [list \
    [hand_tuple {{2e-3 -3e-4} {-2e-4 1.5e-3}} {{2e-12 -5e-13} {-5e-13 1e-12}} {0.6 -0.1} {1e-4 -2e-4} 0.5] \
    [hand_tuple {{1e-3 2e-4} {1e-4 2.5e-3}} {{1e-12 0} {3e-13 3e-12}} {-0.2 0.7} {-3e-4 4e-4} 2.5]]]

# Playback with ngspice replaced: the runs are written by hand for a 1 pF
# load, and the model's charge is off by a chosen share in some windows.

set playback_folder [file join $scratch playback]
set playback_context [orcap::context sky130_fd_io__top_gpiov2 PAD "" "" tt_025C_1v80_3v30 extracted ""]
dict set playback_context build $playback_folder
dict set playback_context netlist [write_file [file join $playback_folder netlist.spice] "* hand netlist\n"]
set playback_model [write_file [file join $playback_folder gpiov2_pad_load.sub] "* hand load model\n"]

# ten points on every PWL segment, with the netlist and model charges there
proc playback_samples {plan scales} {
    set points [dict get $plan points]
    set times {}
    set volts {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        for {set k 0} {$k < 10} {incr k} {
            lappend times [expr {$t0 + ($t1 - $t0) * $k / 10.0}]
            lappend volts [expr {$v0 + ($v1 - $v0) * $k / 10.0}]
        }
    }
    lappend times [lindex $points end-1]
    lappend volts [lindex $points end]

    set netlist {}
    set model {}
    set charge 0.0
    set previous [lindex $volts 0]
    set earlier [lindex $times 0]
    foreach time $times volt $volts {
        set scale 1.0
        foreach window [dict get $plan windows] {
            if {$earlier >= [dict get $window start] && $time <= [dict get $window end] &&
                [dict exists $scales [dict get $window name]]} {
                set scale [dict get $scales [dict get $window name]]
            }
        }
        set charge [expr {$charge + $scale * 1e-12 * ($volt - $previous)}]
        lappend netlist [expr {1e-12 * $volt}]
        lappend model $charge
        set previous $volt
        set earlier $time
    }
    return [list $times $volts $netlist $model]
}

proc write_run {path run} {
    set lines [list "time v(pad) i(vpad)"]
    foreach time [dict get $run time] volt [dict get $run volts] current [dict get $run current] {
        lappend lines [format "%.15e %.15e %.15e" $time $volt [expr {-$current}]]
    }
    write_file $path [join $lines \n]\n
}

proc hand_run_all {runs jobs} {
    foreach run $runs {
        set folder [dict get $run folder]
        set name [dict get $run name]
        write_file [file join $folder $name.sp] [dict get $run text]
        set kind [expr {[string match *_prima $name] ? "model" : "netlist"}]
        write_run [file join $folder playback.txt] [dict get $::hand_runs $kind]
        write_file [file join $folder $name.log] "Transient analysis time = [dict get $::hand_cpu $kind]\n"
    }
}

proc hand_playback {scales} {
    lassign [playback_samples $::plan $scales] times volts netlist model
    set ::hand_runs [dict create netlist [run_of $times $volts $netlist] model [run_of $times $volts $model]]
    set ::hand_cpu {netlist 12.5 model 0.75}
    rename ::orcap::deck::run_all ::saved_run_all
    rename ::hand_run_all ::orcap::deck::run_all
    try {
        orcap::tpwl::playback $::playback_context PAD $::playback_model gpiov2_pad_load prima $::pair_model 25 1
    } finally {
        rename ::orcap::deck::run_all ::hand_run_all
        rename ::saved_run_all ::orcap::deck::run_all
    }
}

test playback-same {a model with the netlist's own charge has no error in any window} -body {
    set played [hand_playback {}]
    list [expr {[dict get $played worst] < 1e-6}] [llength [dict get $played windows]] \
        [dict get $played netlist_cpu] [dict get $played model_cpu]
} -result {1 12 12.5 0.75}

test playback-worst-order {the worst of two unequal windows is found whichever comes first} -body {
    set result {}
    foreach scales {{rise_0.3ns 1.03 fall_1.1ns 1.045} {rise_0.3ns 1.045 fall_1.1ns 1.03}} {
        set played [hand_playback $scales]
        lappend result [format %.3f [dict get $played worst]] \
            [lmap window [dict get $played windows] {format %.2f [dict get $window worst]}]
    }
    set result
} -result {0.900 {0.60 0.00 0.00 0.90 0.00 0.00 0.00 0.00 0.00 0.00 0.00 0.00} 0.900 {0.90 0.00 0.00 0.60 0.00 0.00 0.00 0.00 0.00 0.00 0.00 0.00}}

test playback-ungated {a miss at the fastest slew is reported in its window and leaves the gated worst alone} -body {
    set played [hand_playback {rise_0.01ns 1.2 fall_1.1ns 1.03}]
    set window [lindex [dict get $played windows] end]
    list [format %.3f [dict get $played worst]] [dict get $window name] [dict get $window gated] \
        [format %.2f [dict get $window worst]] [dict get $window slew]
} -result {0.600 rise_0.01ns 0 4.00 0.01}

test playback-decks {both decks drive the pin with the same PWL and write its voltage and current} -body {
    hand_playback {}
    set netlist [read_text [file join $playback_folder run playback_pad playback_pad.sp]]
    set model [read_text [file join $playback_folder run playback_pad_prima playback_pad_prima.sp]]
    set drive [orcap::deck::pwl vpad pad [dict get $plan points]]
    list [expr {[string first $drive $netlist] >= 0}] [expr {[string first $drive $model] >= 0}] \
        [expr {[string first "wrdata playback.txt v(pad) i(vpad)" $model] >= 0}] \
        [expr {[string first "x1 pad 0 gpiov2_pad_load" $model] >= 0}]
} -result {1 1 1 1}

# The first waveform starts at 0 V, nearest tuple 1 of pair_model (0.5 V)
test playback-nodeset {the model deck uses KLU and starts from the nearest tuple's node values as initial conditions} -body {
    hand_playback {}
    set model [read_text [file join $playback_folder run playback_pad_prima playback_pad_prima.sp]]
    set first [orcap::tpwl::nodeset [orcap::tpwl::node_values $pair_model 25 {0.6 -0.1}] .ic]
    set second [orcap::tpwl::nodeset [orcap::tpwl::node_values $pair_model 25 {-0.2 0.7}] .ic]
    list [expr {[string first $first $model] >= 0}] [expr {[string first $second $model] >= 0}] \
        [regexp -line {^\.option .*\mklu\M} $model] [regexp -line {^tran .* uic$} $model]
} -result {1 0 1 1}

# tuple check with ngspice replaced: every run reports its tuple's state,
# its first state moved by tuple_offset, and its capacitance times
# tuple_factor, 0.2% above the tuple's own unless a test sets another

set tuple_factor 1.002
set tuple_offset 0.0

proc tuple_run_all {runs jobs} {
    set omega [expr {2.0 * acos(-1) * $orcap::tpwl::tuple_frequency}]
    foreach run $runs {
        set folder [dict get $run folder]
        set name [dict get $run name]
        write_file [file join $folder $name.sp] [dict get $run text]
        set tuple [lindex [dict get $::checked_model tuples] [lindex [split $name _] end]]
        set names {}
        set row 1
        foreach value [dict get $tuple z] {
            lappend names v(x1.z$row)
            incr row
        }
        set state [dict get $tuple z]
        lset state 0 [expr {[lindex $state 0] + $::tuple_offset}]
        write_file [file join $folder state.txt] "[join $names { }]\n[join $state { }]\n"
        write_file [file join $folder admittance.txt] \
            "yre yim\n1e-3 [expr {$omega * $::tuple_factor * [dict get $tuple capacitance]}]\n"
        write_file [file join $folder $name.log] "ngspice-45 done\n"
        write_file [file join $folder $name.status] "0\n"
    }
}

proc hand_tuple_check {model} {
    set ::checked_model $model
    rename ::orcap::deck::run_all ::saved_run_all
    rename ::tuple_run_all ::orcap::deck::run_all
    try {
        orcap::tpwl::tuple_check $::playback_context PAD $::playback_model gpiov2_pad_load prima $model 25 1
    } finally {
        rename ::orcap::deck::run_all ::tuple_run_all
        rename ::saved_run_all ::orcap::deck::run_all
    }
}

set checked_pair $pair_model
dict set checked_pair tuples [lmap tuple [dict get $pair_model tuples] time {1e-10 2e-10} capacitance {1.5e-12 2.5e-12} {
    dict merge $tuple [dict create time $time capacitance $capacitance]
}]

test tuple-check-results {the relative capacitance error and state deviation of each tuple} -body {
    lmap result [hand_tuple_check $checked_pair] {
        list [dict get $result time] [format %.6f [dict get $result error]] [dict get $result deviation]
    }
} -result {{1e-10 0.002000 0.0} {2e-10 0.002000 0.0}}

test tuple-check-decks {each deck holds the states with j + B u and starts Newton at its tuple} -body {
    hand_tuple_check $checked_pair
    set result {}
    foreach number {0 1} z {{0.6 -0.1} {-0.2 0.7}} {
        set name tuple_pad_prima_$number
        set text [read_text [file join $playback_folder run $name $name.sp]]
        lappend result [lsearch -all -inline -regexp [split $text \n] {^ih\d}] \
            [expr {[string first [orcap::tpwl::nodeset [orcap::tpwl::node_values $checked_pair 25 $z]] $text] >= 0}]
    }
    set result
} -result {{{ih1 0 x1.z1 dc -0.0004} {ih2 0 x1.z2 dc -0.0001}} 1 {{ih1 0 x1.z1 dc -0.0028} {ih2 0 x1.z2 dc 0.0009}} 1}

# A copy of the project in another folder renders the same deck text, so
# its runs are reused
test tuple-check-relative {the tuple decks include the model by a path relative to their run folder} -body {
    hand_tuple_check $checked_pair
    set text [read_text [file join $playback_folder run tuple_pad_prima_0 tuple_pad_prima_0.sp]]
    set include [lsearch -inline -regexp [split $text \n] {^\.include }]
    list $include [file exists [file join $playback_folder run tuple_pad_prima_0 [lindex $include 1]]]
} -result {{.include ../../gpiov2_pad_load.sub} 1}

test playback-relative {the model playback deck includes the model by a relative path} -body {
    hand_playback {}
    set text [read_text [file join $playback_folder run playback_pad_prima playback_pad_prima.sp]]
    lsearch -inline -regexp [split $text \n] {^\.include }
} -result {.include ../../gpiov2_pad_load.sub}

test tuple-check-copy {a copy of the project in another folder renders the same tuple decks} -body {
    hand_tuple_check $checked_pair
    set first [read_text [file join $playback_folder run tuple_pad_prima_1 tuple_pad_prima_1.sp]]
    set copy [file join $scratch copy playback]
    file mkdir [file dirname $copy]
    file delete -force $copy
    file copy $playback_folder $copy
    set saved [list $::playback_context $::playback_model]
    dict set ::playback_context build $copy
    dict set ::playback_context netlist [file join $copy netlist.spice]
    set ::playback_model [file join $copy gpiov2_pad_load.sub]
    try {
        hand_tuple_check $checked_pair
    } finally {
        lassign $saved ::playback_context ::playback_model
    }
    string equal $first [read_text [file join $copy run tuple_pad_prima_1 tuple_pad_prima_1.sp]]
} -result 1

test relative-paths {paths from a run folder to a file, up and down} -body {
    list [orcap::deck::relative build/tt/cell/run/deck build/tt/cell/PAD/model.sub] \
        [orcap::deck::relative build/tt/cell/run/deck build/tt/cell/run/deck/local.sub] \
        [orcap::deck::relative build/a build/b/c/d.sub] \
        [orcap::deck::relative /x/y/z /x/other.sub]
} -result {../../PAD/model.sub local.sub ../b/c/d.sub ../../other.sub}

test relative-itself {a folder is no file of its own} -body {
    orcap::deck::relative build/tt/run build/tt/run
} -returnCodes error -result {orcap: build/tt/run is the folder build/tt/run itself}

# The tuple states of checked_pair are below 1 in size, so a state moved by
# tuple_offset deviates by that much. Once a tuple misses, the next one
# (jobs 1) stands as not run.
proc tuple_verdicts {factor offset} {
    set ::tuple_factor $factor
    set ::tuple_offset $offset
    try {
        lmap result [hand_tuple_check $::checked_pair] {
            list [orcap::tpwl::tuple_passes $result] [format %.4g [dict get $result error]] [dict get $result failure]
        }
    } finally {
        set ::tuple_factor 1.002
        set ::tuple_offset 0.0
    }
}

test tuple-limit {a capacitance 0.99% off passes, 1.01% off misses and stops the check} -body {
    list [tuple_verdicts 1.0099 0.0] [tuple_verdicts 0.9901 0.0] [tuple_verdicts 1.0101 0.0]
} -result {{{1 0.0099 {}} {1 0.0099 {}}} {{1 0.0099 {}} {1 0.0099 {}}} {{0 0.0101 {}} {0 inf {not run, because an earlier tuple failed}}}}

test tuple-state-limit {a state held within 0.99e-6 passes, 1.01e-6 off misses} -body {
    lmap offset {0.99e-6 -0.99e-6 1.01e-6} {
        lmap result [tuple_verdicts 1.0 $offset] {lindex $result 0}
    }
} -result {{1 1} {1 1} {0 0}}

proc tuple_result_of {error deviation failure} {
    dict create time 1e-10 model 1e-12 local 1e-12 error $error deviation $deviation failure $failure
}

test tuple-failed {a tuple whose deck failed misses, whatever its figures say} -body {
    list [orcap::tpwl::tuple_passes [tuple_result_of 0.0 0.0 "ngspice: timestep too small"]] \
        [orcap::tpwl::tuple_passes [orcap::tpwl::failed_tuple [dict create time 1e-10 capacitance 1e-12] "no output"]]
} -result {0 0}

test tuple-result-missing {a tuple result without its state deviation fails} -body {
    orcap::tpwl::tuple_passes [dict remove [tuple_result_of 0.0 0.0 ""] deviation]
} -returnCodes error -result {orcap: the tuple result has no deviation}

test tuple-result-garbled {a capacitance error that is not a number fails} -body {
    orcap::tpwl::tuple_passes [tuple_result_of 0.5% 0.0 ""]
} -returnCodes error -result {orcap: the tuple result's error '0.5%' is not a number}

# Rest of the held state. At tuple 1 of pair_model only its own weight
# counts, so the residual is rounding. Row 1 has terms of 1.005e-3 A
# (|j| plus |mean G z| entrywise) and row 2 of 4.3e-4 A, so every row is
# held to 1e-9 of row 1's. A weighted part moved by a share of that is a
# residual of that share.
proc rest_of {model shares} {
    set tuples [dict get $model tuples]
    set tuple [lindex $tuples 0]
    set values [orcap::tpwl::node_values $model 25 [dict get $tuple z]]
    set row 1
    foreach share $shares {
        dict set values t1_$row [expr {[dict get $values t1_$row] + $share * 1.005e-3 * $orcap::tpwl::current_scale}]
        incr row
    }
    orcap::tpwl::rest_failure [orcap::tpwl::mean_matrix $tuples G] $tuple $values [llength $tuples]
}

# the same model with its two states in the other order
proc swapped {model} {
    dict set model B [lreverse [dict get $model B]]
    dict set model L [lreverse [dict get $model L]]
    dict set model tuples [lmap tuple [dict get $model tuples] {
        foreach key {G C} {
            dict set tuple $key [lreverse [lmap row [dict get $tuple $key] {lreverse $row}]]
        }
        foreach key {z j} {
            dict set tuple $key [lreverse [dict get $tuple $key]]
        }
        set tuple
    }]
    return $model
}

test rest-exact {the held state of a tuple is at rest to rounding} -body {
    list [rest_of $pair_model {0 0}] [rest_of [swapped $pair_model] {0 0}]
} -result {{} {}}

test rest-limit {either row 0.9e-9 of the largest row's terms off passes, 1.1e-9 fails} -body {
    set result {}
    foreach model [list $pair_model [swapped $pair_model]] {
        foreach shares {{0.9e-9 0} {0 0.9e-9} {1.1e-9 0} {0 1.1e-9}} {
            lappend result [expr {[rest_of $model $shares] eq ""}]
        }
    }
    set result
} -result {1 1 0 0 1 1 0 0}

test rest-worst-order {the larger of two unequal residuals is judged, in either order} -body {
    set result {}
    foreach model [list $pair_model [swapped $pair_model]] {
        lappend result [rest_of $model {0.5e-9 0.8e-9}] [rest_of $model {0.8e-9 0.5e-9}]
        set high [rest_of $model {0.5e-9 1.2e-9}]
        lappend result [expr {$high eq [rest_of $model {1.2e-9 0.5e-9}]}] [string match "*KCL residual 1.21e-12 A*" $high]
    }
    set result
} -result {{} {} 1 1 {} {} 1 1}

test rest-missing {node values without a tuple's weighted part fail} -body {
    set tuples [dict get $pair_model tuples]
    set values [dict remove [orcap::tpwl::node_values $pair_model 25 {0.6 -0.1}] t2_2]
    orcap::tpwl::rest_failure [orcap::tpwl::mean_matrix $tuples G] [lindex $tuples 0] $values 2
} -returnCodes error -result {orcap: the node values have no weighted part t2_2}

test rest-garbled {a tuple of three states against a two-row model fails} -body {
    set tuples [dict get $pair_model tuples]
    set tuple [lindex $tuples 0]
    dict set tuple z {0.6 -0.1 0.2}
    orcap::tpwl::rest_failure [orcap::tpwl::mean_matrix $tuples G] $tuple [orcap::tpwl::node_values $pair_model 25 {0.6 -0.1}] 2
} -returnCodes error -result {orcap: a tuple of 3 states and 2 currents against a model of 2 rows}

# mean of the tuples' matrices

proc matrix_text {matrix} {
    lmap row $matrix {lmap value $row {format %.15g $value}}
}

test mean-two {entrywise mean of two 2x2 matrices} -body {
    matrix_text [orcap::tpwl::mean_matrix [list [dict create G {{1e-3 2e-4} {3e-4 4e-3}}] \
        [dict create G {{3e-3 -2e-4} {6e-4 5e-4}}]] G]
} -result {{0.002 0} {0.00045 0.00225}}

test mean-one {the mean of one tuple is its own matrix} -body {
    matrix_text [orcap::tpwl::mean_matrix [list [dict create C {{1e-15 0} {2e-16 3e-15}}]] C]
} -result {{1e-15 0} {2e-16 3e-15}}

# A model written by hand may give whole numbers, and 3 and 6 must not
# average to 4
test mean-whole-numbers {the mean of whole-number entries is not truncated} -body {
    matrix_text [orcap::tpwl::mean_matrix [list [dict create G {{1 2} {3 4}}] [dict create G {{3 -2} {6 0}}]] G]
} -result {{2 0} {4.5 2}}

# subcircuit text

set text_lines [split [string trimright [orcap::tpwl::subcircuit text_load $text_model 25 {{text load model} {two states, two tuples}}] \n] \n]

proc element_counts {lines} {
    set counts [dict create]
    foreach line $lines {
        if {[regexp {^([a-z]+)[0-9_ ]} $line -> prefix]} {
            dict incr counts $prefix
        }
    }
    lsort -stride 2 $counts
}

proc element {name} {
    lsearch -inline $::text_lines "$name *"
}

test subckt-frame {header comments first, then the subcircuit of pad and gnd} -body {
    list {*}[lrange $text_lines 0 2] [lindex $text_lines end]
} -result {{* text load model} {* two states, two tuples} {.subckt text_load pad gnd} {.ends text_load}}

test subckt-elements {every element kind, one per nonzero entry, tuple, state or row} -body {
    element_counts $text_lines
} -result {bd 2 be 2 bm 1 bq 2 bt 4 bw 2 cd 2 ed 2 fn 2 fp 2 gl 1 gn 3 gp 2 gs 4 gsum 2 gt 4 gu 1 gz 3 ip 2 is 2 rd 2 re 2 rm 1 rp 4 rq 2 rs 2 rsum 1 rt 4 rw 2 vd 2}

test subckt-no-ddt {no source differentiates in its expression} -body {
    string first ddt( [join $text_lines \n]
} -result -1

test subckt-state-rows {the mean model, the weighted parts in mA and B u leave each state node} -body {
    lmap name {gn1_1 gn2_1 gn2_2 fn1_1 fn2_2 gt2_1 gu1} {element $name}
} -result {{gn1_1 z1 gnd z1 gnd 0.002} {gn2_1 z2 gnd z1 gnd 0.0002} {gn2_2 z2 gnd z2 gnd 0.002} {fn1_1 z1 gnd vd1 0.001} {fn2_2 z2 gnd vd2 0.003} {gt2_1 z1 gnd t2_1 gnd 0.001} {gu1 z1 gnd pad gnd 0.0001}}

test subckt-derivative {each state drives a copy whose 1 pF capacitor carries dz/dt} -body {
    lmap name {ed1 vd1 cd1 ed2 vd2 cd2} {element $name}
} -result {{ed1 y1 gnd z1 gnd 1} {vd1 y1 yc1 0} {cd1 yc1 gnd 1e-12} {ed2 y2 gnd z2 gnd 1} {vd2 y2 yc2 0} {cd2 yc2 gnd 1e-12}}

test subckt-parts {a tuple's part is its difference from the mean and its offset, in mA} -body {
    lmap name {rp1_1 gp1_1_1 fp1_2_2 gp2_1_1 fp2_2_2 ip2_1 ip2_2 bt2_1 rt2_1} {element $name}
} -result {{rp1_1 p1_1 gnd 1} {gp1_1_1 gnd p1_1 z1 gnd -1} {fp1_2_2 gnd p1_2 vd2 -1} {gp2_1_1 gnd p2_1 z1 gnd 1} {fp2_2_2 gnd p2_2 vd2 1} {ip2_1 gnd p2_1 dc -3.5} {ip2_2 gnd p2_2 dc 0.6} {bt2_1 gnd t2_1 i = v(w2,gnd)*v(p2_1,gnd)} {rt2_1 t2_1 gnd 1}}

test subckt-distance {the squared distance is linear in the squares and the states} -body {
    lmap name {bq1 gs2_1 gs2_2 gz2_1 gz2_2 is2 rs2 bd1 bm} {element $name}
} -result {{bq1 gnd q1 i = v(z1,gnd)^2} {gs2_1 gnd s2 q1 gnd 1} {gs2_2 gnd s2 q2 gnd 1} {gz2_1 gnd s2 z1 gnd -3} {gz2_2 gnd s2 z2 gnd 0.4} {is2 gnd s2 dc 2.29} {rs2 s2 gnd 1} {bd1 gnd d1 i = sqrt(max(v(s1,gnd), 0) + 1e-12)} {bm gnd m i = min(v(d1,gnd), v(d2,gnd))}}

test subckt-weights {shares, their sum and the weights, with their guards} -body {
    lmap name {be1 gsum1 gsum2 rsum bw2 gl1} {element $name}
} -result {{be1 gnd e1 i = exp(-25*max(v(d1,gnd)/max(v(m,gnd), 1e-06) - 1, 0))} {gsum1 gnd sum e1 gnd 1} {gsum2 gnd sum e2 gnd 1} {rsum sum gnd 1} {bw2 gnd w2 i = v(e2,gnd)/max(v(sum,gnd), 1)} {gl1 pad gnd z1 gnd 0.002}}

# nodeset

test nodeset-lines {eight nodes of instance x1 to a line} -body {
    set values [dict create]
    for {set k 1} {$k <= 10} {incr k} {
        dict set values n$k [expr {$k * 0.25}]
    }
    split [orcap::tpwl::nodeset $values] \n
} -result {.nodeset {+ v(x1.n1)=0.25 v(x1.n2)=0.5 v(x1.n3)=0.75 v(x1.n4)=1 v(x1.n5)=1.25 v(x1.n6)=1.5 v(x1.n7)=1.75 v(x1.n8)=2} {+ v(x1.n9)=2.25 v(x1.n10)=2.5}}

test node-values-names {every node of the subcircuit that carries a value at rest is named} -body {
    lsort [dict keys [orcap::tpwl::node_values $node_model 2 {0.5 0.2}]]
} -result {d1 d2 d3 e1 e2 e3 m p1_1 p1_2 p2_1 p2_2 p3_1 p3_2 q1 q2 s1 s2 s3 sum t1_1 t1_2 t2_1 t2_2 t3_1 t3_2 w1 w2 w3 yc1 yc2 z1 z2}

# Subcircuits in ngspice. A current source into each state node holds the
# states at z. At rest it is sum_i w_i (G_i (z - z_i) + j_i) + B u, with the
# weights of the floored distances worked out here apart from node_values.

proc hold_lines {model beta z volts} {
    set distances {}
    foreach tuple [dict get $model tuples] {
        set square 0.0
        foreach value $z state [dict get $tuple z] {
            set square [expr {$square + ($value - $state) ** 2}]
        }
        lappend distances [expr {sqrt($square + $orcap::tpwl::distance_floor ** 2)}]
    }
    set weights [orcap::tpwl::weights $distances $beta]
    set lines {}
    for {set row 0} {$row < [dict get $model size]} {incr row} {
        set current [expr {[lindex [dict get $model B] $row] * $volts}]
        foreach weight $weights tuple [dict get $model tuples] {
            set part [lindex [dict get $tuple j] $row]
            foreach coefficient [lindex [dict get $tuple G] $row] value $z state [dict get $tuple z] {
                set part [expr {$part + $coefficient * ($value - $state)}]
            }
            set current [expr {$current + $weight * $part}]
        }
        lappend lines "ih[expr {$row + 1}] 0 x1.z[expr {$row + 1}] dc [format %.17g $current]"
    }
    return $lines
}

# Run the load model deck in a scratch folder and read output.txt back; a
# log that would void a run fails
proc run_load_model {name model beta hold drive nodeset analyses} {
    set folder [file join $::scratch ngspice $name]
    set sub [write_file [file join $folder load.sub] [orcap::tpwl::subcircuit hand_load $model $beta {{hand load model}}]]
    set text [orcap::deck::render load_model.sp [dict create TITLE "hand load model, $name" \
        MODEL $sub MODEL_MD5 [orcap::deck::checksum $sub] DRIVE $drive HOLD [join $hold \n] \
        PIN pad NAME hand_load NODESET $nodeset ANALYSES [join $analyses \n]]]
    write_file [file join $folder $name.sp] $text
    catch {exec sh -c "cd [list $folder] && ngspice -n -b $name.sp > $name.log 2>&1"}
    set problem [orcap::deck::check_log [read_text [file join $folder $name.log]]]
    if {$problem ne ""} {
        error "ngspice $name: $problem"
    }
    orcap::deck::read_wrdata [file join $folder output.txt]
}

set held_z {0.5 0.2}
set held_values [orcap::tpwl::node_values $node_model 2 $held_z]

proc held_columns {} {
    if {![info exists ::held_columns]} {
        set vectors [list i(vpad) {*}[lmap node [dict keys $::held_values] {string cat v(x1. $node )}]]
        set ::held_columns [run_load_model held $::node_model 2 [hold_lines $::node_model 2 $::held_z 1.2] \
            "vpad pad 0 dc 1.2" "" [list op "wrdata output.txt [join $vectors { }]"]]
    }
    return $::held_columns
}

test node-values-ngspice {ngspice solves every node to its value at rest, without a nodeset} -body {
    set columns [held_columns]
    set wrong {}
    dict for {node value} $held_values {
        set solved [lindex [dict get $columns v(x1.$node)] 0]
        if {!(abs($solved - $value) <= max(1e-9 * abs($value), 1e-12))} {
            lappend wrong "$node $solved $value"
        }
    }
    set wrong
} -result {}

test node-values-weights {the weights at the held state all count and add up to 1} -body {
    set weights [lmap number {1 2 3} {dict get $held_values w$number}]
    list [expr {[::tcl::mathfunc::min {*}$weights] > 0.05}] [format %.12f [::tcl::mathop::+ {*}$weights]]
} -result {1 1.000000000000}

test node-values-pin {the pin current of the held model is L' z} -body {
    set pin [expr {-[lindex [dict get [held_columns] i(vpad)] 0]}]
    set expected [expr {2e-3 * 0.5 - 1e-3 * 0.2}]
    expr {abs($pin - $expected) <= 1e-9 * abs($expected)}
} -result 1

# Complex arithmetic on {re im} pairs, and (G + sC) x = b by Gaussian
# elimination with partial pivoting
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    complex_multiply $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]
}

proc complex_size {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc complex_subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc complex_solve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            if {[complex_size [lindex $matrix $row $k]] > [complex_size [lindex $matrix $pivot $k]]} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $k]
        lset vector $k [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            set factor [complex_divide [lindex $matrix $row $k] [lindex $matrix $k $k]]
            for {set column $k} {$column < $size} {incr column} {
                lset matrix $row $column [complex_subtract [lindex $matrix $row $column] \
                    [complex_multiply $factor [lindex $matrix $k $column]]]
            }
            lset vector $row [complex_subtract [lindex $vector $row] [complex_multiply $factor [lindex $vector $k]]]
        }
    }
    set solution [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [complex_subtract $sum [complex_multiply [lindex $matrix $row $column] [lindex $solution $column]]]
        }
        lset solution $row [complex_divide $sum [lindex $matrix $row $row]]
    }
    return $solution
}

# L' (G + sC)^-1 (-B) of one tuple
proc tuple_admittance {model tuple frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set matrix [lmap g_row [dict get $tuple G] c_row [dict get $tuple C] {
        lmap g $g_row c $c_row {list $g [expr {$omega * $c}]}
    }]
    set state [complex_solve $matrix [lmap input [dict get $model B] {list [expr {-$input}] 0.0}]]
    set real 0.0
    set imaginary 0.0
    foreach value [dict get $model L] x $state {
        set real [expr {$real + $value * [lindex $x 0]}]
        set imaginary [expr {$imaginary + $value * [lindex $x 1]}]
    }
    list $real $imaginary
}

test complex-solve {a hand 2x2 complex system} -body {
    lmap x [complex_solve {{{1 1} {2 0}} {{0 -1} {1 0}}} {{3 1} {1 1}}] {
        lmap part $x {format %.12g $part}
    }
} -result {{-0.2 -0.4} {1.4 0.8}}

# Port admittance at 100 MHz with the states held at a tuple, where that
# tuple alone has weight and the weights have no small signal
proc admittance_at {name model number} {
    set tuple [lindex [dict get $model tuples] $number]
    set volts [dict get $tuple input]
    set analyses [list "ac lin 1 1e8 1e8" "let yre = -real(i(vpad))" "let yim = -imag(i(vpad))" \
        "wrdata output.txt yre yim"]
    set columns [run_load_model $name $model 25 [hold_lines $model 25 [dict get $tuple z] $volts] \
        "vpad pad 0 dc $volts ac 1" [orcap::tpwl::nodeset [orcap::tpwl::node_values $model 25 [dict get $tuple z]]] \
        $analyses]
    set simulated [list [lindex [dict get $columns yre] 0] [lindex [dict get $columns yim] 0]]
    set expected [tuple_admittance $model $tuple 1e8]
    set size [complex_size $expected]
    list [expr {abs([lindex $simulated 0] - [lindex $expected 0]) <= 1e-6 * $size}] \
        [expr {abs([lindex $simulated 1] - [lindex $expected 1]) <= 1e-6 * $size}] \
        [expr {abs([lindex $expected 1]) > 0.2 * $size}]
}

test ac-one-tuple {the port admittance of a one-tuple model is L' (G + sC)^-1 (-B)} -body {
    admittance_at single $single_model 0
} -result {1 1 1}

test ac-pair {at each tuple of a two-tuple model the admittance is that tuple's own} -body {
    list [admittance_at pair_first $pair_model 0] [admittance_at pair_second $pair_model 1]
} -result {{1 1 1} {1 1 1}}

# jobs

test default-jobs {ORCAP_JOBS when it is set, and 2 when it is unset or empty} -setup {
    set saved_jobs [expr {[info exists env(ORCAP_JOBS)] ? [list $env(ORCAP_JOBS)] : {}}]
} -body {
    set result {}
    set env(ORCAP_JOBS) 5
    lappend result [orcap::tpwl::default_jobs]
    unset env(ORCAP_JOBS)
    lappend result [orcap::tpwl::default_jobs]
    set env(ORCAP_JOBS) ""
    lappend result [orcap::tpwl::default_jobs]
} -cleanup {
    if {[llength $saved_jobs] > 0} {
        set env(ORCAP_JOBS) [lindex $saved_jobs 0]
    } else {
        unset -nocomplain env(ORCAP_JOBS)
    }
} -result {5 2 2}

file delete -force $scratch
cleanupTests
