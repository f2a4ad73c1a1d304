# Local linear models: device capture, assembly and the AC cross-check
#
# A linearisation session loads the pad once and, at each DC bias of the
# pin, writes the node voltages in binary, dumps the operating point of
# every device with ngspice's show command and runs ngspice's own AC
# analysis. orcapla assembles G and C from the dump, and the port admittance
# of the two must agree.

namespace eval orcap::linearise {
    variable frequencies {1e6 1e8 1e9}
    variable limit 0.01

    # frequencies of ngspice's "ac dec 1 1e6 1e9", in the order of its raw file
    variable ac_points {1e6 1e7 1e8 1e9}

    # Every node voltage of the AC solution must agree within 1% of its own
    # size, and a node that moves less than this share of the pin's 1 V is
    # held to this many volts instead.
    variable node_floor 1e-4

    # device quantities of the dump; ngspice multiplies them by m already,
    # except the body resistances and the squares
    variable mosfet_quantities {m nrd nrs vds vgs vbs gm gds gmbs gbd gbs
        cgg cgd cgs cdg cdd cds cbg cbd cbs capbd capbs cgso cgdo cgbo
        rbdb rbsb rbpb rbps rbpd rbodymod rgatemod trnqsmod acnqsmod
        id ibd ibs isub igidl igisl}
    variable diode_quantities {gd cd id}
}

proc orcap::linearise::load_extension {} {
    if {[info commands ::orcapla::assemble] ne ""} {
        return
    }
    set library [file join $::orcap::root build orcapla liborcapla[info sharedlibextension]]
    if {![file exists $library]} {
        error "orcap: the orcapla extension is not built ($library); run make orcapla"
    }
    load $library Orcapla
}

# Kind of small-signal stamp for a kit subckt or model
proc orcap::linearise::stamp_kind {model} {
    set name [string tolower $model]
    if {[regexp {^sky130_fd_pr__(esd_)?[np]fet_} $name]} {
        return mosfet
    }
    if {[regexp {^sky130_fd_pr__res_generic_(po|nd|pd)$} $name]} {
        return resistor
    }
    error "orcap: kit subckt $model has no small-signal stamp in orcap::linearise"
}

# Circuit file of the prepared netlist as ngspice names it inside instance
# xpad: ports are deck nodes, internal nets xpad.NET, devices by full name.
# ground lists the nodes held by sources, port the driven pin.
proc orcap::linearise::circuit_text {netlist cell temperature port ground rshunt groups} {
    set subckts [orcap::netlist::read_spice $netlist]
    if {![dict exists $subckts $cell]} {
        error "orcap: $netlist has no subckt $cell"
    }
    set ports [dict get $subckts $cell ports]
    set node_map [dict create]
    foreach name $ports {
        dict set node_map $name [orcap::capgrid::safe_name $name]
    }
    set lines [list "orcap circuit 1" "temperature $temperature" "rshunt $rshunt" \
        "port [orcap::capgrid::safe_name $port]" \
        "ground [join [lmap node $ground {orcap::capgrid::safe_name $node}] { }]"]
    foreach tokens [dict get $subckts $cell lines] {
        lassign [orcap::netlist::split_element $tokens $subckts] kind name nodes model params
        set nodes [lmap node $nodes {
            if {[dict exists $node_map $node]} {
                dict get $node_map $node
            } else {
                string tolower "xpad.$node"
            }
        }]
        set instance [string tolower $name]
        set group [expr {[dict exists $groups $name] ? [dict get $groups $name] : "-"}]
        switch -- $kind {
            C {
                lappend lines "C c.xpad.$instance capacitor wiring [join $nodes { }] [orcap::netlist::number [dict get $params value]]"
            }
            R {
                set value -
                if {$model ne "" && ![catch {orcap::netlist::number $model} number]} {
                    set value $number
                }
                lappend lines "R r.xpad.$instance [expr {$value eq {-} ? $model : {resistor}}] $group [join $nodes { }] $value"
            }
            X {
                set inner [string tolower $model]
                set class [string map {sky130_fd_pr__ {}} $inner]
                switch -- [stamp_kind $model] {
                    mosfet {
                        set polarity [expr {[string match *pfet* $inner] ? "p" : "n"}]
                        set multiplier [expr {[dict exists $params m] ? [orcap::netlist::number [dict get $params m]] : 1}]
                        lappend lines "M m.xpad.$instance.m$inner $class $group $polarity $multiplier [join $nodes { }]"
                    }
                    resistor {
                        lappend lines "R r.xpad.$instance.r$inner $class $group [join $nodes { }] -"
                    }
                }
            }
            default {
                error "orcap: element $name of kind $kind has no small-signal stamp in orcap::linearise"
            }
        }
    }
    lappend lines end
    return [join $lines "\n"]
}

