package require tcltest; namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] miller.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases miller]

# Variants made at test time go to a folder of their own, not the working one.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] miller_test_[pid]]
configure -tmpdir $scratch

proc femto {value} {
    expr {$value * 1e-15}
}

proc variant {name from to} {
    set channel [open [file join $::cases $from] r]
    set text [read $channel]
    close $channel
    foreach {old new} $to {
        if {[string first $old $text] < 0} {
            error "variant $name: no \"$old\" in $from"
        }
        set text [string map [list $old $new] $text]
    }
    makeFile $text $name
}

# Limits: 5% of the direct value or 10 fF, whichever is larger

test limit-relative {5% of 300 fF is 15 fF: just inside and just past on both sides} -body {
    lmap ours {314.9 315.1 285.1 284.9} {
        dict get [miller::compare [femto $ours] [femto 300]] pass
    }
} -result {1 0 1 0}

test limit-absolute {10 fF stands below 200 fF: just inside and just past on both sides} -body {
    lmap ours {47.9 48.1 28.1 27.9} {
        dict get [miller::compare [femto $ours] [femto 38]] pass
    }
} -result {1 0 1 0}

test limit-negative-direct {a negative direct value takes its size} -body {
    set comparison [miller::compare [femto -314.9] [femto -300]]
    list [format %.4g [dict get $comparison limit]] [dict get $comparison pass]
} -result {1.5e-14 1}

test limit-share {the error over the limit is reported: 11.64 fF on 10 fF} -body {
    format %.3f [dict get [miller::compare [femto 50.68] [femto 39.04]] share]
} -result 1.164

test limit-given {a limit given for the row replaces the row's own, just inside and just past 10 fF} -body {
    lmap ours {1819.9 1820.1 1800.1 1799.9} {
        dict get [miller::compare [femto $ours] [femto 1810] [femto 10]] pass
    }
} -result {1 0 1 0}

test limit-given-garbled {a limit that is not a positive number fails} -body {
    miller::compare 1e-15 1e-15 0
} -returnCodes error -result {miller: limit "0" must be a positive number of F}

test compare-garbled {a value that is not a number fails} -body {
    miller::compare 1e-15 abc
} -returnCodes error -result {miller: direct value "abc" must be a number of F}

test compare-nan {NaN fails} -body {
    miller::compare NaN 1e-15
} -returnCodes error -result {miller: ours value "NaN" must be a number of F}

# Sign of rise less fall: the direct parts must differ by more than 2% of
# the larger one for a sign to be checked

test sign-same {rise above fall in both, and fall above rise in both} -body {
    list [dict get [miller::sign_check [femto 39] [femto 34] [femto 38] [femto 34]] pass] \
        [dict get [miller::sign_check [femto 34] [femto 39] [femto 34] [femto 38]] pass]
} -result {1 1}

test sign-swapped {a swapped pair fails, in both orders} -body {
    list [dict get [miller::sign_check [femto 39] [femto 34] [femto 34] [femto 39]] pass] \
        [dict get [miller::sign_check [femto 34] [femto 39] [femto 39] [femto 34]] pass]
} -result {0 0}

test sign-flat-ours {equal Liberty parts where the direct ones differ fail} -body {
    dict get [miller::sign_check [femto 39] [femto 34] [femto 36] [femto 36]] pass
} -result 0

test sign-limit {a direct difference of 2.02% of the larger part is checked, 1.98% is not and fails} -body {
    set above [miller::sign_check [femto 100] [femto 97.98] [femto 101] [femto 100]]
    set below [miller::sign_check [femto 100] [femto 98.02] [femto 101] [femto 100]]
    list [dict get $above checkable] [dict get $above pass] [dict get $below checkable] [dict get $below pass]
} -result {1 1 0 0}

test sign-limit-larger {the 2% is of the larger part whichever edge it is} -body {
    list [dict get [miller::sign_check [femto 97.98] [femto 100] [femto 99] [femto 100]] checkable] \
        [dict get [miller::sign_check [femto 98.02] [femto 100] [femto 99] [femto 100]] checkable]
} -result {1 0}

test sign-garbled {a value that is not a number fails} -body {
    miller::sign_check 1e-15 1e-15 x 1e-15
} -returnCodes error -result {miller: ours rise value "x" must be a number of F}

# Bias points around the trip

set points {{2.0625 1.83e-12} {0 1.8e-12} {3.3 1.9e-12} {1.65 1.81e-12} {2.475 1.84e-12} {1.2375 1.79e-12}}

test bracket-unsorted {the nearest bias on each side, from a list in no order} -body {
    lmap point [miller::bracket $points 1.93] {lindex $point 0}
} -result {1.65 2.0625}

test bracket-reversed {the same pair from the list reversed} -body {
    lmap point [miller::bracket [lreverse $points] 1.93] {lindex $point 0}
} -result {1.65 2.0625}

test bracket-on-point {a bias at the trip itself is on neither side} -body {
    lmap point [miller::bracket $points 1.65] {lindex $point 0}
} -result {1.2375 2.0625}

test bracket-none-above {a trip above every bias fails} -body {
    miller::bracket $points 3.4
} -returnCodes error -result {miller: cv.csv has no PAD bias above the trip point at 3.4 V}

test bracket-none-below {a trip below every bias fails} -body {
    miller::bracket $points -0.1
} -returnCodes error -result {miller: cv.csv has no PAD bias below the trip point at -0.1 V}

test bracket-margin {a bias within the margin of the trip is passed over on either side} -body {
    list [lmap point [miller::bracket $points 2.03 0.05] {lindex $point 0}] \
        [lmap point [miller::bracket $points 1.69 0.05] {lindex $point 0}]
} -result {{1.65 2.475} {1.2375 2.0625}}

test bracket-margin-edge {49.9 mV from the trip is passed over, 50.1 mV is taken, on both sides} -body {
    lmap trip {1.6999 1.7001 2.0126 2.0124} {lmap point [miller::bracket $points $trip 0.05] {lindex $point 0}}
} -result {{1.2375 2.0625} {1.65 2.0625} {1.65 2.475} {1.65 2.0625}}

