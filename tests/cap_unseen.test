package require tcltest; namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] cap_unseen.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases cap_unseen]

# Variants made at test time go to a folder of their own, not the working one.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cap_unseen_test_[pid]]
configure -tmpdir $scratch

# Rails of the case pins, so that the kit Liberty is not read
set reference::rails [dict create OE_N 1.8 OUT 1.8 PAD 3.3]

# Direct runs from a table, in F. ngspice never runs in these tests, and the
# stub counts its calls and the points asked for.
rename reference::measure reference::ngspice_measure
set direct_table [dict create]
set measure_calls {}
proc reference::measure {points args} {
    variable timing
    lappend ::measure_calls [llength $points]
    set ::measure_options $args
    set timing [list [dict create session table0 points {} reused 0 wall 0.0 load 0.0 spans {}]]
    set result [dict create]
    foreach point $points {
        if {![dict exists $::direct_table $point]} {
            error "reference: the table has no direct value for $point"
        }
        dict set result $point [dict get $::direct_table $point]
    }
    return $result
}

set grid_header pin,edge,slew_ns,swing,from_v,to_v,threshold_f,full_f,charge_threshold_c,charge_full_c,dc_a

# Nine points of each edge for a pin on a 1.8 V rail, threshold values in fF.
proc grid_lines {pin rise fall} {
    set lines {}
    set index 0
    foreach slew {0.01 0.76 1.5} {
        foreach swing {0 1 2} levels {{0.0 1.8} {0.0 0.9} {0.9 1.8}} {
            lassign $levels low high
            foreach edge {rise fall} values [list $rise $fall] from [list $low $high] to [list $high $low] {
                set value [expr {[lindex $values $index] * 1e-15}]
                lappend lines [format "%s,%s,%s,%s,%s,%s,%.6e,%.6e,0,0,0" $pin $edge $slew $swing $from $to $value $value]
            }
            incr index
        }
    }
    return $lines
}

set rise_values {30 31 32 33 34 35 36 37 38}
set fall_values {40 39 38 37 36 35 34 33 32}
set good_grid [makeFile [join [concat [list $grid_header] [grid_lines OE_N $rise_values $fall_values]] \n] good_grid.csv]
set two_pin_grid [makeFile [join [concat [list $grid_header] [grid_lines OE_N $rise_values $fall_values] \
    [grid_lines OUT $rise_values $fall_values]] \n] two_pin_grid.csv]

# OE_N and OUT agree with the grid above (rise 33 fF, fall 37 fF and
# capacitance 35 fF at 0.76 ns full swing, ranges 30 to 38 fF and 32 to 40 fF),
# and IN carries no capacitance.
set good_liberty [file join $cases good.lib]
set channel [open $good_liberty r]
set liberty_text [read $channel]
close $channel

# Direct values equal to grid.csv at its points and inside the ranges elsewhere,
# in F; changes is a list of {pin edge slew swing} {quantity fF}
proc table_from_grid {grid pins {changes {}}} {
    set table [dict create]
    foreach pin $pins {
        set plan [cap_unseen::pin_plan $grid $pin]
        foreach key [dict get $plan keys] {
            foreach edge {rise fall} {
                set point [list $pin $edge {*}$key]
                if {[dict exists $grid $pin $edge $key]} {
                    set threshold [dict get $grid $pin $edge $key threshold]
                    set full [dict get $grid $pin $edge $key full]
                } else {
                    set threshold [expr {$edge eq "rise" ? 0.034 : 0.036}]
                    set full 0.035
                }
                dict set table $point [dict create threshold [expr {$threshold * 1e-12}] full [expr {$full * 1e-12}]]
            }
        }
    }
    foreach {point change} $changes {
        lassign $change quantity femtofarads
        if {![dict exists $table $point]} {
            error "table_from_grid: $point is not a planned point"
        }
        dict set table $point $quantity [expr {$femtofarads * 1e-15}]
    }
    return $table
}

proc run_main {arguments table} {
    set ::direct_table $table
    set ::measure_calls {}
    set status [cap_unseen::main $arguments]
    list $status $cap_unseen::failed
}

# Result of a script and what it printed, through a transform on stdout
namespace eval capture {
    variable text ""
    proc initialize {handle mode} {
        return {initialize finalize write}
    }
    proc finalize {handle} {}
    proc write {handle data} {
        variable text
        append text $data
        return ""
    }
    namespace export initialize finalize write
    namespace ensemble create
}

proc with_output {script} {
    set capture::text ""
    flush stdout
    chan push stdout capture
    set code [catch {uplevel 1 $script} result]
    flush stdout
    chan pop stdout
    if {$code} {
        return -code $code $result
    }
    list $result $capture::text
}

