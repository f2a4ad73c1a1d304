# Batch step: training trajectories and the TPWL load model of the pad pin
# Run with sta -no_init -exit; ORCAP_CELL and ORCAP_CORNER override the
# embedded default (gpiov2 at tt_025C_1v80_3v30), and ORCAP_RAMP,
# ORCAP_SLEWS and ORCAP_DELTA the training set (both edges at the kit's
# slowest slew with delta 0.01).

source [file join [file dirname [file normalize [info script]]] .. orcap.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set cell [setting ORCAP_CELL sky130_fd_io__top_gpiov2]
set corner [setting ORCAP_CORNER tt_025C_1v80_3v30]
set pad [dict get [orcap::kit::pad $cell] pad]

set started [clock seconds]
orcap::pad $cell -pin $pad -corner $corner
orcap::trajectory -ramp [setting ORCAP_RAMP both] -slews [setting ORCAP_SLEWS slow] -delta [setting ORCAP_DELTA 0.01]
set out [file join build lib $corner [orcap::tpwl::model_name $orcap::current].sub]
orcap::tpwl -beta 25 -reduce prima -order 6 -out $out
puts "orcap: load model of $cell $pad at $corner took [expr {[clock seconds] - $started}] s"
