# Reduction, blending and the load subcircuit
#
# Each tuple's local model is reduced by PRIMA (or PMTBR) in orcapla, the
# local bases and the tuple states make one global basis, and every local
# model is projected on it. The subcircuit blends the projected models with
# the distance weights of Model reduction for nonlinear differential
# algebraic equations, section 4.2.1, and is played back against the
# transistor netlist.

namespace eval orcap::tpwl {
    # PRIMA expansion point and the PMTBR samples
    variable s0 [expr {2.0 * acos(-1) * 1e9}]
    variable pmtbr_band {1e6 1e11}
    variable pmtbr_samples 32
    variable pmtbr_tolerance 1e-6

    # global basis columns at most
    variable cap 60

    # The subcircuit's distance carries this floor in quadrature, so that its
    # derivative stays finite on a tuple (1/(2 floor) there). It moves the
    # ratio of two distances above 1 mV by less than 1e-6, and on a tuple
    # it gives the nearest-share limit.
    variable distance_floor 1e-6

    # products and weighted terms are carried in mA, so that their nodes
    # are near 1 V
    variable current_scale 1e3

    # stability: real part of a reduced pole, over the largest pole; a
    # tuple is settled when no node's KCL residual exceeds this current
    variable stability_tolerance 1e-9
    variable settled_current 1e-5

    # A right-half-plane pole of a reduced model is one of the full model's
    # own when a Ritz value of the full model lies within this share of the
    # pole's size, with at most this relative residual.
    variable pole_match 0.1
    variable ritz_residual 1e-3

    # the load model at each tuple state against that tuple's reduced local
    # model, at this frequency, with the states held within state_limit
    variable tuple_frequency 1e8
    variable tuple_limit 0.01
    variable state_limit 1e-6

    # the held state is at rest in the model when the KCL residual of each
    # state row stays within this share of the largest row's terms
    variable rest_tolerance 1e-9

    # playback limit: 5% of the effective capacitance or 10 fF, from 1% of
    # the swing on, held in capacitance form below 10% of the swing and in
    # charge form from there
    variable relative_limit 0.05
    variable absolute_limit 10e-15
    variable start_share 0.01
    variable swing_share 0.1

    # the 100 MHz sine that rides the slow playback ramp
    variable sine_amplitude 0.3

    # the last model written: dict out, report, figures
    variable last {}
}

# Distance weights: d_i = |y - y_i|, m = min d_i, w_i ~ exp(-beta d_i / m),
# normalised. exp(-beta (d_i / m - 1)) gives the same normalised weights and
# cannot underflow for the nearest tuple. Below m = 1e-12 (y on a tuple) the
# tuples within that distance share the weight equally, the formula's limit.
proc orcap::tpwl::weights {distances beta} {
    if {[llength $distances] == 0} {
        error "orcap: weights need at least one tuple distance"
    }
    if {![string is double -strict $beta] || !($beta > 0)} {
        error "orcap: beta must be a positive number, got '$beta'"
    }
    foreach distance $distances {
        if {![string is double -strict $distance] || !($distance >= 0) || $distance == Inf} {
            error "orcap: a tuple distance must be a finite number of 0 or more, got '$distance'"
        }
    }
    set nearest [::tcl::mathfunc::min {*}$distances]
    if {$nearest < 1e-12} {
        set shares [lmap distance $distances {expr {$distance < 1e-12 ? 1.0 : 0.0}}]
    } else {
        set shares [lmap distance $distances {expr {exp(-$beta * (double($distance) / $nearest - 1.0))}}]
    }
    set total [::tcl::mathop::+ 0.0 {*}$shares]
    return [lmap share $shares {expr {$share / $total}}]
}

proc orcap::tpwl::number {value} {
    return [format %.15g $value]
}