proc count_lines {pattern text} {
    llength [lsearch -all -glob [split $text \n] $pattern]
}

# Limits

test limit-relative {5% of the direct value, just inside and just past on each side} -body {
    lmap liberty {1.0499 1.0501 0.9501 0.9499} {dict get [cap_unseen::compare $liberty 1.0] pass}
} -result {1 0 1 0}

test limit-absolute {10 fF floor, just inside and just past on each side} -body {
    lmap liberty {0.0299 0.0301 0.0101 0.0099} {dict get [cap_unseen::compare $liberty 0.020] pass}
} -result {1 0 1 0}

test limit-switch {the floor gives way to 5% above 200 fF} -body {
    lmap direct {0.2 0.3} {format %.4f [dict get [cap_unseen::compare $direct $direct] limit]}
} -result {0.0100 0.0150}

test limit-bad-value {a value that is not a number is refused} -body {
    cap_unseen::compare 0.1 nan-ish
} -returnCodes error -result {cap_unseen: direct value "nan-ish" must be a number of pF}

# Ranges widened by the bound

test range-relative-least {1 to 2 pF, below the least end: the bound is 5% of the direct value} -body {
    # passes from 1/1.05 = 0.952381 pF up
    lmap direct {0.9525 0.9523} {dict get [cap_unseen::range_compare {1.0 2.0} $direct] pass}
} -result {1 0}

test range-relative-greatest {1 to 2 pF, above the greatest end} -body {
    # passes up to 2/0.95 = 2.105263 pF
    lmap direct {2.1052 2.1053} {dict get [cap_unseen::range_compare {1.0 2.0} $direct] pass}
} -result {1 0}

test range-floor {30 to 50 fF, 10 fF past each end} -body {
    lmap direct {0.0201 0.0199 0.0599 0.0601} {dict get [cap_unseen::range_compare {0.030 0.050} $direct] pass}
} -result {1 0 1 0}

test range-inside {a value inside the range has no error} -body {
    set comparison [cap_unseen::range_compare {0.030 0.050} 0.041]
    list [dict get $comparison pass] [dict get $comparison error]
} -result {1 0.0}

test range-nearest-end {the error is taken from the nearer end, below and above} -body {
    lmap direct {0.012 0.066} {format %.3f [dict get [cap_unseen::range_compare {0.030 0.050} $direct] error]}
} -result {0.018 -0.016}

test range-reversed {a range with its greatest value first fails} -body {
    cap_unseen::range_compare {0.050 0.030} 0.041
} -returnCodes error -result {cap_unseen: range (0.050, 0.030) must give its least value first}

test range-garbled {a range value that is not a number fails} -body {
    cap_unseen::range_compare {0.030 0.0x5} 0.041
} -returnCodes error -match glob -result {cap_unseen: value "0.0x5" of range *}

# Worst comparison

set smaller [dict create name small error 0.004 limit 0.010]
set larger [dict create name large error -0.008 limit 0.010]
test worst-first {larger share given second} -body {
    dict get [cap_unseen::worst [list $smaller $larger]] name
} -result large

test worst-second {larger share given first} -body {
    dict get [cap_unseen::worst [list $larger $smaller]] name
} -result large

test worst-share {share is against the limit, not the error} -body {
    set wide [dict create name wide error 0.020 limit 0.100]
    set narrow [dict create name narrow error 0.009 limit 0.010]
    list [dict get [cap_unseen::worst [list $wide $narrow]] name] [dict get [cap_unseen::worst [list $narrow $wide]] name]
} -result {narrow narrow}

# Range ends

test extremes-orders {least and greatest found whatever the order of the points} -body {
    set up [dict create {0.01 0} {threshold 1.0} {0.76 0} {threshold 2.0} {1.5 0} {threshold 3.0}]
    set down [dict create {1.5 0} {threshold 3.0} {0.76 0} {threshold 2.0} {0.01 0} {threshold 1.0}]
    list [cap_unseen::extremes $up] [cap_unseen::extremes $down]
} -result {{{0.01 0} {1.5 0}} {{0.01 0} {1.5 0}}}

test plan-points {the nine grid points, two unseen slews and two unseen swings, each once} -body {
    set plan [cap_unseen::pin_plan [cap_unseen::read_grid $good_grid] OE_N]
    list [dict get $plan reference] [dict get $plan slews] [dict get $plan swings] [dict get $plan keys]
} -result {{0.76 0} {{0.38 0} {1.13 0}} {{0.76 {0 1.36364}} {0.76 {0.436364 1.8}}} {{0.01 0} {0.01 1} {0.01 2} {0.76 0} {0.76 1} {0.76 2} {1.5 0} {1.5 1} {1.5 2} {0.38 0} {1.13 0} {0.76 {0 1.36364}} {0.76 {0.436364 1.8}}}}