test bracket-garbled {a trip that is not a number fails} -body {
    miller::bracket $points {$&trip}
} -returnCodes error -result {miller: trip point "$&trip" is not a number of volts}

# Charges by hand. A rising edge with a ramp of 1 ns and a hold of 30 ns:
# the source integral is -100 fC to the late end and -95 fC to the early
# one, the DC current is -1 uA before the edge and -2 uA after it. To the
# late end the DC part is -1 uA * 0.5 ns - 2 uA * 30.5 ns = -61.5 fC, so
# the pin takes 100 - 61.5 = 38.5 fC; to the early end (10 ns sooner)
# -0.5 - 41 = -41.5 fC, and 95 - 41.5 = 53.5 fC.

test charges-hand {pin charge less the DC currents on both sides of the middle of the ramp} -body {
    set charges [reference::miller::edge_charges {idc -1e-6 qearly -95e-15 qlate -100e-15 idcafter -2e-6} \
        1e-9 30e-9 10e-9]
    list [format %.4f [expr {[dict get $charges late] * 1e15}]] [format %.4f [expr {[dict get $charges early] * 1e15}]]
} -result {38.5000 53.5000}

test charges-missing {edge values without a field fail} -body {
    reference::miller::edge_charges {idc 0 qearly 0 qlate 0} 1e-9 30e-9 10e-9
} -returnCodes error -result {reference: edge values "idc 0 qearly 0 qlate 0" have no number idcafter}

test part-hand {free less held over the voltage moved, on a rise and on a fall} -body {
    list \
        [dict get [reference::miller::part {early 6.6e-12 late 6.6e-12} {early 6.5e-12 late 6.5e-12} 3.3] late] \
        [dict get [reference::miller::part {early -6.6e-12 late -6.6e-12} {early -6.5e-12 late -6.5e-12} -3.3] late]
} -match glob -result {3.0303030303*e-14 3.0303030303*e-14}

test part-no-move {a zero swing fails} -body {
    reference::miller::part {early 0 late 0} {early 0 late 0} 0
} -returnCodes error -result {reference: the Miller part needs a voltage moved, got "0"}

# Validity of a direct measurement, each limit just inside and just past

set good_free {inbstart 3.3 inbearly 0.0 inblate 0.0 inbhigh 3.3 inblow 0.0}
set good_held {inbstart 3.3 inbhigh 3.3 inblow 3.3}
set good_part {early 38e-15 late 38e-15}

proc problems {args} {
    set free $::good_free
    set held $::good_held
    set part $::good_part
    foreach {which key value} $args {
        dict set $which $key $value
    }
    miller::edge_problems $free $held $part 3.3 3.3
}

test problems-none {a settled, switched and held edge has no problem} -body {
    problems
} -result {}

test problems-switch {in_b must move half the rail: 1.651 V passes, 1.649 V fails} -body {
    list [problems free inblate 1.651 free inbearly 1.651] [llength [problems free inblate 1.649 free inbearly 1.649]]
} -result {{{in_b moved -1.65 V in the free run, less than half the 3.3 V rail}} 0}

test problems-receiver-settle {in_b may move 1% of the rail over the last 10 ns: 32.9 mV passes, 33.1 mV fails} -body {
    list [llength [problems free inbearly 0.0329]] [problems free inbearly 0.0331]
} -result {0 {{in_b still moved -0.0331 V over the last part of the hold}}}

test problems-hold-high {the hold may let in_b rise 1 mV: 0.9 mV passes, 1.1 mV fails} -body {
    list [llength [problems held inbhigh 3.3009]] [problems held inbhigh 3.3011]
} -match glob -result {0 {{the hold let in_b move 0.0011 V from 3.3 V}}}

test problems-hold-low {and fall 1 mV} -body {
    list [llength [problems held inblow 3.2991]] [problems held inblow 3.2989]
} -match glob -result {0 {{the hold let in_b move 0.0011 V from 3.3 V}}}

test problems-miller-settle {the part may move a tenth of its 10 fF limit: 0.99 fF passes, 1.01 fF fails} -body {
    list [llength [problems part early 37.01e-15]] [problems part early 36.99e-15]
} -result {0 {{the Miller part moved +1.01 fF over the last part of the hold, more than 1.00 fF}}}

test problems-miller-settle-relative {above 200 fF the tenth is of 5%: 1.49 fF passes at 300 fF, 1.51 fF fails} -body {
    list [llength [problems part early 298.51e-15 part late 300e-15]] [llength [problems part early 298.49e-15 part late 300e-15]]
} -result {0 1}

# Rising sweep. A receiver that stays at 3.3 V up to 1.857 V and drops to
# 30 mV above it: the 10 mV sweep trips at 1.85 + 0.01 * 1.65 / 3.27 =
# 1.85505 V, the 50 mV one at 1.85 + 0.05 * 1.65 / 3.27 = 1.87523 V.

proc step_levels {step} {
    set levels {}
    for {set index 0} {$index * $step <= 3.35 + 1e-9} {incr index} {
        lappend levels [expr {$index * $step < 1.857 ? 3.3 : 0.03}]
    }
    return $levels
}

proc side {trip bias} {
    expr {$bias < $trip ? "below" : "above"}
}

test sweep-trip-hand {the trip between the two points around half the rail, at both steps} -body {
    list [format %.5f [miller::sweep_trip 0.01 [step_levels 0.01] 1.65]] \
        [format %.5f [miller::sweep_trip 0.05 [step_levels 0.05] 1.65]]
} -result {1.85505 1.87523}

test sweep-rule {a bias more than one step from the 50 mV trip is on the side that the 10 mV trip puts it} -body {
    set fine [miller::sweep_trip 0.01 [step_levels 0.01] 1.65]
    set sweep [miller::rising_sweep [step_levels 0.05] {0 1.65 1.82 1.93 3.3} 3.3]
    list [lmap bias {0 1.65 1.82 1.93 3.3} {expr {[side [dict get $sweep trip] $bias] eq [side $fine $bias]}}] \
        [dict get $sweep levels]
} -result {{1 1 1 1 1} {3.3 3.3 3.3 0.03 0.03}}

