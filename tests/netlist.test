package require tcltest; namespace import tcltest::*
source [file join [file dirname [info script]] .. orcap.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
set run_root [file join $root build tests netlist]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# read_spice

test read-continuation {continuation lines and inline comments} -body {
    orcap::netlist::read_spice [case continuation.sp]
} -result {cont {ports {A B VSS} lines {{X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=1 l=0.15} {C0 A VSS 1.5f} {C1 B VSS 2f} {R0 A B 100}}}}

test read-comment-continued {inline comment ends its own line, not the continued element} -body {
    orcap::netlist::read_spice [case comment_continued.sp]
} -result {note {ports {A B} lines {{C0 A B 1f}}}}

test read-comment-inside {comment line between a line and its continuation} -body {
    orcap::netlist::read_spice [case comment_inside.sp]
} -result {star {ports {A B} lines {{R0 A B 100}}}}

test read-no-ends {subckt without .ends fails} -body {
    orcap::netlist::read_spice [case no_ends.sp]
} -returnCodes error -match glob -result "orcap: */no_ends.sp: .subckt open has no .ends"

test read-missing {missing file fails} -body {
    orcap::netlist::read_spice [case nofile.sp]
} -returnCodes error -match glob -result "orcap: netlist */nofile.sp is missing or unreadable"

# flatten

test flatten-names {two levels give hierarchical names and bound ports} -body {
    orcap::netlist::flatten [orcap::netlist::read_spice [case hierarchy.sp]] top
} -result {{R Xa/Xb/R0 {PAD Xa/Xb/MID} 10 {}} {C Xa/Xb/C0 {Xa/Xb/MID VSS} {} {value 1f}} {M Xa/Xb/M0 {CORE Xa/Xb/MID VSS VSS} nshort {w 1 l 0.15}} {C Xa/C1 {PAD 0} {} {value 2f}}}

test flatten-node-count {instance with the wrong node count fails} -body {
    orcap::netlist::flatten [orcap::netlist::read_spice [case wrong_nodes.sp]] top
} -returnCodes error -result "orcap: instance X0 has 1 nodes, leaf has 2 ports"

test flatten-no-top {unknown top subckt fails} -body {
    orcap::netlist::flatten [orcap::netlist::read_spice [case hierarchy.sp]] nokit_top
} -returnCodes error -result "orcap: netlist has no subckt nokit_top"

# map_esd

set extracted {ad 3.767 pd 11.97 as 3.767 ps 11.97 w 5.57 l 0.6}

proc relative_off {value expected} {
    expr {abs($value - $expected) > 1e-5 * abs($expected)}
}

test map-esd-narrow {W 5.57 goes to the bin edge with m and junctions scaled} -body {
    lassign [orcap::netlist::map_esd $extracted 17.5] params mapped
    set ratio [expr {5.57 / 17.5}]
    set off {}
    foreach key {ad as pd ps} {
        if {[relative_off [dict get $params $key] [expr {[dict get $extracted $key] / $ratio}]]} {
            lappend off $key [dict get $params $key]
        }
    }
    list $mapped [dict get $params w] [dict get $params l] [dict get $params m] $off
} -result {1 17.5 0.6 0.318286 {}}

test map-esd-wide {W 20 is left alone} -body {
    set wide [dict replace $extracted w 20]
    lassign [orcap::netlist::map_esd $wide 17.5] params mapped
    list $mapped [expr {$params eq $wide}]
} -result {0 1}

test map-esd-multiplier {existing m 2 becomes 2 times the ratio} -body {
    lassign [orcap::netlist::map_esd [dict replace $extracted m 2] 17.5] params mapped
    list $mapped [dict get $params m] [dict get $params ad]
} -result {1 0.636571 11.8353}

# prepare

set prepared [file join $run_root prepare netlist.spice]
set prepare_ports {VSS VDD IN PAD}

proc prepare_case {} {
    global prepared prepare_ports
    file delete -force [file dirname $prepared]
    orcap::netlist::prepare [case prepare.sp] pad $prepare_ports {VDD VSS} VSS VSS \
        {sky130_fd_pr__esd_nfet_g5v0d10v5 17.5} $prepared
}

# Lines of the prepared file that are not comments
proc prepared_lines {} {
    global prepared
    lsearch -all -inline -not -glob [split [string trim [read_text $prepared]] "\n"] {\**}
}

test prepare-counts {counts of the small case} -body {
    prepare_case
} -result {devices 2 esd_mapped 1 capacitors_raw 9 capacitors 3 capacitors_negative 0 resistors 1 floating_substrate 1}

test prepare-head {output starts with the shunt option and the subckt in the given port order} -body {
    lrange [prepared_lines] 0 1
} -result {{.option rshunt=1e12} {.subckt pad VSS VDD IN PAD}}

test prepare-capacitors {parallel capacitors summed, supplies to the reference, supply pairs and zeros dropped} -body {
    lsearch -all -inline -glob [prepared_lines] C*
} -result {{C1 IN PAD 3e-15} {C2 PAD VSS 8.75e-16} {C3 VSS n1 7e-16}}

test prepare-devices {short device names, floating substrate tied to VSS, ESD mapped} -body {
    lsearch -all -inline -regexp [prepared_lines] {^[XRDM]}
} -result {{X1 PAD n1 VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 ad=11.8353 pd=37.6077 as=11.8353 ps=37.6077 w=17.5 l=0.6 m=0.318286} {X2 IN n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=20 l=0.5} {R3 n1 VSS 1k}}

test prepare-end {subckt is closed} -body {
    lindex [prepared_lines] end
} -result {.ends pad}

test prepare-map {map lists every device and node with its hierarchical name} -body {
    split [string trim [read_text [file join [file dirname $prepared] netlist.map]]] "\n"
} -result {{node n1 GATE} {device X1 Xclamp/X0} {device X2 X1} {device R3 R0}}

test prepare-missing-port {port missing from the netlist fails} -body {
    orcap::netlist::prepare [case prepare.sp] pad {PAD IN VDD VSS NOPE} {VDD VSS} VSS VSS \
        {sky130_fd_pr__esd_nfet_g5v0d10v5 17.5} [file join $run_root missing netlist.spice]
} -returnCodes error -match glob -result "orcap: */prepare.sp: pad has no port NOPE"

# reuse by preparation key

set once [file join $run_root once netlist.spice]
proc prepare_once_case {{settings {pad entry}}} {
    global once prepare_ports
    lindex [orcap::netlist::prepare_once [case prepare.sp] pad $prepare_ports {VDD VSS} VSS VSS \
        {sky130_fd_pr__esd_nfet_g5v0d10v5 17.5} $once $settings] 0
}

test once-key-header {the preparation key is in the header} -body {
    file delete -force [file dirname $once]
    prepare_once_case
    regexp {^[0-9a-f]{32}$} [orcap::netlist::prepared_key $once]
} -result 1

test once-reused {an unchanged preparation keeps the netlist} -body {
    file delete -force [file dirname $once]
    list [prepare_once_case] [prepare_once_case]
} -result {1 0}

test once-code-edit {an edit of the preparation code rebuilds the netlist} -body {
    file delete -force [file dirname $once]
    prepare_once_case
    set original [info body orcap::netlist::map_esd]
    proc orcap::netlist::map_esd {params width_min} "set width_min \[expr {2.0 * \$width_min}\]\n$original"
    set rebuilt [prepare_once_case]
    proc orcap::netlist::map_esd {params width_min} $original
    list $rebuilt [prepare_once_case]
} -result {1 1}

test once-settings {a changed pad-table entry rebuilds the netlist} -body {
    file delete -force [file dirname $once]
    list [prepare_once_case {pad entry}] [prepare_once_case {pad entry changed}]
} -result {1 1}

test once-raw-edit {a changed raw netlist rebuilds, even when it is older} -body {
    file delete -force [file dirname $once]
    set raw [file join $run_root once_raw.sp]
    file copy -force [case prepare.sp] $raw
    set first [lindex [orcap::netlist::prepare_once $raw pad $prepare_ports {VDD VSS} VSS VSS {} $once {}] 0]
    set channel [open $raw a]
    puts $channel "* edited"
    close $channel
    file mtime $raw [expr {[file mtime $once] - 100}]
    set second [lindex [orcap::netlist::prepare_once $raw pad $prepare_ports {VDD VSS} VSS VSS {} $once {}] 0]
    list $first $second
} -result {1 1}

test once-no-key {a netlist without a key is rebuilt} -body {
    file delete -force [file dirname $once]
    file mkdir [file dirname $once]
    set channel [open $once w]
    puts $channel "* old netlist\n.subckt pad PAD IN VDD VSS\n.ends pad"
    close $channel
    list [orcap::netlist::prepared_key $once] [prepare_once_case]
} -result {{} 1}

test prepare-mosfet {MOSFET elements keep a name that ngspice reads as a MOSFET} -body {
    set out [file join $run_root mosfet netlist.spice]
    orcap::netlist::prepare [case mosfet.sp] inv {A Y VDD VSS} {VDD VSS} VSS VSS {} $out
    lmap line [split [read_text $out] "\n"] {
        if {![regexp {nshort|pshort} $line]} continue
        string index $line 0
    }
} -result {M M}

# ESD junction capacitance

set kit_models ""
if {[info exists env(PDK_ROOT)]} {
    set kit_models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# SPICE statements of a file: comment lines dropped, continuations joined
proc statements {path} {
    set statements {}
    foreach line [split [read_text $path] "\n"] {
        regsub {\s[$;].*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path: continuation with nothing to continue"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    return $statements
}

# Assignments of a .param or .model statement: lowercase name -> value text
proc assignments {statement} {
    set result {}
    set matches [regexp -all -indices -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $statement]
    set count [expr {[llength $matches] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $matches [expr {2 * $index}]] first after
        lassign [lindex $matches [expr {2 * $index + 1}]] name_first name_last
        set end [expr {$index + 1 < $count ? [lindex $matches [expr {2 * $index + 2}] 0] - 1 : "end"}]
        dict set result [string tolower [string range $statement $name_first $name_last]] \
            [string trim [string range $statement [expr {$after + 1}] $end]]
    }
    return $result
}

# Global .param values of the tt section and every file it includes
proc kit_params {lib} {
    set folder [file dirname $lib]
    set params {}
    set files {}
    set inside 0
    foreach statement [statements $lib] {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [lindex $words 1] eq "tt"} {
            set inside 1
        } elseif {$keyword eq ".endl"} {
            set inside 0
        } elseif {$inside && $keyword eq ".param"} {
            set params [dict merge $params [assignments [string range $statement 6 end]]]
        } elseif {$inside && $keyword eq ".include"} {
            lappend files [file join $folder [string trim [lindex $words 1] {"'}]]
        }
    }
    foreach path $files {
        set depth 0
        foreach statement [statements $path] {
            set keyword [string tolower [lindex [regexp -all -inline {\S+} $statement] 0]]
            if {$keyword eq ".subckt"} {
                incr depth
            } elseif {$keyword eq ".ends"} {
                incr depth -1
            } elseif {$depth == 0 && $keyword eq ".param"} {
                set params [dict merge $params [assignments [string range $statement 6 end]]]
            }
        }
    }
    return $params
}

# A sampled term of Monte Carlo takes its nominal value
proc tcl::mathfunc::gauss {nominal args} {
    return $nominal
}
proc tcl::mathfunc::agauss {nominal args} {
    return $nominal
}

proc evaluate {text params {depth 0}} {
    if {$depth > 20} {
        error "parameter expression $text nests too deep"
    }
    set text [string tolower [string map {\{ ( \} )} $text]]
    set result ""
    set start 0
    foreach span [regexp -all -indices -inline {\m[a-z_][a-z0-9_]*\M(?!\s*\()} $text] {
        lassign $span first last
        set name [string range $text $first $last]
        if {![dict exists $params $name]} {
            error "parameter $name is not defined in the kit's tt section"
        }
        append result [string range $text $start [expr {$first - 1}]] \
            "([evaluate [dict get $params $name] $params [expr {$depth + 1}]])"
        set start [expr {$last + 1}]
    }
    append result [string range $text $start end]
    return [expr "double($result)"]
}

# Card of a binned model: lowercase key -> value text
proc model_card {path name} {
    foreach statement [statements $path] {
        if {[regexp -nocase "^\\.model\\s+[string map {. \\.} $name]\\s+\\S+(.*)$" $statement -> body]} {
            return [assignments $body]
        }
    }
    error "$path has no model $name"
}

# First of the keys the card gives, BSIM4's drain-side name first
proc card_value {card params keys} {
    foreach key $keys {
        if {[dict exists $card $key]} {
            return [evaluate [dict get $card $key] $params]
        }
    }
    error "model card gives none of $keys"
}

test esd-junction {mapped ESD NFET keeps the extracted drain junction capacitance} -body {
    set fets [file join [file dirname $kit_models] continuous models_fet.spice]
    set card [model_card $fets sky130_fd_pr__esd_nfet_g5v0d10v5_model.0]
    set params [kit_params $kit_models]
    set permod [card_value $card $params permod]
    set area [card_value $card $params {cjd cjs cj}]
    set sidewall [card_value $card $params {cjswd cjsws cjsw}]
    set gate_edge [card_value $card $params {cjswgd cjswgs cjswg}]

    # hand value of the extracted device, m = 1, micrometres to metres
    set width 5.57e-6
    set hand [expr {$area * 3.767e-12 + $sidewall * (11.97e-6 - $width) + $gate_edge * $width}]

    lassign [orcap::netlist::map_esd $extracted 17.5] mapped
    set instance "X1 d g s b sky130_fd_pr__esd_nfet_g5v0d10v5"
    foreach {key value} $mapped {
        append instance " $key=$value"
    }
    set text [string map [list {{{MODELS}}} $kit_models {{{INSTANCE}}} $instance] \
        [read_text [case esd_junction.sp]]]
    set folder [file join $run_root esd]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder esd.sp] w]
    puts $channel $text
    close $channel
    set status [catch {
        exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -n -b esd.sp > esd.log 2>&1} sh $folder
    } message]
    set log [read_text [file join $folder esd.log]]
    set problem [orcap::deck::check_log $log]
    if {$status || $problem ne ""} {
        error "ngspice run $folder/esd.sp failed: $message $problem"
    }
    if {![regexp {capbd\]\s*=\s*(\S+)} $log -> simulated]} {
        error "ngspice printed no capbd (log: $folder/esd.log)"
    }
    puts [format "esd-junction: permod %g, cj %.6g F/m2, cjsw %.6g F/m, cjswg %.6g F/m; hand %.4f fF, simulated %.4f fF" \
        $permod $area $sidewall $gate_edge [expr {$hand * 1e15}] [expr {$simulated * 1e15}]]
    list $permod [expr {abs($simulated / $hand - 1.0) < 0.05}]
} -result {1.0 1}

# number

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * abs($expected)}
}

test number-suffixes {engineering suffixes} -body {
    list [near [orcap::netlist::number 1.5f] 1.5e-15] [near [orcap::netlist::number 2p] 2e-12] \
        [near [orcap::netlist::number 3meg] 3e6] [near [orcap::netlist::number 10m] 10e-3] \
        [orcap::netlist::number 4] [expr {[orcap::netlist::number -0] == 0}]
} -result {1 1 1 1 4.0 1}

test number-garbage {a word fails} -body {
    orcap::netlist::number wide
} -returnCodes error -result "orcap: 'wide' is not a number"

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $run_root
# the shared folder of test runs goes too once it is empty
catch {file delete [file dirname $run_root]}
exit [expr {$failed > 0}]