test plan-pad-swings {PAD takes 0 V to 2.5 V and 0.8 V to 3.3 V} -body {
    cap_unseen::unseen_swings PAD
} -result {{0 2.5} {0.8 3.3}}

test plan-point-name {a swing given in volts is named by its levels} -body {
    list [cap_unseen::point_name {0.76 {0.8 3.3}}] [cap_unseen::point_name {0.38 0}]
} -result {{0.76 ns 0.8 to 3.3 V} {0.38 ns swing 0}}

# Direct runs that equal grid.csv everywhere, in F, with points moved
proc direct_from_grid {grid pin {moves {}}} {
    set direct [dict create]
    foreach edge {rise fall} {
        dict for {key entry} [dict get $grid $pin $edge] {
            lassign $key slew swing
            set scale 1.0
            foreach {moved factor} $moves {
                if {[list $edge $key] eq $moved} {
                    set scale $factor
                }
            }
            dict set direct [list $pin $edge $slew $swing] [dict create \
                threshold [expr {[dict get $entry threshold] * 1e-12 * $scale}] \
                full [expr {[dict get $entry full] * 1e-12}]]
        }
    }
    return $direct
}

proc check_oe_n {moves} {
    set grid [cap_unseen::read_grid $::good_grid]
    set plan [cap_unseen::pin_plan $grid OE_N]
    set entry [dict get [cap_unseen::read_liberty $::good_liberty] OE_N]
    set cap_unseen::passed 0
    set cap_unseen::failed 0
    cap_unseen::check_pin OE_N $entry $grid $plan [direct_from_grid $grid OE_N $moves]
}

test check-grid-point {a grid point that moved no range end still fails at its own comparison} -body {
    # the direct value at 0.76 ns swing 1 lies 40% above grid.csv there
    check_oe_n {{rise {0.76 1}} 1.4}
} -output "*PASS OE_N grid rise 0.01 ns swing 0: grid.csv *FAIL OE_N grid rise 0.76 ns swing 1: grid.csv *PASS OE_N grid fall 0.76 ns swing 1: grid.csv *" -match glob

test check-clean-pin {direct runs equal to grid.csv pass every check} -body {
    check_oe_n {}
    list $cap_unseen::passed $cap_unseen::failed
} -output "*PASS OE_N rise_capacitance_range least: Liberty 30.00 fF, direct 30.00 fF (direct least rise 50% value, at 0.01 ns swing 0; grid.csv least at 0.01 ns swing 0)*PASS OE_N sign: 8 of 9 points asymmetric*" -match glob -result {26 0}

test check-least-elsewhere {the direct least at another point than the grid's least fails the range} -body {
    # grid.csv has its rise least (30 fF) at 0.01 ns swing 0; the direct run
    # puts 19 fF at 1.5 ns swing 2, where grid.csv has 38 fF
    check_oe_n {{rise {1.5 2}} 0.5}
} -output "*FAIL OE_N rise_capacitance_range least: Liberty 30.00 fF, direct 19.00 fF (direct least rise 50% value, at 1.5 ns swing 2; grid.csv least at 0.01 ns swing 0), error +11.00 fF, limit 10.00 fF*FAIL OE_N grid rise 1.5 ns swing 2: *" -match glob

test check-greatest-elsewhere {the direct greatest at another point than the grid's greatest fails the range} -body {
    # grid.csv has its fall greatest (40 fF) at 0.01 ns swing 0; the direct
    # run puts 51 fF at 1.5 ns swing 2, where grid.csv has 32 fF
    check_oe_n [list {fall {1.5 2}} [expr {51.0 / 32.0}]]
} -output "*FAIL OE_N fall_capacitance_range greatest: Liberty 40.00 fF, direct 51.00 fF (direct greatest fall 50% value, at 1.5 ns swing 2; grid.csv greatest at 0.01 ns swing 0), error -11.00 fF, limit 10.00 fF*" -match glob

test check-least-within-bound {a direct least elsewhere but within the bound passes the range} -body {
    # 21 fF at 1.5 ns swing 2 is 9 fF below the written least of 30 fF
    check_oe_n [list {rise {1.5 2}} [expr {21.0 / 38.0}]]
} -output "*PASS OE_N rise_capacitance_range least: Liberty 30.00 fF, direct 21.00 fF (direct least rise 50% value, at 1.5 ns swing 2;*" -match glob

# Sign check

proc sign_point {label rise fall project_rise project_fall} {
    dict create label $label rise $rise fall $fall project_rise $project_rise project_fall $project_fall
}

