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
} -result {devices 2 esd_mapped 1 capacitors_raw 9 capacitors 3 capacitors_negative 0 resistors 1 floating_substrate 1 nets 1 ties 0}

test prepare-head {output starts with the shunt option and the subckt in the given port order} -body {
    lrange [prepared_lines] 0 1
} -result {{.option rshunt=1e12} {.subckt pad VSS VDD IN PAD}}

test prepare-capacitors {parallel capacitors summed, supplies to the reference, supply pairs and zeros dropped} -body {
    lsearch -all -inline -glob [prepared_lines] C*
} -result {{C1 IN PAD 3e-15} {C2 PAD VSS 8.75e-16} {C3 VSS n1 7e-16}}

test prepare-devices {short names in the order of the text, floating substrate tied to VSS, ESD mapped} -body {
    lsearch -all -inline -regexp [prepared_lines] {^[XRDM]}
} -result {{R1 VSS n1 1k} {X2 IN n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 l=0.5 pd=4 ps=4 w=20} {X3 PAD n1 VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 ad=11.8353 as=11.8353 l=0.6 m=0.318286 pd=37.6077 ps=37.6077 w=17.5}}

test prepare-end {subckt is closed} -body {
    lindex [prepared_lines] end
} -result {.ends pad}

test prepare-map {map lists every device and node with its hierarchical name} -body {
    lsearch -all -inline -not -glob [split [string trim [read_text [file join [file dirname $prepared] netlist.map]]] "\n"] {\**}
} -result {{node n1 GATE} {device R1 R0} {device X2 X1} {device X3 Xclamp/X0}}

test prepare-header {the header names the raw netlist by its file name only} -body {
    lsearch -all -inline -glob [split [read_text $prepared] "\n"] {\* from *}
} -result {{* from prepare.sp}}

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

# A comment in the raw netlist no longer prepares a new netlist, because
# the key is taken from the canonical content; a changed value does.
test once-raw-edit {a changed raw netlist rebuilds, even when it is older} -body {
    file delete -force [file dirname $once]
    set raw [file join $run_root once_raw.sp]
    file copy -force [case prepare.sp] $raw
    set first [lindex [orcap::netlist::prepare_once $raw pad $prepare_ports {VDD VSS} VSS VSS {} $once {}] 0]
    set text [string map {"C7 GATE VDD 0.3f" "C7 GATE VDD 0.4f"} [read_text $raw]]
    set channel [open $raw w]
    puts -nonewline $channel $text
    close $channel
    file mtime $raw [expr {[file mtime $once] - 100}]
    set second [lindex [orcap::netlist::prepare_once $raw pad $prepare_ports {VDD VSS} VSS VSS {} $once {}] 0]
    list $first $second
} -result {1 1}

test once-raw-comment {a comment added to the raw netlist prepares again and keeps the netlist untouched} -body {
    file delete -force [file dirname $once]
    set raw [file join $run_root once_raw.sp]
    file copy -force [case prepare.sp] $raw
    set first [lindex [orcap::netlist::prepare_once $raw pad $prepare_ports {VDD VSS} VSS VSS {} $once {}] 0]
    set text [read_text $once]
    file mtime $once 1000000000
    set channel [open $raw a]
    puts $channel "* edited"
    close $channel
    lassign [orcap::netlist::prepare_once $raw pad $prepare_ports {VDD VSS} VSS VSS {} $once {}] second counts
    list $first $second [dict get $counts devices] [expr {[read_text $once] eq $text}] [file mtime $once]
} -result {1 0 2 1 1000000000}

test once-no-key {a netlist without a key is rebuilt} -body {
    file delete -force [file dirname $once]
    file mkdir [file dirname $once]
    set channel [open $once w]
    puts $channel "* old netlist\n.subckt pad PAD IN VDD VSS\n.ends pad"
    close $channel
    list [orcap::netlist::prepared_key $once] [prepare_once_case]
} -result {{} 1}

# canonical form

# Prepare a case copied to pad.sp in a folder of its own, so that two
# preparations differ in the folder of the raw netlist only
proc prepare_copy {name folder ports} {
    global run_root
    set raw [file join $run_root $folder pad.sp]
    file mkdir [file dirname $raw]
    file copy -force [case $name] $raw
    set out [file join $run_root $folder netlist.spice]
    set counts [orcap::netlist::prepare $raw pad $ports {VDD VSS} VSS VSS {} $out {pad entry}]
    return [list [read_text $out] [orcap::netlist::prepared_key $out] $counts]
}

set canon_ports {PAD IN VDD VSS}

test canon-rewritten {other net names, element order and port order give the same text and key} -body {
    lassign [prepare_copy canon_a.sp first $canon_ports] text_a key_a
    lassign [prepare_copy canon_b.sp second $canon_ports] text_b key_b
    list [expr {$text_a eq $text_b}] [expr {$key_a eq $key_b}] [regexp {^[0-9a-f]{32}$} $key_a]
} -result {1 1 1}

