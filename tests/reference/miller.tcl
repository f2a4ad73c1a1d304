# Direct Miller part and C(V) near the trip point of the gpiov2 pad pin
#
# One ngspice session runs a free transient of PAD through both edges at the
# reference slew, one held transient for each edge with the receiver's first
# stage output (in_b) tied to a stiff source at its level before that edge,
# a rising DC sweep for the receiver's trip point, and an AC point at the
# nearest of the caller's biases on each side of the trip. in_b is found in
# the raw Magic netlist by the devices that drive it, not by a name from the
# product's pad table.

source [file join [file dirname [file normalize [info script]]] direct.tcl]

namespace eval reference::miller {
    variable pin PAD

    # in_b is the one net that joins the channels of the nfets and the
    # pfets whose gate is the input buffer's port IN_H
    variable receiver_cell sky130_fd_io__gpiov2_in_buf
    variable receiver_gate IN_H

    # edges at the reference slew (20% to 80%) over the full swing, each
    # followed by a hold; the Miller part is also read this long before the
    # end of the hold, to show that it has settled
    variable slew 0.76
    variable hold 30e-9
    variable settle_span 10e-9
    variable tail 0.5e-9

    variable hold_resistance 1e-3
    variable open_resistance 1e12
    variable frequency 1e6

    variable sweep_step 0.05

    variable marker MILLER
    variable edge_fields {idc qearly qlate idcafter inbstart inbearly inblate inbhigh inblow}
}

# Raw netlist

# Subckts of a raw netlist: name -> {ports {...} instances {{word ...} ...}}
proc reference::miller::subckts {raw} {
    set result [dict create]
    set inside ""
    foreach line [reference::logical_lines $raw] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "reference: $raw has .subckt [lindex $words 1] inside $inside"
            }
            set inside [lindex $words 1]
            dict set result $inside [dict create \
                ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*] instances {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string match x* $first]} {
            set instances [dict get $result $inside instances]
            lappend instances $words
            dict set result $inside instances $instances
        }
    }
    if {$inside ne ""} {
        error "reference: $raw ends inside .subckt $inside"
    }
    return $result
}

# Name, nodes and model of an instance line
proc reference::miller::instance {words} {
    set rest [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    if {[llength $rest] < 2} {
        error "reference: instance \"[join $words]\" has no nodes and model"
    }
    list [lindex $words 0] [lrange $rest 0 end-1] [lindex $rest end]
}

# The net of cell that joins the channels of the nfets and pfets gated by
# the port gate
proc reference::miller::stage_output {subckts cell gate} {
    if {![dict exists $subckts $cell]} {
        error "reference: the raw netlist has no .subckt $cell"
    }
    if {$gate ni [dict get $subckts $cell ports]} {
        error "reference: .subckt $cell has no port $gate"
    }
    set nfet {}
    set pfet {}
    foreach words [dict get $subckts $cell instances] {
        lassign [instance $words] name nodes model
        if {[llength $nodes] != 4 || [lindex $nodes 1] ne $gate} {
            continue
        }
        lassign $nodes drain control source
        if {[string match *nfet* $model]} {
            lappend nfet $drain $source
        } elseif {[string match *pfet* $model]} {
            lappend pfet $drain $source
        }
    }
    set common {}
    foreach node [lsort -unique $nfet] {
        if {$node in $pfet} {
            lappend common $node
        }
    }
    if {[llength $common] != 1} {
        error "reference: .subckt $cell joins the channels of its $gate nfets and pfets at [llength $common] nets ([join $common {, }]), expected one"
    }
    return [lindex $common 0]
}

# Every instance path from cell top down to cell target: a list of paths,
# each a list of {parent instance_words}
proc reference::miller::paths {subckts top target {depth 0}} {
    if {$depth > 20} {
        error "reference: .subckt $top nests deeper than 20 levels"
    }
    set found {}
    foreach words [dict get $subckts $top instances] {
        lassign [instance $words] name nodes model
        if {![dict exists $subckts $model]} {
            continue
        }
        set step [list [list $top $words]]
        if {$model eq $target} {
            lappend found $step
            continue
        }
        foreach below [paths $subckts $model $target [expr {$depth + 1}]] {
            lappend found [concat $step $below]
        }
    }
    return $found
}

# ngspice name of net local of cell target, seen from the deck whose pad
# instance is named instance. A net that is a port all the way up is a net
# of the pad cell; one that stops being a port below it is named through the
# instances above it, as ngspice flattens.
proc reference::miller::deck_node {subckts top target local instance} {
    set found [paths $subckts $top $target]
    if {[llength $found] != 1} {
        error "reference: .subckt $target is placed [llength $found] times below $top, expected once"
    }
    set path [lindex $found 0]
    set node $local
    set cell $target
    for {set level [expr {[llength $path] - 1}]} {$level >= 0} {incr level -1} {
        lassign [lindex $path $level] parent words
        lassign [instance $words] name nodes model
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength $nodes]} {
            error "reference: instance $name of $model has [llength $nodes] nodes for [llength $ports] ports"
        }
        set index [lsearch -exact $ports $node]
        if {$index < 0} {
            set names [list $instance]
            for {set above 0} {$above <= $level} {incr above} {
                lappend names [lindex [instance [lindex $path $above 1]] 0]
            }
            return [join [concat $names [list $node]] .]
        }
        set node [lindex $nodes $index]
        set cell $parent
    }
    if {$node in [dict get $subckts $top ports]} {
        error "reference: the receiver net $local of $target is the pad port $node"
    }
    return $instance.$node
}

