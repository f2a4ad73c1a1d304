# Direct pin capacitance of the gpiov2 pad

namespace eval reference {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable cell sky130_fd_io__top_gpiov2

    # timing of the edges, in seconds
    variable settle 2e-9
    variable hold 4e-9
    variable max_step 10e-12
    variable ramp_segments 20

    variable workers 2

    # rails
    variable supplies {
        VCCD 1.8 VCCHIB 1.8 VDDIO 3.3 VDDIO_Q 3.3 VDDA 3.3 VSWITCH 3.3
        VSSD 0 VSSIO 0 VSSIO_Q 0 VSSA 0
    }

    # Pad state: driver off, input path on. The kit Liberty gives PAD
    # three_state "OE_N", so OE_N high turns the driver off. The kit Verilog
    # model makes the pad tristate for DM 000 and 001 whatever OE_N is, so DM
    # is set to 110 (strong) to leave OE_N in charge.
    variable state {
        ENABLE_H 1 HLD_H_N 1 ENABLE_INP_H 0
        ENABLE_VDDA_H 1 ENABLE_VSWITCH_H 1 ENABLE_VDDIO 1
        IB_MODE_SEL 0 ANALOG_EN 0 ANALOG_SEL 0 ANALOG_POL 0
        HLD_OVR 0 SLOW 0 OUT 0 OE_N 1 INP_DIS 0 VTRIP_SEL 0
        DM[2] 1 DM[1] 1 DM[0] 0
        AMUXBUS_A 0 AMUXBUS_B 0 PAD 0
    }

    variable open_pins {IN IN_H TIE_HI_ESD TIE_LO_ESD PAD_A_NOESD_H PAD_A_ESD_0_H PAD_A_ESD_1_H}

    # extraction repairs
    variable esd_model sky130_fd_pr__esd_nfet_g5v0d10v5
    variable esd_min_width 17.5
    variable substrate_node sky130_fd_io__overlay_gpiov2_m4_0/VSUBS

    variable marker REFERENCE
    variable rails {}
    variable timing {}
}

source [file join $reference::root tcl libread.tcl]

# Inputs

proc reference::raw_netlist {} {
    variable root
    variable cell
    set path [file join $root build extract $cell $cell.spice]
    if {![file isfile $path]} {
        if {[catch {exec make -C $root extract >@ stdout 2>@ stderr} message]} {
            error "reference: make extract failed: $message"
        }
        if {![file isfile $path]} {
            error "reference: make extract left no $path"
        }
    }
    return $path
}

proc reference::kit_liberty {} {
    global env
    variable cell
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "reference: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_io lib ${cell}_tt_tt_025C_1v80_3v30.lib]
    if {![file readable $path]} {
        error "reference: kit Liberty $path is missing"
    }
    return $path
}

proc reference::model_library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "reference: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "reference: model library $path is missing"
    }
    return $path
}

# Rail voltage of every signal pin, from its related_power_pin in the kit Liberty.
proc reference::rail_voltages {} {
    variable rails
    variable supplies
    variable cell
    if {[dict size $rails] > 0} {
        return $rails
    }
    set pins [dict get [orcap::libread::cell [kit_liberty] $cell] pins]
    set result [dict create]
    dict for {pin attributes} $pins {
        if {![dict exists $attributes related_power_pin]} {
            error "reference: kit Liberty pin $pin has no related_power_pin"
        }
        set supply [dict get $attributes related_power_pin]
        if {![dict exists $supplies $supply]} {
            error "reference: kit Liberty pin $pin has related_power_pin $supply, expected one of [dict keys $supplies]"
        }
        dict set result $pin [dict get $supplies $supply]
    }
    set rails $result
    return $rails
}

# Swings

proc reference::swing {pin index} {
    if {[llength $index] == 2} {
        lassign $index low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
            error "reference: swing \"$index\" of $pin must be 0, 1, 2 or a pair of volts, low first"
        }
        return [list $low $high]
    }
    if {$index ni {0 1 2}} {
        error "reference: swing \"$index\" of $pin must be 0, 1, 2 or a pair of volts, low first"
    }
    set rails [rail_voltages]
    if {![dict exists $rails $pin]} {
        error "reference: pin \"$pin\" is not a pin of the kit Liberty"
    }
    set rail [dict get $rails $pin]
    if {$pin eq "PAD"} {
        set swings [list [list 0.0 $rail] {0.0 1.8} [list [expr {$rail / 2.0}] $rail]]
    } else {
        set half [expr {$rail / 2.0}]
        set swings [list [list 0.0 $rail] [list 0.0 $half] [list $half $rail]]
    }
    return [lindex $swings $index]
}

