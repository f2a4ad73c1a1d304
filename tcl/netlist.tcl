# Characterisation netlist: flatten, ESD mapping, capacitor merging, short names

namespace eval orcap::netlist {}

# Read a SPICE file into a dict: subckt name -> {ports {...} lines {{token ...} ...}}
proc orcap::netlist::read_spice {path} {
    if {![file readable $path]} {
        error "orcap: netlist $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # comments go before continuation lines are joined, as ngspice does
    set lines {}
    set number 0
    set numbers {}
    foreach line [split $text "\n"] {
        incr number
        regsub {\s[$;].*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        lappend numbers $number
    }

    set subckts [dict create]
    set current ""
    set body {}
    set ports {}
    foreach line $lines number $numbers {
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "orcap: $path line $number: .subckt inside $current"
            }
            set current [lindex $tokens 1]
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "orcap: $path line $number: .ends with no .subckt"
            }
            dict set subckts $current [dict create ports $ports lines $body]
            set current ""
        } elseif {$current ne ""} {
            lappend body $tokens
        }
    }
    if {$current ne ""} {
        error "orcap: $path: .subckt $current has no .ends"
    }
    return $subckts
}

# Split an element's tokens into nodes, model and parameters
proc orcap::netlist::split_element {tokens subckts} {
    set name [lindex $tokens 0]
    set kind [string toupper [string index $name 0]]
    set params {}
    set rest {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] > 0} {
            lassign [split $token =] key value
            lappend params [string tolower $key] $value
        } else {
            lappend rest $token
        }
    }
    switch -- $kind {
        X {
            set model [lindex $rest end]
            set nodes [lrange $rest 0 end-1]
        }
        C {
            set nodes [lrange $rest 0 1]
            set model ""
            set value [lindex $rest 2]
            if {[llength $rest] > 3} {
                set model [lindex $rest 2]
                set value [lindex $rest 3]
            }
            if {$value ne ""} {
                lappend params value $value
            }
        }
        R - D {
            set nodes [lrange $rest 0 1]
            set model [lindex $rest 2]
        }
        M {
            set nodes [lrange $rest 0 3]
            set model [lindex $rest 4]
        }
        default {
            error "orcap: element $name of an unsupported kind"
        }
    }
    return [list $kind $name $nodes $model $params]
}

# Flatten subckt top. Returns a list of {kind hier nodes model params}
# in which every node is a port of top or a hierarchical name.
proc orcap::netlist::flatten {subckts top} {
    if {![dict exists $subckts $top]} {
        error "orcap: netlist has no subckt $top"
    }
    set ports [dict get $subckts $top ports]
    set binding [dict create]
    foreach port $ports {
        dict set binding $port $port
    }
    set elements {}
    flatten_into $subckts $top "" $binding elements 0
    return $elements
}

proc orcap::netlist::flatten_into {subckts cell prefix binding elementsVar depth} {
    upvar 1 $elementsVar elements
    if {$depth > 50} {
        error "orcap: subckt $cell nested too deep (recursive?)"
    }
    foreach tokens [dict get $subckts $cell lines] {
        if {[string index [lindex $tokens 0] 0] eq "."} {
            continue
        }
        lassign [split_element $tokens $subckts] kind name nodes model params
        set mapped {}
        foreach node $nodes {
            if {[dict exists $binding $node]} {
                lappend mapped [dict get $binding $node]
            } elseif {$node eq "0" || [string tolower $node] eq "gnd"} {
                lappend mapped 0
            } else {
                lappend mapped $prefix$node
            }
        }
        if {$kind eq "X" && [dict exists $subckts $model]} {
            set inner [dict get $subckts $model ports]
            if {[llength $inner] != [llength $mapped]} {
                error "orcap: instance $prefix$name has [llength $mapped] nodes, $model has [llength $inner] ports"
            }
            set child [dict create]
            foreach port $inner node $mapped {
                dict set child $port $node
            }
            flatten_into $subckts $model "$prefix$name/" $child elements [expr {$depth + 1}]
        } else {
            lappend elements [list $kind $prefix$name $mapped $model $params]
        }
    }
}

