# orcap::pad and the pad-and-corner context

namespace eval orcap {
    variable current {}
}

# Corner names follow the kit: tt_025C_1v80_3v30 is typical process, 25 C,
# VCCD 1.80 V and VDDIO 3.30 V.
proc orcap::corner_name {process temperature vccd vddio} {
    if {$temperature < 0} {
        set text n[format %02d [expr {int(-$temperature)}]]C
    } else {
        set text [format %03dC [expr {int($temperature)}]]
    }
    set volts {}
    foreach value [list $vccd $vddio] {
        lappend volts [string map {. v} [format %.2f $value]]
    }
    return [join [list $process $text {*}$volts] _]
}

proc orcap::parse_corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]{2})_([0-9])v([0-9]{2})$} \
            $name -> process minus degrees vccd_int vccd_frac vddio_int vddio_frac]} {
        error "orcap: corner '$name' is not of the form tt_025C_1v80_3v30"
    }
    set temperature [scan $degrees %d]
    if {$minus eq "n"} {
        set temperature [expr {-$temperature}]
    }
    return [dict create process $process temperature $temperature \
        vccd [expr {double("$vccd_int.$vccd_frac")}] \
        vddio [expr {double("$vddio_int.$vddio_frac")}]]
}

orcap::declare "orcap::pad" {cell -pin pin [-state state] [-temp celsius]\
    [-corner corner] [-netlist extracted|plain] [-kit kit]}

proc orcap::pad {args} {
    sta::parse_key_args "orcap::pad" args \
        keys {-pin -state -temp -corner -netlist -kit} flags {}
    if {[llength $args] != 1} {
        error "orcap::pad: give exactly one pad cell, got '[join $args { }]'"
    }
    set cell [lindex $args 0]
    if {![info exists keys(-pin)]} {
        error "orcap::pad: -pin is required"
    }
    set context [context $cell $keys(-pin) \
        [expr {[info exists keys(-state)] ? $keys(-state) : ""}] \
        [expr {[info exists keys(-temp)] ? $keys(-temp) : ""}] \
        [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}] \
        [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}] \
        [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]]

    # everything is checked; only now is anything written
    prepare_netlist $context
    variable current
    set current $context
    puts "orcap: [dict get $context cell] [dict get $context pin] ([dict get $context state_name])\
at [dict get $context corner], [dict get $context netlist_kind] netlist"
    return ""
}

# Build and check the context of a pad, pin, state and corner. Writes nothing.
proc orcap::context {cell pin state temperature corner netlist_kind kit} {
    set entry [orcap::kit::pad $cell]
    if {$kit eq ""} {
        set kit [dict get $entry kit]
    }
    orcap::kit::root $kit
    if {$kit ne [dict get $entry kit]} {
        error "orcap: pad $cell is not in kit $kit"
    }
    if {$netlist_kind ni {extracted plain}} {
        error "orcap: -netlist must be extracted or plain, got '$netlist_kind'"
    }

    if {$state eq ""} {
        set state [lindex [dict keys [dict get $entry states]] 0]
    }
    set levels [orcap::kit::state_levels $cell $state]

    if {$corner eq "" && $temperature eq ""} {
        set temperature 25
    }
    if {$corner eq ""} {
        if {![string is double -strict $temperature]} {
            error "orcap: -temp must be a number of degrees C, got '$temperature'"
        }
        set corner [corner_name tt $temperature 1.80 3.30]
    }
    set conditions [parse_corner $corner]
    if {$temperature ne "" && $temperature != [dict get $conditions temperature]} {
        error "orcap: -temp $temperature disagrees with corner $corner"
    }

    set libdir [orcap::kit::path $kit liberty]
    set kit_liberty [orcap::libread::find_kit_liberty $libdir $cell \
        [dict get $conditions process] [dict get $conditions temperature] \
        [list [dict get $conditions vccd] [dict get $conditions vddio]]]
    set kit_exact 0
    foreach kit_corner [orcap::libread::kit_corners $libdir $cell] {
        if {[dict get $kit_corner file] eq $kit_liberty} {
            set kit_exact [expr {[dict get $kit_corner temperature] == [dict get $conditions temperature]}]
        }
    }
    set header [orcap::libread::header $kit_liberty]
    set kit_cell [orcap::libread::cell $kit_liberty $cell]
    set span [orcap::libread::temperature_span $libdir $cell]

    if {[lsearch -exact [dict get $entry pins] $pin] < 0} {
        error "orcap: '$pin' is not a characterised signal pin of $cell (pins: [join [dict get $entry pins] {, }])"
    }
    if {![dict exists $kit_cell pins $pin]} {
        error "orcap: pin $pin is not in the kit Liberty cell $cell"
    }

    set temperature [dict get $conditions temperature]
    set extrapolated [expr {$temperature < [lindex $span 0] || $temperature > [lindex $span 1]}]
    set build [file join build $corner $cell]
    if {$netlist_kind eq "plain"} {
        set build [file join build plain $corner $cell]
    }
    return [dict create cell $cell pin $pin kit $kit state $state \
        state_name [orcap::kit::state_name $cell $state] levels $levels \
        corner $corner conditions $conditions temperature $temperature \
        extrapolated $extrapolated span $span \
        netlist_kind $netlist_kind build $build \
        netlist [file join $build netlist.spice] \
        kit_liberty $kit_liberty kit_exact $kit_exact header $header kit_cell $kit_cell]
}