proc reference::levels {pin edge index} {
    lassign [swing $pin $index] low high
    switch -- $edge {
        rise {return [list $low $high]}
        fall {return [list $high $low]}
        default {error "reference: edge \"$edge\" of $pin must be rise or fall"}
    }
}

# Netlist preparation

proc reference::logical_lines {path} {
    set channel [open $path r]
    set physical [split [read $channel] \n]
    close $channel
    set lines {}
    foreach line $physical {
        set comment [string first " \$" $line]
        if {$comment >= 0} {
            set line [string range $line 0 [expr {$comment - 1}]]
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc reference::wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length $line] + [string length $word] > 100} {
            lappend lines $line
            set line "+"
        }
        append line [expr {$line eq "" ? "" : " "}] $word
    }
    lappend lines $line
    return [join $lines \n]
}

# The ESD NFET model has one bin, W from 17.5 um, and the layout draws it
# narrower. Such an instance is set to the bin width with m scaled by W/17.5
# and its junction terms scaled back, so that m times each stays as extracted.
proc reference::widen_esd {words} {
    variable esd_min_width
    set width ""
    set multiplier 1.0
    foreach word $words {
        if {[regexp {^(w|m)=(.+)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                error "reference: ESD NFET parameter $word is not a number"
            }
            if {$key eq "w"} {
                set width $value
            } else {
                set multiplier $value
            }
        }
    }
    if {$width eq ""} {
        error "reference: ESD NFET instance [lindex $words 0] has no w"
    }
    if {$width >= $esd_min_width} {
        return $words
    }
    set ratio [expr {$width / $esd_min_width}]
    set result {}
    foreach word $words {
        if {[regexp {^(ad|as|pd|ps)=(.+)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                error "reference: ESD NFET parameter $word is not a number"
            }
            lappend result [format %s=%.6g $key [expr {$value / $ratio}]]
        } elseif {[regexp {^w=} $word]} {
            lappend result w=$esd_min_width
        } elseif {![regexp {^m=} $word]} {
            lappend result $word
        }
    }
    lappend result [format m=%.8g [expr {$multiplier * $ratio}]]
    return $result
}

# Writes the repaired netlist and returns the pad's ports in extraction order.
proc reference::prepare_netlist {raw target} {
    variable cell
    variable esd_model
    variable substrate_node

    set lines [logical_lines $raw]
    set ports {}
    set inside ""
    set widened 0
    set tied 0
    set output {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            if {$inside eq $cell} {
                set ports [lrange $words 2 end]
            }
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {[string match x* $first] && [lsearch -exact $words $esd_model] >= 0} {
            set before $words
            set words [widen_esd $words]
            if {$words ne $before} {
                incr widened
            }
            lappend output [wrap $words]
            continue
        }

        # The overlay's substrate node is left floating by hierarchical
        # extraction; it is the p-substrate, so it joins VSSD.
        if {$inside eq $cell && [lsearch -exact $words $substrate_node] >= 0} {
            set words [lmap word $words {expr {$word eq $substrate_node ? "VSSD" : $word}}]
            incr tied
            lappend output [wrap $words]
            continue
        }
        lappend output [wrap $words]
    }

    if {[llength $ports] == 0} {
        error "reference: $raw has no .subckt $cell"
    }
    if {$widened == 0} {
        error "reference: $raw has no $esd_model narrower than the model bin"
    }
    if {$tied == 0} {
        error "reference: $raw has no $substrate_node in .subckt $cell"
    }
    set channel [open $target w]
    puts $channel [join $output \n]
    puts $channel ".end"
    close $channel
    return $ports
}

# Deck

proc reference::node_name {pin} {
    string map {[ _ ] ""} $pin
}

proc reference::source_name {pin} {
    return "V[node_name $pin]"
}

proc reference::state_voltage {pin} {
    variable state
    if {![dict exists $state $pin]} {
        error "reference: pin \"$pin\" has no state, expected one of [dict keys $state]"
    }
    expr {[dict get $state $pin] * [dict get [rail_voltages] $pin]}
}

proc reference::volts {value} {
    format %.6g $value
}

proc reference::seconds {value} {
    format %.9e $value
}

# Edge waveform: start level through the settle time, then the 0-100% ramp
# in equal segments, then the end level through the hold.
proc reference::edge_times {slew} {
    variable settle
    variable hold
    variable ramp_segments
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set times [list 0.0 $settle]
    for {set k 1} {$k <= $ramp_segments} {incr k} {
        lappend times [expr {$settle + $ramp * $k / $ramp_segments}]
    }
    lappend times [expr {$settle + $ramp + $hold}]
    return $times
}

proc reference::edge_wave {slew from to} {
    variable ramp_segments
    set pairs {}
    set index 0
    foreach time [edge_times $slew] {
        set fraction [expr {min(1.0, max(0.0, ($index - 1.0) / $ramp_segments))}]
        lappend pairs [seconds $time] [volts [expr {$from + ($to - $from) * $fraction}]]
        incr index
    }
    return $pairs
}

proc reference::constant_wave {level} {
    list 0 [volts $level] 1 [volts $level]
}

proc reference::run_block {index point driven} {
    variable settle
    variable hold
    variable max_step
    variable marker
    lassign $point pin edge slew swing
    lassign [levels $pin $edge $swing] from to
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set middle [expr {$settle + $ramp / 2.0}]
    set stop [expr {$settle + $ramp + $hold}]
    set probe [string tolower [source_name $pin]]

    set lines {}
    foreach other $driven {
        if {$other eq $pin} {
            set wave [edge_wave $slew $from $to]
        } else {
            set wave [constant_wave [state_voltage $other]]
        }
        lappend lines "alter @[string tolower [source_name $other]]\[pwl\] = \[ [join $wave] \]"
    }
    lappend lines "tran 1p [seconds $stop] 0 [seconds $max_step]"
    lappend lines "meas tran idc find i($probe) at=[seconds $settle]"
    lappend lines "meas tran qmid integ i($probe) from=[seconds $settle] to=[seconds $middle]"
    lappend lines "meas tran qend integ i($probe) from=[seconds $settle] to=[seconds $stop]"
    lappend lines "let tend = time\[length(time)-1\]"
    lappend lines "echo \"$marker $index \$&idc \$&qmid \$&qend \$&tend\""
    lappend lines "shell date +%s.%N | tee -a clock.txt"
    lappend lines "destroy all"
    return [join $lines \n]
}

proc reference::deck {title ports points netlist} {
    variable supplies
    variable open_pins
    variable cell
    variable marker

    set driven {}
    foreach point $points {
        set pin [lindex $point 0]
        if {$pin ni $driven} {
            lappend driven $pin
        }
    }

    set supply_lines {}
    set control_lines {}
    set bus_lines {}
    set pad_lines {}
    set nodes {}
    foreach port $ports {
        if {$port in $open_pins} {
            lappend nodes "open_[node_name $port]"
            continue
        }
        lappend nodes [node_name $port]
        if {[dict exists $supplies $port]} {
            lappend supply_lines "[source_name $port] [node_name $port] 0 [dict get $supplies $port]"
            continue
        }
        set level [state_voltage $port]
        if {$port in $driven} {
            set line "[source_name $port] [node_name $port] 0 pwl([join [constant_wave $level]])"
        } else {
            set line "[source_name $port] [node_name $port] 0 [volts $level]"
        }
        switch -glob -- $port {
            PAD {lappend pad_lines $line}
            AMUXBUS_* {lappend bus_lines $line}
            default {lappend control_lines $line}
        }
    }

    set text [list "* $title"]
    lappend text ".lib \"[model_library]\" tt" ".include \"$netlist\"" ""
    lappend text ".option scale=1e-6 rshunt=1e12 klu" \
        "* Gear integration: trapezoidal rings between the ideal source and the pad capacitance." \
        ".option method=gear" ".temp 25" ""
    lappend text "* supplies" {*}$supply_lines "" "* control pins" {*}$control_lines ""
    lappend text "* analog buses" {*}$bus_lines "" "* pad drive" {*}$pad_lines ""
    lappend text "Xpad [join $nodes] $cell" ""
    lappend text ".control" "set num_threads=1" "shell date +%s.%N | tee -a clock.txt"
    set index 0
    foreach point $points {
        lappend text [run_block $index $point $driven]
        incr index
    }
    lappend text "echo \"$marker done\"" ".endc" ".end"
    return [join $text \n]\n
}

# Sessions

proc reference::check_point {point} {
    variable open_pins
    variable supplies
    if {[llength $point] != 4} {
        error "reference: point \"$point\" must be {pin edge slew_ns swing}"
    }
    lassign $point pin edge slew swing
    if {$pin in $open_pins || [dict exists $supplies $pin] || ![dict exists [rail_voltages] $pin]} {
        error "reference: pin \"$pin\" of point \"$point\" must be an input or inout signal pin of the pad"
    }
    if {$edge ni {rise fall}} {
        error "reference: edge \"$edge\" of point \"$point\" must be rise or fall"
    }
    if {![string is double -strict $slew] || $slew <= 0} {
        error "reference: slew \"$slew\" of point \"$point\" must be a positive number of ns"
    }
    swing $pin $swing
}

proc reference::parse_log {log count} {
    variable marker
    set results [dict create]
    set done 0
    set problems {}
    foreach line [split $log \n] {
        if {[regexp -nocase {error|fail|timestep too small|abort|interrupted|singular|no convergence|not found|can't find} $line]} {
            lappend problems $line
            continue
        }
        if {[string first $marker $line] < 0} {
            continue
        }
        if {$line eq "$marker done"} {
            set done 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6 || [lindex $fields 0] ne $marker
                || ![string is integer -strict [lindex $fields 1]]} {
            lappend problems "unparsed result line: $line"
            continue
        }
        set numbers [lrange $fields 2 end]
        foreach number $numbers {
            if {![string is double -strict $number]} {
                lappend problems "unparsed result line: $line"
                break
            }
        }
        set index [lindex $fields 1]
        if {[dict exists $results $index]} {
            lappend problems "result $index given twice"
        }
        dict set results $index $numbers
    }
    if {[llength $problems] > 0} {
        error "reference: ngspice reported: [join [lrange $problems 0 9] "; "]"
    }
    if {!$done} {
        error "reference: ngspice log has no end marker"
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $results $index]} {
            error "reference: ngspice log has no result for point $index"
        }
    }
    if {[dict size $results] != $count} {
        error "reference: ngspice log has [dict size $results] results for $count points"
    }
    return $results
}

# Wall time of the session's load and of each edge, from the stamps that the
# deck writes after the load and after every edge.
proc reference::read_clock {path start count} {
    if {![file isfile $path]} {
        error "reference: $path is missing"
    }
    set channel [open $path r]
    set stamps [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $stamps] != $count + 1} {
        error "reference: $path has [llength $stamps] time stamps for $count points"
    }
    set previous [expr {$start / 1000.0}]
    set spans {}
    foreach stamp $stamps {
        if {![string is double -strict $stamp]} {
            error "reference: $path has an unparsed time stamp \"$stamp\""
        }
        lappend spans [expr {$stamp - $previous}]
        set previous $stamp
    }
    return $spans
}

proc reference::evaluate {point numbers} {
    variable settle
    variable hold
    lassign $point pin edge slew swing
    lassign [levels $pin $edge $swing] from to
    lassign $numbers dc charge_middle charge_end last
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set stop [expr {$settle + $ramp + $hold}]
    if {abs($last - $stop) > 1e-4 * $stop} {
        error "reference: point \"$point\" stopped at $last s instead of $stop s"
    }

    # The source current is positive into its + terminal, so the pin takes
    # the negative of its integral.
    set middle [expr {-($charge_middle - $dc * $ramp / 2.0)}]
    set full [expr {-($charge_end - $dc * ($ramp + $hold))}]
    set step [expr {$to - $from}]
    set threshold [expr {$middle / ($step / 2.0)}]
    set total [expr {$full / $step}]
    if {$threshold <= 0 || $total <= 0} {
        error "reference: point \"$point\" gives a capacitance that is not positive (threshold $threshold F, full $total F)"
    }
    dict create threshold $threshold full $total from $from to $to dc $dc \
        charge_middle $middle charge_full $full
}

proc reference::groups {points count} {
    set size [expr {([llength $points] + $count - 1) / $count}]
    set result {}
    for {set first 0} {$first < [llength $points]} {incr first $size} {
        lappend result [lrange $points $first [expr {$first + $size - 1}]]
    }
    return $result
}

proc reference::start_session {name points ports netlist} {
    variable root
    variable sessions
    global env

    set folder [file join $root build reference $name]
    file delete -force $folder
    file mkdir $folder
    file copy $netlist [file join $folder gpiov2.spice]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck "$name: direct pin capacitance of the gpiov2 pad" $ports $points gpiov2.spice]
    close $channel

    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -n -b $name.sp < /dev/null 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0 -buffering line
    set log [open [file join $folder $name.log] w]
    variable logs
    set logs($name) ""
    dict set sessions $name [dict create points $points pipe $pipe log $log \
        start [clock milliseconds] folder $folder]
    fileevent $pipe readable [list reference::collect $name]
}