# Top-level subcell of every device, from the netlist map, for the
# contribution report
proc orcap::linearise::device_groups {map} {
    set groups [dict create]
    if {![file readable $map]} {
        error "orcap: netlist map $map is missing"
    }
    set channel [open $map r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^device (\S+) (\S+)$} $line -> name hier]} {
            set first [lindex [split $hier /] 0]
            if {[llength [split $hier /]] > 1} {
                dict set groups $name [string trimleft $first X]
            } else {
                dict set groups $name top
            }
        }
    }
    close $channel
    return $groups
}

# ngspice control lines that write the dump of one state into file. A class
# without instances (diodes on gpiov2) prints "No matching instances" on
# the log and adds nothing to the file.
proc orcap::linearise::dump_lines {file temperature} {
    variable mosfet_quantities
    variable diode_quantities
    return [list \
        "echo \"orcap dump 1\" > $file" \
        "echo \"temperature $temperature\" >> $file" \
        "show m : [join $mosfet_quantities { }] >> $file" \
        "show d : [join $diode_quantities { }] >> $file" \
        "show r : resistance >> $file" \
        "showmod m : rsh >> $file" \
        "echo \"end\" >> $file"]
}

# DC biases of a pin: 0 V, its trip point and its rail. The trip point of a
# pin with a receiver output in the pad table is found by a rising DC sweep,
# at the output's half rail; other pins take half their rail.
proc orcap::linearise::biases {context pin} {
    set entry [orcap::kit::pad [dict get $context cell]]
    set rail [orcap::pin_voltage $context $pin]
    set trip [dict create kind fixed value [expr {$rail / 2.0}]]
    if {[dict exists $entry trip $pin]} {
        set output [dict get $entry trip $pin]
        set level [expr {[orcap::pin_voltage $context $output] / 2.0}]
        set trip [dict create kind sweep output $output level $level]
    }
    return [list [dict create name 0V kind fixed value 0.0] [dict merge [dict create name trip] $trip] \
        [dict create name rail kind fixed value $rail]]
}

# Deck of one pin's linearisation session
proc orcap::linearise::session_deck {context pin name} {
    set cell [dict get $context cell]
    set temperature [dict get $context temperature]
    set safe [orcap::capgrid::safe_name $pin]

    set analyses {}
    set outputs {}
    set index 0
    foreach bias [biases $context $pin] {
        if {[dict get $bias kind] eq "sweep"} {
            # The receiver has hysteresis, and a DC sweep may hop between its
            # branches inside the window. Its last crossing is the rising
            # fold, and one step above it only the high branch is left, so
            # the operating point there is unique.
            set rail [orcap::pin_voltage $context $pin]
            set output [orcap::capgrid::safe_name [dict get $bias output]]
            lappend analyses [format "dc v%s 0 %.4g 0.01" $safe $rail]
            lappend analyses [format "meas dc trip when v(%s)=%.6g cross=LAST" $output [dict get $bias level]]
            lappend analyses "let bias = trip + 0.01"
            lappend analyses "echo \"\$&trip \$&bias\" > trip.txt"
            lappend analyses "alter v$safe dc = \$&bias"
            lappend outputs trip.txt
        } else {
            lappend analyses [format "alter v%s dc = %.6g" $safe [dict get $bias value]]
        }
        lappend analyses op
        lappend analyses "write bias$index.raw all"
        lappend analyses {*}[dump_lines bias$index.dump $temperature]
        lappend analyses "ac dec 1 1e6 1e9"
        lappend analyses "wrdata ac$index.txt i(v$safe)"
        lappend analyses "write ac$index.raw all"
        lappend analyses "destroy all"
        lappend outputs bias$index.raw bias$index.dump ac$index.txt ac$index.raw
        incr index
    }

    set text [orcap::deck::render linearise.sp [dict merge [orcap::deck::pad_fields $context [list $pin]] [dict create \
        TITLE "linearisation $name of $cell pin $pin at [dict get $context corner]" \
        DRIVE "v$safe $safe 0 dc 0 ac 1" \
        ANALYSES [join $analyses "\n"]]]]
    return [dict create text $text outputs $outputs]
}

