# Extrapolated corners: marked wherever the temperature lies outside the
# kit's span for the pad, and nowhere else. Run in sta, because it asks
# orcap::context as a user's -temp would:
#   sta -no_init -no_splash -exit tests/corners.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root orcap.tcl]

namespace eval corners {
    variable passed 0
    variable failed 0
    variable cell sky130_fd_io__top_gpiov2
    # marked or not, whatever the kit ships
    variable fixed {150 1 125 1 100 0}
}

proc corners::report {pass name text} {
    variable passed
    variable failed
    if {$pass} {
        incr passed
        puts "PASS $name: $text"
    } else {
        incr failed
        puts "FAIL $name: $text"
    }
}

# Temperature span of the kit's Liberty files of a cell, from their names
proc corners::kit_span {folder cell} {
    set temperatures {}
    foreach file [glob -nocomplain -directory $folder -tails -- "${cell}_*.lib"] {
        if {[regexp {_(n?)([0-9]+)C_[0-9]v[0-9]{2}} $file -> minus degrees]} {
            set degrees [scan $degrees %d]
            lappend temperatures [expr {$minus eq "n" ? -$degrees : $degrees}]
        }
    }
    if {[llength $temperatures] == 0} {
        error "no kit Liberty of $cell in $folder"
    }
    set temperatures [lsort -integer $temperatures]
    return [list [lindex $temperatures 0] [lindex $temperatures end]]
}

proc corners::outside {temperature span} {
    if {![string is double -strict $temperature]} {
        error "temperature '$temperature' is not a number"
    }
    lassign $span low high
    expr {$temperature < $low || $temperature > $high}
}

proc corners::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# nom_temperature of a Liberty, and whether its header comment says extrapolated
proc corners::liberty_marks {path} {
    set text [read_file $path]
    if {![regexp {nom_temperature\s*:\s*([-+0-9.eE]+)\s*;} $text -> temperature]} {
        error "$path has no nom_temperature"
    }
    set comment ""
    regexp {^\s*/\*(.*?)\*/} $text -> comment
    if {$comment eq ""} {
        error "$path has no header comment"
    }
    if {![regexp {\morcap_extrapolated\s*:\s*(true|false)\s*;} $text -> attribute]} {
        error "$path has no orcap_extrapolated attribute"
    }
    return [list $temperature [regexp {\mextrapolated:} $comment] [expr {$attribute eq "true"}]]
}

proc corners::datasheet_marked {path} {
    regexp -nocase {\mextrapolated\M} [read_file $path]
}

# The extrapolated column of cv.csv: 0 or 1, the same on every row
proc corners::cv_marked {path} {
    set lines [split [string trim [read_file $path]] "\n"]
    set header [split [lindex $lines 0] ,]
    set column [lsearch -exact $header extrapolated]
    if {$column < 0} {
        error "$path has no extrapolated column"
    }
    set marks {}
    foreach line [lrange $lines 1 end] {
        set mark [lindex [split $line ,] $column]
        if {$mark ni {0 1}} {
            error "$path: extrapolated is '$mark' in '$line'"
        }
        if {$mark ni $marks} {
            lappend marks $mark
        }
    }
    if {[llength $marks] != 1} {
        error "$path: extrapolated is [expr {[llength $marks] ? "not the same on every row" : "given on no row"}]"
    }
    return [lindex $marks 0]
}

# Liberty, datasheet and C(V) of one written corner against the span
proc corners::check_written {liberty build span} {
    set name [file tail [file dirname $liberty]]
    lassign [liberty_marks $liberty] temperature marked attribute
    set expected [outside $temperature $span]
    set word [expr {$expected ? "extrapolated" : "inside the span"}]
    report [expr {$marked == $expected && $attribute == $expected}] "$name Liberty" \
        "$temperature C is $word, the header comment [expr {$marked ? "says" : "does not say"}] extrapolated and orcap_extrapolated is [expr {$attribute ? "true" : "false"}]"
    set marked [datasheet_marked [file join $build datasheet.md]]
    report [expr {$marked == $expected}] "$name datasheet" \
        "$temperature C is $word, and the datasheet [expr {$marked ? "says" : "does not say"}] extrapolated"
    set marked [cv_marked [file join $build cv.csv]]
    report [expr {$marked == $expected}] "$name cv.csv" "$temperature C is $word, and cv.csv marks $marked"
}

proc corners::main {} {
    variable cell
    variable fixed
    global root

    if {[catch {kit_span [orcap::kit::path sky130A liberty] $cell} span]} {
        report 0 "kit span" $span
        return
    }
    report 1 "kit span" "the kit's Liberty of $cell spans [join $span { to }] C"

    # a user's -temp, before anything is run
    dict for {temperature expected} $fixed {
        if {[catch {orcap::context $cell PAD "" $temperature "" extracted ""} context]} {
            report 0 "-temp $temperature" $context
            continue
        }
        set marked [dict get $context extrapolated]
        report [expr {$marked == $expected && $marked == [outside $temperature $span]}] "-temp $temperature" \
            "marked $marked, expected $expected"
    }

    set written [lsort [glob -nocomplain [file join $root build lib * $cell.lib]]]
    if {[llength $written] == 0} {
        report 0 "written corners" "no Liberty of $cell under build/lib"
        return
    }
    foreach liberty $written {
        set corner [file tail [file dirname $liberty]]
        if {[catch {check_written $liberty [file join $root build $corner $cell] $span} message]} {
            report 0 $corner $message
        }
    }
}

# tests source the procedures alone
if {![info exists ::corners_procedures_only]} {
    corners::main
    puts "corners: $corners::passed passed, $corners::failed failed"
    exit [expr {$corners::failed > 0}]
}