proc reference::miller::receiver_node {raw cell} {
    variable receiver_cell
    variable receiver_gate
    set subckts [subckts $raw]
    if {![dict exists $subckts $cell]} {
        error "reference: $raw has no .subckt $cell"
    }
    set local [stage_output $subckts $receiver_cell $receiver_gate]
    deck_node $subckts $cell $receiver_cell $local Xpad
}

# Waveform and deck

proc reference::miller::times {} {
    variable slew
    variable hold
    variable tail
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set rise [expr {2.0 * ($reference::move + $reference::settle)}]
    set fall [expr {$rise + $ramp + $hold}]
    set end [expr {$fall + $ramp + $hold}]
    dict create ramp $ramp rise $rise fall $fall end $end stop [expr {$end + $tail}]
}

# From the DC operating point at 0 V the pin goes once through the swing
# and settles, so that the receiver starts the measured edges in the state
# that a steady toggle keeps it in.
proc reference::miller::wave {high} {
    set times [times]
    set move $reference::move
    set settle $reference::settle
    set pairs [list 0 0 [reference::seconds $move] [reference::volts $high] \
        [reference::seconds [expr {$move + $settle}]] [reference::volts $high] \
        [reference::seconds [expr {2.0 * $move + $settle}]] 0]
    lappend pairs {*}[reference::ramp_points [dict get $times rise] [dict get $times ramp] 0.0 $high]
    lappend pairs {*}[reference::ramp_points [dict get $times fall] [dict get $times ramp] $high 0.0]
    lappend pairs [reference::seconds [dict get $times stop]] 0
    return $pairs
}

# Measurements of the edges of one transient and its result line; starts
# gives each edge and its start time
proc reference::miller::measure_lines {run source starts} {
    variable hold
    variable settle_span
    variable marker
    variable edge_fields
    set ramp [dict get [times] ramp]
    set current "i([string tolower $source])"
    set lines {}
    set names {}
    foreach {edge start} $starts {
        set late [expr {$start + $ramp + $hold}]
        set early [expr {$late - $settle_span}]
        set tag [string index $edge 0]
        lappend lines \
            "meas tran idc$tag avg $current [reference::dc_window $start]" \
            "meas tran qearly$tag integ $current from=[reference::seconds $start] to=[reference::seconds $early]" \
            "meas tran qlate$tag integ $current from=[reference::seconds $start] to=[reference::seconds $late]" \
            "meas tran idcafter$tag avg $current [reference::dc_window $late]" \
            "meas tran inbstart$tag find v(minb) at=[reference::seconds $start]" \
            "meas tran inbearly$tag find v(minb) at=[reference::seconds $early]" \
            "meas tran inblate$tag find v(minb) at=[reference::seconds $late]" \
            "meas tran inbhigh$tag max v(minb) from=[reference::seconds $start] to=[reference::seconds $late]" \
            "meas tran inblow$tag min v(minb) from=[reference::seconds $start] to=[reference::seconds $late]"
        foreach field $edge_fields {
            lappend names "\$&$field$tag"
        }
    }
    lappend lines "let tend = time\[length(time)-1\]"
    lappend lines "echo \"$marker $run [join $names { }] \$&tend\""
    return $lines
}

