package require tcltest; namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]
orcap::linearise::load_extension
set cases [file join $root tests cases tpwl]
set hand_circuit [file join $root tests cases linearise hand.circuit]
set scratch [file join [tcltest::temporaryDirectory] tpwl_scratch]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write_binary {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# binary ngspice raw file; a transient one has time as its first variable
proc write_raw {path names points {plot "Transient Analysis"}} {
    set header "Title: hand case\nDate: none\nPlotname: $plot\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set data $header
    foreach point $points {
        append data [binary format d* $point]
    }
    write_binary $path $data
}

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * max(abs($expected), 1e-300)}
}

proc all_near {values expected {relative 1e-9}} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values reference $expected {
        if {![near $value $reference $relative]} {
            return 0
        }
    }
    return 1
}

# dense linear algebra on Tcl lists

proc dot {u v} {
    set sum 0.0
    foreach a $u b $v {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

proc product {A v} {
    lmap row $A {dot $row $v}
}

# Gauss-Jordan elimination with partial pivoting
proc solve {A b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset A $i [concat [lindex $A $i] [lindex $b $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r $c} {$r < $n} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $pivot $c])} {
                set pivot $r
            }
        }
        set row [lindex $A $pivot]
        lset A $pivot [lindex $A $c]
        lset A $c $row
        for {set r 0} {$r < $n} {incr r} {
            set factor [expr {$r == $c ? 0.0 : [lindex $A $r $c] / [lindex $A $c $c]}]
            if {$factor == 0.0} {
                continue
            }
            set target [lindex $A $r]
            for {set k $c} {$k <= $n} {incr k} {
                lset target $k [expr {[lindex $target $k] - $factor * [lindex $A $c $k]}]
            }
            lset A $r $target
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $A $i $n] / [lindex $A $i $i]}]
    }
    return $x
}

# moments of Y(s) about s0 from the exported matrices:
# m(k) = L' (-A^-1 C)^k A^-1 (-B), A = G + s0 C
proc moments {model count {s0 0.0}} {
    set exported [orcapla::export $model]
    set A [lmap g_row [dict get $exported G] c_row [dict get $exported C] {
        lmap g $g_row c $c_row {expr {$g + $s0 * $c}}
    }]
    set C [dict get $exported C]
    set L [dict get $exported L]
    set v [solve $A [lmap b [dict get $exported B] {expr {-$b}}]]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [dot $L $v]
        set v [lmap value [solve $A [product $C $v]] {expr {-$value}}]
    }
    return $result
}

# RC ladder as the assembler builds it: unknowns p, n1 .. nN, then the
# branch of the port source (KCL rows, then v(p) = u); B = L = -e(branch)
proc ladder {resistances capacitances} {
    set sections [llength $resistances]
    set size [expr {$sections + 2}]
    set branch [expr {$size - 1}]
    set zero [lrepeat $size 0.0]
    set G [lrepeat $size $zero]
    set C [lrepeat $size $zero]
    for {set k 1} {$k <= $sections} {incr k} {
        set g [expr {1.0 / [lindex $resistances $k-1]}]
        set a [expr {$k - 1}]
        foreach {row column value} [list $a $a $g $k $k $g $a $k [expr {-$g}] $k $a [expr {-$g}]] {
            lset G $row $column [expr {[lindex $G $row $column] + $value}]
        }
        lset C $k $k [lindex $capacitances $k-1]
    }
    lset G 0 $branch 1.0
    lset G $branch 0 1.0
    set B $zero
    lset B $branch -1.0
    orcapla::matrices $G $C $B $B
}

# complex numbers as {re im}
proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc complex_inverse {a} {
    lassign $a re im
    set size [expr {$re * $re + $im * $im}]
    list [expr {$re / $size}] [expr {-$im / $size}]
}

# input admittance of the ladder by its continued fraction, from the far end
proc ladder_admittance {resistances capacitances frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set Y {0.0 0.0}
    for {set k [expr {[llength $resistances] - 1}]} {$k >= 0} {incr k -1} {
        set Y [complex_add $Y [list 0.0 [expr {$omega * [lindex $capacitances $k]}]]]
        set Y [complex_inverse [complex_add [list [lindex $resistances $k] 0.0] [complex_inverse $Y]]]
    }
    return $Y
}

proc relative_error {value reference} {
    expr {hypot([lindex $value 0] - [lindex $reference 0], [lindex $value 1] - [lindex $reference 1]) /
          hypot([lindex $reference 0], [lindex $reference 1])}
}

# largest |V'V - I| over the columns of a basis
proc orthonormality {basis} {
    set count [orcapla::columns $basis]
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns [orcapla::vector $basis $k]
    }
    set worst 0.0
    for {set a 0} {$a < $count} {incr a} {
        for {set b 0} {$b < $count} {incr b} {
            set deviation [expr {abs([dot [lindex $columns $a] [lindex $columns $b]] - ($a == $b))}]
            set worst [expr {max($worst, $deviation)}]
        }
    }
    return $worst
}

# largest distance of a vector from the span of a basis, relative to its norm
proc outside {basis vector} {
    set residual $vector
    for {set pass 0} {$pass < 2} {incr pass} {
        for {set k 0} {$k < [orcapla::columns $basis]} {incr k} {
            set column [orcapla::vector $basis $k]
            set weight [dot $column $residual]
            set residual [lmap r $residual c $column {expr {$r - $weight * $c}}]
        }
    }
    expr {sqrt([dot $residual $residual] / [dot $vector $vector])}
}

set empty_dump [write_file $scratch/empty.dump "orcap dump 1\ntemperature 25\nend\n"]