# Parse a SPICE number with an engineering suffix
proc orcap::netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> mantissa suffix]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        foreach {prefix scale} $scales {
            if {[string match $prefix* $suffix]} {
                return [expr {$mantissa * $scale}]
            }
        }
        return [expr {double($mantissa)}]
    }
    error "orcap: '$text' is not a number"
}

# Map a device below its model's smallest width onto the bin edge. The
# multiplier carries the width ratio, and the junction areas and perimeters
# are scaled back up so that m times each keeps its extracted value.
proc orcap::netlist::map_esd {params width_min} {
    set width [number [dict get $params w]]
    if {$width >= $width_min} {
        return [list $params 0]
    }
    set ratio [expr {$width / $width_min}]
    set multiplier 1.0
    if {[dict exists $params m]} {
        set multiplier [number [dict get $params m]]
    }
    dict set params w [format %.6g $width_min]
    dict set params m [format %.6g [expr {$multiplier * $ratio}]]
    foreach key {ad as pd ps} {
        if {[dict exists $params $key]} {
            dict set params $key [format %.6g [expr {[number [dict get $params $key]] / $ratio}]]
        }
    }
    return [list $params 1]
}

# Prepare the characterisation netlist of one pad.
#   raw       Magic or kit SPICE file
#   cell      top subckt
#   ports     port order of the written subckt (the kit's)
#   supplies  supply ports, all small-signal ground in our decks
#   reference supply port that collects every capacitor to a supply
#   substrate nodes named VSUBS that no port reaches are tied to this port
#   esd       dict model -> smallest width of its bin
#   preparation_key  written into the header, see key below
# Writes out and a map file beside it, returns a dict of counts.
proc orcap::netlist::prepare {raw cell ports supplies reference substrate esd out {preparation_key ""}} {
    set subckts [read_spice $raw]
    set elements [flatten $subckts $cell]

    set have [dict get $subckts $cell ports]
    foreach port $ports {
        if {[lsearch -exact $have $port] < 0} {
            error "orcap: $raw: $cell has no port $port"
        }
    }

    # hierarchical extraction leaves the substrate under some subcells as a
    # node of its own with only capacitors on it; it is the same p-substrate
    set alias [dict create]
    set floating_substrate 0
    foreach element $elements {
        foreach node [lindex $element 2] {
            if {[regexp {(^|/)VSUBS$} $node] && ![dict exists $alias $node]} {
                dict set alias $node $substrate
                incr floating_substrate
            }
        }
    }

    set node_names [dict create]
    foreach port $ports {
        dict set node_names $port $port
    }
    dict set node_names 0 0
    set node_count 0
    set devices {}
    set capacitors [dict create]
    set counts [dict create devices 0 esd_mapped 0 capacitors_raw 0 capacitors 0 \
        capacitors_negative 0 resistors 0 floating_substrate $floating_substrate]
    set map {}

    foreach element $elements {
        lassign $element kind hier nodes model params
        set short {}
        foreach node $nodes {
            if {[dict exists $alias $node]} {
                set node [dict get $alias $node]
            }
            if {![dict exists $node_names $node]} {
                incr node_count
                dict set node_names $node n$node_count
                lappend map "node n$node_count $node"
            }
            lappend short [dict get $node_names $node]
        }

        if {$kind eq "C"} {
            dict incr counts capacitors_raw
            set value [number [dict get $params value]]
            lassign $short a b
            if {[lsearch -exact $supplies $a] >= 0 || $a eq "0"} {
                set a $reference
            }
            if {[lsearch -exact $supplies $b] >= 0 || $b eq "0"} {
                set b $reference
            }
            if {$a eq $b || $value == 0.0} {
                continue
            }
            set key [lsort [list $a $b]]
            if {[dict exists $capacitors $key]} {
                dict set capacitors $key [expr {[dict get $capacitors $key] + $value}]
            } else {
                dict set capacitors $key $value
            }
            continue
        }

        if {$kind eq "X" && [dict exists $esd $model]} {
            lassign [map_esd $params [dict get $esd $model]] params mapped
            if {$mapped} {
                dict incr counts esd_mapped
            }
        }
        if {$kind eq "R"} {
            dict incr counts resistors
            set prefix R
        } elseif {$kind in {D M}} {
            dict incr counts devices
            set prefix $kind
        } else {
            dict incr counts devices
            set prefix X
        }
        set name $prefix[expr {[llength $devices] + 1}]
        lappend map "device $name $hier"
        set words [list $name {*}$short $model]
        foreach {key value} $params {
            lappend words $key=$value
        }
        lappend devices $words
    }

    # write to a temporary name, rename when complete
    file mkdir [file dirname $out]
    set temporary $out.tmp
    set channel [open $temporary w]
    puts $channel "* $cell prepared for characterisation by orcap::netlist::prepare"
    puts $channel "* from $raw"
    if {$preparation_key ne ""} {
        puts $channel "* preparation key $preparation_key"
    }
    puts $channel "* floating metal nodes need a path to ground"
    puts $channel ".option rshunt=1e12"
    puts $channel ".subckt $cell [join $ports { }]"
    foreach words $devices {
        puts $channel [join $words " "]
    }
    set index 0
    foreach key [lsort [dict keys $capacitors]] {
        set value [dict get $capacitors $key]
        if {$value == 0.0} {
            continue
        }
        if {$value < 0} {
            dict incr counts capacitors_negative
        }
        incr index
        puts $channel "C$index [lindex $key 0] [lindex $key 1] [format %.6g $value]"
    }
    dict set counts capacitors $index
    puts $channel ".ends $cell"
    close $channel
    file rename -force $temporary $out

    set channel [open $out.map.tmp w]
    puts $channel [join $map "\n"]
    close $channel
    file rename -force $out.map.tmp [file rootname $out].map
    return $counts
}