test sweep-rule-near {a bias that the two sweeps put on other sides lies within one step, and the bracket passes it over} -body {
    set trip [miller::sweep_trip 0.05 [step_levels 0.05] 1.65]
    list [side $trip 1.86] [side [miller::sweep_trip 0.01 [step_levels 0.01] 1.65] 1.86] \
        [lmap point [miller::bracket {{0 1e-12} {1.86 1e-12} {3.3 1e-12}} $trip 0.05] {lindex $point 0}]
} -result {below above {0 3.3}}

test sweep-level {a level between two points is interpolated: 3.3 + 0.75 * (1.3 - 3.3) at 87.5 mV} -body {
    format %.4f [miller::level_at 0.05 {3.3 3.3 1.3 0.0} 0.0875]
} -result 1.8000

test sweep-count {a sweep that is one point short fails} -body {
    miller::rising_sweep [lrange [step_levels 0.05] 0 end-1] {0 3.3} 3.3
} -returnCodes error -result {miller: the sweep has 67 points, expected 68}

test sweep-no-trip {a sweep that stays high fails} -body {
    miller::sweep_trip 0.05 {3.3 3.3 3.2} 1.65
} -returnCodes error -result {miller: in_b stays above 1.65 V over the whole sweep}

test sweep-starts-low {a sweep that starts below half the rail fails} -body {
    miller::sweep_trip 0.05 {0.1 0.0 0.0} 1.65
} -returnCodes error -result {miller: in_b is at or below 1.65 V at the start of the sweep}

test sweep-garbled {a level that is not a number fails} -body {
    miller::sweep_trip 0.05 {3.3 nan 0.0} 1.65
} -returnCodes error -result {miller: sweep level "nan" is not a number of volts}

# Session log

set sweep_levels [lrepeat 39 3.3]
lappend sweep_levels 0.55 {*}[lrepeat 28 0.0]
set clean_log "Circuit: Miller
MILLER free 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 8.3e-08
MILLER held_rise 1 2 3 4 5 6 7 8 9 4.2e-08
MILLER held_fall 11 12 13 14 15 16 17 18 19 4.2e-08
MILLER sweep $sweep_levels
MILLER bracket 1.93 1.65 2.0625
MILLER op below 3.29
MILLER ac below 1.8e-12
MILLER op above 0.01
MILLER ac above 1.83e-12
MILLER done
"

test log-clean {every result of a clean log} -body {
    set results [reference::miller::parse_log $clean_log]
    list [dict get $results free rise idc] [dict get $results free fall inblow] [dict get $results held_rise rise inblow] \
        [dict get $results held_fall fall idc] [dict get $results held_fall tend] \
        [llength [dict get $results sweep]] [lindex [dict get $results sweep] 39] \
        [dict get $results bracket] [dict get $results op] [dict get $results ac]
} -result {1 18 9 11 4.2e-08 68 0.55 {trip 1.93 below 1.65 above 2.0625} {below 3.29 above 0.01} {below 1.8e-12 above 1.83e-12}}

test log-no-end {a log without its end marker fails} -body {
    reference::miller::parse_log [string map {"MILLER done" ""} $clean_log]
} -returnCodes error -result {reference: ngspice log has no end marker}

test log-error {an ngspice error line fails} -body {
    reference::miller::parse_log "doAnalyses: TRAN:  Timestep too small\n$clean_log"
} -returnCodes error -result {reference: ngspice reported: doAnalyses: TRAN:  Timestep too small}

test log-failed-meas {a failed measurement fails} -body {
    reference::miller::parse_log "meas tran qlater integ i(vpad) failed!\n$clean_log"
} -returnCodes error -match glob -result {reference: ngspice reported: meas tran qlater*}

test log-unexpanded {a result that ngspice left as text fails} -body {
    reference::miller::parse_log [string map {"bracket 1.93" "bracket \$&trip"} $clean_log]
} -returnCodes error -result {reference: ngspice reported: unparsed result line: MILLER bracket $&trip 1.65 2.0625}

test log-nan {a NaN result fails} -body {
    reference::miller::parse_log [string map {"ac above 1.83e-12" "ac above nan"} $clean_log]
} -returnCodes error -result {reference: ngspice reported: unparsed result line: MILLER ac above nan}

test log-short {a transient line one number short fails} -body {
    reference::miller::parse_log [string map {"held_rise 1 2 3" "held_rise 2 3"} $clean_log]
} -returnCodes error -match glob -result {reference: ngspice reported: unparsed result line: MILLER held_rise 2 3 *}

test log-short-sweep {a sweep of one point fails} -body {
    reference::miller::parse_log [string map [list "sweep $sweep_levels" "sweep 3.3"] $clean_log]
} -returnCodes error -result {reference: ngspice reported: unparsed result line: MILLER sweep 3.3}

test log-twice {a result given twice fails} -body {
    reference::miller::parse_log "MILLER op below 3.3\n$clean_log"
} -returnCodes error -result {reference: ngspice reported: result op below given twice}

test log-missing-point {a missing C(V) point is left out, for its row to fail} -body {
    dict keys [dict get [reference::miller::parse_log [string map {"MILLER ac above 1.83e-12\n" ""} $clean_log]] ac]
} -result below

test log-other-side {a C(V) point of an unknown side fails} -body {
    reference::miller::parse_log [string map {"op above" "op aside"} $clean_log]
} -returnCodes error -result {reference: ngspice reported: unparsed result line: MILLER op aside 0.01}

test log-no-bracket {a log without the bracket fails} -body {
    reference::miller::parse_log [string map {"MILLER bracket 1.93 1.65 2.0625\n" ""} $clean_log]
} -returnCodes error -result {reference: ngspice log has no bracket result}

test log-missing-run {a missing held run fails} -body {
    set lines [lsearch -all -inline -not -glob [split $clean_log \n] "MILLER held_fall*"]
    reference::miller::parse_log [join $lines \n]
} -returnCodes error -result {reference: ngspice log has no held_fall result}

# Held runs