test sign-agrees {same sign where the direct asymmetry is 10%} -body {
    dict get [cap_unseen::sign_check [list [sign_point a 0.105 0.095 0.104 0.096]]] pass
} -result 1

test sign-opposite {opposite sign where the direct asymmetry is 10%} -body {
    set outcome [cap_unseen::sign_check [list [sign_point a 0.105 0.095 0.104 0.096] \
        [sign_point b 0.095 0.105 0.100 0.098]]]
    list [dict get $outcome pass] [dict get $outcome counted] [dict get $outcome wrong]
} -result {0 2 b}

test sign-flat-project {project gives equal values where the direct asymmetry is 10%} -body {
    dict get [cap_unseen::sign_check [list [sign_point a 0.105 0.095 0.1 0.1]]] pass
} -result 0

test sign-no-asymmetric-point {a pin with no point past 2% fails} -body {
    set outcome [cap_unseen::sign_check [list [sign_point a 0.1009 0.0991 0.1009 0.0991] \
        [sign_point b 0.0991 0.1009 0.0991 0.1009]]]
    list [dict get $outcome pass] [dict get $outcome counted]
} -result {0 0}

test sign-below-limit-ignored {an opposite sign below 2% does not fail} -body {
    dict get [cap_unseen::sign_check [list [sign_point a 0.105 0.095 0.104 0.096] \
        [sign_point b 0.1009 0.0991 0.0991 0.1009]]] pass
} -result 1

test sign-limit {one point at 1.98% fails as no asymmetric point, at 2.02% it passes} -body {
    set below [cap_unseen::sign_check [list [sign_point a 0.10099 0.09901 0.10099 0.09901]]]
    set above [cap_unseen::sign_check [list [sign_point a 0.10101 0.09899 0.10101 0.09899]]]
    list [dict get $below pass] [string match "no asymmetric point*" [dict get $below summary]] \
        [dict get $above pass] [dict get $above counted]
} -result {0 1 1 1}

# Input files

test grid-good {nine points per edge read, threshold in pF} -body {
    set grid [cap_unseen::read_grid $good_grid]
    list [dict size [dict get $grid OE_N rise]] [format %.3f [dict get $grid OE_N fall {1.5 2} threshold]]
} -result {9 0.032}

test grid-missing {a missing grid.csv fails} -body {
    cap_unseen::read_grid [file join [temporaryDirectory] no_such_grid.csv]
} -returnCodes error -match glob -result {cap_unseen: grid.csv */no_such_grid.csv is missing or unreadable}

test grid-short-line {a line with a field missing fails} -body {
    set lines [concat [list $grid_header] [grid_lines OE_N $rise_values $fall_values]]
    lset lines 3 [join [lrange [split [lindex $lines 3] ,] 0 end-1] ,]
    cap_unseen::read_grid [makeFile [join $lines \n] short.csv]
} -returnCodes error -match glob -result {cap_unseen: */short.csv line 4 has 10 fields, expected 11}

test grid-garbled-number {a threshold that is not a number fails} -body {
    set lines [concat [list $grid_header] [grid_lines OE_N $rise_values $fall_values]]
    lset lines 5 [string map {e-14 x-14} [lindex $lines 5]]
    cap_unseen::read_grid [makeFile [join $lines \n] garbled.csv]
} -returnCodes error -match glob -result {cap_unseen: */garbled.csv line 6: threshold_f "*x-14" is not a number}

test grid-repeated-point {a point given twice fails} -body {
    set lines [concat [list $grid_header] [grid_lines OE_N $rise_values $fall_values]]
    lappend lines [lindex $lines 1]
    cap_unseen::read_grid [makeFile [join $lines \n] repeated.csv]
} -returnCodes error -match glob -result {cap_unseen: */repeated.csv line 20 repeats OE_N rise at 0.01 ns swing 0}

test grid-missing-point {an edge with a grid point missing fails} -body {
    set lines [concat [list $grid_header] [lrange [grid_lines OE_N $rise_values $fall_values] 0 end-1]]
    cap_unseen::edge_grid [cap_unseen::read_grid [makeFile [join $lines \n] partial.csv]] OE_N fall
} -returnCodes error -result {cap_unseen: grid.csv has no OE_N fall at 1.5 ns swing 2}

test grid-absent-pin {a pin absent from grid.csv fails} -body {
    cap_unseen::pin_plan [cap_unseen::read_grid $good_grid] OUT
} -returnCodes error -result {cap_unseen: pin OUT is not in grid.csv}