# Subcircuit text of a blended model. model is a dict: size q, B and L
# (q each), tuples (each a dict G, C as q rows, z the reduced state, j the
# reduced static current), and header, a list of comment lines.
#
# ngspice evaluates every derivative of a behavioural source over its whole
# expression tree, so a 60-term source costs 60 times its own size at each
# iteration. Only the weights and the products with them are behavioural
# here, and none has more than two variables except the least distance and
# the sum of the shares. Each tuple's part of row k,
#   p_ik = (G_i z + C_i dz/dt + j_i - G_i z_i)_k - (mean of G_i z + C_i dz/dt)_k,
# is a sum of linear controlled sources into 1 ohm. dz/dt is the current of
# a 1 pF capacitor driven by a copy of each state, which ngspice's AC
# analysis sees as well (ddt() in a behavioural source counts in transient
# analysis only). The mean local model is stamped on the state rows
# directly, so that each has a diagonal for Newton to pivot on, and each
# row is KCL at its state node: the mean model, the weighted parts w_i p_ik
# and B u leave it. Because the weights add up to 1, this is the blend
# sum_i w_i (G_i (z - z_i) + C_i dz/dt + j_i) + B u.
#
# The squared distance to tuple i is |z|^2 - 2 z.z_i + |z_i|^2, so that only
# the squares z_l^2 are behavioural and the rest is linear.
proc orcap::tpwl::subcircuit {name model beta header} {
    variable distance_floor
    variable current_scale
    set size [dict get $model size]
    set tuples [dict get $model tuples]
    set count [llength $tuples]
    set back [number [expr {1.0 / $current_scale}]]
    set derivative 1e-12
    set mean_g [mean_matrix $tuples G]
    set mean_c [mean_matrix $tuples C]

    set lines {}
    foreach line $header {
        lappend lines "* $line"
    }
    lappend lines ".subckt $name pad gnd"

    lappend lines "* state rows: the mean local model, the weighted parts (mA) and B u"
    for {set row 1} {$row <= $size} {incr row} {
        set column 1
        foreach g_value [lindex $mean_g $row-1] c_value [lindex $mean_c $row-1] {
            if {$g_value != 0.0} {
                lappend lines "gn${row}_$column z$row gnd z$column gnd [number $g_value]"
            }
            if {$c_value != 0.0} {
                lappend lines "fn${row}_$column z$row gnd vd$column [number [expr {$c_value / $derivative}]]"
            }
            incr column
        }
        for {set number 1} {$number <= $count} {incr number} {
            lappend lines "gt${number}_$row z$row gnd t${number}_$row gnd $back"
        }
        set input [lindex [dict get $model B] $row-1]
        if {$input != 0.0} {
            lappend lines "gu$row z$row gnd pad gnd [number $input]"
        }
    }

    lappend lines "* state derivatives: the current of 1 pF on a copy of each state"
    for {set row 1} {$row <= $size} {incr row} {
        lappend lines "ed$row y$row gnd z$row gnd 1" "vd$row y$row yc$row 0" "cd$row yc$row gnd $derivative"
    }

    set number 1
    foreach tuple $tuples {
        lappend lines "* tuple $number: its parts p (mA) and their weighted values t"
        set z [dict get $tuple z]
        for {set row 1} {$row <= $size} {incr row} {
            set node ${number}_$row
            set g_row [lindex [dict get $tuple G] $row-1]
            set offset [lindex [dict get $tuple j] $row-1]
            foreach coefficient $g_row state $z {
                set offset [expr {$offset - $coefficient * $state}]
            }
            lappend lines "rp$node p$node gnd 1"
            if {$offset != 0.0} {
                lappend lines "ip$node gnd p$node dc [number [expr {$offset * $current_scale}]]"
            }
            set column 1
            foreach g_value $g_row c_value [lindex [dict get $tuple C] $row-1] \
                    g_mean [lindex $mean_g $row-1] c_mean [lindex $mean_c $row-1] {
                set g_value [expr {($g_value - $g_mean) * $current_scale}]
                set c_value [expr {($c_value - $c_mean) * $current_scale / $derivative}]
                if {$g_value != 0.0} {
                    lappend lines "gp${node}_$column gnd p$node z$column gnd [number $g_value]"
                }
                if {$c_value != 0.0} {
                    lappend lines "fp${node}_$column gnd p$node vd$column [number $c_value]"
                }
                incr column
            }
            lappend lines "bt$node gnd t$node i = v(w$number,gnd)*v(p$node,gnd)" "rt$node t$node gnd 1"
        }
        incr number
    }

    # Distances to the tuple states, their least and the weights. At any
    # solution s_i is at least 0, m at least the distance floor, every
    # d_i / m at least 1 and the sum at least 1 (the nearest tuple's share),
    # so the max() guards change nothing there. They keep Newton's first
    # iterations away from 0/0 and overflow.
    lappend lines "* squares of the states"
    for {set row 1} {$row <= $size} {incr row} {
        lappend lines "bq$row gnd q$row i = v(z$row,gnd)^2" "rq$row q$row gnd 1"
    }
    lappend lines "* distances to the tuple states"
    set number 1
    foreach tuple $tuples {
        set constant 0.0
        set column 1
        foreach state [dict get $tuple z] {
            set constant [expr {$constant + $state * $state}]
            lappend lines "gs${number}_$column gnd s$number q$column gnd 1"
            if {$state != 0.0} {
                lappend lines "gz${number}_$column gnd s$number z$column gnd [number [expr {-2.0 * $state}]]"
            }
            incr column
        }
        lappend lines "is$number gnd s$number dc [number $constant]" "rs$number s$number gnd 1"
        lappend lines "bd$number gnd d$number i = sqrt(max(v(s$number,gnd), 0) + [number [expr {$distance_floor ** 2}]])"
        lappend lines "rd$number d$number gnd 1"
        incr number
    }
    set least "v(d1,gnd)"
    for {set number 2} {$number <= $count} {incr number} {
        set least "min($least, v(d$number,gnd))"
    }
    lappend lines "bm gnd m i = $least" "rm m gnd 1"
    lappend lines "* weights"
    for {set number 1} {$number <= $count} {incr number} {
        lappend lines "be$number gnd e$number i = exp([number [expr {-$beta}]]*max(v(d$number,gnd)/max(v(m,gnd), [number $distance_floor]) - 1, 0))"
        lappend lines "re$number e$number gnd 1" "gsum$number gnd sum e$number gnd 1"
    }
    lappend lines "rsum sum gnd 1"
    for {set number 1} {$number <= $count} {incr number} {
        lappend lines "bw$number gnd w$number i = v(e$number,gnd)/max(v(sum,gnd), 1)" "rw$number w$number gnd 1"
    }

    lappend lines "* pin current"
    set column 1
    foreach value [dict get $model L] {
        if {$value != 0.0} {
            lappend lines "gl$column pad gnd z$column gnd [number $value]"
        }
        incr column
    }
    lappend lines ".ends $name"
    return [join $lines "\n"]\n
}

# Entrywise mean of one matrix over the tuples
proc orcap::tpwl::mean_matrix {tuples key} {
    set sum {}
    foreach tuple $tuples {
        set matrix [dict get $tuple $key]
        if {$sum eq ""} {
            set sum $matrix
            continue
        }
        set sum [lmap a $sum b $matrix {lmap x $a y $b {expr {$x + $y}}}]
    }
    set count [llength $tuples]
    return [lmap row $sum {lmap x $row {expr {double($x) / $count}}}]
}

# Every node of the subcircuit at reduced state z and rest, as ngspice
# would solve it: the states, distances, weights, products and weighted
# terms. Used as
# the nodeset of a deck, so that Newton starts on a consistent point.
proc orcap::tpwl::node_values {model beta z} {
    variable distance_floor
    variable current_scale
    set tuples [dict get $model tuples]
    set mean_g [mean_matrix $tuples G]
    set values [dict create]
    set index 1
    set square_sum 0.0
    foreach value $z {
        dict set values z$index $value
        dict set values yc$index $value
        dict set values q$index [expr {$value * $value}]
        set square_sum [expr {$square_sum + $value * $value}]
        incr index
    }

    # distances and weights
    set distances {}
    set number 1
    foreach tuple $tuples {
        set square [expr {$square_sum}]
        set constant 0.0
        foreach value $z state [dict get $tuple z] {
            set square [expr {$square - 2.0 * $state * $value}]
            set constant [expr {$constant + $state * $state}]
        }
        set square [expr {$square + $constant}]
        dict set values s$number $square
        set distance [expr {sqrt(max($square, 0.0) + $distance_floor ** 2)}]
        dict set values d$number $distance
        lappend distances $distance
        incr number
    }
    set least [::tcl::mathfunc::min {*}$distances]
    dict set values m $least
    set shares [lmap distance $distances {
        expr {exp(-$beta * max($distance / max($least, $distance_floor) - 1.0, 0.0))}
    }]
    set total [::tcl::mathop::+ 0.0 {*}$shares]
    dict set values sum $total

    # parts at rest (dz/dt = 0) and their weighted values
    set number 1
    foreach share $shares tuple $tuples {
        dict set values e$number $share
        set weight [expr {$share / max($total, 1.0)}]
        dict set values w$number $weight
        set row 1
        foreach g_row [dict get $tuple G] mean_row $mean_g current [dict get $tuple j] {
            set part $current
            foreach a $g_row b $mean_row value $z state [dict get $tuple z] {
                set part [expr {$part + ($a - $b) * $value - $a * $state}]
            }
            dict set values p${number}_$row [expr {$part * $current_scale}]
            dict set values t${number}_$row [expr {$weight * $part * $current_scale}]
            incr row
        }
        incr number
    }
    return $values
}