# Supplies and every pin held by a source, for the circuit file
proc orcap::linearise::ground_nodes {context pin} {
    set entry [orcap::kit::pad [dict get $context cell]]
    set ground [dict keys [dict get $entry supplies]]
    foreach control [dict keys [dict get $context levels]] {
        if {$control ne $pin} {
            lappend ground $control
        }
    }
    return $ground
}

# AC output of ngspice: frequency, real and imaginary part of i(vpin)
proc orcap::linearise::read_ac {path} {
    if {![file readable $path]} {
        error "orcap: AC output $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "orcap: $path line $number has [llength $values] values, expected 3"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "orcap: $path line $number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "orcap: $path holds no data"
    }
    return $rows
}

# ngspice's port admittance at frequency: the pin current into the pad is
# minus the source's branch current
proc orcap::linearise::reference_admittance {rows frequency} {
    foreach row $rows {
        lassign $row f real imaginary
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            return [list [expr {-$real}] [expr {-$imaginary}]]
        }
    }
    error "orcap: AC output has no point at $frequency Hz"
}

# Relative error of a complex admittance against the reference
proc orcap::linearise::error_of {ours reference} {
    lassign $ours a b
    lassign $reference c d
    set magnitude [expr {hypot($c, $d)}]
    if {!($magnitude > 0)} {
        error "orcap: reference admittance is zero"
    }
    return [expr {hypot($a - $c, $b - $d) / $magnitude}]
}

# Contributions to the admittance summed by element class and by subcell,
# largest first; each entry is {key conductance capacitance}
proc orcap::linearise::contribution_table {model frequency} {
    return [contribution_sums [orcapla::contributions $model $frequency] $frequency]
}