test liberty-good {capacitances and ranges read in pF, every pin listed} -body {
    set pins [cap_unseen::read_liberty $good_liberty]
    list [dict keys $pins] [dict get $pins OE_N rise_capacitance] [dict get $pins OE_N fall_capacitance_range] \
        [dict get $pins IN]
} -result {{OE_N OUT IN} 0.033 {0.032 0.04} {}}

test liberty-missing {a missing Liberty fails} -body {
    cap_unseen::read_liberty [file join [temporaryDirectory] no_such.lib]
} -returnCodes error -match glob -result {cap_unseen: Liberty */no_such.lib is missing or unreadable}

test liberty-garbled {a garbled range fails} -body {
    cap_unseen::read_liberty [makeFile [string map {"(0.030, 0.038)" "(0.030, 0.0x8)"} $liberty_text] garbled.lib]
} -returnCodes error -match glob -result {orcap: */garbled.lib: pin OE_N rise_capacitance_range "0.0x8" is not a number}

test liberty-one-ended-range {a range with one value fails} -body {
    cap_unseen::read_liberty [makeFile [string map {"(0.032, 0.040)" "(0.032)"} $liberty_text] one_ended.lib]
} -returnCodes error -match glob -result {*fall_capacitance_range*needs two values, got (0.032)}

test liberty-no-pin-values {a pin without values is listed with none} -body {
    set pins [cap_unseen::read_liberty [file join $cases no_out_values.lib]]
    list [dict size [dict get $pins OE_N]] [dict get $pins OUT]
} -result {5 {}}

test liberty-no-range {a pin without one range lacks just that attribute} -body {
    dict keys [dict get [cap_unseen::read_liberty [file join $cases no_fall_range.lib]] OE_N]
} -result {capacitance rise_capacitance fall_capacitance rise_capacitance_range}

# Direct run logs

set clean_log "Circuit: * session0\nNo. of Data Rows : 612\nREFERENCE 0 1e-10 -9e-13 -1.8e-12 0 9e-13 1.8e-12 0 4.29333E-08\n1797716519.146402673\nREFERENCE 1 -1e-12 9e-13 1.8e-12 0 -9e-13 -1.8e-12 0 4.29333E-08\nREFERENCE done\n"

test log-good {two results and the end marker} -body {
    reference::parse_log $clean_log 2
} -result {0 {1e-10 -9e-13 -1.8e-12 0 9e-13 1.8e-12 0 4.29333E-08} 1 {-1e-12 9e-13 1.8e-12 0 -9e-13 -1.8e-12 0 4.29333E-08}}

test log-after-progress {a result glued to a progress line is read from its marker} -body {
    reference::parse_log " Reference value :  7.25167e-09REFERENCE 0 1 2 3 4 5 6 7 8\nREFERENCE done\n" 1
} -result {0 {1 2 3 4 5 6 7 8}}

test log-failed-meas {a failed measurement fails the session} -body {
    reference::parse_log "$clean_log meas tran qmid integ i(vpad) from=2e-09 to=2.6e-09 failed!\n" 2
} -returnCodes error -match glob -result {reference: ngspice reported: * failed!}

test log-timestep {a timestep too small fails the session} -body {
    reference::parse_log "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\n$clean_log" 2
} -returnCodes error -match glob -result {reference: ngspice reported: doAnalyses: TRAN:  Timestep too small*}

test log-missing-result {a point without its result fails the session} -body {
    reference::parse_log $clean_log 3
} -returnCodes error -result {reference: ngspice log has no result for point 2}

test log-garbled {a result that is not a number fails the session} -body {
    reference::parse_log "REFERENCE 0 1e-10 -9e-13 nan? 0 1 2 0 7e-09\nREFERENCE done\n" 1
} -returnCodes error -result {reference: ngspice reported: unparsed result line: REFERENCE 0 1e-10 -9e-13 nan? 0 1 2 0 7e-09}

test log-empty {an empty log fails the session} -body {
    reference::parse_log "" 1
} -returnCodes error -result {reference: ngspice log has no end marker}

test deck-dc-windows {DC currents are averaged over 2 ns that end 0.5 ns before each edge and the stop} -body {
    lassign [reference::pair_times 0.01] ramp rise fall stop
    set block [reference::run_block 0 {OE_N 0.01 0} {OE_N}]
    set windows {}
    foreach name {idcr idcf idce} {
        if {![regexp "meas tran $name avg i\\(voe_n\\) from=(\\S+) to=(\\S+)" $block -> from to]} {
            error "no averaged $name in the block"
        }
        lappend windows [format "%.3f %.3f" [expr {($from - $to) * 1e9}] [expr {($to) * 1e9}]]
    }
    list $windows [lmap edge [list $rise $fall $stop] {format "%.3f" [expr {$edge * 1e9 - 0.5}]}]
} -result {{{-2.000 19.900} {-2.000 29.917} {-2.000 39.933}} {19.900 29.917 39.933}}