# .nodeset (or .ic) of instance x1 at the node values, a few to a line
proc orcap::tpwl::nodeset {values {card .nodeset}} {
    set lines {}
    set items {}
    dict for {node value} $values {
        lappend items "v(x1.$node)=[number $value]"
        if {[llength $items] == 8} {
            lappend lines "+ [join $items { }]"
            set items {}
        }
    }
    if {[llength $items] > 0} {
        lappend lines "+ [join $items { }]"
    }
    return "$card\n[join $lines "\n"]"
}

# Playback

# Waveforms that no tuple saw: full-swing edges at 0.3 ns and 1.1 ns, two
# partial swings, a 100 MHz sine of 0.3 V on a slow ramp and both edges at
# the kit's fastest slew. Slews are 20% to 80% of each waveform's own
# swing. Each is {name kind from to slew gated}; kind move takes the pin to
# the next start, and is judged as well. The 0.01 ns edges lie outside the
# range that the model is stated for, so they are reported and not gated,
# and they come last, so that the gated windows start from the states that
# the netlist and the model reach alike.
proc orcap::tpwl::playback_waves {rail} {
    set low 0.3
    set high [expr {$rail - 0.3}]
    return [list \
        [list rise_0.3ns edge 0.0 $rail 0.3 1] \
        [list fall_0.3ns edge $rail 0.0 0.3 1] \
        [list rise_1.1ns edge 0.0 $rail 1.1 1] \
        [list fall_1.1ns edge $rail 0.0 1.1 1] \
        [list rise_0V_2.5V edge 0.0 2.5 0.5 1] \
        [list move_2.5V_3.3V move 2.5 $rail 0.5 1] \
        [list fall_3.3V_0.8V edge $rail 0.8 0.5 1] \
        [list move_0.8V_0.3V move 0.8 $low 0.5 1] \
        [list sine_100MHz sine $low $high 6.0 1] \
        [list move_3.0V_3.3V move $high $rail 0.5 1] \
        [list fall_0.01ns edge $rail 0.0 0.01 0] \
        [list rise_0.01ns edge 0.0 $rail 0.01 0]]
}

# Slews and pad voltages of the gated waveforms, the range that a model
# which passes is stated for: {least_slew greatest_slew lowest highest}
proc orcap::tpwl::checked_range {waves} {
    set slews {}
    set levels {}
    foreach wave $waves {
        lassign $wave name kind from to slew gated
        if {!$gated} {
            continue
        }
        lappend slews $slew
        lappend levels $from $to
        if {$kind eq "sine"} {
            lappend levels [expr {$from - $orcap::tpwl::sine_amplitude}] [expr {$to + $orcap::tpwl::sine_amplitude}]
        }
    }
    if {[llength $slews] == 0} {
        error "orcap: no playback waveform is gated"
    }
    return [list [::tcl::mathfunc::min {*}$slews] [::tcl::mathfunc::max {*}$slews] \
        [::tcl::mathfunc::min {*}$levels] [::tcl::mathfunc::max {*}$levels]]
}

# PWL points and the judged windows of a chain of waveforms
proc orcap::tpwl::playback_plan {waves lower upper} {
    set start 0.5e-9
    set hold 2e-9
    variable sine_amplitude
    set amplitude $sine_amplitude
    set frequency 1e8
    set first [lindex $waves 0 2]
    set points [list 0.0 $first]
    set windows {}
    set time $start
    set fastest 1
    foreach wave $waves {
        lassign $wave name kind from to slew gated
        set ramp [orcap::capgrid::ramp_time [expr {$slew * 1e-9}] $lower $upper]
        set fastest [expr {min($fastest, $ramp)}]
        lappend points $time $from
        if {$kind eq "sine"} {
            set samples [expr {int(ceil($ramp * $frequency * 50))}]
            for {set k 1} {$k <= $samples} {incr k} {
                set t [expr {$ramp * $k / $samples}]
                lappend points [expr {$time + $t}] \
                    [expr {$from + ($to - $from) * $t / $ramp + $amplitude * sin(2.0 * acos(-1) * $frequency * $t)}]
            }
        } else {
            lappend points [expr {$time + $ramp}] $to
        }
        lappend windows [dict create name $name from $from to $to start $time ramp $ramp \
            end [expr {$time + $ramp + $hold}] slew $slew gated $gated]
        set time [expr {$time + $ramp + $hold}]
    }
    lappend points $time [lindex $waves end 3]
    return [dict create points $points windows $windows stop $time step [expr {$fastest / 100.0}]]
}

# Control lines of a playback transient: the pin voltage, current and
# charge of every time point into playback.txt, then the CPU time of the
# transient
proc orcap::tpwl::playback_analyses {plan node source {start ""}} {
    return [list \
        [string trim [format "tran %.4g %.6g 0 50p %s" [dict get $plan step] [dict get $plan stop] $start]] \
        "wrdata playback.txt v($node) i($source) v(q$node)" \
        "rusage trantime"]
}

# CPU seconds of the transient, from the log's rusage line
proc orcap::tpwl::cpu_seconds {log} {
    if {![file readable $log]} {
        error "orcap: ngspice log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $text -> seconds] ||
        ![string is double -strict $seconds]} {
        error "orcap: $log gives no transient analysis time"
    }
    return $seconds
}

# Rows of a run that lie inside [start, end]
proc orcap::tpwl::window_rows {times values start end} {
    set first -1
    set last -1
    set index 0
    foreach time $times {
        if {$time >= $start - 1e-15 && $first < 0} {
            set first $index
        }
        if {$time <= $end + 1e-15} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last <= $first} {
        error "orcap: the run holds no time points between $start and $end s"
    }
    return [list $first $last]
}