proc reference::collect {name} {
    variable sessions
    variable logs
    variable finished
    set pipe [dict get $sessions $name pipe]
    set chunk [read $pipe]
    if {$chunk ne ""} {
        puts -nonewline [dict get $sessions $name log] $chunk
        append logs($name) $chunk
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe} message]} {
        set status "ngspice exited with an error: $message"
    }
    close [dict get $sessions $name log]
    dict set sessions $name status $status
    dict set sessions $name wall [expr {([clock milliseconds] - [dict get $sessions $name start]) / 1000.0}]
    set finished $name
}

# Runs the points and returns a dict from each point to its direct figures:
# threshold and full in F, from and to in V, dc in A, charges in C.
proc reference::measure {points args} {
    variable workers
    variable sessions
    variable finished
    variable timing

    set count $workers
    set prefix session
    foreach {option value} $args {
        switch -- $option {
            -workers {
                if {![string is integer -strict $value] || $value < 1 || $value > $workers} {
                    error "reference: -workers \"$value\" must be an integer from 1 to $workers"
                }
                set count $value
            }
            -name {
                if {![regexp {^\w+$} $value]} {
                    error "reference: -name \"$value\" must be a word of letters, digits and underscores"
                }
                set prefix $value
            }
            default {error "reference: option \"$option\" must be -workers or -name"}
        }
    }
    if {[llength $args] % 2 != 0} {
        error "reference: options must come in pairs, -workers N or -name WORD"
    }
    if {[llength $points] == 0} {
        error "reference: points must be a non-empty list of {pin edge slew_ns swing}"
    }
    set unique {}
    foreach point $points {
        check_point $point
        if {$point ni $unique} {
            lappend unique $point
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "reference: ngspice is not on PATH"
    }

    set netlist [file join $reference::root build reference netlist gpiov2.spice]
    file mkdir [file dirname $netlist]
    set ports [prepare_netlist [raw_netlist] $netlist]
    foreach port $ports {
        set known [expr {[dict exists $reference::supplies $port] || $port in $reference::open_pins
            || [dict exists $reference::state $port]}]
        if {!$known} {
            error "reference: port $port of the extraction is neither a supply, an open output nor in the state table"
        }
    }

    # sessions, two at a time
    set sessions [dict create]
    set queue {}
    set number 0
    foreach group [groups $unique $count] {
        lappend queue [list ${prefix}$number $group]
        incr number
    }
    set running 0
    set results [dict create]
    set failures {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $count && [llength $queue] > 0} {
            set queue [lassign $queue next]
            start_session {*}$next $ports $netlist
            incr running
        }
        set finished ""
        vwait reference::finished
        incr running -1
        set session [dict get $sessions $finished]
        set group [dict get $session points]
        if {[catch {
            if {[dict get $session status] ne "ok"} {
                error [dict get $session status]
            }
            set numbers [parse_log $reference::logs($finished) [llength $group]]
            set index 0
            foreach point $group {
                dict set results $point [evaluate $point [dict get $numbers $index]]
                incr index
            }
            set spans [read_clock [file join [dict get $session folder] clock.txt] \
                [dict get $session start] [llength $group]]
            lappend timing [dict create session $finished points $group \
                wall [dict get $session wall] load [lindex $spans 0] edges [lrange $spans 1 end]]
        } message]} {
            lappend failures "$finished ([dict get $session folder]): $message"
        }
    }
    if {[llength $failures] > 0} {
        error "reference: [join $failures "\n"]"
    }
    return $results
}