# Voltage of a supply or signal pin at the corner
proc orcap::rail_voltage {context rail} {
    set conditions [dict get $context conditions]
    switch -- $rail {
        vccd { return [dict get $conditions vccd] }
        vddio { return [dict get $conditions vddio] }
        0 { return 0.0 }
        default { error "orcap: unknown rail '$rail'" }
    }
}

proc orcap::supply_voltage {context supply} {
    set supplies [dict get [orcap::kit::pad [dict get $context cell]] supplies]
    if {![dict exists $supplies $supply]} {
        error "orcap: $supply is not a supply of [dict get $context cell]"
    }
    return [rail_voltage $context [dict get $supplies $supply]]
}

# Full-scale voltage of a signal pin, from its related power pin in the kit Liberty
proc orcap::pin_voltage {context pin} {
    set info [dict get $context kit_cell pins $pin]
    if {![dict exists $info related_power_pin]} {
        error "orcap: kit Liberty gives pin $pin no related_power_pin"
    }
    return [supply_voltage $context [dict get $info related_power_pin]]
}

# Extraction and netlist preparation, reused when already made
proc orcap::prepare_netlist {context} {
    set cell [dict get $context cell]
    set kit [dict get $context kit]
    set entry [orcap::kit::pad $cell]
    set out [dict get $context netlist]

    if {[dict get $context netlist_kind] eq "extracted"} {
        set raw [extract $cell $kit]
    } else {
        set raw [orcap::kit::path $kit spice]
    }

    lassign [orcap::netlist::prepare_once $raw {*}[preparation $cell $kit] $out $entry] written counts
    if {!$written} {
        return $out
    }
    set channel [open [file rootname $out].counts w]
    puts $channel $counts
    close $channel
    puts "orcap: prepared $out ($counts)"
    return $out
}

# Arguments of the netlist preparation of a pad between the raw netlist
# and the output: cell, ports, supplies, reference, substrate and ESD bins
proc orcap::preparation {cell kit} {
    set entry [orcap::kit::pad $cell]
    return [list $cell [kit_ports $kit $cell] [dict keys [dict get $entry supplies]] \
        [dict get $entry reference] [dict get $entry substrate] [orcap::kit::esd_bins $kit]]
}

# Port order of the kit's SPICE subckt
proc orcap::kit_ports {kit cell} {
    set subckts [orcap::netlist::read_spice [orcap::kit::path $kit spice]]
    if {![dict exists $subckts $cell]} {
        error "orcap: kit SPICE has no subckt $cell"
    }
    return [dict get $subckts $cell ports]
}

# Magic C-only extraction of the kit layout, under build/extract unless
# another folder is given. Magic's net names and element order, and the
# last printed digit of a few capacitances, change with its memory layout.
# It runs with address randomisation off, with an environment of its own
# and from a copy of the script in the folder, so that it holds no path of
# the project, and the script turns file locking off. Two folders then gave
# the same netlist byte for byte. Magic crashed without a HOME, and / is
# the same for every user.
proc orcap::extract {cell kit {folder ""}} {
    if {$folder eq ""} {
        set folder [file join build extract $cell]
    }
    set spice [file join $folder $cell.spice]
    if {[file exists $spice]} {
        return $spice
    }
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "orcap: magic is not on the PATH"
    }
    file mkdir $folder
    set magicrc [orcap::kit::path $kit magicrc]
    file copy -force [file join $::orcap::root scripts extract.tcl] [file join $folder extract.tcl]
    set here [pwd]
    cd $folder
    set status [catch {
        exec env -i PATH=[file dirname [lindex $magic 0]]:/usr/bin:/bin HOME=/ \
            PDK_ROOT=$::env(PDK_ROOT) ORCAP_CELL=$cell ORCAP_EXTRACT_DIR=. \
            setarch $::tcl_platform(machine) -R \
            magic -dnull -noconsole -rcfile $magicrc extract.tcl >& magic.log
    } message]
    cd $here
    if {![file exists $spice] || [file size $spice] == 0} {
        error "orcap: Magic extraction of $cell wrote no netlist ($message; log: $folder/magic.log)"
    }
    return $spice
}

# The receiver's first internal node of a pin, as named in the prepared
# netlist; empty for a pin without a receiver
proc orcap::receiver {context pin} {
    set entry [orcap::kit::pad [dict get $context cell]]
    if {![dict exists $entry receiver $pin]} {
        return {}
    }
    set receiver [dict get $entry receiver $pin]
    set name [dict get $receiver net]
    if {[dict get $context netlist_kind] ne "extracted"} {
        error "orcap: the receiver node of $pin is known only in the extracted netlist"
    }
    set map [file rootname [dict get $context netlist]].map
    if {![file readable $map]} {
        error "orcap: netlist map $map is missing"
    }
    set channel [open $map r]
    set node ""
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "node" && [lindex $words 2] eq $name} {
            set node [lindex $words 1]
            break
        }
    }
    close $channel
    if {$node eq ""} {
        error "orcap: receiver node '$name' of [dict get $context cell] $pin is not a net of the prepared netlist (map $map)"
    }
    return [dict create pin $pin node xpad.$node]
}