# Pin charge of the model against the transistor netlist over one window.
# Both charges are counted from the window's start, the model's on its own
# time points and then interpolated onto the netlist's. Each time point
# where the pin has moved at least 1% of its swing is held to the bound of
# 5% or 10 fF on the effective capacitance. Until the pin first reaches 10%
# of its swing the bound is held in capacitance form, |Q_model - Q_netlist|
# / dV against max(5% of |Q_netlist| / dV, 10 fF), because the charge there
# is small. From 10% on every point is held in charge form, |Q_model -
# Q_netlist| <= max(5% of |Q_netlist|, 10 fF times dV). The two forms are
# the same inequality divided by dV. Returns a dict with the worst ratio to
# the bound, its time and the part of the swing that holds it (below or
# above 10%), and the worst ratio below 10% alone.
proc orcap::tpwl::compare_window {window netlist model} {
    variable relative_limit
    variable absolute_limit
    variable start_share
    variable swing_share
    set start [dict get $window start]
    set end [dict get $window end]
    set swing [expr {abs([dict get $window to] - [dict get $window from])}]

    lassign [window_rows [dict get $netlist time] {} $start $end] first last
    set times [lrange [dict get $netlist time] $first $last]
    set volts [lrange [dict get $netlist volts] $first $last]
    set reference [from_start [lrange [dict get $netlist charge] $first $last]]

    lassign [window_rows [dict get $model time] {} $start $end] model_first model_last
    set model_times [lrange [dict get $model time] $model_first $model_last]
    set model_charge [from_start [lrange [dict get $model charge] $model_first $model_last]]

    set origin [lindex $volts 0]
    set judged 0
    set below 0
    set worst_below 0.0
    set worst -1.0
    set worst_time {}
    set worst_pair {}
    set worst_part {}
    set charge_form 0
    foreach time $times volt $volts netlist_charge $reference {
        set delta [expr {$volt - $origin}]
        if {!$charge_form && abs($delta) >= $swing_share * $swing} {
            set charge_form 1
        }
        if {!$charge_form && abs($delta) < $start_share * $swing} {
            continue
        }
        set ours [orcap::capgrid::interpolate $model_times $model_charge $time]
        if {$charge_form} {
            # charge form, from 10% of the swing
            set limit [expr {max($relative_limit * abs($netlist_charge), $absolute_limit * abs($delta))}]
            if {!($limit > 0)} {
                continue
            }
            set ratio [expr {abs($ours - $netlist_charge) / $limit}]
            set part above
        } else {
            # capacitance form, from 1% to 10% of the swing
            set netlist_capacitance [expr {$netlist_charge / $delta}]
            set model_capacitance [expr {$ours / $delta}]
            set limit [expr {max($relative_limit * abs($netlist_capacitance), $absolute_limit)}]
            set ratio [expr {abs($model_capacitance - $netlist_capacitance) / $limit}]
            set part below
            incr below
            set worst_below [expr {max($worst_below, $ratio)}]
        }
        incr judged
        if {$ratio > $worst} {
            set worst $ratio
            set worst_time $time
            set worst_pair [list $ours $netlist_charge $delta]
            set worst_part $part
        }
    }
    if {$judged == 0} {
        error "orcap: window [dict get $window name] never moves 1% of its swing"
    }
    # effective capacitance at the end of the ramp
    set ramp_end [expr {$start + [dict get $window ramp]}]
    set at_end [orcap::capgrid::interpolate $times $reference $ramp_end]
    set moved_end [expr {[orcap::capgrid::interpolate $times $volts $ramp_end] - $origin}]
    set model_end [orcap::capgrid::interpolate $model_times $model_charge $ramp_end]
    return [dict create name [dict get $window name] worst $worst time $worst_time pair $worst_pair \
        part $worst_part judged $judged judged_below $below worst_below $worst_below \
        effective [expr {$at_end / $moved_end}] model_effective [expr {$model_end / $moved_end}]]
}

# Charges counted from the first one
proc orcap::tpwl::from_start {charges} {
    set first [lindex $charges 0]
    return [lmap value $charges {expr {$value - $first}}]
}

# The pin current copied into a 1 pF integrator (1 V per pC), so that the
# charge is integrated by ngspice's own method on its own time points. A
# trapezoid sum over the written currents counts only half of the backward
# Euler step that ngspice takes after every breakpoint, and at the start of
# an edge that error alone exceeds the bound.
proc orcap::tpwl::integrator {node source} {
    return [list "f$node q$node 0 $source 1" "c$node q$node 0 1p" "r$node q$node 0 1e12"]
}

# Run data of a playback: time, pin voltage, the current into the pin,
# which is minus the drive source's branch current, and the pin charge from
# the integrator
proc orcap::tpwl::read_run {path node source} {
    set columns [orcap::deck::read_wrdata $path]
    foreach name [list time v($node) i($source) v(q$node)] {
        if {![dict exists $columns $name]} {
            error "orcap: $path has no column $name"
        }
    }
    return [dict create time [dict get $columns time] volts [dict get $columns v($node)] \
        current [lmap value [dict get $columns i($source)] {expr {-$value}}] \
        charge [lmap value [dict get $columns v(q$node)] {expr {1e-12 * $value}}]]
}

# Play the load model and the transistor netlist back with the same
# waveforms, side by side. Returns a dict: windows (compare_window each),
# worst, netlist_cpu and model_cpu in seconds.
proc orcap::tpwl::playback {context pin model_file name tag reduced beta jobs} {
    set cell [dict get $context cell]
    set safe [orcap::capgrid::safe_name $pin]
    set thresholds [dict get $context header thresholds]
    set rail [orcap::pin_voltage $context $pin]
    set plan [playback_plan [playback_waves $rail] \
        [dict get $thresholds slew_lower_threshold_pct_rise] [dict get $thresholds slew_upper_threshold_pct_rise]]
    set drive [join [list [orcap::deck::pwl v$safe $safe [dict get $plan points]] {*}[integrator $safe v$safe]] "\n"]
    set analyses [join [playback_analyses $plan $safe v$safe] "\n"]
    # the load model starts from a tuple state as initial conditions, which
    # are consistent at rest, rather than from an operating point whose
    # Newton iterations would have to find their way between the weights
    set model_analyses [join [playback_analyses $plan $safe v$safe uic] "\n"]
    set run [file join [dict get $context build] run]

    set netlist_name playback_$safe
    set netlist_text [orcap::deck::render playback.sp [dict merge [orcap::deck::pad_fields $context [list $pin]] \
        [dict create TITLE "playback of $cell pin $pin at [dict get $context corner], transistor netlist" \
            DRIVE $drive ANALYSES $analyses]]]
    # Newton starts from the tuple whose pin voltage is nearest the first
    # waveform's start, the first of equals
    set start [lindex [dict get $plan points] 1]
    set nearest {}
    foreach tuple [dict get $reduced tuples] {
        set gap [expr {abs([dict get $tuple input] - $start)}]
        if {$nearest eq "" || $gap < $best} {
            set nearest $tuple
            set best $gap
        }
    }
    set model_name playback_${safe}_$tag
    set model_text [orcap::deck::render load_model.sp [dict create \
        TITLE "playback of the $name load model of $cell pin $pin at [dict get $context corner]" \
        MODEL [orcap::deck::relative [file join $run $model_name] $model_file] \
        MODEL_MD5 [orcap::deck::checksum $model_file] \
        DRIVE $drive HOLD "" PIN $safe NAME $name \
        NODESET [nodeset [node_values $reduced $beta [dict get $nearest z]] .ic] ANALYSES $model_analyses]]

    set runs [list \
        [dict create folder [file join $run $netlist_name] name $netlist_name text $netlist_text outputs {playback.txt}] \
        [dict create folder [file join $run $model_name] name $model_name text $model_text outputs {playback.txt}]]
    orcap::deck::run_all $runs $jobs

    set netlist [read_run [file join $run $netlist_name playback.txt] $safe v$safe]
    set model [read_run [file join $run $model_name playback.txt] $safe v$safe]
    set windows {}
    set worst 0.0
    foreach window [dict get $plan windows] {
        set result [dict merge [compare_window $window $netlist $model] \
            [dict create slew [dict get $window slew] gated [dict get $window gated]]]
        lappend windows $result
        if {[dict get $window gated]} {
            set worst [expr {max($worst, [dict get $result worst])}]
        }
    }
    return [dict create windows $windows worst $worst \
        netlist_cpu [cpu_seconds [file join $run $netlist_name $netlist_name.log]] \
        model_cpu [cpu_seconds [file join $run $model_name $model_name.log]]]
}