# PRIMA
#
# p -R1- n1 -R2- n2, C1 from n1 and C2 from n2 to ground. With
# Y2 = 1 / (R2 + 1/(s C2)) = s C2 - s^2 R2 C2^2 + s^3 R2^2 C2^3 - ...
# and Y1 = s C1 + Y2, the port sees Y = Y1 / (1 + R1 Y1)
# = Y1 - R1 Y1^2 + R1^2 Y1^3 - ..., so
#   m0 = 0
#   m1 = C1 + C2
#   m2 = -(R1 (C1 + C2)^2 + R2 C2^2)
#   m3 = R2^2 C2^3 + 2 R1 R2 (C1 + C2) C2^2 + R1^2 (C1 + C2)^3
# G and C are symmetric and L = B, so the congruence V'(G + sC)V of an
# order-q PRIMA basis matches 2q moments.

set R1 1000.0
set R2 2200.0
set C1 1e-12
set C2 3.3e-12
set hand_moments [list \
    [expr {$C1 + $C2}] \
    [expr {-($R1 * ($C1 + $C2) ** 2 + $R2 * $C2 ** 2)}] \
    [expr {$R2 ** 2 * $C2 ** 3 + 2 * $R1 * $R2 * ($C1 + $C2) * $C2 ** 2 + $R1 ** 2 * ($C1 + $C2) ** 3}]]

test prima-hand-moments {the exported two-section ladder has the moments derived by hand} -body {
    set model [ladder [list $R1 $R2] [list $C1 $C2]]
    set full [moments $model 4]
    list [expr {abs([lindex $full 0]) < 1e-9 / $R1}] [all_near [lrange $full 1 3] $hand_moments]
} -result {1 1}

test prima-reduced-moments {an order-2 basis keeps m0 to m3 of the two-section ladder} -body {
    set model [ladder [list $R1 $R2] [list $C1 $C2]]
    set basis [orcapla::krylov $model prima 2 0]
    set reduced [moments [orcapla::project $model $basis] 4]
    list [orcapla::columns $basis] [expr {abs([lindex $reduced 0]) < 1e-9 / $R1}] \
        [all_near [lrange $reduced 1 3] $hand_moments] [expr {[orthonormality $basis] < 1e-12}]
} -result {2 1 1 1}

test prima-truncated {on three sections, order 2 keeps four moments and misses the fifth} -body {
    set model [ladder {1000 2200 470} {1e-12 3.3e-12 0.68e-12}]
    set full [moments $model 5]
    set reduced [moments [orcapla::project $model [orcapla::krylov $model prima 2 0]] 5]
    list [all_near [lrange $reduced 1 3] [lrange $full 1 3]] [near [lindex $reduced 4] [lindex $full 4] 1e-3]
} -result {1 0}

test prima-shift {moments about s0 = 2 pi 1 GHz, where G + s0 C carries the port current} -body {
    set model [ladder {1000 2200 470} {1e-12 3.3e-12 0.68e-12}]
    set s0 [expr {2 * acos(-1) * 1e9}]
    set full [moments $model 4 $s0]
    set reduced [moments [orcapla::project $model [orcapla::krylov $model prima 2 $s0]] 4 $s0]
    all_near $reduced $full
} -result 1

test prima-exhausted {the Krylov space of two sections ends after three columns} -body {
    set model [ladder [list $R1 $R2] [list $C1 $C2]]
    orcapla::columns [orcapla::krylov $model prima 10 0]
} -result 3

# PMTBR on eight sections
#
# The samples span 10 directions. At a tolerance of 1e-6 the ninth singular
# value, 2.2e-11 of the largest, is the first dropped, so every sample lies
# within that share of ||Z|| of the span. For complex symmetric G + sC and
# L = B the Galerkin error is Y - Y_r = e'(G + sC)e with e the state error,
# second order in that distance. An error bound of 1e-9 of |Y| therefore
# holds with a wide margin at the low end of the band, where |Y| is only
# about 2e-5 of ||z||.

set long_resistances {1000 470 2200 330 1500 680 3300 220}
set long_capacitances {1e-12 0.47e-12 2.2e-12 0.33e-12 1.5e-12 0.68e-12 3.3e-12 0.22e-12}
set band_frequencies {1e6 3.3e6 1e8 2.2e9 5e10 1e11}

test pmtbr-band {admittance inside the sampled band against the ladder's continued fraction} -body {
    set model [ladder $long_resistances $long_capacitances]
    set basis [orcapla::krylov $model pmtbr 20 1e6 1e11 32 1e-6]
    set singular [dict get [orcapla::basis_info $basis] singular]
    set reduced [orcapla::project $model $basis]
    set worst 0.0
    foreach frequency $band_frequencies value [orcapla::admittance $reduced $band_frequencies] {
        set exact [ladder_admittance $long_resistances $long_capacitances $frequency]
        set worst [expr {max($worst, [relative_error $value $exact])}]
    }
    list [orcapla::columns $basis] [expr {[lindex $singular 7] >= 1e-6 * [lindex $singular 0]}] \
        [expr {[lindex $singular 8] < 1e-10 * [lindex $singular 0]}] [expr {$worst < 1e-9}] \
        [expr {[orthonormality $basis] < 1e-12}]
} -result {8 1 1 1 1}

test pmtbr-order {an order of 6 drops sigma 7, 1e-4 of the largest, and the error shows it} -body {
    set model [ladder $long_resistances $long_capacitances]
    set basis [orcapla::krylov $model pmtbr 6 1e6 1e11 32 1e-6]
    set singular [dict get [orcapla::basis_info $basis] singular]
    set reduced [orcapla::project $model $basis]
    set worst 0.0
    foreach frequency $band_frequencies value [orcapla::admittance $reduced $band_frequencies] {
        set exact [ladder_admittance $long_resistances $long_capacitances $frequency]
        set worst [expr {max($worst, [relative_error $value $exact])}]
    }
    list [orcapla::columns $basis] [expr {$worst > 1e-9}] [expr {$worst < [lindex $singular 6] / [lindex $singular 0]}]
} -result {6 1 1}