test held-deck {each held run holds in_b and measures its edge over the free run's windows} -body {
    set text [reference::miller::control_lines VPAD {0 1.65 3.3} 3.3]
    join [lsearch -all -inline -regexp $text {^alter @vmhold|^tran|^meas tran (idc|qlate)[rf] }] \n
} -result {tran 1p 8.343333333e-08 0 5.000000000e-11
meas tran idcr avg i(vpad) from=1.790000000e-08 to=1.990000000e-08
meas tran qlater integ i(vpad) from=2.040000000e-08 to=5.166666667e-08
meas tran idcf avg i(vpad) from=4.916666667e-08 to=5.116666667e-08
meas tran qlatef integ i(vpad) from=5.166666667e-08 to=8.293333333e-08
alter @vmhold[dc] = $risehold
tran 1p 5.216666667e-08 0 5.000000000e-11
meas tran idcr avg i(vpad) from=1.790000000e-08 to=1.990000000e-08
meas tran qlater integ i(vpad) from=2.040000000e-08 to=5.166666667e-08
alter @vmhold[dc] = $fallhold
tran 1p 8.343333333e-08 0 5.000000000e-11
meas tran idcf avg i(vpad) from=4.916666667e-08 to=5.116666667e-08
meas tran qlatef integ i(vpad) from=5.166666667e-08 to=8.293333333e-08}

# Corner names, read by the reference

test corner-typical {the default corner} -body {
    dict get [reference::parse_corner tt_025C_1v80_3v30] temperature
} -result 25

test corner-cold {n marks a temperature below zero} -body {
    set corner [reference::parse_corner ff_n40C_1v95_5v50]
    list [dict get $corner process] [dict get $corner temperature] [dict get $corner vccd] [dict get $corner vddio]
} -result {ff -40 1.95 5.5}

test corner-hot {a three-digit temperature} -body {
    dict get [reference::parse_corner ss_100C_1v60_3v00] temperature
} -result 100

test corner-text {a temperature that is text fails} -body {
    reference::parse_corner tt_hotC_1v80_3v30
} -returnCodes error -match glob -result {reference: corner "tt_hotC_1v80_3v30" must read like tt_025C_1v80_3v30 *}

test corner-no-unit {a temperature without C fails} -body {
    reference::parse_corner tt_025_1v80_3v30
} -returnCodes error -match glob -result {reference: corner "tt_025_1v80_3v30" must read like *}

test corner-deck {the deck at another corner takes its process, temperature and rails} -body {
    set saved [list $reference::corner $reference::supplies $reference::rails]
    reference::set_corner ff_n40C_1v95_5v50
    set text [reference::circuit title {PAD VDDIO VCCD VSSD} {PAD} net.spice md5]
    reference::set_corner tt_025C_1v80_3v30
    set back [reference::circuit title {PAD VDDIO VCCD VSSD} {PAD} net.spice md5]
    lassign $saved reference::corner reference::supplies reference::rails
    join [lsearch -all -inline -regexp [concat $text $back] {^\.lib|^\.temp|^VV}] |
} -match glob -result {*sky130.lib.spice" ff|.temp -40|VVDDIO VDDIO 0 5.5|VVCCD VCCD 0 1.95|VVSSD VSSD 0 0|*sky130.lib.spice" tt|.temp 25|VVDDIO VDDIO 0 3.3|VVCCD VCCD 0 1.8|VVSSD VSSD 0 0}

# cv.csv

test cv-good {the PAD points in file order} -body {
    miller::read_cv [file join $cases good_cv.csv] tt_025C_1v80_3v30 25
} -result {rising {{0 1.8e-12} {1.65 1.81e-12} {2.0625 1.83e-12} {3.3 1.9e-12}} falling {{0 1.8e-12} {1.65 1.84e-12} {2.0625 1.831e-12} {3.3 1.9e-12}}}

test cv-other-corner {rows of another corner fail} -body {
    miller::read_cv [file join $cases good_cv.csv] tt_n40C_1v80_3v30 -40
} -returnCodes error -match glob -result {miller: * line 2 is at corner tt_025C_1v80_3v30, not tt_n40C_1v80_3v30}

