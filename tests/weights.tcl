# Distance weights of the TPWL blend at hand-calculated points
#
# usage: tclsh tests/weights.tcl
# The weights are w_i = exp(-beta (d_i / m - 1)) / sum_k exp(-beta (d_k / m - 1))
# with m the least distance, and equal shares of the tuples within 1e-12
# when m is below it. Expected values below were worked out from that
# formula with beta = 25, exp(-25) = 1.3887943864964021e-11,
# exp(-75) = 2.6786369618080778e-33, exp(-2.5) = 0.0820849986238988,
# exp(-12.5) = 3.726653172078671e-06 and
# exp(-100) = 3.720075976020836e-44. Every weight must match to 1e-9.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
cd $root

set passed 0
set failed 0
proc verdict {pass line} {
    if {$pass} {
        incr ::passed
        puts "PASS $line"
    } else {
        incr ::failed
        puts "FAIL weights $line"
    }
}

proc close_to {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values target $expected {
        if {!(abs($value - $target) <= 1e-9)} {
            return 0
        }
    }
    return 1
}

proc case {name distances beta expected} {
    if {[catch {orcap::tpwl::weights $distances $beta} weights]} {
        verdict 0 "$name: $weights"
        return
    }
    verdict [close_to $weights $expected] "$name: distances {$distances} beta $beta give {$weights}, expected {$expected}"
}

# near-ties, and the same tuples in the other order
case "near-tie 1 2 4" {1 2 4} 25 {0.999999999986112 1.3887943864771146e-11 2.678636961770877e-33}
case "near-tie 4 2 1" {4 2 1} 25 {2.678636961770877e-33 1.3887943864771146e-11 0.999999999986112}
case "near-tie 1.0 1.1 5.0" {1.0 1.1 5.0} 25 {0.9241418199787566 0.0758581800212434 3.4378777829391445e-44}
case "near-tie 5.0 1.1 1.0" {5.0 1.1 1.0} 25 {3.4378777829391445e-44 0.0758581800212434 0.9241418199787566}

# a spread point, exp(-12.5) = 3.726653172078671e-06 over 1 + exp(-12.5) + exp(-50)
case "spread 1 1.5 3" {1 1.5 3} 25 {0.9999962733607158 3.7266392841865614e-06 1.928742660208965e-22}
case "spread 3 1.5 1" {3 1.5 1} 25 {1.928742660208965e-22 3.7266392841865614e-06 0.9999962733607158}

# y on a tuple, and on two coinciding tuples
case "on a tuple" {0 2 3} 25 {1 0 0}
case "on a tuple, last" {2 3 0} 25 {0 0 1}
case "on two tuples" {0 0 1} 25 {0.5 0.5 0}

# two tuples at equal distance share: exp(-37.5) / (2 + exp(-37.5))
case "equal distance" {2 2 5} 25 {0.5 0.5 2.5877775029009344e-17}

# whole-number distances: 3/2 - 1 = 0.5, exp(-0.5) = 0.6065306597126334
case "whole numbers 2 3, beta 1" {2 3} 1 {0.6224593312018546 0.37754066879814546}

# one tuple only
case "one tuple" {3.7} 25 {1}

# just inside and just outside the 1e-12 rule
case "least distance 9.5e-13, shared" {9.0e-13 9.5e-13} 25 {0.5 0.5}
case "least distance 1.1e-12, formula" {1.1e-12 1.15e-12} 25 {0.7570113728228818 0.24298862717711817}

# inputs that must fail
foreach {name distances beta} {
    "no tuples" {} 25
    "beta zero" {1 2} 0
    "beta negative" {1 2} -25
    "beta not a number" {1 2} x
    "negative distance" {1 -2} 25
    "garbled distance" {1 two} 25
    "infinite distance" {1 Inf} 25
} {
    verdict [catch {orcap::tpwl::weights $distances $beta}] "$name fails"
}

# The weights that the subcircuit computes in ngspice, against the same
# function. Three tuples share G = 1 mS and k = j - G z = 0, so a current
# G y into each state node holds the states at y whatever the weights.
set size 2
set tuple_states {{0 0} {3 0} {0 5}}
set G {{1e-3 0} {0 1e-3}}
set C {{1e-15 0} {0 1e-15}}
set tuples {}
foreach z $tuple_states {
    set j [lmap row $G {expr {[lindex $row 0] * [lindex $z 0] + [lindex $row 1] * [lindex $z 1]}}]
    lappend tuples [dict create G $G C $C z $z j $j]
}
set model [dict create size $size B {0 0} L {1 0} tuples $tuples]
set folder [file join build tests weights]
file delete -force $folder
file mkdir $folder
set channel [open [file join $folder load.sub] w]
puts $channel [orcap::tpwl::subcircuit load $model 25 {{weights test model}}]
close $channel

foreach {name y} {"between tuples" {1.4 0} "on tuple 2" {3 0}} {
    set lines [list "* weights of the load model at $name" ".include load.sub" "vpad pad 0 0" "x1 pad 0 load"]
    set row 1
    foreach value $y {
        lappend lines "ih$row 0 x1.z$row dc [expr {1e-3 * $value}]"
        incr row
    }
    lappend lines ".control" "set numdgt=15" "set wr_singlescale" "set wr_vecnames" "op" \
        "wrdata weights.txt v(x1.w1) v(x1.w2) v(x1.w3)" "quit" ".endc" ".end"
    set channel [open [file join $folder weights.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
    file delete -force [file join $folder weights.txt]
    set status [catch {exec sh -c "cd [list $folder] && ngspice -n -b weights.sp" 2>@1} log]
    if {$status || [catch {orcap::deck::read_wrdata [file join $folder weights.txt]} columns]} {
        verdict 0 "subcircuit at $name: ngspice gave no weights ([string range $log end-300 end])"
        continue
    }
    set simulated [lmap k {1 2 3} {lindex [dict get $columns v(x1.w$k)] 0}]
    set distances [lmap z $tuple_states {
        expr {hypot([lindex $y 0] - [lindex $z 0], [lindex $y 1] - [lindex $z 1])}
    }]
    set expected [orcap::tpwl::weights $distances 25]
    verdict [close_to $simulated $expected] "subcircuit at $name: ngspice {$simulated}, function {$expected}"
}

puts "weights: $passed passed, $failed failed"
exit [expr {$failed > 0}]