# The pin's source carries the edges, the DC sweep and the AC points
proc reference::miller::source_line {source node high} {
    return "$source $node 0 dc 0 ac 1 pwl([join [wave $high]])"
}

# in_b is read through a copy, held through a resistor that is open in the
# free runs, and set high for the operating points of the C(V) points,
# which puts them on the branch that a rising pin follows.
proc reference::miller::receiver_lines {node high} {
    variable open_resistance
    list "* receiver node" \
        "Eminb minb 0 $node 0 1" \
        "Rmhold $node mhold [format %g $open_resistance]" \
        "Vmhold mhold 0 0" \
        ".nodeset v($node)=[reference::volts $high]"
}

# Control lines that set trip from the sweep levels in vector name, whose
# first point is at start: between the first level at or below half and
# the one before it, or -1 when there is none
proc reference::miller::crossing_lines {name start step half} {
    list "let trip = -1" "let index = 1" \
        "while index < length($name)" \
        "if trip < 0" "if $name\[index\] <= $half" \
        "let trip = $start + $step * (index - 1 + ($name\[index-1\] - $half) / ($name\[index-1\] - $name\[index\]))" \
        "end" "end" \
        "let index = index + 1" "end"
}

# Control block: free run, held runs, rising DC sweep and the C(V) points
# on each side of the trip
proc reference::miller::control_lines {source biases high} {
    variable hold_resistance
    variable open_resistance
    variable sweep_step
    variable frequency
    variable marker

    set source [string tolower $source]
    set times [times]
    set limit [reference::seconds $reference::max_step]
    set half [reference::volts [expr {$high / 2.0}]]
    set stamp "shell date +%s.%N | tee -a clock.txt"
    set text [list ".control" "set num_threads=1" $stamp]

    # free run
    lappend text "tran 1p [reference::seconds [dict get $times stop]] 0 $limit" \
        {*}[measure_lines free $source [list rise [dict get $times rise] fall [dict get $times fall]]]
    lappend text "set risehold = \"\$&inbstartr\"" "set fallhold = \"\$&inbstartf\"" "destroy all" $stamp

    # Held runs, in_b at its level before each edge in the free run. Each
    # runs the free run's waveform, because the pin's history moves the held
    # charge even with in_b held: started at the DC operating point, the
    # held edges stored 31 fC (rise) and 17 fC (fall) more. The held rise
    # run stops after its own hold.
    lappend text "alter @rmhold\[resistance\] = [format %g $hold_resistance]"
    foreach edge {rise fall} {
        set stop [expr {[dict get $times $edge] + [dict get $times ramp] + $reference::miller::hold + $reference::miller::tail}]
        lappend text "alter @vmhold\[dc\] = \$${edge}hold" "tran 1p [reference::seconds $stop] 0 $limit" \
            {*}[measure_lines held_$edge $source [list $edge [dict get $times $edge]]] "destroy all" $stamp
    }
    lappend text "alter @rmhold\[resistance\] = [format %g $open_resistance]"

    # The sweep runs a step past the rail, so that every bias lies inside
    # it. KLU finds no operating point of the extracted pad for the DC and
    # AC analyses, the default solver does.
    lappend text "option sparse"
    lappend text "dc $source 0 [reference::volts [expr {$high + $sweep_step}]] [format %g $sweep_step]" \
        "let levels = v(minb)" "echo $marker sweep \$&levels" \
        {*}[crossing_lines levels 0 [format %g $sweep_step] $half]

    # the nearest bias on each side of the trip more than one sweep step
    # from it, for the C(V) points
    lappend text "compose biases values [join [lmap bias $biases {reference::volts $bias}] { }]" \
        "let below = -1e30" "let above = 1e30" "let index = 0" \
        "while index < length(biases)" \
        "let bias = biases\[index\]" \
        "if bias < trip - [format %g $sweep_step]" "if bias > below" "let below = bias" "end" "end" \
        "if bias > trip + [format %g $sweep_step]" "if bias < above" "let above = bias" "end" "end" \
        "let index = index + 1" "end" \
        "echo \"$marker bracket \$&trip \$&below \$&above\"" \
        "set belowbias = \"\$&below\"" "set abovebias = \"\$&above\"" "destroy all" $stamp

    # A side without a bias runs no point, and the gate fails its row.
    foreach side {below above} found {"\$belowbias > -1e29" "\$abovebias < 1e29"} {
        lappend text "if $found" "alter @$source\[dc\] = \$${side}bias" \
            "op" "let branch = v(minb)" "echo \"$marker op $side \$&branch\"" "destroy all" \
            "ac lin 1 [format %g $frequency] [format %g $frequency]" \
            "let capacitance = -imag(i($source))/(2*pi*[format %g $frequency])" \
            "echo \"$marker ac $side \$&capacitance\"" "destroy all" "end"
    }
    lappend text "alter @$source\[dc\] = 0" $stamp
    lappend text "echo \"$marker done\"" ".endc"
    return $text
}