# Pair stop time of a slew: two moves and settles, then two ramps and holds
proc pair_stop {slew} {
    lindex [reference::pair_times $slew] 3
}

test evaluate-capacitor {1 pF on both edges of a 1.8 V swing} -body {
    set pair [reference::evaluate {OE_N 0.76 {0.0 1.8}} [list 0 -0.9e-12 -1.8e-12 0 0.9e-12 1.8e-12 0 [pair_stop 0.76]]]
    lmap value [list [dict get $pair rise threshold] [dict get $pair rise full] \
        [dict get $pair fall threshold] [dict get $pair fall full]] {
        format %.4g $value
    }
} -result {1e-12 1e-12 1e-12 1e-12}

test evaluate-dc {the DC current is taken out over the elapsed time} -body {
    # 1 mA into the pin before the rising edge, over half of a 1 ns ramp and
    # over the ramp and the 10 ns hold
    set pair [reference::evaluate {OE_N 0.6 {0.0 1.0}} [list -1e-3 -1.5e-12 -12e-12 -1e-3 0.5e-12 1e-12 0 [pair_stop 0.6]]]
    lmap key {threshold full} {format %.4g [dict get $pair rise $key]}
} -result {2e-12 1e-12}

test evaluate-short-run {a run that stopped early fails} -body {
    reference::evaluate {OE_N 0.76 {0.0 1.8}} {0 -0.9e-12 -1.8e-12 0 0.9e-12 1.8e-12 0 5e-9}
} -returnCodes error -match glob -result {reference: pair * stopped at 5e-9 s instead of 4.29333*e-8 s}

# Sessions side by side

proc with_jobs {value script} {
    global env
    set saved [expr {[info exists env(ORCAP_JOBS)] ? [list $env(ORCAP_JOBS)] : {}}]
    if {$value eq "unset"} {
        unset -nocomplain env(ORCAP_JOBS)
    } else {
        set env(ORCAP_JOBS) $value
    }
    set code [catch {uplevel 1 $script} result]
    if {[llength $saved] > 0} {
        set env(ORCAP_JOBS) [lindex $saved 0]
    } else {
        unset -nocomplain env(ORCAP_JOBS)
    }
    return -code $code $result
}

test jobs-default {two sessions without ORCAP_JOBS} -body {
    with_jobs unset {reference::jobs}
} -result 2

test jobs-set {ORCAP_JOBS sets the count, past two} -body {
    list [with_jobs 1 {reference::jobs}] [with_jobs 8 {reference::jobs}]
} -result {1 8}

test jobs-garbled {a count that is not a positive integer fails} -body {
    lmap value {0 -1 two 2.5 " 2" "" 0x4} {
        with_jobs $value {catch {reference::jobs}}
    }
} -result {1 1 1 1 1 1 1}

test jobs-message {a garbled count names the variable} -body {
    with_jobs two {reference::jobs}
} -returnCodes error -result {reference: ORCAP_JOBS "two" must be a positive integer, the number of ngspice sessions run side by side}

test jobs-measure {the direct runs refuse a garbled count before any session starts} -body {
    with_jobs x {reference::ngspice_measure {{OE_N rise 0.76 0}}}
} -returnCodes error -match glob -result {reference: ORCAP_JOBS "x" *}

test jobs-workers {-workers past two is taken, and a garbled one refused} -body {
    reference::ngspice_measure {{OE_N rise 0.76 0}} -workers 0
} -returnCodes error -result {reference: -workers "0" must be a positive integer}

test jobs-main {a garbled ORCAP_JOBS fails the run} -body {
    with_jobs 2x {cap_unseen::main [list $good_liberty $good_grid]}
} -output "FAIL ORCAP_JOBS: reference: ORCAP_JOBS \"2x\" *cap_unseen: 0 passed, 1 failed*" -match glob -result 1

# Whole run on direct values from the table

test main-clean {direct values that agree pass both parts of both pins, from one call of the direct runs} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    list [run_main [list $good_liberty $two_pin_grid] [table_from_grid $grid {OE_N OUT}]] $measure_calls
} -output "*PASS OE_N unseen rise 0.38 ns swing 0: Liberty rise_capacitance_range 30.00 to 38.00 fF, direct 34.00 fF (rise 50% value), error +0.00 fF, limit 10.00 fF*PASS OE_N unseen fall 0.76 ns 0.436364 to 1.8 V: *PASS OE_N unseen fall full 1.13 ns swing 0: Liberty 35.00 fF, direct 35.00 fF (fall full value), error +0.00 fF, limit 10.00 fF*  OE_N unseen worst: *  OUT unseen worst: *cap_unseen: 81 passed, 0 failed*" -match glob -result {{0 0} 52}