test cv-other-temperature {a temperature that disagrees with the corner fails} -body {
    set path [variant temperature.csv good_cv.csv {tt_025C_1v80_3v30,25,0,PAD,rising,1.65 tt_025C_1v80_3v30,27,0,PAD,rising,1.65}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * line 3 gives temperature_c "27", the corner asks for 25 C}

test cv-text-temperature {a temperature that is text fails} -body {
    set path [variant text.csv good_cv.csv {tt_025C_1v80_3v30,25,0,PAD,rising,0, tt_025C_1v80_3v30,warm,0,PAD,rising,0,}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * line 2 gives temperature_c "warm", the corner asks for 25 C}

test cv-garbled {a capacitance that is not a number fails} -body {
    set path [variant garbled.csv good_cv.csv {1.830000e-12 1.83e-12x}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * line 4: capacitance_f "1.83e-12x" is not a number}

test cv-no-column {a missing column fails} -body {
    set path [variant column.csv good_cv.csv {bias_v volts}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * header has no column bias_v}

test cv-short-line {a line short of a field fails} -body {
    set path [variant short.csv good_cv.csv {,PAD,rising,3.3,1.900000e-12 ,PAD,rising,3.3}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * line 5 has 6 fields, expected 7}

test cv-repeat {a bias given twice fails} -body {
    set path [variant repeat.csv good_cv.csv {PAD,rising,2.0625 PAD,rising,1.65}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * line 4 repeats PAD rising at 1.65 V}

test cv-branch-word {a branch other than rising or falling fails} -body {
    set path [variant branch.csv good_cv.csv {PAD,falling,1.65 PAD,sideways,1.65}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * line 9: branch "sideways" is neither rising nor falling}

test cv-branch-biases {a falling branch at other biases fails} -body {
    set path [variant biases.csv good_cv.csv {PAD,falling,1.65 PAD,falling,1.7}]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * gives PAD other biases on the falling branch *}

test cv-one-point {a curve of one PAD point fails} -body {
    set path [makeFile "corner,temperature_c,extrapolated,pin,branch,bias_v,capacitance_f\ntt_025C_1v80_3v30,25,0,PAD,rising,0,1e-12\ntt_025C_1v80_3v30,25,0,PAD,falling,0,1e-12" one.csv]
    miller::read_cv $path tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: * has 1 PAD points on the rising branch, at least 2 are needed}

test cv-missing {a missing cv.csv fails} -body {
    miller::read_cv [file join [temporaryDirectory] none.csv] tt_025C_1v80_3v30 25
} -returnCodes error -match glob -result {miller: cv.csv * is missing or unreadable}

# Liberty

test liberty-good {nom_temperature and both Miller parts in F} -body {
    set values [miller::read_liberty [file join $cases good.lib]]
    list [dict get $values nom_temperature] [format %.4g [dict get $values rise]] [format %.4g [dict get $values fall]]
} -result {25 4e-14 3e-14}

test liberty-femtofarad {a Liberty in fF scales its values} -body {
    set path [variant femto.lib good.lib {"(1, pf)" "(1, ff)" "0.040;" "40;" "0.030;" "30;"}]
    set values [miller::read_liberty $path]
    list [format %.4g [dict get $values rise]] [format %.4g [dict get $values fall]]
} -result {4e-14 3e-14}

test liberty-no-fall {a missing attribute is left out, for the check to fail} -body {
    set path [variant no_fall.lib good.lib {"orcap_miller_fall : 0.030;" ""}]
    lsort [dict keys [miller::read_liberty $path]]
} -result {nom_temperature rise}

test liberty-garbled {an attribute that is not a number fails} -body {
    set path [variant garbled.lib good.lib {"orcap_miller_rise : 0.040;" "orcap_miller_rise : high;"}]
    miller::read_liberty $path
} -returnCodes error -match glob -result {miller: * pin PAD orcap_miller_rise "high" is not a number}

test liberty-no-pin {a Liberty without PAD fails} -body {
    set path [variant no_pin.lib good.lib {{pin ("PAD")} {pin ("IN")}}]
    miller::read_liberty $path
} -returnCodes error -match glob -result {miller: * has no pin PAD in cell sky130_fd_io__top_gpiov2}

test liberty-missing {a missing Liberty fails} -body {
    miller::read_liberty [file join [temporaryDirectory] none.lib]
} -returnCodes error -match glob -result {miller: Liberty * is missing or unreadable}

# Whole gate on a session from a table. Rise: free 140 fC and held 8 fC
# less over 3.3 V gives 40 fF; fall: free -132 fC and held 99 fC less over
# -3.3 V gives 30 fF, so the two edges differ and a swap shows.

proc edge_values {charge inbstart inblate} {
    dict create idc 0 qearly [expr {-$charge}] qlate [expr {-$charge}] idcafter 0 \
        inbstart $inbstart inbearly $inblate inblate $inblate inbhigh $inbstart inblow $inbstart
}

proc session {args} {
    set results [dict create \
        free [dict create rise [edge_values 140e-15 3.3 0.0] fall [edge_values -132e-15 0.0 3.3] tend 8.3e-8] \
        held_rise [dict create rise [edge_values 8e-15 3.3 3.3] tend 4.2e-8] \
        held_fall [dict create fall [edge_values -33e-15 0.0 0.0] tend 4.2e-8] \
        sweep $::sweep_levels \
        bracket {trip 1.93 below 1.65 above 2.0625} \
        op {below 3.29 above 0.01} \
        ac {below 1.81e-12 above 1.83e-12}]
    foreach {path value} $args {
        dict set results {*}$path $value
    }
    dict create results $results node Xpad.in_b high 3.3 times {ramp 1.2666e-9} reused 1 wall 0 spans {} \
        folder build/reference/miller/tt_025C_1v80_3v30
}

rename reference::miller::run reference::miller::ngspice_run
set stub_session [session]
set stub_biases {}
proc reference::miller::run {biases} {
    set ::stub_biases $biases
    if {$::stub_session eq "fail"} {
        error "reference: ngspice in build/reference/miller exited with an error: killed"
    }
    return $::stub_session
}

proc run_main {arguments args} {
    set ::stub_session [session {*}$args]
    miller::main $arguments
}

set good_arguments [list [file join $cases good.lib] [file join $cases good_cv.csv] -corner tt_025C_1v80_3v30]

test main-clean {a session that agrees passes both Miller rows, their sign and both C(V) points} -body {
    list [run_main $good_arguments] $stub_biases
} -output "*PASS PAD Miller rise: Liberty 40.00 fF, direct 40.00 fF *error ?0.00 fF, limit 10.00 fF, error over limit 0.00\nPASS PAD Miller fall: Liberty 30.00 fF, direct 30.00 fF *PASS PAD Miller sign: same sign (rise less fall: Liberty +10.00 fF, direct +10.00 fF)\nPASS PAD C(V) below trip: cv.csv 1810.00 fF on the rising branch, direct 1810.00 fF (1.65 V, below the rising trip at 1.93 V; in_b 3.290 V at the operating point, 3.300 V on the rising sweep), error +0.00 fF, limit 10.00 fF of the direct rising Miller part*PASS PAD C(V) above trip: cv.csv 1830.00 fF on the rising branch, direct 1830.00 fF (2.06* V, above *\nmiller: 5 passed, 0 failed\n" -match glob -result {0 {0 1.65 2.0625 3.3}}

test main-rise-past {a rise part 10.1 fF above the Liberty fails that row only, 1.01 times its limit} -body {
    run_main $good_arguments {free rise qlate} -173.33e-15 {free rise qearly} -173.33e-15
} -output "*FAIL PAD Miller rise: Liberty 40.00 fF, direct 50.10 fF *error -10.10 fF, limit 10.00 fF, error over limit 1.01\nPASS PAD Miller fall: *miller: 4 passed, 1 failed\n" -match glob -result 1

test main-fall-inside {a fall part 9.9 fF off passes, below and above; above, 0.1 fF from the rise, it leaves no sign to check} -body {
    list [run_main $good_arguments {held_fall fall qlate} 65.67e-15 {held_fall fall qearly} 65.67e-15] \
        [run_main $good_arguments {held_fall fall qlate} 0.33e-15 {held_fall fall qearly} 0.33e-15]
} -output "*PASS PAD Miller fall: Liberty 30.00 fF, direct 20.10 fF *error +9.90 fF, limit 10.00 fF, error over limit 0.99\n*PASS PAD Miller fall: Liberty 30.00 fF, direct 39.90 fF *error -9.90 fF, limit 10.00 fF, error over limit 0.99\n*" -match glob -result {0 1}

test main-swapped {the Liberty's rise and fall swapped fail both rows} -body {
    set path [variant swapped.lib good.lib {"orcap_miller_rise : 0.040;" "orcap_miller_rise : 0.030;" "orcap_miller_fall : 0.030;" "orcap_miller_fall : 0.040;"}]
    set arguments [lreplace $good_arguments 0 0 $path]
    run_main $arguments
} -output "*FAIL PAD Miller rise: Liberty 30.00 fF, direct 40.00 fF *FAIL PAD Miller fall: Liberty 40.00 fF, direct 30.00 fF *FAIL PAD Miller sign: opposite sign (rise less fall: Liberty -10.00 fF, direct +10.00 fF)*miller: 2 passed, 3 failed\n" -match glob -result 1

test main-swapped-inside {rise and fall 5 fF apart and swapped pass their rows and fail the sign} -body {
    set path [variant near.lib good.lib {"orcap_miller_rise : 0.040;" "orcap_miller_rise : 0.035;" "orcap_miller_fall : 0.030;" "orcap_miller_fall : 0.040;"}]
    run_main [lreplace $good_arguments 0 0 $path] {held_fall fall} [edge_values -16.5e-15 0.0 0.0]
} -output "*PASS PAD Miller rise: Liberty 35.00 fF, direct 40.00 fF *PASS PAD Miller fall: Liberty 40.00 fF, direct 35.00 fF *FAIL PAD Miller sign: opposite sign (rise less fall: Liberty -5.00 fF, direct +5.00 fF)*miller: 4 passed, 1 failed\n" -match glob -result 1

test main-sign-flat {direct parts 0.5 fF apart leave no sign to check, and the row fails} -body {
    set path [variant flat.lib good.lib {"orcap_miller_fall : 0.030;" "orcap_miller_fall : 0.0395;"}]
    run_main [lreplace $good_arguments 0 0 $path] {held_fall fall} [edge_values -0.15e-15 0.0 0.0]
} -output "*FAIL PAD Miller sign: not checkable, the direct parts differ by 0.05 fF, no more than 2% of the larger (0.80 fF); rise less fall: Liberty +0.50 fF, direct +0.05 fF\n*miller: 4 passed, 1 failed\n" -match glob -result 1

test main-held-swapped {held levels swapped in the session fail the Miller rows} -body {
    run_main $good_arguments {held_rise rise} [edge_values 8e-15 0.0 0.0] {held_fall fall} [edge_values -33e-15 3.3 3.3]
} -output "*FAIL PAD Miller rise: *not decided: the hold let in_b move 3.3 V from 3.3 V*FAIL PAD Miller fall: *not decided: the hold let in_b move 3.3 V from 0 V*" -match glob -result 1

test main-bracket-disagrees {a C(V) point that the session solved at another bias fails} -body {
    run_main $good_arguments {bracket above} 2.475
} -output "*PASS PAD C(V) below trip: *FAIL PAD C(V) above trip: the session solved its point above the trip at 2.475 V, cv.csv's nearest bias there is 2.0625 V\n*" -match glob -result 1

test main-cv-below-past {a C(V) point 10.1 fF off fails on the 10 fF limit of a 40 fF rising part, 9.9 fF passes} -body {
    list [run_main $good_arguments {ac below} 1.7999e-12] [run_main $good_arguments {ac below} 1.8001e-12]
} -output "*FAIL PAD C(V) below trip: cv.csv 1810.00 fF on the rising branch, direct 1799.90 fF *error +10.10 fF, limit 10.00 fF of the direct rising Miller part, error over limit 1.01\n*PASS PAD C(V) below trip: cv.csv 1810.00 fF on the rising branch, direct 1800.10 fF *error +9.90 fF, limit 10.00 fF*" -match glob -result {1 0}

test main-cv-relative {a rising part of 300 fF gives C(V) a 15 fF limit: 14.9 fF passes, 15.1 fF fails} -body {
    set path [variant big.lib good.lib {"orcap_miller_rise : 0.040;" "orcap_miller_rise : 0.300;"}]
    set arguments [lreplace $good_arguments 0 0 $path]
    set rise {{free rise qlate} -998e-15 {free rise qearly} -998e-15}
    list [run_main $arguments {*}$rise {ac above} 1.8449e-12] [run_main $arguments {*}$rise {ac above} 1.8149e-12]
} -output "*PASS PAD C(V) above trip: cv.csv 1830.00 fF on the rising branch, direct 1844.90 fF *limit 15.00 fF*FAIL PAD C(V) above trip: cv.csv 1830.00 fF on the rising branch, direct 1814.90 fF *limit 15.00 fF*" -match glob -result {0 1}

test main-cv-above-past {a C(V) point above the trip 10.1 fF off fails too} -body {
    run_main $good_arguments {ac above} 1.8401e-12
} -output "*FAIL PAD C(V) above trip: cv.csv 1830.00 fF on the rising branch, direct 1840.10 fF *error -10.10 fF, limit 10.00 fF*" -match glob -result 1

test main-cv-rise-undecided {without a decided rising part the C(V) rows have no limit and fail} -body {
    run_main $good_arguments {free rise qearly} -145e-15
} -output "*FAIL PAD C(V): not compared, the limit needs the direct rising Miller part, which is not decided\n*" -match glob -result 1

test main-cv-near-trip {a bias within one sweep step of the trip is passed over, and the session must have passed it over too} -body {
    run_main $good_arguments {bracket trip} 2.025 sweep [concat [lrepeat 41 3.3] [lrepeat 27 0.0]]
} -output "*FAIL PAD C(V) above trip: the session solved its point above the trip at 2.0625 V, cv.csv's nearest bias there is 3.3 V\n*" -match glob -result 1

test main-cv-no-point {a side where the session solved no point fails} -body {
    set results [reference::miller::parse_log [string map {"MILLER op above 0.01\n" "" "MILLER ac above 1.83e-12\n" ""} $clean_log]]
    run_main $good_arguments ac [dict get $results ac] op [dict get $results op]
} -output "*FAIL PAD C(V) above trip: the session solved no point above the trip at 2.0625 V\n*" -match glob -result 1

test main-cv-branch {a C(V) operating point on neither branch fails} -body {
    run_main $good_arguments {op below} 0.2
} -output "*FAIL PAD C(V) below trip: direct 1810.00 fF not decided: the operating point is on neither branch (1.65 V, below the rising trip at 1.93 V; in_b 0.200 V at the operating point, 3.300 V on the rising sweep)*" -match glob -result 1

test main-cv-falling-branch {an operating point at the other rail is compared with the falling branch of cv.csv} -body {
    run_main $good_arguments {op below} 0.05 {ac below} 1.84e-12
} -output "*PASS PAD C(V) below trip: cv.csv 1840.00 fF on the falling branch, direct 1840.00 fF *" -match glob -result 0

test main-cv-falling-off {on the falling branch the rising value is not taken} -body {
    run_main $good_arguments {op below} 0.05
} -output "*FAIL PAD C(V) below trip: cv.csv 1840.00 fF on the falling branch, direct 1810.00 fF *error +30.00 fF*" -match glob -result 1

test main-cv-branch-inside {an operating point 0.16 V from the sweep, inside 5% of 3.3 V, passes} -body {
    run_main $good_arguments {op below} 3.14
} -output "*PASS PAD C(V) below trip: *" -match glob -result 0

test main-trip-off {a sweep that never trips fails the C(V) rows} -body {
    run_main $good_arguments sweep [lrepeat 68 3.3]
} -output "*FAIL PAD C(V): the rising trip is not decided: miller: in_b stays above 1.65 V over the whole sweep\nmiller: 3 passed, 1 failed\n" -match glob -result 1

test main-unsettled {a Miller part that still moves fails its row} -body {
    run_main $good_arguments {free rise qearly} -145e-15
} -output "*FAIL PAD Miller rise: direct 40.00 fF not decided: the Miller part moved -1.52 fF over the last part of the hold*" -match glob -result 1

test main-no-attribute {a Liberty without orcap_miller_fall fails that row} -body {
    set path [variant no_fall.lib good.lib {"orcap_miller_fall : 0.030;" ""}]
    run_main [lreplace $good_arguments 0 0 $path]
} -output "*FAIL PAD Miller fall: not compared, the Liberty gives no orcap_miller_fall for PAD (direct 30.00 fF)\nFAIL PAD Miller sign: not checked, the Liberty gives no orcap_miller_fall for PAD\n*miller: 3 passed, 2 failed\n" -match glob -result 1

test main-nom-temperature {a Liberty at another temperature than the corner fails} -body {
    run_main [lreplace $good_arguments end end tt_n40C_1v80_3v30]
} -output "*FAIL Liberty nom_temperature: * is at 25 C, corner tt_n40C_1v80_3v30 at -40 C\nmiller: 0 passed, 1 failed\n" -match glob -result 1

test main-cv-corner {a cv.csv of another corner fails} -body {
    set path [variant hot.lib good.lib {"nom_temperature : 25;" "nom_temperature : 100;"}]
    run_main [list $path [file join $cases good_cv.csv] -corner tt_100C_1v80_3v30]
} -output "*FAIL cv.csv: * line 2 is at corner tt_025C_1v80_3v30, not tt_100C_1v80_3v30\nmiller: 0 passed, 1 failed\n" -match glob -result 1

test main-text-corner {a corner whose temperature is text fails} -body {
    run_main [lreplace $good_arguments end end tt_warmC_1v80_3v30]
} -output "FAIL corner: reference: corner \"tt_warmC_1v80_3v30\" must read like *\nmiller: 0 passed, 1 failed\n" -match glob -result 1

test main-crashed {a session that could not run fails} -body {
    set ::stub_session fail
    miller::main $good_arguments
} -output "*FAIL direct runs: reference: ngspice in build/reference/miller exited with an error: killed\nmiller: 0 passed, 1 failed\n" -match glob -result 1

test main-garbled-session {a session value that is not a number fails its row} -body {
    run_main $good_arguments {ac above} {}
} -output "*FAIL PAD C(V): miller: direct value \"\" must be a number of F*" -match glob -result 1

test main-arguments {a missing file argument fails} -body {
    miller::main [list [file join $cases good.lib]]
} -output "FAIL arguments: miller: expected a Liberty file and a cv.csv, got 1 file arguments; *" -match glob -result 1

test main-option {an unknown option fails} -body {
    miller::main [concat $good_arguments -pins PAD]
} -output "FAIL arguments: miller: option \"-pins\" must be -corner; *" -match glob -result 1

# The receiver's first stage output, found in a raw netlist

test receiver-node {a net that is a port up to the pad cell is a net of the pad instance} -body {
    set subckts [reference::miller::subckts [file join $cases receiver.spice]]
    set local [reference::miller::stage_output $subckts sky130_fd_io__gpiov2_in_buf IN_H]
    list $local [reference::miller::deck_node $subckts sky130_fd_io__top_gpiov2 sky130_fd_io__gpiov2_in_buf $local Xpad]
} -result {a_36_n802# Xpad.sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_in_buf_0/a_36_n802#}

test receiver-internal {a net that stops being a port is named through the instances above it} -body {
    set path [variant internal.spice receiver.spice {
        "IN_H OUT sky130_fd_io__gpiov2_in_buf_0/a_36_n802# VDDIO_Q VSSD\n" "IN_H OUT VDDIO_Q VSSD\n"
        "IN sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_in_buf_0/a_36_n802#\n" "IN\n"
        "C0 sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_in_buf_0/a_36_n802# PAD 0.02f\n" ""}]
    reference::miller::receiver_node $path sky130_fd_io__top_gpiov2
} -result {Xpad.Xsky130_fd_io__gpiov2_ibuf_se_0.sky130_fd_io__gpiov2_in_buf_0/a_36_n802#}

test receiver-two-nets {a stage whose nfets and pfets meet at two nets fails} -body {
    set path [variant two_nets.spice receiver.spice {
        "X4 a_219_1865# VSSD VDDIO_Q VDDIO_Q" "X4 a_219_1865# IN_H a_249_n802# VDDIO_Q"}]
    reference::miller::receiver_node $path sky130_fd_io__top_gpiov2
} -returnCodes error -result {reference: .subckt sky130_fd_io__gpiov2_in_buf joins the channels of its IN_H nfets and pfets at 2 nets (a_249_n802#, a_36_n802#), expected one}

test receiver-twice {an input buffer placed twice fails} -body {
    set path [variant twice.spice receiver.spice {
        "+ sky130_fd_io__gpiov2_in_buf\n" "+ sky130_fd_io__gpiov2_in_buf\nXsky130_fd_io__gpiov2_in_buf_1 OUT IN_H b VDDIO_Q VSSD sky130_fd_io__gpiov2_in_buf\n"}]
    reference::miller::receiver_node $path sky130_fd_io__top_gpiov2
} -returnCodes error -result {reference: .subckt sky130_fd_io__gpiov2_in_buf is placed 2 times below sky130_fd_io__top_gpiov2, expected once}

test receiver-no-cell {a netlist without the input buffer fails} -body {
    set path [variant no_cell.spice receiver.spice {".subckt sky130_fd_io__gpiov2_in_buf " ".subckt other_in_buf "}]
    reference::miller::receiver_node $path sky130_fd_io__top_gpiov2
} -returnCodes error -result {reference: the raw netlist has no .subckt sky130_fd_io__gpiov2_in_buf}

test receiver-no-ends {a subckt without .ends fails} -body {
    set path [variant no_ends.spice receiver.spice {".ends\n.subckt sky130_fd_io__gpiov2_ibuf_se" ".subckt sky130_fd_io__gpiov2_ibuf_se"}]
    reference::miller::receiver_node $path sky130_fd_io__top_gpiov2
} -returnCodes error -match glob -result {reference: * has .subckt sky130_fd_io__gpiov2_ibuf_se inside sky130_fd_io__gpiov2_in_buf}

# The reference on an inverter whose input is the pin, in ngspice. Overlap
# capacitance only: Cgs = 10 fF + 20 fF and Cgd = 10 fF + 20 fF. With the
# output held the pin stores Cgs + Cgd = 60 fF over the swing, free it
# stores Cgs + 2 Cgd = 90 fF, and the Miller part is Cgd = 30 fF on both
# edges. Equal nfet and pfet strengths put the trip at 0.9 V. At 0.45 V
# and 1.35 V one device is off and the stage has no gain, so C(V) there is
# Cgs + Cgd = 60 fF.

set inverter_biases {0 0.45 1.35 1.8}

proc inverter_session {} {
    set folder [file join [temporaryDirectory] inverter]
    file mkdir $folder
    set channel [open [file join $::cases inverter.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list \
        "{{SOURCE}}" [reference::miller::source_line VPAD PAD 1.8] \
        "{{RECEIVER}}" [join [reference::miller::receiver_lines xpad.out 1.8] \n] \
        "{{CONTROL}}" [join [reference::miller::control_lines VPAD $::inverter_biases 1.8] \n]] $text]
    set channel [open [file join $folder inverter.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -n -b inverter.sp < /dev/null 2>@1} log]
    cd $here
    if {$status} {
        error "inverter run failed: $log"
    }
    reference::miller::parse_log $log
}

set inverter [inverter_session]
set inverter_times [reference::miller::times]

proc inverter_charge {run edge} {
    reference::miller::edge_charges [dict get $::inverter $run $edge] [dict get $::inverter_times ramp] \
        $reference::miller::hold $reference::miller::settle_span
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected) ? "ok" : $value}
}

test inverter-held {held output: the pin stores Cgs + Cgd, 60 fF, on both edges} -body {
    lmap edge {rise fall} moved {1.8 -1.8} {
        within [expr {[dict get [inverter_charge held_$edge $edge] late] / $moved}] 60e-15 0.01
    }
} -result {ok ok}

test inverter-free {free output: the pin stores Cgs + 2 Cgd, 90 fF, on both edges} -body {
    lmap edge {rise fall} moved {1.8 -1.8} {
        within [expr {[dict get [inverter_charge free $edge] late] / $moved}] 90e-15 0.01
    }
} -result {ok ok}

test inverter-miller {the Miller part is Cgd, 30 fF, on both edges, and settled} -body {
    lmap edge {rise fall} moved {1.8 -1.8} {
        set part [reference::miller::part [inverter_charge free $edge] [inverter_charge held_$edge $edge] $moved]
        list [within [dict get $part late] 30e-15 0.01] \
            [miller::edge_problems [dict get $inverter free $edge] [dict get $inverter held_$edge $edge] $part \
                [dict get $inverter free $edge inbstart] 1.8]
    }
} -result {{ok {}} {ok {}}}

test inverter-levels {each held run holds the output at its level before that edge} -body {
    lmap run {held_rise held_fall} expected {1.8 0.0} {
        expr {abs([dict get $inverter $run [string range $run 5 end] inbstart] - $expected) < 1e-3 ? "ok" : $run}
    }
} -result {ok ok}

test inverter-trip {the rising sweep trips at 0.9 V, within one 50 mV step, and the session chose by the gate's own trip} -body {
    set sweep [miller::rising_sweep [dict get $inverter sweep] $inverter_biases 1.8]
    list [expr {abs([dict get $sweep trip] - 0.9) <= 0.05}] \
        [expr {abs([dict get $sweep trip] - [dict get $inverter bracket trip]) < 1e-5}]
} -result {1 1}

test inverter-cv {C(V) is Cgs + Cgd, 60 fF, at 0.45 V and 1.35 V, where the stage has no gain} -body {
    set levels [dict get [miller::rising_sweep [dict get $inverter sweep] $inverter_biases 1.8] levels]
    list [dict remove [dict get $inverter bracket] trip] [within [dict get $inverter ac below] 60e-15 0.01] \
        [within [dict get $inverter ac above] 60e-15 0.01] \
        [lmap side {below above} index {1 2} {
            expr {abs([dict get $inverter op $side] - [lindex $levels $index]) < 1e-3}
        }]
} -result {{below 0.45 above 1.35} ok ok {1 1}}

file delete -force $scratch
cleanupTests
