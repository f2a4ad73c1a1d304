package require tcltest; namespace import tcltest::*
source [file join [file dirname [info script]] .. orcap.tcl]

# orcap::pad writes under build/ of the working folder
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set gpio sky130_fd_io__top_gpiov2

# Build folder watch

proc build_files {{folder build}} {
    set paths {}
    foreach path [glob -nocomplain -directory $folder *] {
        lappend paths $path
        if {[file isdirectory $path] && [file type $path] ne "link"} {
            lappend paths {*}[build_files $path]
        }
    }
    return $paths
}

# Run a command that must fail: {code matched new-files}, with the message
# added when it does not match the pattern
proc fails_clean {pattern command} {
    set before [build_files]
    set code [catch {uplevel #0 $command} message]
    set new {}
    foreach path [build_files] {
        if {[lsearch -exact $before $path] < 0} {
            lappend new $path
        }
    }
    set result [list $code [string match $pattern $message] $new]
    if {![string match $pattern $message]} {
        lappend result $message
    }
    return $result
}

# orcap::pad errors

test pad-unknown-pad {unknown pad} -body {
    fails_clean "orcap: unknown pad 'sky130_fd_io__top_nopad' (known: $gpio)" \
        {orcap::pad sky130_fd_io__top_nopad -pin PAD}
} -result {1 1 {}}

test pad-unknown-pin {unknown pin} -body {
    fails_clean "orcap: 'NOPE' is not a characterised signal pin of $gpio (pins: PAD, *)" \
        [list orcap::pad $gpio -pin NOPE]
} -result {1 1 {}}

test pad-no-pin {pin not given} -body {
    fails_clean "orcap::pad: -pin is required" [list orcap::pad $gpio]
} -result {1 1 {}}

test pad-state-key {unknown state key} -body {
    fails_clean "orcap: state key 'NOPE' is not a control pin of $gpio" \
        [list orcap::pad $gpio -pin PAD -state {NOPE 1}]
} -result {1 1 {}}

test pad-state-level {state level other than 0 or 1} -body {
    fails_clean "orcap: state level of OE_N must be 0 or 1, got '2'" \
        [list orcap::pad $gpio -pin PAD -state {OE_N 2}]
} -result {1 1 {}}

test pad-unknown-kit {unknown kit} -body {
    fails_clean "orcap: unknown kit 'nokit' (known: sky130A)" \
        [list orcap::pad $gpio -pin PAD -kit nokit]
} -result {1 1 {}}

test pad-missing-corner {no kit Liberty at the corner} -body {
    fails_clean "orcap: missing Liberty corner for cell $gpio: no kit file at process ff with voltages *" \
        [list orcap::pad $gpio -pin PAD -corner ff_025C_1v80_3v30]
} -result {1 1 {}}

test pad-malformed-corner {corner name of the wrong form} -body {
    fails_clean "orcap: corner 'tt_hot' is not of the form tt_025C_1v80_3v30" \
        [list orcap::pad $gpio -pin PAD -corner tt_hot]
} -result {1 1 {}}

test pad-temp-corner {temperature disagrees with the corner} -body {
    fails_clean "orcap: -temp 100 disagrees with corner tt_025C_1v80_3v30" \
        [list orcap::pad $gpio -pin PAD -temp 100 -corner tt_025C_1v80_3v30]
} -result {1 1 {}}

test pad-no-selection {failed calls select no pad} -body {
    set orcap::current
} -result {}

# Corner names

test corner-name-cold {-40 C} -body {
    orcap::corner_name tt -40 1.8 3.3
} -result tt_n40C_1v80_3v30

test corner-name-hot {125 C} -body {
    orcap::corner_name tt 125 1.8 3.3
} -result tt_125C_1v80_3v30

test corner-name-room {25 C} -body {
    orcap::corner_name tt 25 1.8 3.3
} -result tt_025C_1v80_3v30

test parse-corner {conditions of a cold corner} -body {
    orcap::parse_corner tt_n40C_1v80_3v30
} -result {process tt temperature -40 vccd 1.8 vddio 3.3}

test parse-corner-round-trip {name to conditions and back} -body {
    lmap name {tt_025C_1v80_3v30 tt_n40C_1v80_3v30 ff_100C_1v95_5v50 ss_n40C_1v60_1v65 tt_125C_1v80_3v30} {
        set conditions [orcap::parse_corner $name]
        expr {[orcap::corner_name {*}[dict values $conditions]] eq $name}
    }
} -result {1 1 1 1 1}

test parse-corner-from-name {conditions to name and back} -body {
    lmap conditions {{tt 25 1.8 3.3} {ss -40 1.6 1.65} {ff 100 1.95 5.5}} {
        set parsed [orcap::parse_corner [orcap::corner_name {*}$conditions]]
        expr {[dict values $parsed] eq $conditions}
    }
} -result {1 1 1}

# State levels

test state-oe-off {named state} -body {
    set levels [orcap::kit::state_levels $gpio {oe off}]
    list [dict size $levels] [lmap key {DM[2] DM[1] DM[0] OE_N INP_DIS VTRIP_SEL} {dict get $levels $key}]
} -result {22 {1 1 0 1 0 0}}

test state-dict {dict state laid over the defaults} -body {
    set defaults [dict get [orcap::kit::pad $gpio] levels]
    set levels [orcap::kit::state_levels $gpio {OE_N 0 SLOW 1}]
    list [dict get $levels OE_N] [dict get $levels SLOW] \
        [expr {[dict remove $levels OE_N SLOW] eq [dict remove $defaults OE_N SLOW]}] \
        [expr {[dict keys $levels] eq [dict keys $defaults]}]
} -result {0 1 1 1}

# Context of a valid case

proc context_at {temperature} {
    global gpio
    orcap::context $gpio PAD "" $temperature "" extracted ""
}

test context-room {25 C: corner, kit Liberty and header} -body {
    set before [build_files]
    set context [context_at 25]
    list [dict get $context corner] [dict get $context temperature] [dict get $context extrapolated] \
        [file tail [dict get $context kit_liberty]] \
        [dict get $context header units capacitive_load_unit] \
        [expr {[build_files] eq $before}]
} -result [list tt_025C_1v80_3v30 25 0 ${gpio}_tt_tt_025C_1v80_3v30.lib {1 pf} 1]

test context-hot {125 C lies outside the kit span} -body {
    set context [context_at 125]
    list [dict get $context corner] [dict get $context temperature] [dict get $context extrapolated]
} -result {tt_125C_1v80_3v30 125 1}

test context-kit-exact {the kit ships a Liberty at 25 C and none at -40 C or 125 C for tt and these voltages} -body {
    lmap temperature {25 -40 125} {dict get [context_at $temperature] kit_exact}
} -result {1 0 0}

test context-edge {100 C is the kit's warmest corner} -body {
    set context [context_at 100]
    list [dict get $context corner] [dict get $context temperature] [dict get $context extrapolated]
} -result {tt_100C_1v80_3v30 100 0}

test pad-temp-text {a temperature given as text} -body {
    fails_clean "orcap: -temp must be a number of degrees C, got 'hot'" \
        [list orcap::pad $gpio -pin PAD -temp hot]
} -result {1 1 {}}

test pad-no-kit-header {a corner at voltages where the kit has no Liberty} -body {
    fails_clean "orcap: missing Liberty corner for cell $gpio: no kit file at process tt with voltages {1.8 5.5} *" \
        [list orcap::pad $gpio -pin PAD -corner tt_025C_1v80_5v50]
} -result {1 1 {}}

# Receiver node of the Miller runs, from the netlist map

proc receiver_at {netlist {kind extracted} {pin PAD}} {
    global gpio
    orcap::receiver [dict create cell $gpio netlist $netlist netlist_kind $kind \
        conditions {process tt temperature 25 vccd 1.8 vddio 3.3}] $pin
}

set pad_cases [file join $root tests cases pad]

test receiver-node {the receiver node of PAD is found by its Magic name} -body {
    receiver_at [file join $pad_cases netlist.spice]
} -result {pin PAD node xpad.n395}

test receiver-none {a pin without a receiver has none} -body {
    receiver_at [file join $pad_cases netlist.spice] extracted OE_N
} -result {}

test receiver-unknown-node {a receiver node missing from the prepared netlist fails} -body {
    receiver_at [file join $pad_cases other.spice]
} -returnCodes error -match glob -result "orcap: receiver node 'sky130_fd_io__gpiov2_ipath_0/*/a_36_n802#' of $gpio PAD is not a net of the prepared netlist (map */other.map)"

test receiver-no-map {a missing netlist map fails} -body {
    receiver_at [file join $pad_cases nothing.spice]
} -returnCodes error -match glob -result {orcap: netlist map */nothing.map is missing}

test receiver-plain {the plain netlist has no receiver node} -body {
    receiver_at [file join $pad_cases netlist.spice] plain
} -returnCodes error -result {orcap: the receiver node of PAD is known only in the extracted netlist}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