test canon-text {both instances of the stage, the floating node and the merged capacitors} -body {
    lassign [prepare_copy canon_b.sp second $canon_ports] text
    lsearch -all -inline -not -glob [split [string trim $text] "\n"] {\**}
} -result {{.option rshunt=1e12} {.subckt pad PAD IN VDD VSS} {M1 n4 PAD VSS VSS nshort l=0.15 w=1} {R2 VDD n4 1k} {X3 IN n3 VDD VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 l=0.15 pd=4.5 ps=4.5 w=2} {X4 IN n3 n1 VSS sky130_fd_pr__nfet_01v8 ad=0.5 as=0.3 l=0.15 pd=2.5 ps=1.6 w=1} {X5 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.5 l=0.15 pd=1.6 ps=2.5 w=1} {X6 n2 PAD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.5 l=0.15 pd=1.6 ps=2.5 w=1} {X7 n3 PAD VDD VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 l=0.15 pd=4.5 ps=4.5 w=2} {X8 n3 PAD n2 VSS sky130_fd_pr__nfet_01v8 ad=0.5 as=0.3 l=0.15 pd=2.5 ps=1.6 w=1} {C1 IN VSS 5e-16} {C2 IN n3 2e-16} {C3 PAD VSS 3e-16} {C4 PAD n3 3e-16} {C5 PAD n5 5e-17} {C6 VSS n1 4e-17} {C7 VSS n2 4e-17} {C8 VSS n3 7.5e-16} {C9 VSS n5 2e-17} {C10 n3 n4 7e-17} {.ends pad}}

