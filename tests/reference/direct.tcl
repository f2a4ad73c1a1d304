# Direct pin capacitance of the gpiov2 pad

namespace eval reference {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable cell sky130_fd_io__top_gpiov2

    # timing of the edges, in seconds
    variable move 0.2e-9
    variable settle 10e-9
    variable hold 10e-9
    variable max_step 50e-12
    variable ramp_segments 20

    # DC currents are averaged over a window that ends this far before the
    # next edge. A current read at the edge start itself picks up the ramp
    # through ngspice's interpolation: at 0.01 ns that read 5.1 mA on PAD and
    # took 26 fF off its falling 50% value.
    variable dc_span 2e-9
    variable dc_gap 0.5e-9

    # sessions side by side where ORCAP_JOBS is not set
    variable workers 2

    # corner: process section of the model library, temperature and rails
    variable corner tt_025C_1v80_3v30
    variable process tt
    variable temperature 25
    variable supplies {
        VCCD 1.8 VCCHIB 1.8 VDDIO 3.3 VDDIO_Q 3.3 VDDA 3.3 VSWITCH 3.3
        VSSD 0 VSSIO 0 VSSIO_Q 0 VSSA 0
    }
    variable core_supplies {VCCD VCCHIB}
    variable io_supplies {VDDIO VDDIO_Q VDDA VSWITCH}

    # Pad state: driver off, input path on. The kit Liberty gives PAD
    # three_state "OE_N", so OE_N high turns the driver off. The kit Verilog
    # model makes the pad tristate for DM 000 and 001 whatever OE_N is, so DM
    # is set to 110 (strong) to leave OE_N in charge. The enables and HLD_H_N
    # are high so that the model's power-good and enable terms hold, and the
    # analog mux is off. A 1 is the voltage of the pin's related_power_pin.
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

# Corner

# Kit corner names: tt_025C_1v80_3v30 is process tt, 25 C, VCCD 1.80 V and
# VDDIO 3.30 V, and n40C is -40 C.
proc reference::parse_corner {name} {
    if {![regexp {^(tt|ff|ss|sf|fs)_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})_([0-9])v([0-9]{2})$} $name \
            -> process minus degrees core_whole core_part io_whole io_part]} {
        error "reference: corner \"$name\" must read like tt_025C_1v80_3v30 (process, temperature in C with n for minus, VCCD and VDDIO)"
    }
    scan $degrees %d temperature
    if {$minus eq "n"} {
        set temperature [expr {-$temperature}]
    }
    dict create name $name process $process temperature $temperature \
        vccd [format %g $core_whole.$core_part] vddio [format %g $io_whole.$io_part]
}

# Set the corner of every later deck; the pin rails are read again when
# the supplies change
proc reference::set_corner {name} {
    variable corner
    variable process
    variable temperature
    variable supplies
    variable core_supplies
    variable io_supplies
    variable rails
    set parsed [parse_corner $name]
    set corner $name
    set process [dict get $parsed process]
    set temperature [dict get $parsed temperature]
    set before $supplies
    foreach supply $core_supplies {
        dict set supplies $supply [dict get $parsed vccd]
    }
    foreach supply $io_supplies {
        dict set supplies $supply [dict get $parsed vddio]
    }
    if {$supplies ne $before} {
        set rails {}
    }
    return $parsed
}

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

# The pin rails (related_power_pin) are the same in every kit Liberty of the
# pad, so the typical one serves every corner.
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

# Rails from the kit Liberty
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
    variable supplies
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
        set swings [list [list 0.0 $rail] [list 0.0 [dict get $supplies VCCD]] [list [expr {$rail / 2.0}] $rail]]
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

# Repaired netlist, ports in extraction order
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
        if {[string index $line 0] eq "*"} {
            lappend output $line
            continue
        }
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

