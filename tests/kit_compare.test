package require tcltest; namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here kit_compare.tcl]
namespace path orcap::kit_compare

set cases [file join $here cases kit_compare]
set ours [file join $cases ours.lib]
set kit_dir [file join $cases kit]
set kit [file join $kit_dir small_pad_tt_025C_1v80_3v30.lib]
set garbled [file join $cases garbled.lib]
set garbled_corner [file join $cases garbled_corner.lib]
set ours_ss [file join $cases ours_ss_n40C.lib]
set kit_ss [file join $kit_dir small_pad_ss_ss_n40C_1v60_1v65.lib]
set ours_cold [file join $cases ours_tt_n40C.lib]
set sample [file join [file dirname $here] samples sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib]
set script [file join $here kit_compare.tcl]

# Scratch files go outside the repository
set scratch_root /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch_root $env(TMPDIR)
}
set scratch [file join $scratch_root kit_compare_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Variants of our small Liberty in the test folder
proc variant {name pairs} {
    set channel [open $::ours r]
    set text [read $channel]
    close $channel
    makeFile [string map $pairs $text] $name
}

# Run the gate as a program; returns the exit status and the summary line
proc run_script {args} {
    set status 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    list $status [lindex [regexp -all -inline -line {^kit_compare: \d+ passed, \d+ failed$} $output] end]
}

# Median
test median-odd {odd count takes the middle value} -body {
    median {0.3 0.1 0.2}
} -result 0.2

test median-even {even count takes the mean of the two middle values} -body {
    median {0.4 0.1 0.3 0.2}
} -result 0.25

test median-order {unequal values in either order give one median} -body {
    list [median {0.1 0.3}] [median {0.3 0.1}] [median {0.05 0.7 0.2 0.4 0.9}] [median {0.9 0.4 0.2 0.7 0.05}]
} -result {0.2 0.2 0.4 0.4}

test median-empty {no values is an error} -body {
    median {}
} -returnCodes error -result "orcap: median: values must hold at least one number, got an empty list"

test median-text {a word among the values is an error} -body {
    median {0.1 about 0.3}
} -returnCodes error -result "orcap: median: values must be a list of decimal numbers, got \"about\""

# Limit
test limit-under {median just under 25 % passes} -body {
    set middle [median_size {0.10 -0.2499 0.40}]
    list $middle [within_limit $middle 0.25]
} -result {0.2499 1}

test limit-over {median just over 25 % fails} -body {
    set middle [median_size {0.10 -0.2501 0.40}]
    list $middle [within_limit $middle 0.25]
} -result {0.2501 0}

test limit-edge {a median of exactly 25 % passes} -body {
    within_limit 0.25 0.25
} -result 1

test limit-negative {negative differences count by their size} -body {
    set middle [median_size {-0.5 -0.4 0.01}]
    list $middle [within_limit $middle 0.25]
} -result {0.4 0}

test limit-argument {a negative limit is refused} -body {
    within_limit 0.1 -0.25
} -returnCodes error -result "orcap: within_limit: limit must be a decimal number of at least 0, got \"-0.25\""

# Relative difference
test difference-sign {ours above the kit is positive} -body {
    list [relative_difference 30 24] [relative_difference 28 32]
} -result {0.25 -0.125}

test difference-zero-kit {a kit value of zero is refused} -body {
    relative_difference 30 0
} -returnCodes error -result "orcap: relative_difference: kit must be a positive decimal number, got \"0\""

# Histogram
test histogram-bins {hand case with an empty bin in the middle} -body {
    histogram {-0.15 -0.05 0.02 0.04 0.31}
} -result {{-20..-10 1} {-10..0 1} {0..10 2} {10..20 0} {20..30 0} {30..40 1}}

test histogram-edges {a value on an edge counts in the bin above it} -body {
    list [histogram {0.3}] [histogram {-0.1}] [histogram {0.0}] [histogram {0.29999999999999993}]
} -result {{{30..40 1}} {{-10..0 1}} {{0..10 1}} {{30..40 1}}}

test histogram-open {values past 100 % share one open bin on each side} -body {
    list [histogram {999.0 1.0}] [histogram {-1.5}]
} -result {{{100.. 2}} {{..-100 1}}}

test histogram-lines {bins print as label and bar} -body {
    histogram_lines {{-20..-10 3} {-10..0 0} {0..10 1}}
} -result {{-20..-10 | ###} {  -10..0 |} {   0..10 | #}}

# Corner and kit file
test corner-ours {corner of our small Liberty} -body {
    corner $ours
} -result {cell small_pad name tt_025C_1v80_3v30 process tt temperature 25 voltages {1.8 3.3}}

test corner-kit-form {a corner name in the kit's form} -body {
    corner_fields ss_ss_1p60v_x_1p65v_n40C
} -result {process ss temperature -40 voltages {1.6 1.65}}

test corner-garbled {a letter O for the zero in the corner name fails} -body {
    corner $garbled_corner
} -returnCodes error -match glob -result "orcap: *garbled_corner.lib: operating_conditions tt_O25C_1v80_3v30: corner name \"tt_O25C_1v80_3v30\" is not of the form tt_025C_1v80_3v30 or tt_tt_1p80v_x_3p30v_025C"

test corner-name-temperature {a corner name at -40 C over a temperature of 25 C fails} -setup {
    set file [variant named_n40C.lib {tt_025C_1v80_3v30 tt_n40C_1v80_3v30}]
} -body {
    corner $file
} -cleanup {
    removeFile named_n40C.lib
} -returnCodes error -match glob -result "orcap: *named_n40C.lib: operating_conditions tt_n40C_1v80_3v30 names -40 C but gives temperature 25"

test corner-name-voltage {a corner name at VDDIO 1.65 V over a voltage_map of 3.3 V fails} -setup {
    set file [variant named_1v65.lib {tt_025C_1v80_3v30 tt_025C_1v80_1v65}]
} -body {
    corner $file
} -cleanup {
    removeFile named_1v65.lib
} -returnCodes error -match glob -result "orcap: *named_1v65.lib: operating_conditions tt_025C_1v80_1v65 names VDDIO 1.65 V but voltage_map gives 3.3 V"

test kit-file-found {same corner finds the kit-like file} -body {
    set match [kit_file $kit_dir [corner $ours]]
    list [expr {[dict get $match file] eq $kit}] [llength [dict get $match shipped]]
} -result {1 1}

test kit-file-other-corner {a corner at -40 C, VCCD 1.6 V and VDDIO 1.65 V finds its own file} -body {
    expr {[dict get [kit_file $kit_dir [corner $ours_ss]] file] eq $kit_ss}
} -result 1

test kit-file-temperature {a kit file at another temperature does not count, and is listed} -body {
    set match [kit_file $kit_dir {cell small_pad process tt temperature 30 voltages {1.8 3.3}}]
    list [dict get $match file] [expr {[dict get $match shipped] eq [list [list 25 $kit]]}]
} -result {{} 1}

test kit-file-process {no kit file at the ss corner} -body {
    kit_file $kit_dir {cell small_pad process ss temperature 25 voltages {1.8 3.3}}
} -returnCodes error -match glob -result "orcap: missing Liberty corner for cell small_pad: *"

test kit-file-cell {a cell the kit does not ship} -body {
    kit_file $kit_dir {cell nokit_pad process tt temperature 25 voltages {1.8 3.3}}
} -returnCodes error -match glob -result "orcap: no kit Liberty for cell nokit_pad in *"

# Hand-calculated comparison: ours 0.0300 pf = 30 fF against 24 ff gives
# (30 - 24) / 24 = +25 %; rise 0.0280 pf = 28 fF against 32 ff gives -12.5 %.
test compare-hand {pf against ff, sign and the unmatched fall value} -body {
    set result [compare $ours $kit small_pad]
    list [dict get $result rows] [dict get $result unmatched]
} -result {{{PAD capacitance 30.0 24.0 0.25} {PAD rise_capacitance 28.0 32.0 -0.125}} {{PAD fall_capacitance}}}

test compare-no-capacitance {a Liberty with no pin capacitance fails} -setup {
    set file [variant bare.lib {"capacitance : 0.0300 ;" "" "rise_capacitance : 0.0280 ;" "" "fall_capacitance : 0.0320 ;" ""}]
} -body {
    compare $file $kit small_pad
} -cleanup {
    removeFile bare.lib
} -returnCodes error -match glob -result "orcap: *bare.lib: no pin of cell small_pad has a capacitance"

test compare-not-a-number {a non-numeric capacitance fails} -setup {
    set file [variant word.lib {"capacitance : 0.0300" "capacitance : 0.03O0"}]
} -body {
    compare $file $kit small_pad
} -cleanup {
    removeFile word.lib
} -returnCodes error -match glob -result "orcap: *word.lib: pin PAD capacitance \"0.03O0\" is not a number"

test compare-nothing-common {no value in common with the kit fails} -setup {
    set file [variant sense.lib {"pin (PAD)" "pin (SENSE)"}]
} -body {
    compare $file $kit small_pad
} -cleanup {
    removeFile sense.lib
} -returnCodes error -match glob -result "orcap: *sense.lib: no pin capacitance of cell small_pad has a value in the kit file *"

test compare-unit {a load unit other than pf or ff fails} -setup {
    set file [variant picofarad.lib {"(1, pf)" "(1, nf)"}]
} -body {
    compare $file $kit small_pad
} -cleanup {
    removeFile picofarad.lib
} -returnCodes error -match glob -result "orcap: *picofarad.lib: capacitive_load_unit unit \"nf\" is not one of pf, ff"

# Whole gate
test gate-pass {small pad passes with a median of 18.75 % and writes the report} -setup {
    set report [file join [temporaryDirectory] kit_compare.md]
    file delete -force $report
} -body {
    set counts [gate $ours $report $kit_dir]
    set channel [open $report r]
    set text [read $channel]
    close $channel
    list $counts [string match "# Kit comparison of small_pad pin capacitance\n*" $text] \
        [string match "*| PAD | capacitance | 30.000 | 24.000 | +25.00 |*" $text] \
        [string match "*| PAD | rise_capacitance | 28.000 | 32.000 | -12.50 |*" $text] \
        [string match "*18.75 % against a limit of 25.00 %: **pass***" $text] \
        [string match "*```text\n*-20..-10 | #\n*20..30 | #\n```*" $text] \
        [glob -nocomplain -directory [temporaryDirectory] kit_compare.md.*]
} -cleanup {
    file delete -force $report
} -match glob -output "*median |difference| 18.75 %, limit 25.00 %: PASS*" -result {{1 0} 1 1 1 1 1 {}}

# Hand-calculated comparison at ss, -40 C: 30 fF against 25 fF gives +20 %,
# 28 fF against 35 fF gives -20 %, so the median is 20 %.
test gate-other-corner {a corner with a kit Liberty other than tt at 25 C compares} -body {
    gate $ours_ss "" $kit_dir
} -match glob -output "*small_pad at ss, -40 C, VCCD 1.6 V, VDDIO 1.65 V*PAD*capacitance*30.000*25.000*+20.00*rise_capacitance*28.000*35.000*-20.00*median |difference| 20.00 %, limit 25.00 %: PASS*" -result {1 0}

test gate-no-kit-corner {a corner where the kit ships no Liberty is reported and passes without a median} -setup {
    set report [file join [temporaryDirectory] kit_compare_cold.md]
    file delete -force $report
} -body {
    set counts [gate $ours_cold $report $kit_dir]
    set channel [open $report r]
    set text [read $channel]
    close $channel
    list $counts \
        [string match "*The kit ships no Liberty of small_pad at tt_n40C_1v80_3v30 (tt, -40 C, VCCD 1.8 V, VDDIO 3.3 V), so nothing is compared.*" $text] \
        [string match "*At tt, VCCD 1.8 V, VDDIO 3.3 V the kit ships 25 C (small_pad_tt_025C_1v80_3v30.lib).*" $text] \
        [string match "*Result: \\*\\*not compared\\*\\*.*" $text] [string match "*median*" $text]
} -cleanup {
    file delete -force $report
} -match glob -output "*kit_compare: the kit ships no Liberty of small_pad at tt_n40C_1v80_3v30*nothing is compared\nkit_compare: at tt, VCCD 1.8 V, VDDIO 3.3 V the kit ships 25 C (small_pad_tt_025C_1v80_3v30.lib)\n*" -result {{1 0} 1 1 1 0}

test gate-garbled-corner {a garbled corner name fails the gate} -body {
    gate $garbled_corner "" $kit_dir
} -match glob -output "kit_compare: error: orcap: *garbled_corner.lib: operating_conditions tt_O25C_1v80_3v30: corner name*" -result {0 2}

test gate-garbled {a garbled Liberty fails the gate and counts the error} -body {
    gate $garbled "" $kit_dir
} -match glob -output "kit_compare: error: orcap: *garbled.lib line *: unbalanced braces*" -result {0 2}

test gate-no-kit-folder {no PDK_ROOT fails the gate} -body {
    gate $ours "" ""
} -match glob -output "*PDK_ROOT is not set*" -result {0 2}

# Written values of every measured pin

set grid_text "pin,edge,slew_ns,swing\nPAD,rise,0.76,0\nPAD,fall,0.76,0\nOUT,rise,0.76,0"

test written-complete {a pin with all five values passes} -body {
    gate $ours "" $kit_dir PAD
} -match glob -output "kit_compare: PASS every measured pin carries its values (PAD)*" -result {2 0}

test written-pin-dropped {a measured pin without values fails once for each value} -body {
    gate $ours "" $kit_dir {PAD OUT}
} -match glob -output "*FAIL pin OUT has no capacitance*FAIL pin OUT has no fall_capacitance_range*" -result {1 5}

test written-range-dropped {a pin that lost one range fails} -setup {
    set file [variant no_range.lib {"rise_capacitance_range (0.0270, 0.0310) ;" ""}]
} -body {
    gate $file "" $kit_dir PAD
} -cleanup {
    removeFile no_range.lib
} -match glob -output "kit_compare: FAIL pin PAD has no rise_capacitance_range*" -result {1 1}

test written-one-ended-range {a range with one value fails} -setup {
    set file [variant one_ended.lib {"(0.0300, 0.0340)" "(0.0300)"}]
} -body {
    gate $file "" $kit_dir PAD
} -cleanup {
    removeFile one_ended.lib
} -match glob -output "kit_compare: error: orcap: *one_ended.lib: pin PAD fall_capacitance_range needs two values, got (0.0300)*" -result {0 3}

test grid-pins {pins of grid.csv in their first order} -setup {
    set file [makeFile $grid_text grid.csv]
} -body {
    grid_pins $file
} -cleanup {
    removeFile grid.csv
} -result {PAD OUT}

test grid-pins-missing {a missing grid.csv fails} -body {
    grid_pins [file join $cases absent.csv]
} -returnCodes error -match glob -result "orcap: grid.csv */absent.csv is missing or unreadable"

test grid-pins-short {a grid line with a field missing fails} -setup {
    set file [makeFile "$grid_text\nOUT,fall,0.76" short.csv]
} -body {
    grid_pins $file
} -cleanup {
    removeFile short.csv
} -returnCodes error -match glob -result "orcap: */short.csv line 5 has 3 fields, expected 4"

test script-grid-pin-dropped {the program fails when a grid.csv pin of the gpiov2 sample has no values} -setup {
    set file [makeFile "pin,edge\nPAD,rise\nPAD_A_NOESD_H,rise" grid.csv]
    set sample [file join [file dirname $here] samples sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib]
} -body {
    run_script $sample -grid $file
} -cleanup {
    removeFile grid.csv
} -result {1 {kit_compare: 1 passed, 5 failed}}

test script-kit-corner {the program compares the gpiov2 sample with the kit at tt, 25 C} -body {
    run_script $sample
} -result {0 {kit_compare: 1 passed, 0 failed}}

test script-no-kit-corner {the program passes the gpiov2 sample renamed to -40 C, where the kit ships no Liberty} -setup {
    set channel [open $sample r]
    set text [read $channel]
    close $channel
    set file [makeFile [string map {tt_025C_1v80_3v30 tt_n40C_1v80_3v30 "temperature : 25;" "temperature : -40;"} $text] cold.lib]
} -body {
    set status 0
    if {[catch {exec tclsh $script $file 2>@1} output options]} {
        set status 1
    }
    list $status [llength [regexp -all -inline -line {^kit_compare: the kit ships no Liberty of sky130_fd_io__top_gpiov2 at tt_n40C_1v80_3v30 \(tt, -40 C, VCCD 1.8 V, VDDIO 3.3 V\), so nothing is compared$} $output]] \
        [llength [regexp -all -inline -line {^kit_compare: at tt, VCCD 1.8 V, VDDIO 3.3 V the kit ships 25 C \(sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib\)$} $output]] \
        [string match *median* $output] [lindex [split [string trim $output] \n] end]
} -cleanup {
    removeFile cold.lib
} -result {0 1 1 0 {kit_compare: 1 passed, 0 failed}}

test script-garbled-corner {the program fails on a garbled corner name} -body {
    run_script $garbled_corner
} -result {1 {kit_compare: 0 passed, 2 failed}}

test script-missing {the program fails on a missing Liberty} -body {
    run_script [file join $cases absent.lib]
} -result {1 {kit_compare: 0 passed, 2 failed}}

test script-garbled {the program fails on a garbled Liberty} -body {
    run_script $garbled
} -result {1 {kit_compare: 0 passed, 2 failed}}

test script-usage {an unknown option fails} -body {
    run_script $ours -limit 0.5
} -result {1 {kit_compare: 0 passed, 2 failed}}

test absent-extrapolated {a corner outside the kit's span says it is extrapolated, one inside does not} -body {
    set lines {}
    foreach temperature {125 -40} {
        set result [dict create corner [dict create cell small_pad name tt_x process tt \
            temperature $temperature voltages {1.8 3.3}] kit "" shipped {} span {-40 100} \
            compared 0 pass 1]
        lappend lines [llength [orcap::kit_compare::absent_lines $result]] \
            [string match "*125 C lies outside the -40 C to 100 C*extrapolated" \
                [lindex [orcap::kit_compare::absent_lines $result] end]]
    }
    set lines
} -result {3 1 2 0}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
