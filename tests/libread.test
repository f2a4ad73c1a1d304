package require tcltest; namespace import tcltest::*
source [file join [file dirname [info script]] .. tcl libread.tcl]

# Kit and case files
set kit_dir ""
if {[info exists env(PDK_ROOT)]} {
    set kit_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_io lib]
}
set gpio sky130_fd_io__top_gpiov2
set gpio_lib [file join $kit_dir ${gpio}_tt_tt_025C_1v80_3v30.lib]
set cases [file join [file dirname [file normalize [info script]]] cases libread]

# A missing PDK must fail the run, so the kit tests carry no constraint.
test kit-present {PDK_ROOT is set and the gpiov2 tt Liberty is readable} -body {
    expr {$kit_dir ne "" && [file readable $gpio_lib]}
} -result 1

# Kit header
test kit-header-thresholds {gpiov2 thresholds and load unit} -body {
    set header [orcap::libread::header $gpio_lib]
    set levels [dict get $header thresholds]
    list [dict get $levels input_threshold_pct_rise] [dict get $levels output_threshold_pct_fall] \
        [dict get $levels slew_lower_threshold_pct_rise] [dict get $levels slew_upper_threshold_pct_fall] \
        [dict get $header units capacitive_load_unit]
} -result {50 50 20 80 {1 pf}}

test kit-header-supplies {gpiov2 voltage map and operating conditions} -body {
    set header [orcap::libread::header $gpio_lib]
    set conditions [dict get $header operating_conditions]
    list [dict get $header voltage_map VDDIO] [dict get $header voltage_map VCCD] \
        [dict get $header nom_temperature] [dict size $conditions] \
        [dict get [lindex [dict values $conditions] 0] temperature]
} -result {3.3 1.8 25 1 25}

# Kit cell
test kit-cell-pins {gpiov2 PAD, DM[0], IN and VDDIO} -body {
    set cell [orcap::libread::cell $gpio_lib $gpio]
    set pins [dict get $cell pins]
    list [dict get $pins PAD direction] [dict get $pins PAD three_state] \
        [dict get $pins DM\[0\] direction] [dict get $pins DM\[0\] related_power_pin] \
        [dict get $pins IN direction] [dict get $cell pg_pins VDDIO pg_type]
} -result {inout OE_N input VCCD output primary_power}

test kit-cell-bus {gpiov2 DM bus} -body {
    dict get [orcap::libread::cell $gpio_lib $gpio] buses DM
} -result {bus_type sky130_fd_io__top_gpiov2_dm_bus from 2 to 0 downto true members {{DM[2]} {DM[1]} {DM[0]}}}

test kit-read-time {gpiov2 header and cell read in under two seconds} -body {
    set microseconds [lindex [time {
        orcap::libread::header $gpio_lib
        orcap::libread::cell $gpio_lib $gpio
    }] 0]
    expr {$microseconds < 2000000}
} -result 1

# Kit corners
test corners-gpiov2 {only gpiov2 files, nointpwr marked} -body {
    set corners [orcap::libread::kit_corners $kit_dir $gpio]
    set foreign {}
    set nointpwr 0
    foreach corner $corners {
        if {![string match ${gpio}_* [file tail [dict get $corner file]]]} {
            lappend foreign [dict get $corner file]
        }
        if {[dict get $corner suffix] eq "nointpwr"} {
            incr nointpwr
        }
    }
    list [llength $corners] $foreign $nointpwr
} -result {21 {} 2}

test corners-analog {single-process analog form} -body {
    set corners [orcap::libread::kit_corners $kit_dir sky130_fd_io__top_analog_pad]
    lmap corner $corners {
        if {[dict get $corner process] ne "tt"} continue
        list [dict get $corner temperature] [dict get $corner voltages]
    }
} -result {{25 {1.80 3.30}} {100 {1.80 3.30}}}

test find-tt-25 {tt at 25 C} -body {
    file tail [orcap::libread::find_kit_liberty $kit_dir $gpio tt 25 {1.80 3.30}]
} -result ${gpio}_tt_tt_025C_1v80_3v30.lib

test find-tt-cold {tt at -40 C falls back to the nearest temperature} -body {
    file tail [orcap::libread::find_kit_liberty $kit_dir $gpio tt -40 {1.80 3.30}]
} -result ${gpio}_tt_tt_025C_1v80_3v30.lib

test find-missing-corner {ff with 1.80/3.30 does not exist} -body {
    orcap::libread::find_kit_liberty $kit_dir $gpio ff 25 {1.80 3.30}
} -returnCodes error -match glob -result "orcap: missing Liberty corner for cell $gpio: *process ff with voltages {1.80 3.30}*"

test find-missing-folder {folder does not exist} -body {
    orcap::libread::find_kit_liberty [file join $cases nokit] $gpio tt 25 {1.80 3.30}
} -returnCodes error -match glob -result "orcap: kit Liberty folder * does not exist"