# Load model at each tuple state: the states are held at the tuple's
# reduced state by a current into each state node, which leaves the small
# signal alone, and the model's port admittance there must equal that of
# the tuple's reduced local model. With the weights right the two are the
# same linear model, because only the tuple itself has weight there.
proc orcap::tpwl::tuple_check {context pin model_file name tag reduced beta jobs} {
    variable tuple_frequency
    set safe [orcap::capgrid::safe_name $pin]
    set run [file join [dict get $context build] run]
    set tuples [dict get $reduced tuples]
    set mean_g [mean_matrix $tuples G]
    set entries {}
    set number 0
    foreach tuple $tuples {
        set volts [dict get $tuple input]
        set z [dict get $tuple z]

        set values [node_values $reduced $beta $z]
        set failure [rest_failure $mean_g $tuple $values [llength $tuples]]
        if {$failure ne ""} {
            lappend entries [dict create tuple $tuple failure $failure]
            incr number
            continue
        }

        set hold {}
        set states {}
        set row 1
        foreach current [dict get $tuple j] input [dict get $reduced B] {
            lappend hold "ih$row 0 x1.z$row dc [number [expr {$current + $input * $volts}]]"
            lappend states "v(x1.z$row)"
            incr row
        }
        set analyses [list op "wrdata state.txt [join $states { }]" \
            "ac lin 1 $tuple_frequency $tuple_frequency" \
            "let yre = -real(i(v$safe))" "let yim = -imag(i(v$safe))" \
            "wrdata admittance.txt yre yim"]
        set deck_name tuple_${safe}_${tag}_$number
        set text [orcap::deck::render load_model.sp [dict create \
            TITLE "load model $name of pin $pin held at tuple $number" \
            MODEL [orcap::deck::relative [file join $run $deck_name] $model_file] \
            MODEL_MD5 [orcap::deck::checksum $model_file] \
            DRIVE "v$safe $safe 0 dc [number $volts] ac 1" HOLD [join $hold "\n"] PIN $safe NAME $name \
            NODESET [nodeset $values] ANALYSES [join $analyses "\n"]]]
        lappend entries [dict create tuple $tuple run [dict create folder [file join $run $deck_name] \
            name $deck_name text $text outputs {state.txt admittance.txt}]]
        incr number
    }

    # The decks run jobs at a time. A tuple that fails stands as failed with
    # its message, and once one has failed or missed, the rest stand as not
    # run, because a broken model can take ngspice minutes a deck.
    set omega [expr {2.0 * acos(-1) * $tuple_frequency}]
    set results {}
    set missed 0
    for {set first 0} {$first < [llength $entries]} {incr first $jobs} {
        set batch [lrange $entries $first [expr {$first + $jobs - 1}]]
        if {$missed} {
            foreach entry $batch {
                lappend results [failed_tuple [dict get $entry tuple] "not run, because an earlier tuple failed"]
            }
            continue
        }
        set runs {}
        foreach entry $batch {
            if {[dict exists $entry run]} {
                lappend runs [dict get $entry run]
            }
        }
        catch {orcap::deck::run_all $runs $jobs}
        foreach entry $batch {
            set tuple [dict get $entry tuple]
            if {[dict exists $entry failure]} {
                set result [failed_tuple $tuple [dict get $entry failure]]
            } elseif {[catch {tuple_result [dict get $entry run] $tuple $omega} result]} {
                set result [failed_tuple $tuple $result]
            }
            if {![tuple_passes $result]} {
                set missed 1
            }
            lappend results $result
        }
    }
    return $results
}

# The held state must be at rest in the model's own node values before its
# deck runs: the mean model, the weighted parts and B u against the hold
# currents j + B u. Only the tuple's own weight counts there, so this holds
# to rounding, and a model that fails it would send ngspice into minutes of
# fruitless Newton iterations. Returns the failure, or "" at rest.
proc orcap::tpwl::rest_failure {mean_g tuple values count} {
    variable current_scale
    variable rest_tolerance
    set z [dict get $tuple z]
    set currents [dict get $tuple j]
    if {[llength $currents] != [llength $mean_g] || [llength $z] != [llength $mean_g]} {
        error "orcap: a tuple of [llength $z] states and [llength $currents] currents against a model of [llength $mean_g] rows"
    }
    set worst 0.0
    set scale 0.0
    set row 1
    foreach g_row $mean_g current $currents {
        set sum [expr {-$current}]
        set size [expr {abs($current)}]
        foreach a $g_row value $z {
            set sum [expr {$sum + $a * $value}]
            set size [expr {$size + abs($a * $value)}]
        }
        for {set other 1} {$other <= $count} {incr other} {
            if {![dict exists $values t${other}_$row]} {
                error "orcap: the node values have no weighted part t${other}_$row"
            }
            set sum [expr {$sum + [dict get $values t${other}_$row] / $current_scale}]
        }
        set worst [expr {max($worst, abs($sum))}]
        set scale [expr {max($scale, $size)}]
        incr row
    }
    if {!($worst <= $rest_tolerance * $scale)} {
        return [format "the held state is not at rest in the model: KCL residual %.3g A against terms of %.3g A" $worst $scale]
    }
    return ""
}

