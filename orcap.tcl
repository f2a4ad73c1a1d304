# Orcap: pin capacitance and load models of sky130_fd_io pads, for sta

namespace eval orcap {
    variable root [file dirname [file normalize [info script]]]
}

# OpenSTA's define_cmd_args records the help entry and then exports the name
# from its own namespace, which Tcl refuses for a qualified name such as
# orcap::pad. The entry is recorded by then, so only that export error is
# dropped. Outside sta (tclsh tests) there is no help table to fill.
proc orcap::declare {command arguments} {
    if {[info commands ::sta::define_cmd_args] eq ""} {
        return
    }
    if {[catch {sta::define_cmd_args $command $arguments} message]} {
        if {![string match "*export pattern*" $message]} {
            error $message
        }
    }
}

foreach file {kit libread netlist deck capgrid pad liberty linearise trajectory tpwl} {
    source [file join $::orcap::root tcl $file.tcl]
}