test find-unknown-cell {no Liberty for a made-up cell} -body {
    orcap::libread::find_kit_liberty $kit_dir nokit_pad tt 25 {1.80 3.30}
} -returnCodes error -match glob -result "orcap: no kit Liberty for cell nokit_pad in *"

test temperature-span {gpiov2 spans -40 to 100 C} -body {
    orcap::libread::temperature_span $kit_dir $gpio
} -result {-40 100}

# Header errors
test header-missing-file {file does not exist} -body {
    orcap::libread::header [file join $cases nokit.lib]
} -returnCodes error -match glob -result "orcap: Liberty */nokit.lib is missing or unreadable"

test header-garbled {operating_conditions never closed} -body {
    orcap::libread::header [file join $cases garbled_header.lib]
} -returnCodes error -match glob -result "orcap: */garbled_header.lib line 2: unbalanced braces, *"

test header-missing-threshold {input_threshold_pct_rise left out} -body {
    orcap::libread::header [file join $cases missing_threshold.lib]
} -returnCodes error -match glob -result "orcap: */missing_threshold.lib: library has no input_threshold_pct_rise"

test header-bad-number {threshold is a word} -body {
    orcap::libread::header [file join $cases bad_threshold.lib]
} -returnCodes error -match glob -result "orcap: */bad_threshold.lib: slew_upper_threshold_pct_rise \"eighty\" is not a number"

# Small library
test header-good {every header value of the small library} -body {
    orcap::libread::header [file join $cases good_header.lib]
} -result [dict create \
    library orcap_small \
    units [list time_unit 1ns voltage_unit 1V capacitive_load_unit [list 1000 ff]] \
    thresholds [list \
        input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
        slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10 \
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90 \
        slew_derate_from_library 0.5] \
    voltage_map [list VCCD 1.8 VDDIO 3.3 VSSIO 0] \
    nom_process 1 nom_temperature 25 nom_voltage 1.8 \
    operating_conditions [list typical [list process 1 temperature 25 voltage 1.8]] \
    default_operating_conditions typical \
    input_voltage [list CORE [list vil 0.54 vih 1.26 vimax 1.89 vimin -0.09]] \
    output_voltage {}]

test cell-good {bus members inherit from the bus group} -body {
    orcap::libread::cell [file join $cases good_header.lib] small_pad
} -result [dict create \
    area 100 \
    pins [list \
        SEL\[1\] [list direction input related_power_pin VCCD capacitance 0.002] \
        SEL\[0\] [list direction input related_power_pin VDDIO capacitance 0.003] \
        PAD [list direction inout three_state OE_N is_pad true capacitance 1.25]] \
    buses [list SEL [list bus_type sel_bus from 1 to 0 downto true members [list SEL\[1\] SEL\[0\]]]] \
    types [list sel_bus [list base_type array bit_width 2 bit_from 1 bit_to 0 downto true]] \
    pg_pins [list VDDIO [list voltage_name VDDIO pg_type primary_power]]]

# Variant of the small library with PAD ranges
proc range_case {name ranges} {
    global cases
    set channel [open [file join $cases good_header.lib] r]
    set text [read $channel]
    close $channel
    makeFile [string map [list "capacitance : 1.25 ;" "capacitance : 1.25 ; $ranges"] $text] $name
}

test cell-ranges {capacitance ranges are read as number pairs} -body {
    set file [range_case ranges.lib "rise_capacitance_range (1.2, 1.3) ; fall_capacitance_range (1.1, 1.25) ;"]
    set pad [dict get [orcap::libread::cell $file small_pad] pins PAD]
    list [dict get $pad rise_capacitance_range] [dict get $pad fall_capacitance_range]
} -cleanup {
    removeFile ranges.lib
} -result {{1.2 1.3} {1.1 1.25}}

test cell-range-one-value {a range with one value fails} -body {
    orcap::libread::cell [range_case one.lib "rise_capacitance_range (1.2) ;"] small_pad
} -cleanup {
    removeFile one.lib
} -returnCodes error -match glob -result "orcap: */one.lib: pin PAD rise_capacitance_range needs two values, got (1.2)"

test cell-range-word {a range with a word fails} -body {
    orcap::libread::cell [range_case word.lib "fall_capacitance_range (1.2, wide) ;"] small_pad
} -cleanup {
    removeFile word.lib
} -returnCodes error -match glob -result "orcap: */word.lib: pin PAD fall_capacitance_range \"wide\" is not a number"

test cell-missing {cell not in the file} -body {
    orcap::libread::cell [file join $cases good_header.lib] nokit_pad
} -returnCodes error -match glob -result "orcap: */good_header.lib: cell nokit_pad is not in the file"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