proc reference::miller::deck {title ports node biases netlist checksum} {
    variable pin
    set high [dict get [reference::rail_voltages] $pin]
    set text [reference::circuit $title $ports [list $pin] $netlist $checksum]
    set source [reference::source_name $pin]
    set index [lsearch -glob $text "$source *"]
    if {$index < 0} {
        error "reference: the deck has no source $source"
    }
    lset text $index [source_line $source [reference::node_name $pin] $high]
    lappend text {*}[receiver_lines $node $high] ""
    lappend text {*}[control_lines $source $biases $high] ".end"
    return [join $text \n]\n
}

# Log

# Result lines of a session: dict with free (rise and fall), held_rise
# (rise) and held_fall (fall), each edge a dict of its fields, and tend;
# sweep (the in_b levels of the rising sweep from 0 V); bracket (the trip
# that the session chose by, below and above); op and ac (a value below
# and above, each where the session ran it)
proc reference::miller::parse_log {log} {
    variable marker
    variable edge_fields
    set results [dict create]
    set problems {}
    set done 0
    set size [llength $edge_fields]
    foreach line [split $log "\r\n"] {
        if {[regexp -nocase {error|fail|timestep too small|abort|interrupted|singular|no convergence|not found|can't find} $line]} {
            lappend problems $line
            continue
        }
        set start [string first $marker $line]
        if {$start < 0} {
            continue
        }
        set fields [regexp -all -inline {\S+} [string range $line $start end]]
        if {$fields eq [list $marker done]} {
            set done 1
            continue
        }
        set kind [lindex $fields 1]
        set numbers [lrange $fields 2 end]
        set key $kind
        if {$kind in {op ac}} {
            set key [list $kind [lindex $numbers 0]]
            set numbers [lrange $numbers 1 end]
        }
        set expected [dict create free [expr {2 * $size + 1}] held_rise [expr {$size + 1}] \
            held_fall [expr {$size + 1}] bracket 3 op 1 ac 1]
        set least [dict create sweep 2]
        if {[dict exists $least $kind]} {
            set bad [expr {[llength $numbers] < [dict get $least $kind]}]
        } else {
            set bad [expr {![dict exists $expected $kind] || [llength $numbers] != [dict get $expected $kind]}]
        }
        if {$kind in {op ac} && [lindex $key 1] ni {below above}} {
            set bad 1
        }
        foreach number $numbers {
            if {![string is double -strict $number] || $number != $number} {
                set bad 1
            }
        }
        if {$bad} {
            lappend problems "unparsed result line: [join $fields]"
            continue
        }
        if {[dict exists $results {*}$key]} {
            lappend problems "result [join $key] given twice"
            continue
        }
        switch -- $kind {
            sweep {
                dict set results sweep $numbers
            }
            bracket {
                dict set results bracket [dict create trip [lindex $numbers 0] below [lindex $numbers 1] \
                    above [lindex $numbers 2]]
            }
            op - ac {
                dict set results {*}$key [lindex $numbers 0]
            }
            default {
                set edges [dict get {free {rise fall} held_rise rise held_fall fall} $kind]
                set entry [dict create tend [lindex $numbers end]]
                set position 0
                foreach edge $edges {
                    foreach field $edge_fields {
                        dict set entry $edge $field [lindex $numbers $position]
                        incr position
                    }
                }
                dict set results $kind $entry
            }
        }
    }
    if {[llength $problems] > 0} {
        error "reference: ngspice reported: [join [lrange $problems 0 9] {; }]"
    }
    if {!$done} {
        error "reference: ngspice log has no end marker"
    }
    foreach kind {free held_rise held_fall sweep bracket} {
        if {![dict exists $results $kind]} {
            error "reference: ngspice log has no $kind result"
        }
    }
    return $results
}

# Charge into the pin from the edge start to the early and the late end of
# the hold, less the DC current before the edge up to the middle of the
# ramp and the DC current after it from there. The source current is
# positive into its + terminal, so the pin takes its negative.
proc reference::miller::edge_charges {values ramp hold settle_span} {
    foreach field {idc qearly qlate idcafter} {
        if {![dict exists $values $field] || ![string is double -strict [dict get $values $field]]} {
            error "reference: edge values \"$values\" have no number $field"
        }
    }
    set idc [dict get $values idc]
    set after [dict get $values idcafter]
    set late [expr {$ramp + $hold}]
    set early [expr {$late - $settle_span}]
    dict create \
        early [expr {-([dict get $values qearly] - $idc * $ramp / 2.0 - $after * ($early - $ramp / 2.0))}] \
        late [expr {-([dict get $values qlate] - $idc * $ramp / 2.0 - $after * ($late - $ramp / 2.0))}]
}

# Miller part of one edge over the voltage moved, at both ends
proc reference::miller::part {free held moved} {
    if {![string is double -strict $moved] || $moved == 0} {
        error "reference: the Miller part needs a voltage moved, got \"$moved\""
    }
    dict create \
        early [expr {([dict get $free early] - [dict get $held early]) / $moved}] \
        late [expr {([dict get $free late] - [dict get $held late]) / $moved}]
}

# Session

proc reference::miller::reusable {folder text} {
    variable marker
    foreach name {miller.sp miller.log clock.txt} {
        if {![file isfile [file join $folder $name]]} {
            return 0
        }
    }
    set channel [open [file join $folder miller.sp] r]
    set old [read $channel]
    close $channel
    if {$old ne $text} {
        return 0
    }
    set channel [open [file join $folder miller.log] r]
    set log [read $channel]
    close $channel
    return [expr {[string first "$marker done" $log] >= 0}]
}

# Run the session of the current corner; biases (V) are the C(V) points
# that the trip is bracketed by.
# Returns a dict: results (parse_log), node, high (the pin's rail), times,
# reused, wall and spans (load, free, held rise, held fall, sweep, AC).
proc reference::miller::run {biases} {
    variable pin
    global env

    if {[llength $biases] == 0} {
        error "reference: the C(V) comparison needs at least one bias point"
    }
    foreach bias $biases {
        if {![string is double -strict $bias]} {
            error "reference: bias \"$bias\" is not a number of volts"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "reference: ngspice is not on PATH"
    }
    set root $reference::root
    set raw [reference::raw_netlist]
    set node [receiver_node $raw $reference::cell]
    set high [dict get [reference::rail_voltages] $pin]

    set netlist [file join $root build reference miller netlist gpiov2.spice]
    file mkdir [file dirname $netlist]
    set ports [reference::prepare_netlist $raw $netlist]
    set checksum [lindex [exec md5sum $netlist] 0]
    set folder [file join $root build reference miller $reference::corner]
    set text [deck "Miller part and C(V) of the gpiov2 pad pin at $reference::corner" \
        $ports $node $biases gpiov2.spice $checksum]

    set start [clock milliseconds]
    set reused [reusable $folder $text]
    if {!$reused} {
        file delete -force $folder
        file mkdir $folder
        file copy $netlist [file join $folder gpiov2.spice]
        set channel [open [file join $folder miller.sp] w]
        puts -nonewline $channel $text
        close $channel
        set env(OMP_NUM_THREADS) 1
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -n -b miller.sp < /dev/null > miller.log 2>@1} message]
        cd $here
        if {$status} {
            error "reference: ngspice in $folder exited with an error: $message"
        }
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set channel [open [file join $folder miller.log] r]
    set log [read $channel]
    close $channel
    set results [parse_log $log]
    if {$reused} {
        set spans {}
    } else {
        set spans [reference::read_clock [file join $folder clock.txt] $start 5]
    }
    dict create results $results node $node high $high times [times] \
        reused $reused wall $wall spans $spans folder $folder
}