test pmtbr-tolerance {a tolerance of 1e-3 keeps the six singular values above it} -body {
    set model [ladder $long_resistances $long_capacitances]
    orcapla::columns [orcapla::krylov $model pmtbr 20 1e6 1e11 32 1e-3]
} -result 6

# projection

test project-full {a square orthonormal basis leaves the admittance as it was} -body {
    set model [ladder $long_resistances $long_capacitances]
    set basis [orcapla::krylov $model pmtbr 10 1e6 1e11 32 0]
    set reduced [orcapla::project $model $basis]
    set worst 0.0
    foreach full [orcapla::admittance $model $band_frequencies] value [orcapla::admittance $reduced $band_frequencies] {
        set worst [expr {max($worst, [relative_error $value $full])}]
    }
    list [orcapla::columns $basis] [expr {$worst < 1e-12}] [lindex [dict get [orcapla::info $reduced] unknowns] end]
} -result {10 1 z9}


# four sections assembled from a circuit file, at states of a raw file
set chain_circuit [write_file $scratch/chain.circuit "orcap circuit 1\ntemperature 25\nport p
R r1 resistor - p n1 1000\nR r2 resistor - n1 n2 2200\nR r3 resistor - n2 n3 470\nR r4 resistor - n3 n4 1500
C c1 capacitor - n1 0 1e-12\nC c2 capacitor - n2 0 3.3e-12\nC c3 capacitor - n3 0 0.68e-12\nC c4 capacitor - n4 0 1.5e-12\nend\n"]
set chain_raw [write_raw $scratch/chain.raw {time v(p) v(n1) v(n2) v(n3) v(n4) i(vp)} {
    {0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    {1e-9 1.0 0.6 0.3 0.2 0.1 -4e-4}
    {2e-9 2.0 1.5 1.1 0.9 0.7 -5e-4}
    {3e-9 3.0 2.7 2.2 2.0 1.9 -3e-4}
    {4e-9 1.0 1.1 1.2 1.3 1.4 1e-4}
    {5e-9 0.5 0.45 0.4 0.35 0.3 -5e-5}
}]
set chain_handle [orcapla::rawfile $chain_raw]

proc chain_state {point} {
    orcapla::assemble $::chain_circuit $::empty_dump -state $::chain_handle $point
}

test project-state {the reduced state, input and port are the projections of the full ones} -body {
    set model [chain_state 2]
    set basis [orcapla::krylov $model prima 3 0]
    set exported [orcapla::export [orcapla::project $model $basis]]
    set full [orcapla::export $model]
    set expected_x {}
    set expected_L {}
    for {set k 0} {$k < 3} {incr k} {
        lappend expected_x [dot [orcapla::vector $basis $k] [dict get $full x]]
        lappend expected_L [dot [orcapla::vector $basis $k] [dict get $full L]]
    }
    # the port source row enters negated, so B_r = -V'B = -L_r
    list [dict get $exported size] [dict get $exported input] [all_near [dict get $exported x] $expected_x] \
        [all_near [dict get $exported L] $expected_L] \
        [all_near [dict get $exported B] [lmap value $expected_L {expr {-$value}}]]
} -result {3 2.0 1 1 1}

# The assembled chain knows its port branch and is projected with that row
# negated. The same network from matrices keeps the symmetric row, and its
# congruence has a pole in the right half plane.
test project-branch-row {the assembled ladder reduces to a stable model, the symmetric one does not} -body {
    set assembled [chain_state 2]
    set exported [orcapla::export $assembled]
    set symmetric [orcapla::matrices [dict get $exported G] [dict get $exported C] \
        [dict get $exported B] [dict get $exported L]]
    set basis [orcapla::krylov $assembled prima 3 [expr {2 * acos(-1) * 1e9}]]
    list [dict get [orcapla::stability [orcapla::project $assembled $basis]] stable] \
        [dict get [orcapla::stability [orcapla::project $symmetric $basis]] stable]
} -result {1 0}

# global basis

test basis-order {tuple states in either order span the same space} -body {
    set states [lmap point {1 2 3} {chain_state $point}]
    set forward [orcapla::basis $states {} 10]
    set backward [orcapla::basis [lreverse $states] {} 10]
    set worst 0.0
    for {set k 0} {$k < 3} {incr k} {
        set worst [expr {max($worst, [outside $forward [orcapla::vector $backward $k]])}]
    }
    list [orcapla::columns $forward] [orcapla::columns $backward] [expr {$worst < 1e-12}] \
        [expr {[orthonormality $forward] < 1e-12}]
} -result {3 3 1 1}

test basis-states-first {the first column is the first state, normalised} -body {
    set model [chain_state 2]
    set basis [orcapla::basis [list $model [chain_state 1]] {} 10]
    set x [dict get [orcapla::export $model] x]
    set norm [expr {sqrt([dot $x $x])}]
    all_near [orcapla::vector $basis 0] [lmap value $x {expr {$value / $norm}}] 1e-12
} -result 1

test basis-duplicate {a repeated state and a sum of two states add no column} -body {
    set first [chain_state 1]
    set second [chain_state 2]
    set repeated [orcapla::basis [list $first $second $first] {} 10]
    # the sum of points 1 and 2 as a state of its own
    set sum [write_raw $scratch/sum.raw {time v(p) v(n1) v(n2) v(n3) v(n4) i(vp)} {
        {0.0 3.0 2.1 1.4 1.1 0.8 -9e-4}
    }]
    set combined [orcapla::assemble $chain_circuit $empty_dump -state $sum 0]
    set spanned [orcapla::basis [list $first $second $combined] {} 10]
    list [dict get [orcapla::basis_info $repeated] states] [dict get [orcapla::basis_info $spanned] states]
} -result {2 2}

test basis-cap-states {more independent states than the cap fails} -body {
    orcapla::basis [lmap point {1 2 3} {chain_state $point}] {} 2
} -returnCodes error -result {orcapla: 3 tuple states need 3 basis columns, above the cap of 2}

test basis-cap-reached {local columns fill the basis up to the cap, and no further} -body {
    set first [chain_state 1]
    set second [chain_state 2]
    set local [orcapla::krylov $first pmtbr 6 1e6 1e11 32 0]
    set result [list [orcapla::columns $local]]
    foreach cap {4 5 20} {
        set basis [orcapla::basis [list $first $second] [list $local] $cap]
        lappend result [dict get [orcapla::basis_info $basis] columns] [dict get [orcapla::basis_info $basis] states]
    }
    lappend result [expr {[orthonormality $basis] < 1e-12}]
} -result {6 4 2 5 2 6 2 1}

test basis-local-span {an open cap holds every local column} -body {
    set first [chain_state 1]
    set local [orcapla::krylov $first prima 4 0]
    set basis [orcapla::basis [list $first] [list $local] 20]
    set worst 0.0
    for {set k 0} {$k < [orcapla::columns $local]} {incr k} {
        set worst [expr {max($worst, [outside $basis [orcapla::vector $local $k]])}]
    }
    expr {$worst < 1e-9}
} -result 1

# backward Euler along a transient
#
# R = 1 kohm from p to n1, C = 1 pF from n1 to ground, so RC = 1 ns. The
# state at t = 0 is all zero, and from then on v(p) = 1 V. With a = h / RC,
# backward Euler gives v1(k) = (v1(k-1) + a u(k)) / (1 + a) and v(p) = u(k)
# exactly, so e(k) = |v1(k) - v(n1)| / sqrt(u(k)^2 + v(n1)^2) against the
# raw file's v(n1) = 1 - exp(-t / RC). Over t = 0.5, 1, 2 and 3 ns this is
# 0.0560, 0.0647, 0.0657 and 0.0445.

set rc_circuit [write_file $scratch/rc.circuit "orcap circuit 1\ntemperature 25\nport p
R r1 resistor - p n1 1000\nC c1 capacitor - n1 0 1e-12\nend\n"]
set rc_times {0.0 0.5e-9 1e-9 2e-9 3e-9}
set rc_points {}
foreach time $rc_times {
    set input [expr {$time > 0 ? 1.0 : 0.0}]
    set v1 [expr {1 - exp(-$time / 1e-9)}]
    lappend rc_points [list $time $input $v1 [expr {-($input - $v1) / 1000}]]
}
set rc_raw [write_raw $scratch/rc.raw {time v(p) v(n1) i(vp)} $rc_points]
set rc_handle [orcapla::rawfile $rc_raw]
set rc_model [orcapla::assemble $rc_circuit $empty_dump -state $rc_handle 0]

proc euler_errors {times} {
    set v1 0.0
    set errors {}
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        set a [expr {($time - $previous) / 1e-9}]
        set v1 [expr {($v1 + $a) / (1 + $a)}]
        set reference [expr {1 - exp(-$time / 1e-9)}]
        lappend errors [expr {abs($v1 - $reference) / sqrt(1 + $reference ** 2)}]
        set previous $time
    }
    return $errors
}
set rc_errors [euler_errors $rc_times]

test integrate-hand {the error sequence of backward Euler, never reaching delta} -body {
    set result [orcapla::integrate $rc_model $rc_handle {0 1 2 3 4} 0.07]
    list [dict get $result next] [all_near [dict get $result errors] $rc_errors 1e-12]
} -result {-1 1}

test integrate-stop {the tuple before the first error at delta is next} -body {
    set result [orcapla::integrate $rc_model $rc_handle {0 1 2 3 4} 0.065]
    list [dict get $result next] [all_near [dict get $result errors] [lrange $rc_errors 0 2] 1e-12]
} -result {2 1}

test integrate-first-interval {an error at delta on the first interval still advances one candidate} -body {
    set result [orcapla::integrate $rc_model $rc_handle {0 1 2 3 4} 0.05]
    list [dict get $result next] [llength [dict get $result errors]]
} -result {1 1}

test integrate-same-time {two candidates on one time point keep the state and repeat the error} -body {
    set result [orcapla::integrate $rc_model $rc_handle {0 1 1 2} 1.0]
    all_near [dict get $result errors] [list [lindex $rc_errors 0] [lindex $rc_errors 0] [lindex $rc_errors 1]] 1e-12
} -result 1

test integrate-path {a path reads the same raw file as its handle} -body {
    all_near [dict get [orcapla::integrate $rc_model $rc_raw {0 1 2} 1.0] errors] [lrange $rc_errors 0 1] 1e-12
} -result 1

test integrate-own-point {a tuple alone has no errors and no next} -body {
    orcapla::integrate $rc_model $rc_handle {0} 0.01
} -result {errors {} next -1}

test integrate-loaded {a model saved and loaded integrates as before} -body {
    orcapla::save $rc_model $scratch/rc.model
    set result [orcapla::integrate [orcapla::load $scratch/rc.model] $rc_handle {0 1 2 3 4} 0.07]
    all_near [dict get $result errors] $rc_errors 1e-12
} -result 1

test integrate-outside {a point past the raw file fails} -body {
    orcapla::integrate $rc_model $rc_handle {0 1 9} 0.07
} -returnCodes error -result {orcapla: point 9 is outside the raw file's 5 points}

test integrate-backwards {a point earlier than its predecessor fails} -body {
    orcapla::integrate $rc_model $rc_handle {0 2 1} 1.0
} -returnCodes error -result {orcapla: point 1 lies before point 2 in time}

test integrate-no-time {an operating-point raw file fails} -body {
    set raw [write_raw $scratch/op.raw {v(p) v(n1) i(vp)} {{0 0 0} {1 0.5 0}} "Operating Point"]
    orcapla::integrate $rc_model $raw {0 1} 0.07
} -returnCodes error -result {orcapla: raw file holds no transient (its first variable is not time)}

test integrate-missing-node {a model node that the raw file lacks fails, naming the node and the file} -body {
    set raw [write_raw $scratch/short.raw {time v(p) i(vp)} {{0 0 0} {1e-9 1 0}}]
    orcapla::integrate $rc_model $raw {0 1} 0.07
} -returnCodes error -result "orcapla: node n1 of the model is not in raw file $scratch/short.raw"

test integrate-missing-port {a raw file without the port node fails, naming the node and the file} -body {
    set raw [write_raw $scratch/noport.raw {time v(n1) i(vp)} {{0 0 0} {1e-9 0.5 -5e-4}}]
    orcapla::integrate $rc_model $raw {0 1} 0.07
} -returnCodes error -result "orcapla: port node p of the model is not in raw file $scratch/noport.raw"

test integrate-missing-port-handle {through a raw handle the message names the file behind it} -body {
    set handle [orcapla::rawfile [write_raw $scratch/noport_handle.raw {time v(n1) i(vp)} {{0 0 0} {1e-9 0.5 -5e-4}}]]
    set code [catch {orcapla::integrate $rc_model $handle {0 1} 0.07} message]
    orcapla::free $handle
    list $code $message
} -result [list 1 "orcapla: port node p of the model is not in raw file $scratch/noport_handle.raw"]

test integrate-no-state {a model without a state fails} -body {
    orcapla::integrate [orcapla::assemble $rc_circuit $empty_dump] $rc_handle {0 1} 0.07
} -returnCodes error -result {orcapla: model has no state to start from}

test integrate-reduced {a reduced model fails} -body {
    set reduced [orcapla::project $rc_model [orcapla::krylov $rc_model prima 2 1e9]]
    orcapla::integrate $reduced $rc_handle {0 1} 0.07
} -returnCodes error -result {orcapla: model has no port node and branch; integrate needs a full model}

test integrate-delta {delta must be positive} -body {
    orcapla::integrate $rc_model $rc_handle {0 1} 0
} -returnCodes error -result {orcapla: delta must be positive, got '0'}

# raw file handles

test rawfile-state {a raw handle gives the same state as its path} -body {
    set by_path [orcapla::assemble $rc_circuit $empty_dump -state $rc_raw 3]
    set by_handle [orcapla::assemble $rc_circuit $empty_dump -state $rc_handle 3]
    expr {[dict get [orcapla::export $by_path] x] eq [dict get [orcapla::export $by_handle] x]}
} -result 1

test rawfile-missing {a missing raw file fails} -body {
    orcapla::rawfile $scratch/none.raw
} -returnCodes error -match glob -result {orcapla: raw file * is missing}

test rawfile-garbled {a raw file with a garbled variable line fails} -body {
    set data [string map {"\t1\tv(p)\t" "\tone\tv(p)\t"} [read_binary $rc_raw]]
    orcapla::rawfile [write_binary $scratch/garbled.raw $data]
} -returnCodes error -match glob -result {orcapla: raw file * has a garbled variable line*}

test rawfile-truncated {a raw file cut inside its data fails} -body {
    orcapla::rawfile [write_binary $scratch/cut.raw [string range [read_binary $rc_raw] 0 end-8]]
} -returnCodes error -match glob -result {*is truncated at point 4}

test rawfile-points-beyond-data {a header that gives more points than the file holds fails where the data ends} -body {
    set data [string map {"No. Points: 5\n" "No. Points: 4000000000\n"} [read_binary $rc_raw]]
    orcapla::rawfile [write_binary $scratch/many.raw $data]
} -returnCodes error -result "orcapla: raw file $scratch/many.raw is truncated at point 5"

test rawfile-free {a freed raw handle is read as a path, which does not exist} -body {
    set handle [orcapla::rawfile $rc_raw]
    orcapla::free $handle
    orcapla::integrate $rc_model $handle {0 1} 0.07
} -returnCodes error -match glob -result {orcapla: raw file orcaplaraw* is missing}

# model files

set series_dump [file join $cases series.dump]
set hand_names {v(p) v(n1) v(n2) v(m1#body) v(m1#dbody) v(m1#sbody) i(vp)}
set series_raw [write_raw $scratch/series.raw $hand_names {{0.9 0.8 0.5 0.0 0.0 0.0 -2e-4}} "Operating Point"]

test save-round-trip {a loaded model has the admittance, state and names of the saved one} -body {
    set model [orcapla::assemble $hand_circuit $series_dump -state $series_raw 0]
    orcapla::save $model $scratch/series.model
    set loaded [orcapla::load $scratch/series.model]
    set frequencies {1e6 1e8 1e9 1e10}
    set worst 0.0
    foreach original [orcapla::admittance $model $frequencies] copy [orcapla::admittance $loaded $frequencies] {
        set worst [expr {max($worst, [relative_error $copy $original])}]
    }
    set before [orcapla::export $model]
    set after [orcapla::export $loaded]
    list [expr {$worst <= 1e-12}] [expr {[dict get $before x] eq [dict get $after x]}] \
        [expr {[dict get $before j] eq [dict get $after j]}] \
        [expr {[dict get $before unknowns] eq [dict get $after unknowns]}] \
        [dict get [orcapla::info $loaded] state] [file exists $scratch/series.model.tmp]
} -result {1 1 1 1 1 0}

test save-reduced {a reduced model survives the round trip} -body {
    set model [ladder $long_resistances $long_capacitances]
    set reduced [orcapla::project $model [orcapla::krylov $model prima 3 1e9]]
    orcapla::save $reduced $scratch/reduced.model
    set loaded [orcapla::load $scratch/reduced.model]
    expr {[orcapla::admittance $reduced {1e9 1e10}] eq [orcapla::admittance $loaded {1e9 1e10}]}
} -result 1

test save-magic {the file begins with its magic line} -body {
    set model [orcapla::assemble $hand_circuit $series_dump]
    orcapla::save $model $scratch/magic.model
    set channel [open $scratch/magic.model rb]
    set line [gets $channel]
    close $channel
    set line
} -result {orcapla model 1}

test load-truncated {a model file cut short fails} -body {
    set model [orcapla::assemble $hand_circuit $series_dump -state $series_raw 0]
    orcapla::save $model $scratch/whole.model
    orcapla::load [write_binary $scratch/cut.model [string range [read_binary $scratch/whole.model] 0 end-4]]
} -returnCodes error -match glob -result {orcapla: model file * is truncated at j}

test load-trailing {a model file with bytes after j fails} -body {
    set model [orcapla::assemble $hand_circuit $series_dump -state $series_raw 0]
    orcapla::save $model $scratch/long.model
    orcapla::load [write_binary $scratch/long.model "[read_binary $scratch/long.model]\0\0\0\0"]
} -returnCodes error -match glob -result {orcapla: model file * has 4 bytes after its end}

test load-garbled {a size beyond the file fails} -body {
    set model [orcapla::assemble $hand_circuit $series_dump]
    orcapla::save $model $scratch/size.model
    set data [read_binary $scratch/size.model]
    set start [expr {[string first "\n" $data] + 1}]
    set data [string replace $data $start [expr {$start + 7}] [binary format w 1000000000]]
    orcapla::load [write_binary $scratch/size.model $data]
} -returnCodes error -match glob -result {orcapla: model file * is garbled at size (1000000000)}

test load-port-branch {a model file whose port is its branch fails} -body {
    orcapla::save $rc_model $scratch/port.model
    set data [read_binary $scratch/port.model]
    set start [expr {[string first "\n" $data] + 1}]
    binary scan [string range $data [expr {$start + 16}] [expr {$start + 23}]] w branch
    set data [string replace $data [expr {$start + 8}] [expr {$start + 15}] [binary format w $branch]]
    orcapla::load [write_binary $scratch/port.model $data]
} -returnCodes error -match glob -result {orcapla: model file * is garbled: size 3, port 2, branch 2}

test load-magic {a file of another kind fails} -body {
    orcapla::load $series_dump
} -returnCodes error -match glob -result {orcapla: model file * does not begin with 'orcapla model 1'}

test load-missing {a missing model file fails} -body {
    orcapla::load $scratch/none.model
} -returnCodes error -match glob -result {orcapla: model file * is missing}

test load-contributions {a loaded model has no element stamps} -body {
    set model [orcapla::assemble $hand_circuit $series_dump]
    orcapla::save $model $scratch/stamps.model
    orcapla::contributions [orcapla::load $scratch/stamps.model] 1e9
} -returnCodes error -match glob -result {orcapla: model orcapla* is loaded from a file and has no element stamps; contributions needs an assembled model}

# export

test export-small {dense rows, B and L of a matrices model} -body {
    set model [orcapla::matrices {{1 -1} {-1 3}} {{1e-15 0} {0 2e-15}} {0 -1} {0 -1}]
    set exported [orcapla::export $model]
    list [dict get $exported size] [dict get $exported unknowns] [dict get $exported G] \
        [dict get $exported C] [dict get $exported B] [dict get $exported x]
} -result {2 {x0 x1} {{1.0 -1.0} {-1.0 3.0}} {{1e-15 0.0} {0.0 2e-15}} {0.0 -1.0} {}}

test export-precision {values keep every digit} -body {
    set model [orcapla::matrices {{0.1234567890123456789}} {{1e-15}} {-1} {-1}]
    expr {[lindex [dict get [orcapla::export $model] G] 0 0] == 0.1234567890123456789}
} -result 1

test export-limit {a model above 300 unknowns is refused} -body {
    orcapla::export [ladder [lrepeat 300 1000.0] [lrepeat 300 1e-12]]
} -returnCodes error -result {orcapla: model of 302 unknowns is above the export limit of 300}

# internal drain and source by KCL
#
# series.dump is the hand case with nrd 0.5 and nrs 0.25 (rsh 100, m 2, so
# 0.04 S and 0.08 S) and nonzero junction, substrate and GIDL currents.

test kcl-internal {no KCL residual at the internal drain and source} -body {
    set model [orcapla::assemble $hand_circuit $series_dump -state $series_raw 0]
    # v(dp) = (gdpr v(n2) - (id - ibd + isub + igidl)) / (gdpr + 1 pS)
    set drain [expr {(0.04 * 0.5 - (1e-5 - 2e-9 + 4e-7 + 5e-10)) / (0.04 + 1e-12)}]
    # v(sp) = (gspr * 0 - (-id - ibs + igisl)) / (gspr + 1 pS)
    set source [expr {(1e-5 + 3e-9 - 6e-10) / (0.08 + 1e-12)}]
    list [expr {abs([orcapla::entry $model j m1#drain]) < 1e-15}] \
        [expr {abs([orcapla::entry $model j m1#source]) < 1e-15}] \
        [near [orcapla::entry $model x m1#drain] $drain 1e-12] \
        [near [orcapla::entry $model x m1#source] $source 1e-12]
} -result {1 1 1 1}

test kcl-reverse {in reverse mode the substrate current leaves the internal source} -body {
    set text [string map {"vds                   0.5" "vds                  -0.5"} [read_binary $series_dump]]
    set model [orcapla::assemble $hand_circuit [write_file $scratch/reverse.dump $text] -state $series_raw 0]
    # the channel current now flows from the internal source to the drain
    set source [expr {(-(1e-5 - 3e-9 + 4e-7 + 6e-10)) / (0.08 + 1e-12)}]
    list [expr {abs([orcapla::entry $model j m1#drain]) < 1e-15}] \
        [expr {abs([orcapla::entry $model j m1#source]) < 1e-15}] \
        [near [orcapla::entry $model x m1#source] $source 1e-12]
} -result {1 1 1}

# wrong arguments

test krylov-method {an unknown method fails} -body {
    orcapla::krylov [ladder {1000} {1e-12}] arnoldi 2 0
} -returnCodes error -result {orcapla: method must be prima or pmtbr, got 'arnoldi'}

test krylov-order {order 0 fails} -body {
    orcapla::krylov [ladder {1000} {1e-12}] prima 0 0
} -returnCodes error -result {orcapla: order must be a positive integer, got '0'}

test krylov-shift {a negative s0 fails} -body {
    orcapla::krylov [ladder {1000} {1e-12}] prima 2 -1
} -returnCodes error -result {orcapla: s0 must be a number >= 0, got '-1'}

test krylov-count {a PRIMA call with the PMTBR arguments fails} -body {
    orcapla::krylov [ladder {1000} {1e-12}] prima 2 1e6 1e11 32 1e-6
} -returnCodes error -result {orcapla: usage: orcapla::krylov model prima order s0, or orcapla::krylov model pmtbr order fmin fmax count tolerance}

test krylov-band {fmax below fmin fails} -body {
    orcapla::krylov [ladder {1000} {1e-12}] pmtbr 4 1e9 1e6 32 1e-6
} -returnCodes error -result {orcapla: fmin and fmax must be frequencies with 0 < fmin <= fmax, got '1e9' and '1e6'}

test krylov-tolerance {a tolerance of 1 or more fails} -body {
    orcapla::krylov [ladder {1000} {1e-12}] pmtbr 4 1e6 1e11 32 1
} -returnCodes error -result {orcapla: tolerance must be in [0, 1), got '1'}

test krylov-samples {a sample count that is not a positive integer fails} -body {
    orcapla::krylov [ladder {1000} {1e-12}] pmtbr 4 1e6 1e11 half 1e-6
} -returnCodes error -result {orcapla: count must be a positive integer, got 'half'}

test krylov-no-port {a matrices model without B and L fails} -body {
    orcapla::krylov [orcapla::matrices {{1}} {{1}}] prima 1 0
} -returnCodes error -result {orcapla: model has no port}

test krylov-singular {s0 = 0 on a model with a singular G fails} -body {
    orcapla::krylov [orcapla::matrices {{0 0} {0 1}} {{1 0} {0 1}} {1 0} {1 0}] prima 1 0
} -returnCodes error -result {orcapla: G + s0 C is singular at s0 = 0.000000}

test matrices-port-length {B of the wrong length fails} -body {
    orcapla::matrices {{1 0} {0 1}} {{1 0} {0 1}} {0 -1 0} {0 -1}
} -returnCodes error -result {orcapla: B must be a list of 2 numbers, got 3}

test matrices-count {three matrices fail} -body {
    orcapla::matrices {{1}} {{1}} {1}
} -returnCodes error -result {orcapla: usage: orcapla::matrices G C ?B L? (G and C lists of rows, B and L lists)}

test basis-wrong-handle {a model handle where a basis belongs fails} -body {
    set model [ladder {1000} {1e-12}]
    orcapla::project $model $model
} -returnCodes error -match glob -result {orcapla: orcapla* is a model, not a basis}

test basis-size {a basis of another size fails} -body {
    set model [ladder {1000} {1e-12}]
    orcapla::basis [list [chain_state 1]] [list [orcapla::krylov $model prima 1 1e9]] 4
} -returnCodes error -result {orcapla: a basis of 3 rows does not fit models of 6 unknowns}

test basis-no-state {a model without a state fails} -body {
    set model [ladder {1000} {1e-12}]
    orcapla::basis [list $model] {} 4
} -returnCodes error -match glob -result {orcapla: model orcapla* has no state}

test basis-cap {a cap of 0 fails} -body {
    orcapla::basis [list [chain_state 1]] {} 0
} -returnCodes error -result {orcapla: cap must be a positive integer, got '0'}

test basis-count {a call without the cap fails} -body {
    orcapla::basis [list [chain_state 1]] {}
} -returnCodes error -result {orcapla: usage: orcapla::basis models bases cap}

test vector-outside {a column past the last fails} -body {
    set model [ladder {1000} {1e-12}]
    orcapla::vector [orcapla::krylov $model prima 2 1e9] 2
} -returnCodes error -result {orcapla: column 2 is outside the basis's 2 columns}

test freed-basis {a freed basis is gone} -body {
    set model [ladder {1000} {1e-12}]
    set basis [orcapla::krylov $model prima 2 1e9]
    orcapla::free $basis
    orcapla::columns $basis
} -returnCodes error -match glob -result {orcapla: no basis orcaplabasis*}

test project-size {a basis of another size fails} -body {
    orcapla::project [ladder {1000 1000} {1e-12 1e-12}] [orcapla::krylov [ladder {1000} {1e-12}] prima 1 1e9]
} -returnCodes error -result {orcapla: basis has 3 rows and the model 4 unknowns}

test usage-counts {every new command names its arguments} -body {
    lmap command {rawfile save load integrate columns vector basis_info project export} {
        catch {orcapla::$command} message
        set message
    }
} -result {{orcapla: usage: orcapla::rawfile path} {orcapla: usage: orcapla::save model path} {orcapla: usage: orcapla::load path} {orcapla: usage: orcapla::integrate model raw points delta} {orcapla: usage: orcapla::columns basis} {orcapla: usage: orcapla::vector basis k} {orcapla: usage: orcapla::basis_info basis} {orcapla: usage: orcapla::project model basis} {orcapla: usage: orcapla::export model}}

file delete -force $scratch
# right-half-plane poles: with C = I and G = diag(-1e9, 2e9, 5e9), the poles
# of C dx/dt = -G x are 1e9 (unstable), -2e9 and -5e9
test rightpoles-diagonal {the reduced pole in the right half-plane, and the full model's Ritz value next to it} -body {
    set model [orcapla::matrices {{-1e9 0 0} {0 2e9 0} {0 0 5e9}} {{1 0 0} {0 1 0} {0 0 1}} {0 0 0} {0 0 0}]
    set poles [orcapla::rightpoles $model]
    set near {}
    foreach ritz [orcapla::nearpoles $model 1.1e9 0 3] {
        lassign $ritz re im residual
        if {abs($re - 1e9) < 1e-3 * 1e9} {
            lappend near [format %.6g $re] [format %.3g $im] [expr {$residual < 1e-6}]
        }
    }
    orcapla::free $model
    list [llength $poles] [format %.6g [lindex $poles 0 0]] $near
} -result {1 1e+09 {1e+09 0 1}}

test rightpoles-stable {a stable model has none} -body {
    set model [orcapla::matrices {{1e9 0} {0 2e9}} {{1 0} {0 1}} {0 0} {0 0}]
    set poles [orcapla::rightpoles $model]
    orcapla::free $model
    set poles
} -result {}

test nearpoles-errors {steps out of range and a wrong argument count fail} -body {
    set model [orcapla::matrices {{1 0} {0 2}} {{1 0} {0 1}} {0 0} {0 0}]
    set result [list [catch {orcapla::nearpoles $model 1 0 0}] [catch {orcapla::nearpoles $model 1 0 3}] \
        [catch {orcapla::nearpoles $model 1 0}] [catch {orcapla::rightpoles}]]
    orcapla::free $model
    set result
} -result {1 1 1 1}

# right-half-plane poles of a reduced model against the full model's Ritz
# values {real imaginary residual}; the pole 3e9 + 4e9 i has size 5e9

set pole {3e9 4e9}

test pole-match-distance {a Ritz value 9.9% of the pole's size away matches, 10.1% away does not} -body {
    lmap ritz {{3.495e9 4e9 1e-4} {3.505e9 4e9 1e-4} {3e9 3.505e9 1e-4} {3e9 3.495e9 1e-4}} {
        orcap::tpwl::full_has_pole $pole [list $ritz]
    }
} -result {1 0 1 0}

test pole-match-residual {a relative residual of 0.99e-3 matches, 1.01e-3 does not} -body {
    lmap residual {0.99e-3 1.01e-3} {orcap::tpwl::full_has_pole $pole [list [list 3e9 4e9 $residual]]}
} -result {1 0}

test pole-match-left {a Ritz value in the left half-plane does not match, however near} -body {
    list [orcap::tpwl::full_has_pole {2e7 1e9} {{-2e7 1e9 1e-6}}] [orcap::tpwl::full_has_pole {2e7 1e9} {{1e7 1e9 1e-6}}]
} -result {0 1}

test pole-match-order {one matching Ritz value among others is found in either order} -body {
    set near {3.2e9 4.1e9 1e-5}
    set far {3.6e9 4e9 1e-5}
    set loose {3e9 4e9 2e-3}
    list [orcap::tpwl::full_has_pole $pole [list $far $loose $near]] [orcap::tpwl::full_has_pole $pole [list $near $loose $far]] \
        [orcap::tpwl::full_has_pole $pole [list $far $loose]] [orcap::tpwl::full_has_pole $pole [list $loose $far]] \
        [orcap::tpwl::full_has_pole $pole {}]
} -result {1 1 0 0 0}

test pole-match-garbled {a Ritz value without its residual, or a pole that is not a number, fails} -body {
    list [catch {orcap::tpwl::full_has_pole $pole {{3e9 4e9}}} message] $message \
        [catch {orcap::tpwl::full_has_pole {3e9 x} {{3e9 4e9 1e-4}}} message] $message
} -result {1 {orcap: a Ritz value must be 3 numbers, got '3e9 4e9'} 1 {orcap: a pole must be 2 numbers, got '3e9 x'}}

test settled-limit {a KCL residual of 9.9 uA is settled, 10.1 uA is not, of either sign} -body {
    lmap residual {9.9e-6 -9.9e-6 10.1e-6 -10.1e-6} {orcap::tpwl::settled $residual}
} -result {1 1 0 0}

test settled-garbled {a residual that is not a number fails} -body {
    list [catch {orcap::tpwl::settled {}} message] $message [catch {orcap::tpwl::settled NaN} message] $message
} -result {1 {orcap: a KCL residual must be a number, got ''} 1 {orcap: a KCL residual must be a number, got 'NaN'}}

cleanupTests
