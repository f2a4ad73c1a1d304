# Design review case B5: a tuple on the kit's fastest ramp
#
# usage: tclsh tests/fast_ramp.tcl
# Trains the gpiov2 PAD pin as the example session does, on the rising edge
# at the kit's fastest slew with delta 0.02, and asks for at least one tuple
# on the 17 ps ramp itself. The session has a build folder of its own, with
# a copy of the prepared netlist, so that the tuples of the CI model stay as
# they are. While no tuple lands on the ramp the case is a listed miss,
# model:gpiov2_pad_fast_ramp in signoff/pending.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
cd $root

set key model:gpiov2_pad_fast_ramp
set cell sky130_fd_io__top_gpiov2
set corner tt_025C_1v80_3v30
set pin PAD
set ramp rise
set slews {fast}
set delta 0.02

proc finish {passed failed missed} {
    puts "fast_ramp: $passed passed, $failed failed, $missed missed"
    exit [expr {$failed + $missed > 0}]
}

if {[catch {
    set context [orcap::context $cell $pin "" "" $corner extracted ""]
    orcap::prepare_netlist $context

    # own build folder, two levels above the runs as the decks expect
    set folder [file join build cases fast_ramp $corner $cell]
    file mkdir $folder
    foreach suffix {.spice .map} {
        set source [file rootname [dict get $context netlist]]$suffix
        set target [file join $folder netlist$suffix]
        if {![file exists $target] || [orcap::deck::checksum $source] ne [orcap::deck::checksum $target]} {
            file copy -force $source $target
        }
    }
    dict set context build $folder
    dict set context netlist [file join $folder netlist.spice]

    set tuples [orcap::trajectory::train $context $ramp $slews $delta]
    set thresholds [dict get $context header thresholds]
    set plan [orcap::trajectory::timeline \
        [orcap::trajectory::chain $ramp [orcap::trajectory::slew_values $context $slews]] \
        [orcap::pin_voltage $context $pin] \
        [dict get $thresholds slew_lower_threshold_pct_rise] [dict get $thresholds slew_upper_threshold_pct_rise]]
    set edge [lindex [dict get $plan trained] 0]
    set on_ramp [orcap::trajectory::ramp_tuples $tuples $edge]
} message]} {
    puts "FAIL $pin fast ramp: $message"
    finish 0 1 0
}

set times [lmap tuple $tuples {format %.4f [expr {[dict get $tuple time] * 1e9}]}]
set line [format "%s rising edge at %g ns (ramp %.4f to %.4f ns): %d tuples at {%s} ns, %d on the ramp" \
    $pin [dict get $edge slew] [expr {[dict get $edge start] * 1e9}] \
    [expr {([dict get $edge start] + [dict get $edge ramp]) * 1e9}] \
    [llength $tuples] [join $times { }] [llength $on_ramp]]
if {[llength $on_ramp] > 0} {
    puts "PASS $line"
    finish 1 0 0
}
puts "MISS $key $line"
finish 0 0 1