# Pair waveform: from the DC operating point at the swing's low level the pin
# goes once through the swing and settles, then the measured rising edge, a
# hold, the measured falling edge and a hold. The unmeasured cycle leaves a
# pin with hysteresis (the PAD receiver) in the state that a steady toggle
# between the two levels keeps it in.
proc reference::pair_times {slew} {
    variable move
    variable settle
    variable hold
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set rise [expr {2.0 * ($move + $settle)}]
    set fall [expr {$rise + $ramp + $hold}]
    set stop [expr {$fall + $ramp + $hold}]
    return [list $ramp $rise $fall $stop]
}

proc reference::ramp_points {start ramp from to} {
    variable ramp_segments
    set pairs {}
    for {set k 0} {$k <= $ramp_segments} {incr k} {
        lappend pairs [seconds [expr {$start + $ramp * $k / $ramp_segments}]] \
            [volts [expr {$from + ($to - $from) * double($k) / $ramp_segments}]]
    }
    return $pairs
}

proc reference::pair_wave {slew low high} {
    variable move
    variable settle
    lassign [pair_times $slew] ramp rise fall stop
    set pairs [list 0 [volts $low] [seconds $move] [volts $high] \
        [seconds [expr {$move + $settle}]] [volts $high] \
        [seconds [expr {2.0 * $move + $settle}]] [volts $low]]
    lappend pairs {*}[ramp_points $rise $ramp $low $high]
    lappend pairs {*}[ramp_points $fall $ramp $high $low]
    lappend pairs [seconds $stop] [volts $low]
    return $pairs
}

proc reference::constant_wave {level} {
    list 0 [volts $level] 1 [volts $level]
}

proc reference::dc_window {time} {
    variable dc_span
    variable dc_gap
    return "from=[seconds [expr {$time - $dc_gap - $dc_span}]] to=[seconds [expr {$time - $dc_gap}]]"
}

proc reference::run_block {index pair driven} {
    variable max_step
    variable marker
    lassign $pair pin slew swing
    lassign [swing $pin $swing] low high
    lassign [pair_times $slew] ramp rise fall stop
    set probe [string tolower [source_name $pin]]

    set lines {}
    foreach other $driven {
        if {$other eq $pin} {
            set wave [pair_wave $slew $low $high]
        } else {
            set wave [constant_wave [state_voltage $other]]
        }
        lappend lines "alter @[string tolower [source_name $other]]\[pwl\] = \[ [join $wave] \]"
    }
    lappend lines "tran 1p [seconds $stop] 0 [seconds $max_step]"
    set names {}
    foreach {edge start end} [list r $rise $fall f $fall $stop] {
        set middle [expr {$start + $ramp / 2.0}]
        lappend lines "meas tran idc$edge avg i($probe) [dc_window $start]"
        lappend lines "meas tran qmid$edge integ i($probe) from=[seconds $start] to=[seconds $middle]"
        lappend lines "meas tran qend$edge integ i($probe) from=[seconds $start] to=[seconds $end]"
        lappend names "\$&idc$edge" "\$&qmid$edge" "\$&qend$edge"
    }
    lappend lines "meas tran idce avg i($probe) [dc_window $stop]"
    lappend lines "let tend = time\[length(time)-1\]"
    lappend lines "echo \"$marker $index [join $names { }] \$&idce \$&tend\""
    lappend lines "shell date +%s.%N | tee -a clock.txt"
    lappend lines "destroy all"
    return [join $lines \n]
}

proc reference::deck {title ports points netlist checksum} {
    variable marker

    set driven {}
    foreach point $points {
        set pin [lindex $point 0]
        if {$pin ni $driven} {
            lappend driven $pin
        }
    }

    set text [circuit $title $ports $driven $netlist $checksum]
    lappend text ".control" "set num_threads=1" "shell date +%s.%N | tee -a clock.txt"
    set index 0
    foreach point $points {
        lappend text [run_block $index $point $driven]
        incr index
    }
    lappend text "echo \"$marker done\"" ".endc" ".end"
    return [join $text \n]\n
}

