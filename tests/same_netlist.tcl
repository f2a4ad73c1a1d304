# Usage: tclsh tests/same_netlist.tcl [CELL]   extracts CELL twice in two folders and compares the prepared netlists

source [file join [file dirname [file normalize [info script]]] .. orcap.tcl]

namespace eval orcap::same_netlist {}

# Lines of a text file
proc orcap::same_netlist::lines {path} {
    if {![file readable $path]} {
        error "orcap: $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

# Lines that one file holds more often than the other, counted in both
# directions, as after sorting both files
proc orcap::same_netlist::differing_lines {first second} {
    set count [dict create]
    foreach line [lines $first] {
        dict incr count $line
    }
    foreach line [lines $second] {
        dict incr count $line -1
    }
    set total 0
    dict for {line left} $count {
        incr total [expr {abs($left)}]
    }
    return $total
}

# Compare two prepared netlists byte for byte and by their preparation key.
# Returns {passed failed messages}.
proc orcap::same_netlist::compare {first second} {
    set passed 0
    set failed 0
    set messages {}
    foreach path [list $first $second] {
        if {![file readable $path]} {
            return [list 0 2 [list "FAIL $path is missing"]]
        }
    }

    set first_lines [lines $first]
    set second_lines [lines $second]
    if {$first_lines eq $second_lines} {
        incr passed
        lappend messages "PASS text: [llength $first_lines] lines alike"
    } else {
        incr failed
        set number 0
        foreach a $first_lines b $second_lines {
            incr number
            if {$a ne $b} {
                lappend messages "FAIL text: line $number differs: '$a' against '$b'"
                break
            }
        }
        lappend messages "FAIL text: [differing_lines $first $second] lines differ after sorting"
    }

    set first_key [orcap::netlist::prepared_key $first]
    set second_key [orcap::netlist::prepared_key $second]
    if {$first_key eq ""} {
        incr failed
        lappend messages "FAIL key: $first has no preparation key"
    } elseif {$first_key ne $second_key} {
        incr failed
        lappend messages "FAIL key: $first_key against '$second_key'"
    } else {
        incr passed
        lappend messages "PASS key: $first_key"
    }
    return [list $passed $failed $messages]
}

# Copy of a SPICE file with the elements of every subckt in reverse order,
# each with its continuation lines, and no comment lines
proc orcap::same_netlist::reversed_copy {raw out} {
    set statements {}
    foreach line [lines $raw] {
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end "[lindex $statements end]\n$line"
        } else {
            lappend statements $line
        }
    }
    set result {}
    set body {}
    set inside 0
    foreach statement $statements {
        set word [string tolower [lindex [regexp -inline {\S+} $statement] 0]]
        if {$word eq ".subckt"} {
            lappend result $statement
            set body {}
            set inside 1
        } elseif {$word eq ".ends"} {
            lappend result {*}[lreverse $body] $statement
            set inside 0
        } elseif {$inside} {
            lappend body $statement
        } else {
            lappend result $statement
        }
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $result "\n"]
    close $channel
}

# Extract a pad in a folder of its own through orcap::extract, in a child
# tclsh so that two extractions can run side by side
proc orcap::same_netlist::start_extraction {cell kit folder} {
    set script "source [list [file join $::orcap::root orcap.tcl]]\norcap::extract [list $cell] [list $kit] [list $folder]\n"
    return [open |[list tclsh << $script 2>@1] r]
}

proc orcap::same_netlist::main {arguments} {
    set cell sky130_fd_io__top_gpiov2
    if {[llength $arguments] > 1} {
        puts "same_netlist: error: one pad cell expected, got '[join $arguments { }]'"
        puts "same_netlist: 0 passed, 2 failed"
        return 1
    }
    if {[llength $arguments] == 1} {
        set cell [lindex $arguments 0]
    }

    set status [catch {
        set kit [dict get [orcap::kit::pad $cell] kit]
        set arguments [orcap::preparation $cell $kit]

        # both extractions afresh, side by side, in folders of other lengths
        set folders [list [file join build same_netlist extract $cell] \
            [file join build same_netlist second_extract $cell]]
        set started [clock seconds]
        set channels {}
        foreach folder $folders {
            file delete -force $folder
            lappend channels $folder [start_extraction $cell $kit $folder]
        }
        foreach {folder channel} $channels {
            set output [read $channel]
            if {[catch {close $channel} message]} {
                error "extraction in $folder failed: $output $message"
            }
        }
        puts "same_netlist: two extractions took [expr {[clock seconds] - $started}] s"

        set raws [lmap folder $folders {file join $folder $cell.spice}]
        foreach raw $raws {
            puts "same_netlist: $raw has [llength [lines $raw]] lines"
        }
        puts "same_netlist: the raw netlists differ in [differing_lines {*}$raws] lines after sorting"

        # The reversed copy of the first one tries the canonical order on
        # the full pad even when Magic wrote both extractions alike.
        set reversed [file join build same_netlist reversed $cell.spice]
        reversed_copy [lindex $raws 0] $reversed
        lappend raws $reversed

        set outs {}
        foreach raw $raws name {first second reversed} {
            set out [file join build same_netlist $name netlist.spice]
            set started [clock milliseconds]
            set counts [orcap::netlist::prepare $raw {*}$arguments $out [orcap::kit::pad $cell]]
            puts [format "same_netlist: %s prepared in %.1f s (%s)" $raw \
                [expr {([clock milliseconds] - $started) / 1000.0}] $counts]
            lappend outs $out
        }
        set passed 0
        set failed 0
        set messages {}
        foreach other {1 2} name {second reversed} {
            lassign [compare [lindex $outs 0] [lindex $outs $other]] good bad said
            incr passed $good
            incr failed $bad
            lappend messages {*}[lmap line $said {string cat "$name " $line}]
        }
    } message]
    if {$status} {
        puts "same_netlist: error: $message"
        puts "same_netlist: 0 passed, 2 failed"
        return 1
    }
    foreach line $messages {
        puts "same_netlist: $line"
    }
    puts "same_netlist: $passed passed, $failed failed"
    expr {$failed > 0 || $passed == 0}
}

if {[info script] eq $::argv0} {
    exit [orcap::same_netlist::main $::argv]
}
