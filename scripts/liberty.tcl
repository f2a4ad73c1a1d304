# Batch step: pin-capacitance Liberty of one pad at one corner
# Run with sta -no_init -exit; ORCAP_CELL, ORCAP_CORNER, ORCAP_PINS and
# ORCAP_CV_POINTS override the embedded default (every pin of gpiov2 at
# tt_025C_1v80_3v30, 34 C(V) points).

source [file join [file dirname [file normalize [info script]]] .. orcap.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set cell [setting ORCAP_CELL sky130_fd_io__top_gpiov2]
set corner [setting ORCAP_CORNER tt_025C_1v80_3v30]
set pins [setting ORCAP_PINS ""]
set cv_points [setting ORCAP_CV_POINTS 34]
set pad [dict get [orcap::kit::pad $cell] pad]

set started [clock seconds]
orcap::pad $cell -pin $pad -corner $corner
set out [file join build lib $corner $cell.lib]
if {$pins eq ""} {
    orcap::liberty -out $out -cv_points $cv_points
} else {
    orcap::liberty -out $out -pins $pins -cv_points $cv_points
}
puts "orcap: $cell at $corner took [expr {[clock seconds] - $started}] s"