# Deck lines up to the control block: models, options, rails, the state,
# driven pins as PWL sources at their state level, and the pad
proc reference::circuit {title ports driven netlist checksum} {
    variable supplies
    variable open_pins
    variable cell
    variable process
    variable temperature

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
    lappend text ".lib \"[model_library]\" $process" ".include \"$netlist\"" "* netlist md5 $checksum" ""
    lappend text ".option scale=1e-6 rshunt=1e12 klu" \
        "* Gear integration: trapezoidal rings between the ideal source and the pad capacitance." \
        ".option method=gear" ".temp $temperature" ""
    lappend text "* supplies" {*}$supply_lines "" "* control pins" {*}$control_lines ""
    lappend text "* analog buses" {*}$bus_lines "" "* pad drive" {*}$pad_lines ""
    lappend text "Xpad [join $nodes] $cell" ""
    return $text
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
    # Progress lines end in a carriage return, so a result can follow one on
    # the same line; it is read from its marker on.
    foreach line [split $log "\r\n"] {
        if {[regexp -nocase {error|fail|timestep too small|abort|interrupted|singular|no convergence|not found|can't find} $line]} {
            lappend problems $line
            continue
        }
        set start [string first $marker $line]
        if {$start < 0} {
            continue
        }
        set line [string trim [string range $line $start end]]
        if {$line eq "$marker done"} {
            set done 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 10 || [lindex $fields 0] ne $marker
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

# Load and edge wall times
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

proc reference::evaluate {pair numbers} {
    lassign $pair pin slew swing
    lassign [swing $pin $swing] low high
    lassign [pair_times $slew] ramp rise fall stop
    set last [lindex $numbers end]
    if {abs($last - $stop) > 1e-4 * $stop} {
        error "reference: pair \"$pair\" stopped at $last s instead of $stop s"
    }

    # The source current is positive into its + terminal, so the pin takes
    # the negative of its integral. The DC current before the edge is
    # taken out up to the middle of the ramp and the current at the end of
    # the hold after it, because a CMOS input left at mid-rail conducts.
    set result [dict create]
    set after_currents [list [lindex $numbers 3] [lindex $numbers 6]]
    foreach edge {rise fall} offset {0 3} start [list $rise $fall] end [list $fall $stop] after $after_currents {
        lassign [lrange $numbers $offset [expr {$offset + 2}]] dc charge_middle charge_end
        if {$edge eq "rise"} {
            set step [expr {$high - $low}]
            set from $low
            set to $high
        } else {
            set step [expr {$low - $high}]
            set from $high
            set to $low
        }
        set middle [expr {-($charge_middle - $dc * $ramp / 2.0)}]
        set full [expr {-($charge_end - $dc * $ramp / 2.0 - $after * ($end - $start - $ramp / 2.0))}]
        set threshold [expr {$middle / ($step / 2.0)}]
        set total [expr {$full / $step}]
        if {$threshold <= 0 || $total <= 0} {
            error "reference: $edge edge of \"$pair\" gives a capacitance that is not positive (threshold $threshold F, full $total F)"
        }
        dict set result $edge [dict create threshold $threshold full $total from $from to $to dc $dc \
            charge_middle $middle charge_full $full]
    }
    return $result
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
    variable logs
    global env

    set folder [file join $root build reference $name]
    set checksum [lindex [exec md5sum $netlist] 0]
    set text [deck "$name: direct pin capacitance of the gpiov2 pad" $ports $points gpiov2.spice $checksum]
    set deck [file join $folder $name.sp]

    # a finished session with the same deck is reused, like make
    if {[reusable $folder $name $text]} {
        set channel [open [file join $folder $name.log] r]
        set logs($name) [read $channel]
        close $channel
        dict set sessions $name [dict create points $points start [clock milliseconds] \
            folder $folder status ok wall 0.0 reused 1]
        return reused
    }

    file delete -force $folder
    file mkdir $folder
    file copy $netlist [file join $folder gpiov2.spice]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -n -b $name.sp < /dev/null 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    set log [open [file join $folder $name.log] w]
    set logs($name) ""
    dict set sessions $name [dict create points $points pipe $pipe log $log \
        start [clock milliseconds] folder $folder reused 0]
    fileevent $pipe readable [list reference::collect $name]
    return started
}

proc reference::reusable {folder name text} {
    variable marker
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    if {![file exists $deck] || ![file exists $log] || ![file exists [file join $folder clock.txt]]} {
        return 0
    }
    set channel [open $deck r]
    set old [read $channel]
    close $channel
    if {$old ne $text} {
        return 0
    }
    set channel [open $log r]
    set logged [read $channel]
    close $channel
    return [expr {[string first "$marker done" $logged] >= 0}]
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

proc reference::jobs {} {
    global env
    variable workers
    if {![info exists env(ORCAP_JOBS)]} {
        return $workers
    }
    set value $env(ORCAP_JOBS)
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "reference: ORCAP_JOBS \"$value\" must be a positive integer, the number of ngspice sessions run side by side"
    }
    return $value
}

# Direct figures of each point, in F, V, A and C
proc reference::measure {points args} {
    variable root
    variable supplies
    variable open_pins
    variable state
    variable sessions
    variable logs
    variable finished
    variable timing

    set count ""
    set prefix session
    foreach {option value} $args {
        switch -- $option {
            -workers {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    error "reference: -workers \"$value\" must be a positive integer"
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
    if {$count eq ""} {
        set count [jobs]
    }
    if {[llength $points] == 0} {
        error "reference: points must be a non-empty list of {pin edge slew_ns swing}"
    }
    set unique {}
    foreach point $points {
        check_point $point
        lassign $point pin edge slew swing
        set pair [list $pin $slew $swing]
        if {$pair ni $unique} {
            lappend unique $pair
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "reference: ngspice is not on PATH"
    }

    set netlist [file join $root build reference netlist gpiov2.spice]
    file mkdir [file dirname $netlist]
    set ports [prepare_netlist [raw_netlist] $netlist]
    foreach port $ports {
        if {![dict exists $supplies $port] && $port ni $open_pins && ![dict exists $state $port]} {
            error "reference: port $port of the extraction is neither a supply, an open output nor in the state table"
        }
    }

    # sessions, count at a time
    set sessions [dict create]
    set timing {}
    set queue {}
    set number 0
    foreach group [groups $unique $count] {
        lappend queue [list ${prefix}$number $group]
        incr number
    }
    set running 0
    set measured [dict create]
    set failures {}
    while {[llength $queue] > 0 || $running > 0} {
        # a reused session is ready at once; only started ones are waited for
        set ready {}
        while {$running < $count && [llength $queue] > 0} {
            set queue [lassign $queue next]
            if {[start_session {*}$next $ports $netlist] eq "reused"} {
                lappend ready [lindex $next 0]
            } else {
                incr running
            }
        }
        if {[llength $ready] == 0} {
            set finished ""
            vwait reference::finished
            incr running -1
            set ready [list $finished]
        }
        foreach finished $ready {
            set session [dict get $sessions $finished]
            set group [dict get $session points]
            if {[catch {
                if {[dict get $session status] ne "ok"} {
                    error [dict get $session status]
                }
                set numbers [parse_log $logs($finished) [llength $group]]
                set index 0
                foreach pair $group {
                    dict set measured $pair [evaluate $pair [dict get $numbers $index]]
                    incr index
                }
                if {[dict get $session reused]} {
                    lappend timing [dict create session $finished points $group \
                        wall 0.0 load 0.0 spans [lrepeat [llength $group] 0.0] reused 1]
                } else {
                    set spans [read_clock [file join [dict get $session folder] clock.txt] \
                        [dict get $session start] [llength $group]]
                    lappend timing [dict create session $finished points $group reused 0 \
                        wall [dict get $session wall] load [lindex $spans 0] spans [lrange $spans 1 end]]
                }
            } message]} {
                lappend failures "$finished ([dict get $session folder]): $message"
            }
        }
    }
    if {[llength $failures] > 0} {
        error "reference: [join $failures "\n"]"
    }
    set results [dict create]
    foreach point $points {
        lassign $point pin edge slew swing
        dict set results $point [dict get $measured [list $pin $slew $swing] $edge]
    }
    return $results
}