# Verdict of one tuple: no failure, the model's capacitance within
# tuple_limit of the reduced local model's and the held state within
# state_limit of the tuple state
proc orcap::tpwl::tuple_passes {result} {
    variable tuple_limit
    variable state_limit
    foreach key {failure error deviation} {
        if {![dict exists $result $key]} {
            error "orcap: the tuple result has no $key"
        }
    }
    foreach key {error deviation} {
        if {![string is double -strict [dict get $result $key]]} {
            error "orcap: the tuple result's $key '[dict get $result $key]' is not a number"
        }
    }
    return [expr {[dict get $result failure] eq "" && [dict get $result error] <= $tuple_limit &&
        [dict get $result deviation] <= $state_limit}]
}

proc orcap::tpwl::failed_tuple {tuple message} {
    return [dict create time [dict get $tuple time] model 0.0 local [dict get $tuple capacitance] \
        error Inf deviation Inf failure $message]
}

# One tuple's deck: the held state's deviation and the capacitance error
proc orcap::tpwl::tuple_result {run_item tuple omega} {
    set folder [dict get $run_item folder]
    if {[catch {orcap::deck::finish $run_item} message]} {
        return [failed_tuple $tuple $message]
    }
    set columns [orcap::deck::read_wrdata [file join $folder state.txt]]
    set state {}
    for {set row 1} {$row <= [llength [dict get $tuple z]]} {incr row} {
        if {![dict exists $columns v(x1.z$row)]} {
            error "orcap: [file join $folder state.txt] has no state z$row"
        }
        lappend state [lindex [dict get $columns v(x1.z$row)] 0]
    }
    set deviation 0.0
    set norm 0.0
    foreach value $state target [dict get $tuple z] {
        set deviation [expr {max($deviation, abs($value - $target))}]
        set norm [expr {max($norm, abs($target))}]
    }
    set columns [orcap::deck::read_wrdata [file join $folder admittance.txt]]
    if {![dict exists $columns yim]} {
        error "orcap: [file join $folder admittance.txt] has no admittance"
    }
    set imaginary [lindex [dict get $columns yim] 0]
    set model_c [expr {$imaginary / $omega}]
    set local_c [dict get $tuple capacitance]
    set error [expr {abs($model_c - $local_c) / abs($local_c)}]
    return [dict create time [dict get $tuple time] model $model_c local $local_c error $error \
        deviation [expr {$deviation / max($norm, 1.0)}] failure ""]
}

# A file of count numbers on one line
proc orcap::tpwl::read_numbers {path count} {
    if {![file readable $path]} {
        error "orcap: $path is missing"
    }
    set channel [open $path r]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $values] != $count} {
        error "orcap: $path holds [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "orcap: $path: '$value' is not a number"
        }
    }
    return $values
}

# Reduction

# Local bases, the global basis and the projected models of every tuple.
# Returns a dict for the writer, with each tuple's reduced capacitance at
# the check frequency and its stability.
proc orcap::tpwl::reduce {tuples method order} {
    variable s0
    variable pmtbr_band
    variable pmtbr_samples
    variable pmtbr_tolerance
    variable cap
    variable stability_tolerance
    variable tuple_frequency
    orcap::linearise::load_extension

    set models {}
    set bases {}
    set handles {}
    try {
        foreach tuple $tuples {
            set model [orcapla::load [dict get $tuple model]]
            lappend models $model
            if {$method eq "prima"} {
                lappend bases [orcapla::krylov $model prima $order $s0]
            } else {
                lassign $pmtbr_band low high
                lappend bases [orcapla::krylov $model pmtbr $order $low $high $pmtbr_samples $pmtbr_tolerance]
            }
        }
        set basis [orcapla::basis $models $bases $cap]
        set info [orcapla::basis_info $basis]
        set omega [expr {2.0 * acos(-1) * $tuple_frequency}]

        set reduced {}
        set B {}
        set L {}
        foreach tuple $tuples model $models {
            set projected [orcapla::project $model $basis]
            lappend handles $projected
            set data [orcapla::export $projected]
            set B [dict get $data B]
            set L [dict get $data L]
            set stability [pole_check $model $projected]
            lassign [lindex [orcapla::admittance $projected [list $tuple_frequency]] 0] real imaginary
            lassign [lindex [orcapla::admittance $model [list $tuple_frequency]] 0] full_real full_imaginary
            lappend reduced [dict create time [dict get $tuple time] trajectory [dict get $tuple trajectory] \
                G [dict get $data G] C [dict get $data C] z [dict get $data x] j [dict get $data j] \
                input [dict get $data input] capacitance [expr {$imaginary / $omega}] \
                full_capacitance [expr {$full_imaginary / $omega}] stability $stability]
        }
    } finally {
        foreach handle [list {*}$models {*}$bases {*}$handles] {
            orcapla::free $handle
        }
        if {[info exists basis]} {
            orcapla::free $basis
        }
    }
    return [dict create size [dict get $info columns] states [dict get $info states] B $B L $L tuples $reduced]
}

# Stability of one reduced local model. A right-half-plane pole is
# accepted only where the full local model has it too (a Ritz value of the
# full model within 10% of it, with a relative residual below 1e-3), which
# is the receiver regenerating on an edge, and never at a settled tuple,
# whose KCL residual |j + B u| is at most 10 uA. Returns a dict: pass,
# stable, settled, poles (the reduced model's right-half-plane poles) and
# added (those the full model lacks).
proc orcap::tpwl::pole_check {model projected} {
    variable stability_tolerance
    set basic [orcapla::stability $projected $stability_tolerance]
    set poles [orcapla::rightpoles $projected $stability_tolerance]
    set added {}
    foreach pole $poles {
        lassign $pole real imaginary
        if {![full_has_pole $pole [orcapla::nearpoles $model $real $imaginary 12]]} {
            lappend added $pole
        }
    }
    set settled [settled [dict get [orcapla::info $model] residual]]
    set stable [expr {[llength $poles] == 0}]
    set pass [expr {$stable || ([llength $added] == 0 && !$settled)}]
    return [dict merge $basic [dict create pass $pass stable $stable settled $settled poles $poles added $added]]
}

