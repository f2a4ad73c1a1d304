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

# Ranks of a list of signatures. Equal signatures share a rank and ranks
# follow the sorted text, so they do not depend on the order of the list.
proc orcap::netlist::ranks {signatures} {
    set rank [dict create]
    set count 0
    foreach signature [lsort -unique $signatures] {
        dict set rank $signature [incr count]
    }
    return [lmap signature $signatures {dict get $rank $signature}]
}

# Colour refinement of the nets over an ordered partition. A net's colour
# is the position of its class, and an element's signature is its label
# with the colours of its nets, in pin order or sorted for a two-ended
# element. A class is split by the sorted signatures of its members'
# elements and the pin each one connects through, the parts ordered by that
# text, and the first part keeps the position. Only classes next to a net
# whose colour changed are examined again, until no class splits.
# colours is updated in place and classes is a dict position -> nets.
proc orcap::netlist::refine {coloursVar classesVar changed elements incidence} {
    upvar 1 $coloursVar colours $classesVar classes
    while {[llength $changed] > 0} {
        set reached [dict create]
        foreach net $changed {
            foreach {element role} [lindex $incidence $net] {
                foreach pin [lindex $elements $element 2] {
                    set colour [lindex $colours $pin]
                    if {[llength [dict get $classes $colour]] > 1} {
                        dict set reached $colour 1
                    }
                }
            }
        }

        # every class is split on the colours as they were at the start
        set signatures [dict create]
        set splits {}
        foreach start [lsort -integer [dict keys $reached]] {
            set keyed {}
            foreach net [dict get $classes $start] {
                set seen {}
                foreach {element role} [lindex $incidence $net] {
                    if {![dict exists $signatures $element]} {
                        lassign [lindex $elements $element] label symmetric pins
                        set around [lmap pin $pins {lindex $colours $pin}]
                        if {$symmetric} {
                            set around [lsort -integer $around]
                        }
                        dict set signatures $element "$label $around"
                    }
                    lappend seen "$role [dict get $signatures $element]"
                }
                lappend keyed [list [lsort $seen] $net]
            }
            set parts {}
            set previous ""
            foreach pair [lsort -index 0 $keyed] {
                lassign $pair signature net
                if {[llength $parts] == 0 || $signature ne $previous} {
                    lappend parts {}
                    set previous $signature
                }
                lset parts end [concat [lindex $parts end] $net]
            }
            if {[llength $parts] > 1} {
                lappend splits $start $parts
            }
        }

        set changed {}
        foreach {start parts} $splits {
            set position $start
            foreach part $parts {
                dict set classes $position $part
                if {$position != $start} {
                    foreach net $part {
                        lset colours $net $position
                        lappend changed $net
                    }
                }
                incr position [llength $part]
            }
        }
    }
}

# Canonical order of the nets. Refinement is seeded with the port names,
# ground and plain nets. Nets it cannot tell apart are split by setting
# apart the first net of the first class that has more than one, moving it
# to the last position of that class, and refining again. When such nets
# are truly symmetric either choice gives the same netlist.
# Returns {order ties}, order being net indices from first to last.
proc orcap::netlist::net_order {seeds elements incidence} {
    set ranked [ranks $seeds]
    set colours [lrepeat [llength $ranked] 0]
    set classes [dict create]
    set position 0
    foreach rank [lsort -integer -unique $ranked] {
        set members [lsearch -all -exact $ranked $rank]
        dict set classes $position $members
        foreach net $members {
            lset colours $net $position
        }
        incr position [llength $members]
    }
    set every {}
    for {set net 0} {$net < [llength $colours]} {incr net} {
        lappend every $net
    }
    refine colours classes $every $elements $incidence

    set ties 0
    while {[dict size $classes] < [llength $colours]} {
        foreach start [lsort -integer [dict keys $classes]] {
            if {[llength [dict get $classes $start]] > 1} {
                break
            }
        }
        set members [lsort -integer [dict get $classes $start]]
        set chosen [lindex $members 0]
        set last [expr {$start + [llength $members] - 1}]
        dict set classes $start [lrange $members 1 end]
        dict set classes $last [list $chosen]
        lset colours $chosen $last
        refine colours classes [list $chosen] $elements $incidence
        incr ties
    }

    set pairs {}
    set net 0
    foreach colour $colours {
        lappend pairs [list $colour $net]
        incr net
    }
    set order [lmap pair [lsort -integer -index 0 $pairs] {lindex $pair 1}]
    return [list $order $ties]
}

