# Local model assembly against ngspice's AC solve at the same bias
#
# usage: tclsh tests/linearise.tcl ?pin ...?   (default PAD OE_N)
# Writes linearise.rpt beside the netlist. A point that misses fails, unless
# signoff/pending lists it as linearise:PIN:BIAS with its measured error.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
cd $root

set cell sky130_fd_io__top_gpiov2
set corner tt_025C_1v80_3v30
set pins [expr {$argc > 0 ? $argv : {PAD OE_N}}]
set jobs [expr {[info exists env(ORCAP_JOBS)] ? $env(ORCAP_JOBS) : 2}]

# listed misses
set listed [dict create]
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^linearise:(\S+):(\S+)\s} $line -> pin bias]} {
        dict set listed $pin:$bias 1
    }
}
close $channel

set context [orcap::context $cell [lindex $pins 0] "" "" $corner extracted ""]
orcap::prepare_netlist $context
set points [orcap::linearise::cross_check $context $pins $jobs]

set passed 0
set failed 0
set lines {}
set node_lines {}
set misses [dict create]

# PASS, a listed MISS or a FAIL of one check
proc verdict {key pass line} {
    upvar #0 passed passed failed failed misses misses listed listed
    if {$pass} {
        incr passed
        return "PASS $line"
    }
    dict set misses $key 1
    if {[dict exists $listed $key]} {
        return "MISS (listed in signoff/pending) $line"
    }
    incr failed
    return "FAIL $line"
}

foreach point $points {
    set key [dict get $point pin]:[dict get $point bias]
    set nodes [dict get $point nodes]
    lappend node_lines [verdict $key [dict get $point nodes_pass] \
        [format "%-6s %-5s %8.3g Hz  every node voltage: %d nodes, worst %s at %.3f of its limit" \
            [dict get $point pin] [dict get $point bias] [dict get $point frequency] \
            [dict get $nodes compared] [dict get $nodes worst] [dict get $nodes error]]]
    lappend lines [verdict $key [dict get $point pass] [orcap::linearise::point_line $point]]
    if {![dict exists $point contributions]} {
        continue
    }
    foreach {table rows} [dict get $point contributions] {
        lappend lines "  contributions $table (conductance uS, capacitance fF), largest first:"
        foreach row [lrange $rows 0 7] {
            lassign $row key_name g c
            lappend lines [format "    %-40s %12.4f %12.3f" $key_name [expr {$g * 1e6}] [expr {$c * 1e15}]]
        }
    }
}

# a listed miss that now passes must leave the list
dict for {key value} $listed {
    lassign [split $key :] pin bias
    if {$pin in $pins && ![dict exists $misses $key]} {
        incr failed
        lappend lines "FAIL linearise:$key is listed in signoff/pending but passes at every frequency"
    }
}

set lines [concat $lines $node_lines]

# state figures: KCL at the operating point, size, time and disk
set seen {}
foreach point $points {
    set key [dict get $point pin]:[dict get $point bias]
    if {$key in $seen} {
        continue
    }
    lappend seen $key
    lappend lines [format "state %-12s %6d unknowns, KCL residual %.3g A at %s, assembly %.2f s, dump and raw %.1f MB" \
        $key [dict get $point size] [dict get $point residual] [dict get $point residual_node] \
        [dict get $point assembly_seconds] [expr {[dict get $point disk] / 1e6}]]
}
lappend lines [format "sessions %.0f s for %s" [dict get [lindex $points 0] session_seconds] [join $pins { }]]

set report [file join [dict get $context build] linearise.rpt]
set channel [open $report w]
puts $channel "# port admittance of the assembled local model against ngspice AC, limit 1%"
puts $channel [join $lines "\n"]
close $channel
puts [join $lines "\n"]
puts "linearise: $passed passed, $failed failed"
exit [expr {$failed > 0}]
