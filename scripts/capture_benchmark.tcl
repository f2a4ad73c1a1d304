# Time and disk of state capture and assembly on one PAD trajectory
#
# usage: tclsh scripts/capture_benchmark.tcl ?edge? ?slew_ns?   (default rise 0.76)
#
# The session is the capture deck of orcap::trajectory with the one trained
# edge; a fall is trained after an untrained rise to the rail, as
# orcap::trajectory -ramp fall has it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
cd $root
orcap::linearise::load_extension

set edge [expr {$argc > 0 ? [lindex $argv 0] : "rise"}]
set slew [expr {$argc > 1 ? [lindex $argv 1] : 0.76}]
if {$edge ni {rise fall}} {
    error "orcap: edge must be rise or fall, got '$edge'"
}
set pin PAD
set context [orcap::context sky130_fd_io__top_gpiov2 $pin "" "" tt_025C_1v80_3v30 extracted ""]
orcap::prepare_netlist $context

set name trajectory_[orcap::capgrid::safe_name $pin]_$edge
set folder [file join [dict get $context build] run $name]
set edges [orcap::trajectory::chain $edge [list $slew]]
set parts [orcap::trajectory::capture_deck $context $pin $edges $name]
set count [dict get $parts count]

set started [clock milliseconds]
orcap::deck::run_all [list [dict create folder $folder name $name \
    text [dict get $parts text] outputs [dict get $parts outputs]]] 1
set session [expr {([clock milliseconds] - $started) / 1000.0}]

# disk when every dump and the raw file are in place
set disk 0
foreach output [dict get $parts outputs] {
    incr disk [file size [file join $folder $output]]
}

set circuit [file join $folder circuit.txt]
set channel [open $circuit w]
puts $channel [orcap::linearise::circuit_text [dict get $context netlist] \
    [dict get $context cell] [dict get $context temperature] $pin \
    [orcap::linearise::ground_nodes $context $pin] 1e12 {}]
close $channel

set stops [orcap::linearise::read_stops [file join $folder stops.txt] $count]
set raw [file join $folder trajectory.raw]
set assembly 0.0
set distinct {}
set worst_residual 0.0
foreach stop $stops {
    lassign $stop index point time
    set dump [file join $folder stop$index.dump]
    set started [clock milliseconds]
    set model [orcapla::assemble $circuit $dump -state $raw $point]
    set assembly [expr {$assembly + ([clock milliseconds] - $started) / 1000.0}]
    set size [dict get [orcapla::info $model] size]
    orcapla::free $model
    file delete $dump
    if {$point ni $distinct} {
        lappend distinct $point
    }
}
file delete $raw

puts [format "trajectory: %s %s at %s ns, %d candidates on %d distinct time points, %d unknowns" \
    $pin $edge $slew $count [llength $distinct] $size]
puts [format "capture: %.0f s for the session (model load, transient, stops and dumps)" $session]
puts [format "assembly: %.1f s in all, %.2f s a state" $assembly [expr {$assembly / $count}]]
puts [format "disk: %.0f MB of dumps and node voltages before they are deleted" [expr {$disk / 1e6}]]

# the assembly runs in this process, ngspice in its own
set channel [open /proc/self/status r]
regexp {VmHWM:\s+(\d+) kB} [read $channel] -> peak
close $channel
puts [format "memory: %.0f MB at most in the assembling process" [expr {$peak / 1024.0}]]