# Whether the full model has a reduced model's right-half-plane pole
# {real imaginary}: one of its Ritz values {real imaginary residual} lies in
# the right half-plane within pole_match of the pole's size from it, with a
# relative residual of at most ritz_residual
proc orcap::tpwl::full_has_pole {pole ritz_values} {
    variable pole_match
    variable ritz_residual
    require_numbers $pole 2 "pole"
    lassign $pole real imaginary
    set size [expr {hypot($real, $imaginary)}]
    foreach ritz $ritz_values {
        require_numbers $ritz 3 "Ritz value"
        lassign $ritz a b residual
        if {$a > 0 && hypot($a - $real, $b - $imaginary) <= $pole_match * $size && $residual <= $ritz_residual} {
            return 1
        }
    }
    return 0
}

# A tuple is settled when no node's KCL residual exceeds settled_current
proc orcap::tpwl::settled {residual} {
    variable settled_current
    if {![string is double -strict $residual] || $residual != $residual} {
        error "orcap: a KCL residual must be a number, got '$residual'"
    }
    return [expr {abs($residual) <= $settled_current}]
}

# count numbers, or an error that names what they are
proc orcap::tpwl::require_numbers {values count what} {
    if {[catch {llength $values} length] || $length != $count} {
        error "orcap: a $what must be $count numbers, got '$values'"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "orcap: a $what must be $count numbers, got '$values'"
        }
    }
}

# Commands

orcap::declare "orcap::tpwl" {[-beta beta] [-reduce prima|pmtbr] [-order order] -out file [-jobs jobs]}

proc orcap::tpwl {args} {
    sta::parse_key_args "orcap::tpwl" args keys {-beta -reduce -order -out -jobs} flags {}
    if {[llength $args] != 0} {
        error "orcap::tpwl: unexpected arguments '[join $args { }]'"
    }
    set beta [expr {[info exists keys(-beta)] ? $keys(-beta) : 25}]
    set method [expr {[info exists keys(-reduce)] ? $keys(-reduce) : "prima"}]
    set order [expr {[info exists keys(-order)] ? $keys(-order) : 6}]
    set jobs [expr {[info exists keys(-jobs)] ? $keys(-jobs) : [orcap::tpwl::default_jobs]}]
    if {![string is double -strict $beta] || !($beta > 0)} {
        error "orcap::tpwl: -beta must be a positive number, got '$beta'"
    }
    if {$method ni {prima pmtbr}} {
        error "orcap::tpwl: -reduce must be prima or pmtbr, got '$method'"
    }
    if {![string is integer -strict $order] || $order < 1} {
        error "orcap::tpwl: -order must be a positive integer, got '$order'"
    }
    if {![info exists keys(-out)]} {
        error "orcap::tpwl: -out is required"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "orcap::tpwl: -jobs must be a positive count, got '$jobs'"
    }
    variable current
    if {$current eq ""} {
        error "orcap::tpwl: no pad is selected; run orcap::pad and orcap::trajectory first"
    }
    set last $orcap::trajectory::last
    if {$last eq "" || [dict get $last key] ne [orcap::trajectory::key $current]} {
        error "orcap::tpwl: no tuples for [dict get $current cell] [dict get $current pin] at [dict get $current corner]; run orcap::trajectory first"
    }
    set result [orcap::tpwl::build $current [dict get $last tuples] $beta $method $order $keys(-out) $jobs]
    return ""
}

proc orcap::tpwl::default_jobs {} {
    if {[info exists ::env(ORCAP_JOBS)] && $::env(ORCAP_JOBS) ne ""} {
        return $::env(ORCAP_JOBS)
    }
    return 2
}

proc orcap::tpwl::model_name {context} {
    return [string tolower "[string map {sky130_fd_io__top_ {}} [dict get $context cell]]_[orcap::capgrid::safe_name [dict get $context pin]]_load"]
}