test main-unseen-range {an unseen 50% value past the widened range fails} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    # 49 fF is 11 fF above the rise range, and 47.9 fF 9.9 fF above it
    set table [table_from_grid $grid OE_N {{OE_N rise 0.76 {0.436364 1.8}} {threshold 49}
        {OE_N rise 0.76 {0 1.36364}} {threshold 47.9}}]
    run_main [list $good_liberty $two_pin_grid -pins OE_N] $table
} -output "*PASS OE_N unseen rise 0.76 ns 0 to 1.36364 V: Liberty rise_capacitance_range 30.00 to 38.00 fF, direct 47.90 fF (rise 50% value), error -9.90 fF*FAIL OE_N unseen rise 0.76 ns 0.436364 to 1.8 V: Liberty rise_capacitance_range 30.00 to 38.00 fF, direct 49.00 fF (rise 50% value), error -11.00 fF, limit 10.00 fF*  OE_N unseen worst: unseen rise 0.76 ns 0.436364 to 1.8 V, error -11.00 fF*" -match glob -result {1 1}

test main-unseen-below {an unseen 50% value below the widened range fails} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    set table [table_from_grid $grid OE_N {{OE_N fall 0.38 0} {threshold 21.9}}]
    run_main [list $good_liberty $two_pin_grid -pins OE_N] $table
} -output "*FAIL OE_N unseen fall 0.38 ns swing 0: Liberty fall_capacitance_range 32.00 to 40.00 fF, direct 21.90 fF (fall 50% value), error +10.10 fF, limit 10.00 fF*" -match glob -result {1 1}

test main-unseen-full {an unseen full value away from capacitance fails} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    set table [table_from_grid $grid OE_N {{OE_N fall 1.13 0} {full 45.1} {OE_N rise 1.13 0} {full 44.9}}]
    run_main [list $good_liberty $two_pin_grid -pins OE_N] $table
} -output "*PASS OE_N unseen rise full 1.13 ns swing 0: Liberty 35.00 fF, direct 44.90 fF*FAIL OE_N unseen fall full 1.13 ns swing 0: Liberty 35.00 fF, direct 45.10 fF (fall full value), error -10.10 fF, limit 10.00 fF*" -match glob -result {1 1}

test main-pin-without-values {a grid pin that the Liberty gives no values fails on every attribute} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    set output [with_output {run_main [list [file join $cases no_out_values.lib] $two_pin_grid] \
        [table_from_grid $grid {OE_N OUT}]}]
    list [lindex $output 0] [count_lines "FAIL OUT *" [lindex $output 1]] \
        [count_lines "FAIL OE_N *" [lindex $output 1]] \
        [lmap attribute {capacitance rise_capacitance fall_capacitance rise_capacitance_range fall_capacitance_range} {
            count_lines "FAIL OUT $attribute: missing from the Liberty" [lindex $output 1]
        }]
} -result {{1 24} 24 0 {1 1 1 1 1}}

test main-pin-without-values-pins {a -pins name without values fails though the run leaves it out} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    set output [with_output {run_main [list [file join $cases no_out_values.lib] $two_pin_grid -pins OE_N] \
        [table_from_grid $grid OE_N]}]
    list [lindex $output 0] [count_lines "FAIL OUT *_range: *" [lindex $output 1]]
} -result {{1 5} 2}

test main-missing-range {a Liberty that lacks one range fails on that attribute and its checks} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    set output [with_output {run_main [list [file join $cases no_fall_range.lib] $two_pin_grid] \
        [table_from_grid $grid {OE_N OUT}]}]
    list [lindex $output 0] [lsearch -all -inline -glob [split [lindex $output 1] \n] FAIL*]
} -result {{1 7} {{FAIL OE_N fall_capacitance_range: missing from the Liberty} {FAIL OE_N fall_capacitance_range least: not compared, the Liberty gives no fall_capacitance_range for this pin} {FAIL OE_N fall_capacitance_range greatest: not compared, the Liberty gives no fall_capacitance_range for this pin} {FAIL OE_N unseen fall 0.38 ns swing 0: not compared, the Liberty gives no fall_capacitance_range for this pin} {FAIL OE_N unseen fall 1.13 ns swing 0: not compared, the Liberty gives no fall_capacitance_range for this pin} {FAIL OE_N unseen fall 0.76 ns 0 to 1.36364 V: not compared, the Liberty gives no fall_capacitance_range for this pin} {FAIL OE_N unseen fall 0.76 ns 0.436364 to 1.8 V: not compared, the Liberty gives no fall_capacitance_range for this pin}}}

