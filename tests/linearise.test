package require tcltest; namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
orcap::linearise::load_extension
set cases [file join $root tests cases linearise]
set scratch [file join [tcltest::temporaryDirectory] linearise_scratch]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# binary ngspice raw file of one or more points
proc write_raw {path names points} {
    set header "Title: hand case\nDate: none\nPlotname: Operating Point\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach point $points {
        puts -nonewline $channel [binary format d* $point]
    }
    close $channel
    return $path
}

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * max(abs($expected), 1e-30)}
}

set hand_circuit [file join $cases hand.circuit]
set hand_dump [file join $cases hand.dump]

# assembly of the hand case, against G and C derived by hand from the dump:
# m = 2, body resistors 50 ohm, rshunt 1 pS on every node

test hand-port {resistor, diode and rshunt at the port} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    list [near [orcapla::entry $model G p p] [expr {1e-3 + 2e-12 + 1e-12}]] \
        [near [orcapla::entry $model G p n1] -1e-3] \
        [near [orcapla::entry $model C n1 n1] 2e-15] \
        [near [orcapla::entry $model C p p] [expr {1e-15 + 1e-16 + 1e-16 + 1e-18 + 5e-16}]]
} -result {1 1 1 1}

test hand-mosfet-conductance {gm, gds, gmbs and the junction to the drain body node} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    list [near [orcapla::entry $model G n2 p] 1e-4] \
        [near [orcapla::entry $model G n2 n2] [expr {1e-5 + 1e-12 + 1e-12}]] \
        [near [orcapla::entry $model G n2 m1#body] 2e-5] \
        [near [orcapla::entry $model G n2 m1#dbody] -1e-12]
} -result {1 1 1 1}

test hand-mosfet-charge {charge derivatives with the overlap and junction terms} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    list [near [orcapla::entry $model C p n2] -3e-16] \
        [near [orcapla::entry $model C n2 p] -4e-16] \
        [near [orcapla::entry $model C n2 n2] 8e-16] \
        [near [orcapla::entry $model C n2 m1#body] 1e-16] \
        [near [orcapla::entry $model C p m1#body] -2.01e-16] \
        [near [orcapla::entry $model C n2 m1#dbody] -3e-16]
} -result {1 1 1 1 1 1}

test hand-body-network {body resistors scale with m, junction caps on the body nodes} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    list [near [orcapla::entry $model G m1#dbody m1#dbody] [expr {1e-12 + 0.04 + 0.04 + 1e-12}]] \
        [near [orcapla::entry $model G m1#body m1#body] [expr {0.12 + 1e-12}]] \
        [near [orcapla::entry $model G m1#body m1#dbody] -0.04] \
        [near [orcapla::entry $model C m1#dbody m1#dbody] 3e-16] \
        [near [orcapla::entry $model C m1#sbody m1#sbody] 4e-16] \
        [near [orcapla::entry $model C m1#body m1#body] 2.01e-16]
} -result {1 1 1 1 1 1}

test hand-port-source {the pin is a voltage-driven port whose current is the output} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    list [orcapla::entry $model G p p#branch] [orcapla::entry $model G p#branch p] \
        [orcapla::entry $model B p#branch] [orcapla::entry $model L p#branch] \
        [dict get [orcapla::info $model] size]
} -result {1.0 1.0 -1.0 -1.0 7}

test reverse-mode {a negative vds swaps the drain and source roles} -body {
    set text [string map {"vds                   0.5" "vds                  -0.5"} [read_case hand.dump]]
    set model [orcapla::assemble $hand_circuit [write_file $scratch/reverse.dump $text]]
    # gm now enters the source row: G(n2, p) = -gm, and the drain row keeps gds + gm + gmbs
    list [near [orcapla::entry $model G n2 p] -1e-4] \
        [near [orcapla::entry $model G n2 n2] [expr {1e-5 + 1e-12 + 1e-4 + 2e-5 + 1e-12}]]
} -result {1 1}

test series-drain {rsh times nrd puts the drain on an internal node} -body {
    set text [string map {"nrd                     0" "nrd                   0.5"} [read_case hand.dump]]
    set model [orcapla::assemble $hand_circuit [write_file $scratch/series.dump $text]]
    # m / (rsh nrd) = 2 / 50 between n2 and the internal drain
    list [near [orcapla::entry $model G n2 m1#drain] -0.04] \
        [near [orcapla::entry $model G m1#drain p] 1e-4] \
        [dict get [orcapla::info $model] size]
} -result {1 1 8}

# port admittance: hand formula of a resistor in series with a capacitor

test admittance-rc {Y = jwC / (1 + jwRC) at 100 MHz} -body {
    set circuit [write_file $scratch/rc.circuit "orcap circuit 1\ntemperature 25\nport p\nR r1 resistor - p n1 1000\nC c1 capacitor - n1 0 1e-12\nend\n"]
    set dump [write_file $scratch/empty.dump "orcap dump 1\ntemperature 25\nend\n"]
    set model [orcapla::assemble $circuit $dump]
    lassign [lindex [orcapla::admittance $model 1e8] 0] real imaginary
    set omega [expr {2 * acos(-1) * 1e8}]
    set x [expr {$omega * 1000 * 1e-12}]
    list [near $real [expr {$x * $omega * 1e-12 / (1 + $x * $x)}]] \
        [near $imaginary [expr {$omega * 1e-12 / (1 + $x * $x)}]]
} -result {1 1}

proc write_ac_raw {path names points} {
    set header "Title: hand case\nDate: none\nPlotname: AC Analysis\nFlags: complex\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach point $points {
        puts -nonewline $channel [binary format d* $point]
    }
    close $channel
    return $path
}

test nodes-rc {every node voltage against an AC raw file: equal, 1.01% and 0.99% away} -body {
    set circuit [write_file $scratch/rcn.circuit "orcap circuit 1\ntemperature 25\nport p\nR r1 resistor - p n1 1000\nC c1 capacitor - n1 0 1e-12\nend\n"]
    set dump [write_file $scratch/emptyn.dump "orcap dump 1\ntemperature 25\nend\n"]
    set model [orcapla::assemble $circuit $dump]
    # v(n1) = 1 / (1 + jwRC)
    set x [expr {2 * acos(-1) * 1e8 * 1000 * 1e-12}]
    set real [expr {1 / (1 + $x * $x)}]
    set imaginary [expr {-$x / (1 + $x * $x)}]
    set result {}
    # ngspice's value is the reference: ours is 1.01% and 0.99% away from it
    foreach scale [list 1.0 [expr {1 / 1.0101}] [expr {1 / 1.0099}]] {
        set raw [write_ac_raw $scratch/rc[string range $scale 0 5].raw {frequency v(p) v(n1) i(vp)} \
            [list [list 1e8 0 1 0 [expr {$real * $scale}] [expr {$imaginary * $scale}] 0 0]]]
        set check [orcapla::nodes $model 1e8 $raw 0 1e-4]
        lappend result [dict get $check worst] [expr {[dict get $check error] <= 1.0}]
    }
    set result
} -result {n1 1 n1 0 n1 1}

test nodes-floor {a node that barely moves is held to 0.1 mV: 0.101 mV off fails, 0.099 mV passes} -body {
    set circuit [write_file $scratch/floor.circuit "orcap circuit 1\ntemperature 25\nport p\nR r1 resistor - p n1 1000\nC c1 capacitor - n1 0 1e-12\nend\n"]
    set model [orcapla::assemble $circuit [write_file $scratch/emptyf.dump "orcap dump 1\ntemperature 25\nend\n"]]
    # at 100 GHz v(n1) is about 1.6 mV, so 1% of it is below the floor
    set x [expr {2 * acos(-1) * 1e11 * 1000 * 1e-12}]
    set real [expr {1 / (1 + $x * $x)}]
    set imaginary [expr {-$x / (1 + $x * $x)}]
    set result {}
    foreach offset {1.01e-4 0.99e-4} {
        set raw [write_ac_raw $scratch/floor.raw {frequency v(p) v(n1)} \
            [list [list 1e11 0 1 0 $real [expr {$imaginary + $offset}]]]]
        lappend result [expr {[dict get [orcapla::nodes $model 1e11 $raw 0 1e-4] error] <= 1.0}]
    }
    set result
} -result {0 1}

test nodes-worst-order {the worst of two unequal node errors, given in both orders} -body {
    set circuit [write_file $scratch/ladder.circuit "orcap circuit 1\ntemperature 25\nport p\nR r1 resistor - p n1 1000\nR r2 resistor - n1 n2 1000\nC c1 capacitor - n2 0 1e-12\nend\n"]
    set model [orcapla::assemble $circuit [write_file $scratch/emptyl.dump "orcap dump 1\ntemperature 25\nend\n"]]
    # at 1 MHz the ladder barely loads: v(n1) and v(n2) are close to 1
    set result {}
    foreach scales {{1.02 1.05} {1.05 1.02}} {
        lassign $scales first second
        set raw [write_ac_raw $scratch/ladder.raw {frequency v(p) v(n1) v(n2)} \
            [list [list 1e6 0 1 0 $first 0 $second 0]]]
        lappend result [dict get [orcapla::nodes $model 1e6 $raw 0 1e-4] worst]
    }
    set result
} -result {n2 n1}

test nodes-wrong-point {an AC point at another frequency fails} -body {
    set circuit [write_file $scratch/rcw.circuit "orcap circuit 1\ntemperature 25\nport p\nR r1 resistor - p n1 1000\nC c1 capacitor - n1 0 1e-12\nend\n"]
    set model [orcapla::assemble $circuit [write_file $scratch/emptyw.dump "orcap dump 1\ntemperature 25\nend\n"]]
    set raw [write_ac_raw $scratch/rcw.raw {frequency v(p) v(n1)} {{1e7 0 1 0 1 0}}]
    orcapla::nodes $model 1e8 $raw 0 1e-4
} -returnCodes error -match glob -result {orcapla: AC point 0 is at 10000000.000000 Hz, not at 100000000.000000 Hz}

test contributions-sum {element contributions add up to the port admittance} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    lassign [lindex [orcapla::admittance $model 1e9] 0] real imaginary
    set sum_real 0.0
    set sum_imaginary 0.0
    foreach row [orcapla::contributions $model 1e9] {
        set sum_real [expr {$sum_real + [lindex $row 3]}]
        set sum_imaginary [expr {$sum_imaginary + [lindex $row 4]}]
    }
    list [near $sum_real $real 1e-9] [near $sum_imaginary $imaginary 1e-9]
} -result {1 1}

# Contribution tables of a cross-check that misses: sums by class and by
# subcell, largest first. Each row is {element class group real imaginary}
# at 1 GHz.
set omega_1g [expr {2.0 * acos(-1) * 1e9}]
set contribution_rows [list \
    [list m1 mosfet pad 1e-3 [expr {$omega_1g * 2e-15}]] \
    [list c1 capacitor wiring 0.0 [expr {$omega_1g * 500e-15}]] \
    [list m2 mosfet esd 4e-3 [expr {$omega_1g * 1e-15}]] \
    [list r1 resistor pad -1e-5 0.0] \
    [list c2 capacitor esd 0.0 [expr {$omega_1g * 100e-15}]]]

# conductance in uS and capacitance in fF, to four places
proc table_text {tables} {
    set result {}
    foreach {table rows} $tables {
        lappend result $table [lmap row $rows {
            lassign $row key g c
            list $key [format %.4f [expr {$g * 1e6}]] [format %.4f [expr {$c * 1e15}]]
        }]
    }
    return $result
}

test contribution-sums {sums by class and by subcell, largest first, whichever order the rows come in} -body {
    list [table_text [orcap::linearise::contribution_sums $contribution_rows 1e9]] \
        [table_text [orcap::linearise::contribution_sums [lreverse $contribution_rows] 1e9]]
} -result [lrepeat 2 {by_class {{mosfet 5000.0000 3.0000} {capacitor 0.0000 600.0000} {resistor -10.0000 0.0000}} by_group {{esd 4000.0000 101.0000} {pad 990.0000 2.0000} {wiring 0.0000 500.0000}}}]

test contribution-table-sum {both tables of the hand model add up to its admittance} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    lassign [lindex [orcapla::admittance $model 1e9] 0] real imaginary
    set result {}
    foreach {table rows} [orcap::linearise::contribution_table $model 1e9] {
        set g 0.0
        set c 0.0
        foreach row $rows {
            set g [expr {$g + [lindex $row 1]}]
            set c [expr {$c + [lindex $row 2]}]
        }
        lappend result $table [near $g $real 1e-9] [near $c [expr {$imaginary / $omega_1g}] 1e-9]
    }
    orcapla::free $model
    set result
} -result {by_class 1 1 by_group 1 1}

test contribution-short-row {a row without its imaginary part fails} -body {
    orcap::linearise::contribution_sums [list {*}[lrange $contribution_rows 0 1] {r1 resistor pad -1e-5}] 1e9
} -returnCodes error -result {orcap: contribution row 'r1 resistor pad -1e-5' is not {element class group real imaginary}}

test contribution-garbled {a part that is not a number fails} -body {
    orcap::linearise::contribution_sums [list {*}[lrange $contribution_rows 0 1] {r1 resistor pad -1e-5 j0}] 1e9
} -returnCodes error -result {orcap: contribution row 'r1 resistor pad -1e-5 j0' is not {element class group real imaginary}}

test contribution-none {no rows and no frequency fail} -body {
    list [catch {orcap::linearise::contribution_sums {} 1e9} message] $message \
        [catch {orcap::linearise::contribution_sums $contribution_rows 0} message] $message
} -result {1 {orcap: no element contributions to sum} 1 {orcap: contributions need a positive frequency, got '0'}}

# state: x from the raw file, j from the device currents

set hand_names {v(p) v(n1) v(n2) v(m1#body) v(m1#dbody) v(m1#sbody) i(vp)}

test state-x-j {node voltages and static currents of a state} -body {
    set raw [write_raw $scratch/hand.raw $hand_names {{0.9 0.8 0.5 0.0 0.0 0.0 -2e-4}}]
    set model [orcapla::assemble $hand_circuit $hand_dump -state $raw 0]
    # j(n2): 10 uA channel current and the 0.5 pA shunt; j(p): 0.1 mA through
    # r1, 0.9 pA shunt and the branch current; j(branch) is v(p)
    list [orcapla::entry $model x n2] [orcapla::entry $model x p#branch] \
        [near [orcapla::entry $model j n2] [expr {1e-5 + 0.5e-12}]] \
        [near [orcapla::entry $model j p] [expr {1e-4 + 0.9e-12 - 2e-4}]] \
        [orcapla::entry $model j p#branch]
} -result {0.5 -0.0002 1 1 0.9}

test state-kcl {a consistent DC state leaves no KCL residual} -body {
    # 0.1 mA through r1 is what the port supplies; the channel current is
    # fed from n2's own source-free node, so only the port row is checked
    set raw [write_raw $scratch/kcl.raw $hand_names {{0.9 0.8 0.5 0.0 0.0 0.0 -1.000000009e-4}}]
    set model [orcapla::assemble $hand_circuit $hand_dump -state $raw 0]
    expr {abs([orcapla::entry $model j p] + [orcapla::entry $model B p] * 0.9) < 1e-15}
} -result 1

test state-pmos {a PMOS prints vgs in its own frame and its current along the effective drain} -body {
    set circuit [write_file $scratch/pmos.circuit [string map {"M m1 nfet top n 2" "M m1 pfet top p 2"} [read_case hand.circuit]]]
    regsub {(\n +vgs +)0\.9} [read_case hand.dump] {\1-0.9} text
    set raw [write_raw $scratch/pmos.raw $hand_names {{0.9 0.8 0.5 0.0 0.0 0.0 0.0}}]
    set model [orcapla::assemble $circuit [write_file $scratch/pmos.dump $text] -state $raw 0]
    # 10 uA flows from source to drain, into n2
    near [orcapla::entry $model j n2] [expr {-1e-5 + 0.5e-12}]
} -result 1

test state-residual-worst {the KCL residual names the node that carries the larger one, in either order} -body {
    # n2 is left with the 10 uA channel current; r1 carries nothing, and
    # the port row balances when the branch supplies only the shunt's 0.9 pA
    set balanced [write_raw $scratch/r1.raw $hand_names {{0.9 0.9 0.5 0.0 0.0 0.0 -0.9e-12}}]
    set unbalanced [write_raw $scratch/r2.raw $hand_names {{0.9 0.9 0.5 0.0 0.0 0.0 -1e-3}}]
    list [dict get [orcapla::info [orcapla::assemble $hand_circuit $hand_dump -state $balanced 0]] residual_node] \
        [dict get [orcapla::info [orcapla::assemble $hand_circuit $hand_dump -state $unbalanced 0]] residual_node]
} -result {n2 p}

test state-differs {dump and raw file of different states fail} -body {
    set raw [write_raw $scratch/other.raw $hand_names {{1.0 0.8 0.5 0.0 0.0 0.0 0.0}}]
    orcapla::assemble $hand_circuit $hand_dump -state $raw 0
} -returnCodes error -match glob -result {*device m1 puts its source at 0.100000 V by vgs but 0.000000 V by vbs; dump and state differ}

test state-missing-node {a circuit node without a voltage in the raw file fails} -body {
    set raw [write_raw $scratch/short.raw {v(p) v(n1) v(m1#body) v(m1#dbody) v(m1#sbody) i(vp)} {{0.9 0.8 0.0 0.0 0.0 0.0}}]
    orcapla::assemble $hand_circuit $hand_dump -state $raw 0
} -returnCodes error -result {orcapla: node n2 has no voltage in the state}

test state-point-outside {a point past the raw file's last fails} -body {
    set raw [write_raw $scratch/one.raw $hand_names {{0.9 0.8 0.5 0.0 0.0 0.0 0.0}}]
    orcapla::assemble $hand_circuit $hand_dump -state $raw 1
} -returnCodes error -result {orcapla: state point 1 is outside the raw file's 1 points}

test raw-truncated {a raw file cut inside its data fails} -body {
    set raw [write_raw $scratch/cut.raw $hand_names {{0.9 0.8 0.5 0.0 0.0 0.0 0.0}}]
    set channel [open $raw rb]
    set data [read $channel]
    close $channel
    set channel [open $raw wb]
    puts -nonewline $channel [string range $data 0 end-8]
    close $channel
    orcapla::assemble $hand_circuit $hand_dump -state $raw 0
} -returnCodes error -match glob -result {*is truncated at point 0}

# dump and circuit errors

test dump-garbled {a value that is not a number fails} -body {
    regsub {(\n +gm +)0\.0001} [read_case hand.dump] {\10.0O01} text
    orcapla::assemble $hand_circuit [write_file $scratch/garbled.dump $text]
} -returnCodes error -match glob -result {*line 11 (m1 gm): '0.0O01' is not a number}

test dump-unreadable-line {a line of no known form fails} -body {
    set text [string map {"          m                     2" "          m   = 2 extra"} [read_case hand.dump]]
    orcapla::assemble $hand_circuit [write_file $scratch/line.dump $text]
} -returnCodes error -match glob -result {*line 5: cannot read*}

test dump-truncated {a dump without its end line fails} -body {
    set text [string range [read_case hand.dump] 0 [string last "end" [read_case hand.dump]]-1]
    orcapla::assemble $hand_circuit [write_file $scratch/truncated.dump $text]
} -returnCodes error -match glob -result {*is truncated (no end line)}

test dump-device-missing {a circuit device that the dump lacks fails} -body {
    set text [string map {"M m1 nfet top n 2 n2 p 0 0" "M m1 nfet top n 2 n2 p 0 0\nM m2 nfet top n 1 n2 p 0 0"} [read_case hand.circuit]]
    orcapla::assemble [write_file $scratch/extra.circuit $text] $hand_dump
} -returnCodes error -result {orcapla: device m2 is missing from the dump}

test dump-quantity-missing {a device without one of its quantities fails} -body {
    set text [string map {"       cgbo                 1e-18\n" ""} [read_case hand.dump]]
    orcapla::assemble $hand_circuit [write_file $scratch/nocgbo.dump $text]
} -returnCodes error -result {orcapla: dump gives device m1 no cgbo}

test dump-unknown-device {a dump device that the circuit lacks fails} -body {
    set text [string map {"M m1 nfet top n 2 n2 p 0 0\n" "" "D d1 diode top 0 p\n" ""} [read_case hand.circuit]]
    orcapla::assemble [write_file $scratch/nodevice.circuit $text] $hand_dump
} -returnCodes error -match glob -result {orcapla: dump device * is not in the circuit}

test dump-model-missing {a device whose model the dump lacks fails} -body {
    set text [string map {"model x1:nmodel.1" "model x9:nmodel.1"} [read_case hand.dump]]
    orcapla::assemble $hand_circuit [write_file $scratch/nomodel.dump $text]
} -returnCodes error -result {orcapla: model x1:nmodel.1 of device m1 is missing from the dump}

test dump-model-twice {two models whose cut names coincide fail} -body {
    set text [string map {" BSIM4v5 models" " BSIM4v5 models (x)\n      model x1:nmodel.1\n\n        rsh 1\n\n BSIM4v5 models"} [read_case hand.dump]]
    orcapla::assemble $hand_circuit [write_file $scratch/twice.dump $text]
} -returnCodes error -match glob -result {*model x1:nmodel.1 appears twice}

test dump-wrong-corner {a dump taken at another temperature fails} -body {
    set text [string map {"temperature 25" "temperature 125"} [read_case hand.dump]]
    orcapla::assemble $hand_circuit [write_file $scratch/hot.dump $text]
} -returnCodes error -match glob -result {*was taken at 125 C, the circuit is at 25 C}

test dump-multiplier {a dump whose m differs from the netlist's fails} -body {
    set text [string map {"M m1 nfet top n 2 n2 p 0 0" "M m1 nfet top n 0.318286 n2 p 0 0"} [read_case hand.circuit]]
    orcapla::assemble [write_file $scratch/mult.circuit $text] $hand_dump
} -returnCodes error -result {orcapla: device m1 has m 2 in the dump but 0.318286 in the netlist}

test dump-unprinted-quantity {a quantity that ngspice cannot print fails} -body {
    regsub {(\n +cgbo +)1e-18} [read_case hand.dump] {\1?????????} text
    orcapla::assemble $hand_circuit [write_file $scratch/unprinted.dump $text]
} -returnCodes error -match glob -result {*(m1 cgbo): '?????????' is not a number}

test circuit-port-unknown {a port on no element fails} -body {
    set text [string map {"port p" "port q"} [read_case hand.circuit]]
    orcapla::assemble [write_file $scratch/port.circuit $text] $hand_dump
} -returnCodes error -result {orcapla: port node q is not connected to any element}

test circuit-node-unknown {an entry asked for a node not in the netlist fails} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    orcapla::entry $model G n7 p
} -returnCodes error -result {orcapla: model has no unknown n7}

test circuit-unsupported {a device with a gate resistance model is refused} -body {
    set text [string map {"rgatemod                     0" "rgatemod                     1"} [read_case hand.dump]]
    orcapla::assemble $hand_circuit [write_file $scratch/rgate.dump $text]
} -returnCodes error -result {orcapla: device m1 has rgatemod set; it is not assembled}

# stability of a local model

test stability-planted {a planted unstable 3-node case fails} -body {
    set model [orcapla::matrices {{2 -1 0} {-1 2 -1} {0 -1 -0.5}} {{1e-15 0 0} {0 1e-15 0} {0 0 1e-15}}]
    dict get [orcapla::stability $model] stable
} -result 0

test stability-rc {an RC ladder is stable} -body {
    set model [orcapla::matrices {{2e-3 -1e-3 0} {-1e-3 2e-3 -1e-3} {0 -1e-3 1e-3}} {{1e-15 0 0} {0 2e-15 0} {0 0 1e-15}}]
    dict get [orcapla::stability $model] stable
} -result 1

test stability-limit {a right-half-plane pole just past the tolerance fails, one just inside passes} -body {
    set past [orcapla::matrices {{1 0} {0 -2e-9}} {{1 0} {0 1}}]
    set inside [orcapla::matrices {{1 0} {0 -0.5e-9}} {{1 0} {0 1}}]
    list [dict get [orcapla::stability $past 1e-9] stable] [dict get [orcapla::stability $inside 1e-9] stable]
} -result {0 1}

test stability-worst-order {the largest real part is found in either order} -body {
    set first [orcapla::matrices {{1 0} {0 -2e-9}} {{1 0} {0 1}}]
    set second [orcapla::matrices {{-2e-9 0} {0 1}} {{1 0} {0 1}}]
    list [format %.3g [dict get [orcapla::stability $first] worst]] [format %.3g [dict get [orcapla::stability $second] worst]]
} -result {2e-09 2e-09}

test stability-algebraic {an unknown without capacitance has an infinite eigenvalue, which is left out} -body {
    set model [orcapla::matrices {{1 -1} {-1 2}} {{1e-15 0} {0 0}}]
    set result [orcapla::stability $model]
    list [dict get $result stable] [dict get $result finite]
} -result {1 1}

test stability-too-large {a model above the dense limit is refused} -body {
    set model [orcapla::assemble $hand_circuit $hand_dump]
    orcapla::stability $model 1e-9 5
} -returnCodes error -result {orcapla: model of 7 unknowns is above the dense eigenvalue limit of 5}

# comparison against ngspice AC

test error-limit {1.01% misses the 1% limit, 0.99% meets it} -body {
    list [orcap::linearise::passes [orcap::linearise::error_of {1.0101 0} {1 0}]] \
        [orcap::linearise::passes [orcap::linearise::error_of {1.0099 0} {1 0}]] \
        [orcap::linearise::passes [orcap::linearise::error_of {0 1.0101} {0 1}]]
} -result {0 1 0}

test error-complex {the error is the distance in the complex plane} -body {
    format %.6f [orcap::linearise::error_of {3 4.1} {3 4}]
} -result 0.020000

test ac-sign {ngspice's branch current is minus the pin current} -body {
    set path [write_file $scratch/ac.txt " 1.000000000000000e+06 -8.0e-09 -1.1e-05\n 9.999999999999998e+07 -3.0e-05 -1.1e-03\n"]
    lmap value [orcap::linearise::reference_admittance [orcap::linearise::read_ac $path] 1e8] {format %.3g $value}
} -result {3e-05 0.0011}

test ac-missing-frequency {a frequency the AC run did not reach fails} -body {
    set path [write_file $scratch/ac1.txt " 1.0e+06 -8.0e-09 -1.1e-05\n"]
    orcap::linearise::reference_admittance [orcap::linearise::read_ac $path] 1e9
} -returnCodes error -result {orcap: AC output has no point at 1e9 Hz}

test ac-garbled {a garbled AC line fails} -body {
    orcap::linearise::read_ac [write_file $scratch/ac2.txt " 1.0e+06 -8.0e-09\n"]
} -returnCodes error -match glob -result {*line 1 has 2 values, expected 3}

test ac-missing {a missing AC file fails} -body {
    orcap::linearise::read_ac $scratch/none.txt
} -returnCodes error -match glob -result {orcap: AC output * is missing}

# circuit file from a prepared netlist

test dump-lines {the dump asks for every MOSFET and diode quantity, model resistors and sheet resistances} -body {
    set lines [orcap::linearise::dump_lines stop3.dump 25]
    list [lindex $lines 0] [lindex $lines 1] [string match "show m : m nrd nrs *igisl >> stop3.dump" [lindex $lines 2]] \
        [lindex $lines 3] [lindex $lines 4] [lindex $lines 5] [lindex $lines end]
} -result {{echo "orcap dump 1" > stop3.dump} {echo "temperature 25" >> stop3.dump} 1 {show d : gd cd id >> stop3.dump} {show r : resistance >> stop3.dump} {showmod m : rsh >> stop3.dump} {echo "end" >> stop3.dump}}

# PAD's trip bias comes from a DC sweep of its receiver output, OE_N's is half its rail
test biases {0 V, the trip point and the rail} -body {
    set pad [orcap::context sky130_fd_io__top_gpiov2 PAD "" "" tt_025C_1v80_3v30 extracted ""]
    set core [orcap::context sky130_fd_io__top_gpiov2 OE_N "" "" tt_025C_1v80_3v30 extracted ""]
    list [orcap::linearise::biases $pad PAD] [lindex [orcap::linearise::biases $core OE_N] 1]
} -result {{{name 0V kind fixed value 0.0} {name trip kind sweep output IN level 0.9} {name rail kind fixed value 3.3}} {name trip kind fixed value 0.9}}

# trajectory candidates and stops

test candidates-count {101 candidates on the ramp, the settling ones ending at the hold} -body {
    set times [orcap::linearise::candidates 1e-10 1e-9 30e-9 100]
    list [llength $times] [format %.4g [lindex $times 50]] [format %.4g [lindex $times end]] \
        [expr {[lindex $times 102] > [lindex $times 101]}]
} -result {201 6e-10 3.11e-08 1}

test candidates-limit {299 settling candidates make 400, 300 are refused} -body {
    list [llength [orcap::linearise::candidates 1e-10 1e-9 30e-9 299]] \
        [catch {orcap::linearise::candidates 1e-10 1e-9 30e-9 300} message] $message
} -result {400 1 {orcap: 300 settling candidates and 101 on the ramp exceed 400}}

test stop-times {a stop within 20 fs of a PWL corner moves 20 fs before it, one just beyond stays} -body {
    lmap time [orcap::linearise::stop_times {1e-10 1.00019e-10 1.00021e-10 5e-10 1.1e-9} {1e-10 1.1e-9}] {format %.7g $time}
} -result {9.998e-11 9.998e-11 1.00021e-10 5e-10 1.09998e-09}

test read-stops {the stop list gives index, time point and time} -body {
    set path [write_file $scratch/stops.txt "0 11 9.99999E-11\n1 16 1.12658E-10\n"]
    orcap::linearise::read_stops $path 2
} -result {{0 11 9.99999E-11} {1 16 1.12658E-10}}

test read-stops-short {a stop list with fewer stops than candidates fails} -body {
    orcap::linearise::read_stops [write_file $scratch/stops1.txt "0 11 9.99999E-11\n"] 2
} -returnCodes error -match glob -result {*has 1 stops, expected 2}

test read-stops-garbled {a garbled stop line fails} -body {
    orcap::linearise::read_stops [write_file $scratch/stops2.txt "0 11 9.99999E-11\n1 x 1e-10\n"] 2
} -returnCodes error -match glob -result {*line 2: cannot read '1 x 1e-10'}

test read-stops-missing {a missing stop list fails} -body {
    orcap::linearise::read_stops $scratch/none.txt 2
} -returnCodes error -match glob -result {orcap: stop list * is missing}

test circuit-text {devices by ngspice's full names, ports as deck nodes} -body {
    set text [orcap::linearise::circuit_text [file join $cases pad.spice] padcell 25 PAD {VDD VSS} 1e12 {X1 driver}]
    lrange [split $text "\n"] 0 end
} -result {{orcap circuit 1} {temperature 25} {rshunt 1e12} {port pad} {ground vdd vss} {M m.xpad.x1.msky130_fd_pr__pfet_g5v0d10v5 pfet_g5v0d10v5 driver p 1 pad xpad.n1 vdd vdd} {R r.xpad.x2.rsky130_fd_pr__res_generic_po res_generic_po - xpad.n1 dm_0_ -} {R r.xpad.r3 sky130_fd_pr__res_generic_m1 - pad xpad.n2 -} {R r.xpad.r4 resistor - xpad.n2 vss 150.0} {C c.xpad.c1 capacitor wiring pad vss 1e-15} end}

test circuit-unknown-subckt {a kit subckt without a stamp fails} -body {
    set text [string map {sky130_fd_pr__res_generic_po sky130_fd_pr__cap_mim_m3_1} [read_case pad.spice]]
    orcap::linearise::circuit_text [write_file $scratch/cap.spice $text] padcell 25 PAD {VDD VSS} 1e12 {}
} -returnCodes error -result {orcap: kit subckt sky130_fd_pr__cap_mim_m3_1 has no small-signal stamp in orcap::linearise}

file delete -force $scratch
cleanupTests