# Reduce, write, check at the tuple states and play back. The model is
# renamed to out only when every reduced local model is stable, the tuple
# check holds and the playback stays within its bound; playback.rpt beside
# the tuples is written either way. play 0 (or a missed tuple check) leaves
# the playback out, and the model is not written. Returns the figures.
proc orcap::tpwl::build {context tuples beta method order out jobs {play 1}} {
    variable last
    set pin [dict get $context pin]
    set name [model_name $context]
    set folder [orcap::trajectory::folder $context]
    set started [clock milliseconds]

    puts "orcap: reducing [llength $tuples] local models by $method of order $order"
    set reduced [reduce $tuples $method $order]
    set reduce_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set unstable {}
    foreach tuple [dict get $reduced tuples] {
        if {![dict get $tuple stability pass]} {
            lappend unstable [dict get $tuple time]
        }
    }

    set draft [file join $folder $name.$method.draft.sub]
    set report_file [file join $folder [expr {$method eq "prima" ? "playback.rpt" : "playback_$method.rpt"}]]
    set header [list "$name: TPWL load model of [dict get $context cell] pin $pin, written by orcap::tpwl" \
        "draft for the checks; the final file names its playback"]
    write_file $draft [subcircuit $name $reduced $beta $header]

    puts "orcap: load model at [llength $tuples] tuple states"
    set tuple_results [tuple_check $context $pin $draft $name $method $reduced $beta $jobs]
    set tuple_worst 0.0
    foreach result $tuple_results {
        set tuple_worst [expr {max($tuple_worst, [dict get $result error])}]
    }

    set checked 1
    foreach result $tuple_results {
        if {![tuple_passes $result]} {
            set checked 0
        }
    }
    if {$play && $checked} {
        puts "orcap: playback of $name against the transistor netlist"
        set played [playback $context $pin $draft $name $method $reduced $beta $jobs]
    } else {
        set reason [expr {$checked ? "not asked for" : "the model missed at a tuple state"}]
        set played [dict create windows {} worst Inf netlist_cpu 0.0 model_cpu 0.0 skipped $reason]
    }

    set training [orcap::trajectory::read_tuples [file join $folder tuples.tcl]]
    set rail [orcap::pin_voltage $context $pin]
    set figures [dict create name $name cell [dict get $context cell] pin $pin \
        training [dict create ramp [dict get $training ramp] slews [dict get $training slews] \
            delta [dict get $training delta] rail $rail] \
        checked [checked_range [playback_waves $rail]] \
        state [dict get $context state_name] corner [dict get $context corner] \
        beta $beta method $method order $order tuples [llength $tuples] \
        size [dict get $reduced size] states [dict get $reduced states] \
        unstable $unstable tuple_results $tuple_results tuple_worst $tuple_worst \
        playback $played reduce_seconds $reduce_seconds \
        stability [lmap tuple [dict get $reduced tuples] {dict get $tuple stability}] \
        full [lmap tuple [dict get $reduced tuples] {list [dict get $tuple capacitance] [dict get $tuple full_capacitance]}] \
        written [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
    set pass [expr {[llength $unstable] == 0 && $checked && [dict get $played worst] <= 1.0}]
    dict set figures pass $pass
    write_file $report_file [report $figures]

    file delete -force $out
    if {$pass} {
        write_file $draft [subcircuit $name $reduced $beta [header_lines $figures]]
        file mkdir [file dirname $out]
        file rename -force $draft $out
        puts "orcap: wrote $out"
    } else {
        puts "orcap: $name misses its checks and is not written (see $report_file)"
    }
    set last $figures
    return $figures
}

proc orcap::tpwl::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc orcap::tpwl::header_lines {figures} {
    set played [dict get $figures playback]
    return [list \
        "[dict get $figures name]: TPWL load model, generated by orcap::tpwl; two pins, pad and its ground" \
        "pad      [dict get $figures cell]" \
        "pin      [dict get $figures pin]" \
        "state    [dict get $figures state]" \
        "corner   [dict get $figures corner]" \
        "beta     [dict get $figures beta]" \
        "order    [dict get $figures order]" \
        "method   [dict get $figures method]" \
        "tuples   [dict get $figures tuples]" \
        "states   [dict get $figures size] (tuple states [dict get $figures states])" \
        [trained_line [dict get $figures training]] \
        [checked_line [dict get $figures checked] $played] \
        [format "playback worst charge error %.1f%% of its bound (5%% or 10 fF of the effective capacitance), CPU %.2f s against %.2f s for the transistor netlist" \
            [expr {100.0 * [dict get $played worst]}] [dict get $played model_cpu] [dict get $played netlist_cpu]] \
        "run      orcap::tpwl on [dict get $figures written], ngspice playback in build/[dict get $figures corner]/[dict get $figures cell]/run/playback_*"]
}

# Header lines of the range a model was trained and checked over
proc orcap::tpwl::trained_line {training} {
    set edges [dict get {rise {rising edges} fall {falling edges} both {rising and falling edges}} [dict get $training ramp]]
    return [format "trained  %s at %s ns (20%% to 80%%), 0 V to %g V, delta %s" $edges \
        [join [lmap slew [dict get $training slews] {format %g $slew}] { and }] \
        [dict get $training rail] [dict get $training delta]]
}

proc orcap::tpwl::checked_line {checked played} {
    lassign $checked least greatest lowest highest
    set line [format "checked  slews %g ns to %g ns, pad %g V to %g V, against the transistor netlist" \
        $least $greatest $lowest $highest]
    set reported {}
    foreach window [dict get $played windows] {
        if {![dict get $window gated]} {
            lappend reported [format "%s %.2f" [dict get $window name] [dict get $window worst]]
        }
    }
    if {[llength $reported] > 0} {
        append line "; outside that range, reported and not gated: [join $reported {, }] of the bound"
    }
    return $line
}

# Part of the swing that holds a window's worst point
proc orcap::tpwl::part_text {part} {
    return [expr {$part eq "below" ? "1% to 10%" : "from 10%"}]
}

# playback.rpt
proc orcap::tpwl::report {figures} {
    set played [dict get $figures playback]
    set lines [list "# Playback of [dict get $figures name] ([dict get $figures cell] [dict get $figures pin], [dict get $figures state], [dict get $figures corner])" ""]
    lappend lines [format "method %s, order %d, beta %s, %d tuples, %d states (%d tuple states), reduced in %.1f s" \
        [dict get $figures method] [dict get $figures order] [dict get $figures beta] [dict get $figures tuples] \
        [dict get $figures size] [dict get $figures states] [dict get $figures reduce_seconds]]
    lappend lines [string map {"trained  " "Trained on "} [trained_line [dict get $figures training]]]
    lappend lines [string map {"checked  " "Checked over "} [checked_line [dict get $figures checked] $played]]
    lappend lines [format "CPU time of the playback transient: transistor netlist %.2f s, load model %.2f s, ratio %.1f" \
        [dict get $played netlist_cpu] [dict get $played model_cpu] \
        [expr {[dict get $played netlist_cpu] / max([dict get $played model_cpu], 1e-9)}]]
    if {[dict exists $played skipped]} {
        lappend lines "" "Playback not run: [dict get $played skipped]."
    }
    lappend lines "" "## Charge along each waveform" ""
    lappend lines "| waveform | slew (ns) | gated | worst error / bound | at (ns) | part of the swing | worst from 1% to 10% | C_eff netlist (fF) | C_eff model (fF) | points |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach window [dict get $played windows] {
        lappend lines [format "| %s | %g | %s | %.3f | %.3f | %s | %.3f | %.1f | %.1f | %d |" [dict get $window name] \
            [dict get $window slew] [expr {[dict get $window gated] ? "yes" : "no, outside the stated range"}] \
            [dict get $window worst] [expr {[dict get $window time] * 1e9}] [part_text [dict get $window part]] \
            [dict get $window worst_below] \
            [expr {[dict get $window effective] * 1e15}] \
            [expr {[dict get $window model_effective] * 1e15}] [dict get $window judged]]
    }
    lappend lines "" "## Load model at the tuple states ([format %g $orcap::tpwl::tuple_frequency] Hz)" ""
    lappend lines "| tuple | time (ns) | model (fF) | reduced local (fF) | full local (fF) | error | state deviation | stable |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set number 0
    set failures {}
    foreach result [dict get $figures tuple_results] full [dict get $figures full] stability [dict get $figures stability] {
        if {[dict get $result failure] ne ""} {
            lappend failures "tuple $number: [dict get $result failure]"
        }
        lappend lines [format "| %d | %.4f | %.2f | %.2f | %.2f | %.4f%% | %.2e | %s |" $number \
            [expr {[dict get $result time] * 1e9}] [expr {[dict get $result model] * 1e15}] \
            [expr {[dict get $result local] * 1e15}] [expr {[lindex $full 1] * 1e15}] \
            [expr {100.0 * [dict get $result error]}] [dict get $result deviation] \
            [expr {[dict get $stability stable] ? "yes" : ([dict get $stability pass] ? "regenerating, as the full model" : "no")}]]
        incr number
    }
    if {[llength $failures] > 0} {
        lappend lines "" "Tuples that failed:" "" {*}[lmap failure $failures {string cat "- " $failure}]
    }
    lappend lines "" "verdict: [expr {[dict get $figures pass] ? {PASS} : {MISS}}]"
    return [join $lines "\n"]\n
}