test main-missing-direct {a direct value missing from the runs fails the pin} -body {
    set grid [cap_unseen::read_grid $good_grid]
    set direct [table_from_grid $grid OE_N]
    dict unset direct {OE_N fall 1.13 0}
    set cap_unseen::failed 0
    set plan [cap_unseen::pin_plan $grid OE_N]
    cap_unseen::check_unseen OE_N [dict get [cap_unseen::read_liberty $good_liberty] OE_N] $plan $direct
} -returnCodes error -output "*PASS OE_N unseen rise 1.13 ns swing 0: *" -match glob \
    -result {cap_unseen: no direct run of OE_N fall at 1.13 ns swing 0}

test main-absent-pin {a Liberty pin absent from grid.csv fails the run} -body {
    set lines [concat [list $grid_header] [grid_lines OUT $rise_values $fall_values]]
    set other [makeFile [join $lines \n] other.csv]
    run_main [list [file join $cases no_out_values.lib] $other] {}
} -output "*FAIL OUT capacitance: missing from the Liberty*FAIL grid.csv pins: no grid points for Liberty pins OE_N*FAIL OE_N plan: *FAIL direct runs: reference: the table has no direct value for *" -match glob -result {1 8}

test main-missing-liberty {a missing Liberty fails the run} -body {
    cap_unseen::main [list [file join [temporaryDirectory] no_such.lib] $good_grid]
} -output "*FAIL Liberty: *cap_unseen: 0 passed, 1 failed*" -match glob -result 1

test main-missing-grid {a missing grid.csv fails the run} -body {
    cap_unseen::main [list $good_liberty [file join [temporaryDirectory] no_such_grid.csv]]
} -output "*FAIL grid.csv: *cap_unseen: 0 passed, 1 failed*" -match glob -result 1

test main-unknown-pin {-pins names without values fail on every attribute} -body {
    # IN is in the case Liberty without values, SLOW is not in it at all
    run_main [list $good_liberty $two_pin_grid -pins {IN SLOW}] {}
} -output "*FAIL IN capacitance: missing from the Liberty*FAIL IN fall_capacitance_range: missing from the Liberty*FAIL SLOW capacitance: the Liberty has no pin SLOW*FAIL IN plan: cap_unseen: pin IN is not in grid.csv*FAIL SLOW plan: *FAIL direct runs: no pin left to run*" -match glob -result {1 13}

# Corners

test main-corner-folder {the default corner keeps the session folders, another corner gets its own} -body {
    set grid [cap_unseen::read_grid $two_pin_grid]
    set table [table_from_grid $grid {OE_N OUT}]
    set hot [makeFile [string map {"nom_temperature : 25;" "nom_temperature : 100;"} \
        [read [set channel [open $good_liberty r]]][close $channel]] hot.lib]
    set default [lindex [with_output {run_main [list $good_liberty $two_pin_grid] $table}] 0]
    set default_options $measure_options
    set other [lindex [with_output {run_main [list $hot $two_pin_grid -corner tt_100C_1v80_3v30] $table}] 0]
    set other_options $measure_options
    set temperature $reference::temperature
    reference::set_corner tt_025C_1v80_3v30
    set jobs [reference::jobs]
    list $default [expr {$default_options eq "-workers $jobs"}] $other \
        [expr {$other_options eq "-workers $jobs -name session_tt_100C_1v80_3v30_"}] $temperature $reference::temperature
} -result {{0 0} 1 {0 0} 1 100 25}

test main-corner-temperature {a Liberty at another temperature than the corner fails} -body {
    set result [run_main [list $good_liberty $two_pin_grid -corner tt_n40C_1v80_3v30] {}]
    reference::set_corner tt_025C_1v80_3v30
    set result
} -output "FAIL Liberty: cap_unseen: * has nom_temperature 25 C, the corner asks for -40 C\ncap_unseen: 0 passed, 1 failed\n" -match glob -result {1 1}

test main-corner-text {a corner whose temperature is text fails} -body {
    run_main [list $good_liberty $two_pin_grid -corner tt_warmC_1v80_3v30] {}
} -output "FAIL corner: reference: corner \"tt_warmC_1v80_3v30\" must read like *\ncap_unseen: 0 passed, 1 failed\n" -match glob -result {1 1}

test main-corner-no-name {-corner without a name fails} -body {
    cap_unseen::main [list $good_liberty $two_pin_grid -corner]
} -output "FAIL arguments: cap_unseen: -corner needs a corner name such as tt_025C_1v80_3v30; *" -match glob -result 1

test main-no-files {a run without files fails} -body {
    cap_unseen::main {}
} -output "*FAIL arguments: *" -match glob -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
