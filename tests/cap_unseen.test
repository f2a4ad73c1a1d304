package require tcltest; namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] cap_unseen.tcl]

# Case files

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

set liberty_text {library (cap_unseen_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VCCHIB, 1.8);
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  cell (sky130_fd_io__top_gpiov2) {
    area : 1;
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      capacitance : 0.028;
      rise_capacitance : 0.029;
      fall_capacitance : 0.026;
      rise_capacitance_range (0.030, 0.038);
      fall_capacitance_range (0.032, 0.040);
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
    }
  }
}
}
set good_liberty [makeFile $liberty_text good.lib]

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

test plan-points {reference point, the four range ends and the diagonal, each once} -body {
    set plan [cap_unseen::pin_plan [cap_unseen::read_grid $good_grid] OE_N]
    list [dict get $plan rise_least] [dict get $plan rise_greatest] \
        [dict get $plan fall_least] [dict get $plan fall_greatest] [dict get $plan keys]
} -result {{0.01 0} {1.5 2} {1.5 2} {0.01 0} {{0.76 0} {0.01 0} {1.5 2} {0.76 1}}}

# Direct runs that equal grid.csv everywhere, in F, with one point moved
proc direct_from_grid {grid pin {moved {}} {factor 1.0}} {
    set direct [dict create]
    foreach edge {rise fall} {
        dict for {key entry} [dict get $grid $pin $edge] {
            lassign $key slew swing
            set scale [expr {[list $edge $key] eq $moved ? $factor : 1.0}]
            dict set direct [list $pin $edge $slew $swing] [dict create \
                threshold [expr {[dict get $entry threshold] * 1e-12 * $scale}] \
                full [expr {[dict get $entry full] * 1e-12}]]
        }
    }
    return $direct
}

test check-diagonal-row {a grid row that moved no range end still fails at its diagonal point} -body {
    set grid [cap_unseen::read_grid $good_grid]
    set plan [cap_unseen::pin_plan $grid OE_N]
    set entry [dict get [cap_unseen::read_liberty $good_liberty] OE_N]
    # the direct value at 0.76 ns swing 1 lies 40% above grid.csv there
    set direct [direct_from_grid $grid OE_N {rise {0.76 1}} 1.4]
    set cap_unseen::passed 0
    set cap_unseen::failed 0
    cap_unseen::check_pin OE_N $entry $grid $plan $direct
} -output "*PASS OE_N grid rise 0.01 ns swing 0: grid.csv *FAIL OE_N grid rise 0.76 ns swing 1: grid.csv *PASS OE_N grid fall 0.76 ns swing 1: grid.csv *" -match glob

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

test liberty-good {capacitances and ranges read in pF} -body {
    set pins [cap_unseen::read_liberty $good_liberty]
    list [dict keys $pins] [dict get $pins OE_N rise] [dict get $pins OE_N fall_range]
} -result {OE_N 0.029 {0.032 0.04}}

test liberty-missing {a missing Liberty fails} -body {
    cap_unseen::read_liberty [file join [temporaryDirectory] no_such.lib]
} -returnCodes error -match glob -result {cap_unseen: Liberty */no_such.lib is missing or unreadable}

test liberty-garbled {a garbled range fails} -body {
    cap_unseen::read_liberty [makeFile [string map {"(0.030, 0.038)" "(0.030, 0.0x8)"} $liberty_text] garbled.lib]
} -returnCodes error -match glob -result {orcap: */garbled.lib: pin OE_N rise_capacitance_range "0.0x8" is not a number}

test liberty-one-ended-range {a range with one value fails} -body {
    cap_unseen::read_liberty [makeFile [string map {"(0.032, 0.040)" "(0.032)"} $liberty_text] one_ended.lib]
} -returnCodes error -match glob -result {cap_unseen: */one_ended.lib: fall_capacitance_range of pin OE_N needs two values, got (0.032)}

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

# Whole run without ngspice

test main-absent-pin {a Liberty pin absent from grid.csv fails the run} -body {
    set lines [concat [list $grid_header] [grid_lines OUT $rise_values $fall_values]]
    set other [makeFile [join $lines \n] other.csv]
    set status [cap_unseen::main [list $good_liberty $other]]
    list $status $cap_unseen::failed
} -output "*FAIL grid.csv pins: no grid points for Liberty pins OE_N*FAIL OE_N plan: *" -match glob -result {1 3}

test main-missing-liberty {a missing Liberty fails the run} -body {
    cap_unseen::main [list [file join [temporaryDirectory] no_such.lib] $good_grid]
} -output "*FAIL Liberty: *cap_unseen: 0 passed, 1 failed*" -match glob -result 1

test main-unknown-pin {a -pins name with no capacitance fails} -body {
    set status [cap_unseen::main [list $good_liberty $good_grid -pins OUT]]
    list $status $cap_unseen::failed
} -output "*FAIL OUT plan: the Liberty gives this pin no capacitance*" -match glob -result {1 2}

test main-no-files {a run without files fails} -body {
    cap_unseen::main {}
} -output "*FAIL arguments: *" -match glob -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