test canon-map {the map gives the names of each writing} -body {
    prepare_copy canon_a.sp first $canon_ports
    prepare_copy canon_b.sp second $canon_ports
    lmap folder {first second} {
        lsearch -all -inline -regexp [split [read_text [file join $run_root $folder netlist.map]] "\n"] {^(node n3|node n5|device X8) }
    }
} -result {{{node n3 MID} {node n5 FLOAT} {device X8 Xfirst/X0}} {{node n3 a_100_7#} {node n5 w_n3_n3#} {device X8 Xu1/X3}}}

test canon-moved {one connection moved gives another text and key} -body {
    lassign [prepare_copy canon_a.sp first $canon_ports] text_a key_a
    lassign [prepare_copy canon_moved.sp moved $canon_ports] text_b key_b
    set lines_a [split $text_a "\n"]
    set lines_b [split $text_b "\n"]
    set differ {}
    foreach a $lines_a b $lines_b {
        if {$a ne $b && ![string match {\* preparation key *} $a]} {
            lappend differ $a $b
        }
    }
    list [expr {$key_a eq $key_b}] $differ
} -result {0 {{M1 n4 PAD VSS VSS nshort l=0.15 w=1} {M1 n4 n3 VSS VSS nshort l=0.15 w=1}}}

test canon-symmetric {two symmetric branches in both orders give the same text after one tie-break} -body {
    lassign [prepare_copy symmetric_a.sp first {PAD VSS}] text_a key_a counts_a
    lassign [prepare_copy symmetric_b.sp second {PAD VSS}] text_b key_b counts_b
    list [expr {$text_a eq $text_b}] [expr {$key_a eq $key_b}] [dict get $counts_a ties] [dict get $counts_b ties]
} -result {1 1 1 1}

test canon-symmetric-text {the tie-break numbers one branch before the other} -body {
    lassign [prepare_copy symmetric_b.sp second {PAD VSS}] text
    lsearch -all -inline -regexp [split $text "\n"] {^[MRC]}
} -result {{M1 n1 n3 VSS VSS nshort l=0.15 w=1} {M2 n2 n4 VSS VSS nshort l=0.15 w=1} {R3 PAD n3 1k} {R4 PAD n4 1k} {C1 PAD n1 2e-16} {C2 PAD n2 2e-16} {C3 VSS n3 1e-15} {C4 VSS n4 1e-15} {C5 n3 n4 5e-16}}

test canon-other-folder {an extraction of the same pad in another folder keeps the netlist in place} -body {
    set out [file join $run_root kept netlist.spice]
    file delete -force [file dirname $out]
    set results {}
    foreach {name folder} {canon_a.sp first canon_b.sp second} {
        set raw [file join $run_root $folder pad.sp]
        file mkdir [file dirname $raw]
        file copy -force [case $name] $raw
        lappend results [lindex [orcap::netlist::prepare_once $raw pad $canon_ports {VDD VSS} VSS VSS {} $out {pad entry}] 0]
    }
    lappend results [lsearch -all -inline -glob [split [read_text [file rootname $out].map] "\n"] {node n3 *}]
} -result {1 0 {{node n3 a_100_7#}}}

test canon-garbled {a capacitor value that is not a number fails and writes nothing} -body {
    set out [file join $run_root garbled netlist.spice]
    file delete -force [file dirname $out]
    set status [catch {orcap::netlist::prepare_once [case garbled.sp] pad {PAD VSS} {VSS} VSS VSS {} $out {}} message]
    list $status $message [file exists $out]
} -result {1 {orcap: 'wide' is not a number} 0}

test canon-no-ends {a subckt left open fails the preparation} -body {
    orcap::netlist::prepare [case no_ends.sp] open {A B} {} A A {} [file join $run_root open netlist.spice]
} -returnCodes error -match glob -result "orcap: */no_ends.sp: .subckt open has no .ends"

# comparison of two prepared netlists (tests/same_netlist.tcl)

source [file join $root tests same_netlist.tcl]

proc write_copy {name text} {
    global run_root
    set path [file join $run_root compare $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test compare-same {two copies of one prepared netlist pass both checks} -body {
    lassign [prepare_copy canon_a.sp first $canon_ports] text
    lrange [orcap::same_netlist::compare [write_copy a.spice $text] [write_copy b.spice $text]] 0 1
} -result {2 0}

test compare-line {one line apart fails the text and keeps the key} -body {
    lassign [prepare_copy canon_a.sp first $canon_ports] text
    set other [string map {"R2 VDD n4 1k" "R2 VDD n4 2k"} $text]
    lassign [orcap::same_netlist::compare [write_copy a.spice $text] [write_copy b.spice $other]] passed failed messages
    list $passed $failed [lrange $messages 0 1]
} -result {1 1 {{FAIL text: line 8 differs: 'R2 VDD n4 1k' against 'R2 VDD n4 2k'} {FAIL text: 2 lines differ after sorting}}}

test compare-key {another key fails in both orders} -body {
    lassign [prepare_copy canon_a.sp first $canon_ports] text_a
    lassign [prepare_copy canon_moved.sp moved $canon_ports] text_b
    set a [write_copy a.spice $text_a]
    set b [write_copy b.spice $text_b]
    list [lrange [orcap::same_netlist::compare $a $b] 0 1] [lrange [orcap::same_netlist::compare $b $a] 0 1]
} -result {{0 2} {0 2}}

test compare-no-key {a netlist without a key fails} -body {
    set text "* old netlist\n.subckt pad PAD\n.ends pad\n"
    lrange [orcap::same_netlist::compare [write_copy a.spice $text] [write_copy b.spice $text]] 0 1
} -result {1 1}

test compare-missing {a missing netlist fails both checks} -body {
    lassign [prepare_copy canon_a.sp first $canon_ports] text
    set a [write_copy a.spice $text]
    list [orcap::same_netlist::compare $a [file join $run_root compare none.spice]] \
        [lrange [orcap::same_netlist::compare [file join $run_root compare none.spice] $a] 0 1]
} -match glob -result {{0 2 {{FAIL */none.spice is missing}}} {0 2}}

test compare-reversed {the reversed copy keeps continuations and prepares to the same text} -body {
    set raw [file join $run_root reversed pad.sp]
    orcap::same_netlist::reversed_copy [case canon_a.sp] $raw
    set out [file join $run_root reversed netlist.spice]
    orcap::netlist::prepare $raw pad $canon_ports {VDD VSS} VSS VSS {} $out {pad entry}
    lassign [prepare_copy canon_a.sp first $canon_ports] text
    set copied [file join $run_root reversed cont.sp]
    orcap::same_netlist::reversed_copy [case continuation.sp] $copied
    list [expr {[read_text $out] eq $text}] \
        [lsearch -all -inline -regexp [split [read_text $raw] "\n"] {^[XC]}] \
        [orcap::netlist::read_spice $copied]
} -result {1 {{C2 S VSUBS 0.04f} {C1 IN OUT 0.2f} {C0 OUT VSS 0.5f} {X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4.5 as=1 ps=4.5 w=2 l=0.15} {X1 S IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.6 as=0.5 ps=2.5 w=1 l=0.15} {X0 OUT IN S VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.3 ps=1.6 w=1 l=0.15} {C6 GATE MID 0.07f} {C5 MID 0 0.15f} {C4 MID VSS 0.1f} {C3 FLOAT VSS 0.02f} {C2 FLOAT PAD 0.05f} {C1 PAD MID 0.1f} {C0 PAD VDD 0.3f} {Xsecond MID IN VDD VSS stage} {Xfirst PAD MID VDD VSS stage}} {cont {ports {A B VSS} lines {{R0 A B 100} {C1 B VSS 2f} {C0 A VSS 1.5f} {X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=1 l=0.15}}}}}

test compare-differing-lines {lines counted as after sorting, repeats included} -body {
    orcap::same_netlist::differing_lines [write_copy a.txt "x\ny\ny\nz\n"] [write_copy b.txt "y\nx\nz\nz\n"]
} -result 2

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