# Canonical characterisation netlist of one pad.
#   raw       Magic or kit SPICE file
#   cell      top subckt
#   ports     port order of the written subckt (the kit's)
#   supplies  supply ports, all small-signal ground in our decks
#   reference supply port that collects every capacitor to a supply
#   substrate nodes named VSUBS that no port reaches are tied to this port
#   esd       dict model -> smallest width of its bin
# Ports keep their names, other nets are numbered n1, n2 ... in the order
# of net_order, and elements are sorted by their text and named in that
# order. Returns a dict: elements (lines), map (lines) and counts.
proc orcap::netlist::canonical {raw cell ports supplies reference substrate esd} {
    set subckts [read_spice $raw]
    set flat [flatten $subckts $cell]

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
    foreach element $flat {
        foreach node [lindex $element 2] {
            if {[regexp {(^|/)VSUBS$} $node] && ![dict exists $alias $node]} {
                dict set alias $node $substrate
                incr floating_substrate
            }
        }
    }

    # nets by index, in the order met
    set index [dict create]
    set names {}
    set seeds {}
    foreach port $ports {
        dict set index $port [llength $names]
        lappend names $port
        lappend seeds "port $port"
    }
    dict set index 0 [llength $names]
    lappend names 0
    lappend seeds ground

    set devices {}
    set capacitors [dict create]
    set counts [dict create devices 0 esd_mapped 0 capacitors_raw 0 capacitors 0 \
        capacitors_negative 0 resistors 0 floating_substrate $floating_substrate nets 0 ties 0]
    foreach element $flat {
        lassign $element kind hier nodes model params
        set pins {}
        foreach node $nodes {
            if {[dict exists $alias $node]} {
                set node [dict get $alias $node]
            }
            if {$kind eq "C" && ($node in $supplies || $node eq "0")} {
                set node $reference
            }
            if {![dict exists $index $node]} {
                dict set index $node [llength $names]
                lappend names $node
                lappend seeds net
            }
            lappend pins [dict get $index $node]
        }

        if {$kind eq "C"} {
            dict incr counts capacitors_raw
            set value [number [dict get $params value]]
            lassign $pins a b
            if {$a == $b || $value == 0.0} {
                continue
            }
            dict lappend capacitors [lsort -integer $pins] $value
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
        set words {}
        foreach key [lsort [dict keys $params]] {
            lappend words $key=[dict get $params $key]
        }
        lappend devices [list $prefix $pins $model $words $hier]
    }

    # Parallel capacitors are summed smallest first, so that the sum does
    # not depend on the order of the raw netlist.
    set merged {}
    dict for {pins values} $capacitors {
        set total 0.0
        foreach value [lsort -real $values] {
            set total [expr {$total + $value}]
        }
        if {$total != 0.0} {
            lappend merged [list $pins [format %.6g $total]]
        }
    }

    # graph of nets and elements
    set labels {}
    set elements {}
    foreach device $devices {
        lassign $device prefix pins model words
        lappend labels "$prefix $model $words"
        lappend elements [list [expr {$prefix eq "R"}] $pins]
    }
    foreach capacitor $merged {
        lappend labels "C [lindex $capacitor 1]"
        lappend elements [list 1 [lindex $capacitor 0]]
    }
    set label_ids [ranks $labels]
    set incidence [lrepeat [llength $names] {}]
    set graph {}
    set number 0
    foreach label $label_ids element $elements {
        lassign $element symmetric pins
        lappend graph [list $label $symmetric $pins]
        set role 0
        foreach pin $pins {
            lset incidence $pin [concat [lindex $incidence $pin] \
                [list $number [expr {$symmetric ? "end" : $role}]]]
            incr role
        }
        incr number
    }
    lassign [net_order $seeds $graph $incidence] order ties
    dict set counts ties $ties

    set short $names
    set map {}
    set count 0
    foreach net $order {
        if {[lindex $seeds $net] eq "net"} {
            incr count
            lset short $net n$count
            lappend map "node n$count [lindex $names $net]"
        }
    }
    dict set counts nets $count

    set texts {}
    foreach device $devices {
        lassign $device prefix pins model words hier
        set nodes [lmap pin $pins {lindex $short $pin}]
        if {$prefix eq "R"} {
            set nodes [lsort $nodes]
        }
        lappend texts [list [join [list $prefix {*}$nodes $model {*}$words] " "] $hier]
    }
    set lines {}
    foreach text [lsort -index 0 $texts] {
        lassign $text line hier
        set prefix [string index $line 0]
        set name $prefix[expr {[llength $lines] + 1}]
        lappend lines $name[string range $line 1 end]
        lappend map "device $name $hier"
    }
    set capacitor_lines {}
    foreach capacitor $merged {
        lassign $capacitor pins value
        lappend capacitor_lines "[join [lsort [lmap pin $pins {lindex $short $pin}]] { }] $value"
        if {$value < 0} {
            dict incr counts capacitors_negative
        }
    }
    set number 0
    foreach line [lsort $capacitor_lines] {
        lappend lines "C[incr number] $line"
    }
    dict set counts capacitors $number
    return [dict create elements $lines map $map counts $counts]
}

# Text of the prepared netlist. The header names the raw netlist by its file
# name only, so that an extraction in another folder gives the same text.
proc orcap::netlist::text {raw cell ports elements key} {
    set lines [list "* $cell prepared for characterisation by orcap::netlist::prepare" \
        "* from [file tail $raw]" \
        "* preparation key $key" \
        "* floating metal nodes need a path to ground" \
        ".option rshunt=1e12" \
        ".subckt $cell [join $ports { }]"]
    lappend lines {*}$elements ".ends $cell"
    return [join $lines "\n"]\n
}

# Write to a temporary name and rename when complete
proc orcap::netlist::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# The preparation key is a checksum of what it is given (the raw netlist's
# checksum, or the canonical content) with the pad settings and the
# preparation procedures as loaded. File times are not enough, because an
# edit of this file or of the pad table leaves the old netlist newer than
# the Magic output.
proc orcap::netlist::key {content settings} {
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
    return [lindex [exec md5sum << [list $content $settings $code]] 0]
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

# Input and preparation keys at the head of a map file, or "" for each
# that it does not hold
proc orcap::netlist::map_keys {path} {
    set inputs ""
    set key ""
    if {[file readable $path]} {
        set channel [open $path r]
        for {set count 0} {$count < 2 && [gets $channel line] >= 0} {incr count} {
            regexp {^\* inputs ([0-9a-f]+)$} $line -> inputs
            regexp {^\* preparation key ([0-9a-f]+)$} $line -> key
        }
        close $channel
    }
    return [list $inputs $key]
}

# Prepare the netlist of one pad into out and its map beside it, whatever
# is in place. settings is the pad's table entry. Returns the counts.
proc orcap::netlist::prepare {raw cell ports supplies reference substrate esd out {settings {}}} {
    lassign [prepare_keep $raw $cell $ports $supplies $reference $substrate $esd $out $settings ""] \
        written counts
    return $counts
}

# Prepare unless the netlist at out was made from the same raw netlist,
# code and settings. A netlist whose preparation key is unchanged is kept
# as it is, so that every deck that carries its checksum stays valid.
# Returns {1 counts} when the netlist was written, {0 counts} when the
# preparation gave the same key and {0 {}} when it did not run.
proc orcap::netlist::prepare_once {raw cell ports supplies reference substrate esd out settings} {
    set inputs [key [list raw [orcap::deck::checksum $raw]] \
        [list $cell $ports $supplies $reference $substrate $esd $settings]]
    set kept [prepared_key $out]
    if {$kept ne "" && [map_keys [file rootname $out].map] eq [list $inputs $kept]} {
        return [list 0 {}]
    }
    return [prepare_keep $raw $cell $ports $supplies $reference $substrate $esd $out $settings $kept]
}

# Prepare and write the map. The netlist is written only when its key
# differs from kept. Returns {written counts}.
proc orcap::netlist::prepare_keep {raw cell ports supplies reference substrate esd out settings kept} {
    set all [list $cell $ports $supplies $reference $substrate $esd $settings]
    set inputs [key [list raw [orcap::deck::checksum $raw]] $all]
    set prepared [canonical $raw $cell $ports $supplies $reference $substrate $esd]
    set elements [dict get $prepared elements]
    set key [key [list [file tail $raw] $cell $ports $elements] $all]
    set written [expr {$key ne $kept}]
    if {$written} {
        write_file $out [text $raw $cell $ports $elements $key]
    }
    write_file [file rootname $out].map \
        [join [list "* inputs $inputs" "* preparation key $key" {*}[dict get $prepared map]] "\n"]\n
    return [list $written [dict get $prepared counts]]
}