# The same from element rows {element class group real imaginary}
proc orcap::linearise::contribution_sums {rows frequency} {
    if {![string is double -strict $frequency] || !($frequency > 0)} {
        error "orcap: contributions need a positive frequency, got '$frequency'"
    }
    if {[llength $rows] == 0} {
        error "orcap: no element contributions to sum"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set by_class [dict create]
    set by_group [dict create]
    foreach row $rows {
        if {[catch {llength $row} length] || $length != 5 ||
            ![string is double -strict [lindex $row 3]] || ![string is double -strict [lindex $row 4]]} {
            error "orcap: contribution row '$row' is not {element class group real imaginary}"
        }
        lassign $row element class group real imaginary
        foreach {table key} [list by_class $class by_group $group] {
            if {![dict exists [set $table] $key]} {
                dict set $table $key {0.0 0.0}
            }
            lassign [dict get [set $table] $key] g c
            dict set $table $key [list [expr {$g + $real}] [expr {$c + $imaginary / $omega}]]
        }
    }
    set result {}
    foreach table {by_class by_group} {
        set entries {}
        dict for {key value} [set $table] {
            lappend entries [list $key {*}$value]
        }
        lappend result $table [lsort -real -decreasing -command {apply {{a b} {
            set x [expr {hypot([lindex $a 1], [lindex $a 2] * 1e9)}]
            set y [expr {hypot([lindex $b 1], [lindex $b 2] * 1e9)}]
            expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
        }}} $entries]
    }
    return $result
}

proc orcap::linearise::passes {error} {
    variable limit
    return [expr {$error <= $limit}]
}

# Run the linearisation sessions of pins side by side and compare every bias
# and frequency. Returns a list of dicts, one per point.
proc orcap::linearise::cross_check {context pins jobs} {
    variable frequencies
    variable ac_points
    variable node_floor
    load_extension

    set cell [dict get $context cell]
    set build [dict get $context build]
    set groups [device_groups [file rootname [dict get $context netlist]].map]
    set runs {}
    foreach pin $pins {
        set name lin_[orcap::capgrid::safe_name $pin]
        set folder [file join $build run $name]
        set parts [session_deck $context $pin $name]
        lappend runs [dict create folder $folder name $name pin $pin \
            text [dict get $parts text] outputs [dict get $parts outputs]]
    }
    set started [clock milliseconds]
    orcap::deck::run_all $runs $jobs
    set session_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set points {}
    foreach run $runs {
        set pin [dict get $run pin]
        set folder [dict get $run folder]
        set circuit [file join $folder circuit.txt]
        set channel [open $circuit w]
        puts $channel [circuit_text [dict get $context netlist] $cell [dict get $context temperature] \
            $pin [ground_nodes $context $pin] 1e12 $groups]
        close $channel

        set index 0
        foreach bias [biases $context $pin] {
            set raw [file join $folder bias$index.raw]
            set dump [file join $folder bias$index.dump]
            set disk [expr {[file size $raw] + [file size $dump]}]
            set started [clock milliseconds]
            set model [orcapla::assemble $circuit $dump -state $raw 0]
            set assembly_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
            set info [orcapla::info $model]
            set rows [read_ac [file join $folder ac$index.txt]]
            set ac_raw [file join $folder ac$index.raw]
            set volts [dict get $info input]
            foreach frequency $frequencies {
                set reference [reference_admittance $rows $frequency]
                set ours [lindex [orcapla::admittance $model [list $frequency]] 0]
                set error [error_of $ours $reference]
                set nodes [orcapla::nodes $model $frequency $ac_raw \
                    [lsearch -real $ac_points $frequency] $node_floor]
                set point [dict create pin $pin bias [dict get $bias name] volts $volts \
                    frequency $frequency reference $reference ours $ours error $error \
                    pass [passes $error] size [dict get $info size] nodes $nodes \
                    nodes_pass [expr {[dict get $nodes error] <= 1.0}] \
                    residual [dict get $info residual] residual_node [dict get $info residual_node] \
                    assembly_seconds $assembly_seconds disk $disk session_seconds $session_seconds]
                if {![passes $error] || ![dict get $point nodes_pass]} {
                    dict set point contributions [contribution_table $model $frequency]
                }
                lappend points $point
            }
            orcapla::free $model

            # dumps go once the model is made
            file delete $raw $dump $ac_raw
            incr index
        }
    }
    return $points
}

# One report line of a point: conductance in uS and capacitance in fF
proc orcap::linearise::point_line {point} {
    set omega [expr {2.0 * acos(-1) * [dict get $point frequency]}]
    lassign [dict get $point reference] g_ref c_ref
    lassign [dict get $point ours] g_our c_our
    return [format "%-6s %-5s %6.3f V %8.3g Hz  ngspice %10.4f uS %9.2f fF  orcapla %10.4f uS %9.2f fF  error %.4f%%" \
        [dict get $point pin] [dict get $point bias] [dict get $point volts] [dict get $point frequency] \
        [expr {$g_ref * 1e6}] [expr {$c_ref / $omega * 1e15}] \
        [expr {$g_our * 1e6}] [expr {$c_our / $omega * 1e15}] [expr {[dict get $point error] * 100}]]
}

# Candidate times of a ramp trajectory: every 1% of the swing during the
# ramp, then logarithmically through settling, at most 400 in all
proc orcap::linearise::candidates {start ramp hold settling} {
    if {$settling + 101 > 400} {
        error "orcap: $settling settling candidates and 101 on the ramp exceed 400"
    }
    set times {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$start + $ramp * $step / 100.0}]
    }
    set finish [expr {$start + $ramp}]
    set first [expr {$ramp / 100.0}]
    for {set step 1} {$step <= $settling} {incr step} {
        lappend times [expr {$finish + $first * pow($hold / $first, double($step) / $settling)}]
    }
    return $times
}

# ngspice puts a time point on each stop condition and stops just past it.
# A condition within femtoseconds of a PWL corner aborts the transient
# without a message, and one 10 fs away works, so a candidate within 20 fs
# of a corner stops 20 fs before it. The guard is kept that small because
# the fastest ramp puts its candidates 167 fs apart.
proc orcap::linearise::stop_times {times corners} {
    set stops {}
    foreach time $times {
        foreach corner $corners {
            if {abs($time - $corner) < 20e-15} {
                set time [expr {$corner - 20e-15}]
            }
        }
        lappend stops $time
    }
    return $stops
}

# Stops of a trajectory session: {index point time} each
proc orcap::linearise::read_stops {path count} {
    if {![file readable $path]} {
        error "orcap: stop list $path is missing"
    }
    set channel [open $path r]
    set stops {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3 || ![string is integer -strict [lindex $values 0]] ||
            ![string is double -strict [lindex $values 1]] || ![string is double -strict [lindex $values 2]]} {
            close $channel
            error "orcap: $path line $number: cannot read '$line'"
        }
        lappend stops [list [lindex $values 0] [expr {int([lindex $values 1])}] [lindex $values 2]]
    }
    close $channel
    if {[llength $stops] != $count} {
        error "orcap: $path has [llength $stops] stops, expected $count"
    }
    return $stops
}