# A prepared netlist is reused only when it was made from the same raw
# netlist, by the same preparation code and with the same pad settings. File
# times are not enough, because an edit of this file or of the pad table
# leaves the old netlist newer than the Magic output.
proc orcap::netlist::key {raw settings} {
    set code {}
    foreach command [lsort [concat [info commands ::orcap::netlist::*] ::orcap::prepare_netlist]] {
        if {[info procs $command] eq ""} {
            continue
        }
        set arguments {}
        foreach argument [info args $command] {
            if {[info default $command $argument default]} {
                lappend arguments [list $argument $default]
            } else {
                lappend arguments $argument
            }
        }
        lappend code $command $arguments [info body $command]
    }
    set text [list [orcap::deck::checksum $raw] $settings $code]
    return [lindex [exec md5sum << $text] 0]
}

# Key in the header of a prepared netlist, or "" when it has none
proc orcap::netlist::prepared_key {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set key ""
    for {set count 0} {$count < 10 && [gets $channel line] >= 0} {incr count} {
        if {[regexp {^\* preparation key ([0-9a-f]+)$} $line -> key]} {
            break
        }
    }
    close $channel
    return $key
}

# Prepare unless the netlist at out carries the same key. Returns {1 counts}
# when it was written and {0 {}} when the one in place was kept.
proc orcap::netlist::prepare_once {raw cell ports supplies reference substrate esd out settings} {
    set key [key $raw [list $cell $ports $supplies $reference $substrate $esd $settings]]
    if {[file exists $out] && [prepared_key $out] eq $key} {
        return [list 0 {}]
    }
    set counts [prepare $raw $cell $ports $supplies $reference $substrate $esd $out $key]
    return [list 1 $counts]
}
