# TPWL load model of the gpiov2 PAD pin against the transistor netlist
#
# usage: tclsh tests/playback.tcl ?train|tuples|all|release?
#   train    the training session and the tuples only (a build step)
#   tuples   reduction and the load model at every tuple state
#   all      that and the playback of unseen waveforms (CI)
#   release  all, and the PMTBR model reported beside it (make release)
# Writes the model to build/lib/CORNER/gpiov2_pad_load.sub when it passes,
# and playback.rpt beside the tuples.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
cd $root

set cell sky130_fd_io__top_gpiov2
set corner tt_025C_1v80_3v30
set pin PAD
set stage [expr {$argc > 0 ? [lindex $argv 0] : "all"}]
if {$stage ni {train tuples all release}} {
    puts "playback: stage must be train, tuples, all or release, got '$stage'"
    puts "playback: 0 passed, 1 failed"
    exit 1
}
set jobs [orcap::tpwl::default_jobs]

# Training: both edges at the kit's slowest slew with delta 0.01, which
# places 23 tuples along the path that the unseen waveforms follow. The
# example session's set (0.01 ns and 1.5 ns, delta 0.02) places its tuples
# where the pin stands at a rail after the fast edges, and its model misses
# the bound on the rising 1.1 ns edge (design review row T16).
set ramp both
set slews {slow}
set delta 0.01
set beta 25
set order 6

set passed 0
set failed 0
set fastest_passed 0
set fastest_missed 0
proc verdict {pass line} {
    if {$pass} {
        incr ::passed
        puts "PASS $line"
    } else {
        incr ::failed
        puts "FAIL $line"
    }
}

proc finish {} {
    puts "playback: $::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}

set context [orcap::context $cell $pin "" "" $corner extracted ""]
orcap::prepare_netlist $context
if {[catch {orcap::trajectory::train $context $ramp $slews $delta} tuples]} {
    verdict 0 "$pin training: $tuples"
    finish
}
verdict 1 "$pin training: [llength $tuples] tuples at delta $delta"
if {$stage eq "train"} {
    finish
}

# the PRIMA model, gated
set out [file join build lib $corner [orcap::tpwl::model_name $context].sub]
set figures [orcap::tpwl::build $context $tuples $beta prima $order $out $jobs [expr {$stage ne "tuples"}]]
set number 0
foreach stability [dict get $figures stability] result [dict get $figures tuple_results] {
    set time [format %.4f [expr {[dict get $result time] * 1e9}]]
    verdict [dict get $stability pass] [format "%s tuple %d (%s ns) reduced model: %d right-half-plane poles (largest real part %.3g), %d not in the full local model, %s" \
        $pin $number $time [llength [dict get $stability poles]] [dict get $stability worst] \
        [llength [dict get $stability added]] [expr {[dict get $stability settled] ? "settled" : "on an edge"}]]
    if {[dict get $result failure] ne ""} {
        verdict 0 "$pin tuple $number ($time ns) load model: [dict get $result failure]"
        incr number
        continue
    }
    verdict [orcap::tpwl::tuple_passes $result] [format "%s tuple %d (%s ns) load model %.3f fF against its local model %.3f fF, error %.4f%%, state held within %.2g" \
        $pin $number $time [expr {[dict get $result model] * 1e15}] [expr {[dict get $result local] * 1e15}] \
        [expr {100.0 * [dict get $result error]}] [dict get $result deviation]]
    incr number
}
if {$stage eq "tuples"} {
    finish
}

proc playback_lines {figures label gate} {
    set played [dict get $figures playback]
    if {[dict exists $played skipped]} {
        set line "$label playback not run: [dict get $played skipped]"
        if {$gate} {
            verdict 0 $line
        } else {
            puts "REPORT $line"
        }
        return
    }
    foreach window [dict get $played windows] {
        set line [format "%s playback %s: worst charge error %.3f of its bound at %.3f ns (%s of the swing), C_eff %.1f fF netlist, %.1f fF model" \
            $label [dict get $window name] [dict get $window worst] [expr {[dict get $window time] * 1e9}] \
            [orcap::tpwl::part_text [dict get $window part]] \
            [expr {[dict get $window effective] * 1e15}] [expr {[dict get $window model_effective] * 1e15}]]
        if {$gate && [dict get $window gated]} {
            verdict [expr {[dict get $window worst] <= 1.0}] $line
        } elseif {$gate} {
            # outside the stated range: a listed miss while it misses
            if {[dict get $window worst] <= 1.0} {
                incr ::fastest_passed
                puts "PASS $line (outside the model's stated range, not gated)"
            } else {
                incr ::fastest_missed
                puts "MISS model:gpiov2_pad_fastest_slew $line (outside the model's stated range, not gated)"
            }
        } else {
            puts "REPORT $line"
        }
    }
    if {$gate} {
        puts "fastest_slew: $::fastest_passed passed, 0 failed, $::fastest_missed missed"
    }
    puts [format "REPORT %s CPU: transistor netlist %.2f s, load model %.2f s, ratio %.1f; %d tuples, %d states" \
        $label [dict get $played netlist_cpu] [dict get $played model_cpu] \
        [expr {[dict get $played netlist_cpu] / max([dict get $played model_cpu], 1e-9)}] \
        [dict get $figures tuples] [dict get $figures size]]
}
playback_lines $figures "$pin prima" 1
verdict [expr {[file exists $out] == [dict get $figures pass]}] "$pin prima model written only when it passes: [expr {[file exists $out] ? $out : {not written}}]"

# PMTBR beside it, reported
if {$stage ne "release"} {
    finish
}
set pmtbr_out [file join build lib $corner [orcap::tpwl::model_name $context]_pmtbr.sub]
if {[catch {orcap::tpwl::build $context $tuples $beta pmtbr $order $pmtbr_out $jobs} pmtbr]} {
    puts "REPORT $pin pmtbr: not built: $pmtbr"
} else {
    playback_lines $pmtbr "$pin pmtbr" 0
}
finish
