# Kits and the pad table

namespace eval orcap::kit {
    variable kits
    variable pads

    # Each kit names its model library and the folders of its pad views.
    set kits [dict create \
        sky130A [dict create \
            models libs.tech/combined/sky130.lib.spice \
            magicrc libs.tech/magic/sky130A.magicrc \
            liberty libs.ref/sky130_fd_io/lib \
            spice libs.ref/sky130_fd_io/spice/sky130_fd_io.spice \
            verilog libs.ref/sky130_fd_io/verilog/sky130_fd_io.v \
            lef libs.ref/sky130_fd_io/lef/sky130_fd_io.lef \
            esd {sky130_fd_pr__esd_nfet_g5v0d10v5 17.5}]]

    # Supplies map to a rail of the corner: vccd (1.80 V) or vddio (3.30 V).
    # Levels are logic values on the pin's own related_power_pin rail.
    # The first state is the default. trip names the receiver output whose
    # half-rail crossing marks a pin's trip point. receiver gives, for a pin
    # with an input receiver, Magic's name of the receiver's first internal
    # node (in_b, the output of the input buffer's first stage), which the
    # Miller runs hold.
    set pads [dict create \
        sky130_fd_io__top_gpiov2 [dict create \
            kit sky130A \
            supplies {VCCD vccd VCCHIB vccd VDDIO vddio VDDIO_Q vddio VDDA vddio
                      VSWITCH vddio VSSD 0 VSSIO 0 VSSIO_Q 0 VSSA 0} \
            reference VSSD \
            substrate VSSD \
            pad PAD \
            three_state {PAD OE_N} \
            receiver {PAD {net sky130_fd_io__gpiov2_ipath_0/sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_in_buf_0/a_36_n802#}} \
            trip {PAD IN} \
            levels {ENABLE_H 1 HLD_H_N 1 ENABLE_INP_H 0 ENABLE_VDDA_H 1
                    ENABLE_VSWITCH_H 1 ENABLE_VDDIO 1 IB_MODE_SEL 0 ANALOG_EN 0
                    ANALOG_SEL 0 ANALOG_POL 0 HLD_OVR 0 SLOW 0 OUT 0 PAD 0
                    DM[2] 1 DM[1] 1 DM[0] 0 OE_N 1 INP_DIS 0 VTRIP_SEL 0
                    AMUXBUS_A 0 AMUXBUS_B 0} \
            states {
                {oe off} {DM[2] 1 DM[1] 1 DM[0] 0 OE_N 1 INP_DIS 0 VTRIP_SEL 0}
                {oe on}  {DM[2] 1 DM[1] 1 DM[0] 0 OE_N 0 INP_DIS 0 VTRIP_SEL 0}
            } \
            pins {PAD AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL
                  DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H
                  ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL
                  INP_DIS OE_N OUT SLOW VTRIP_SEL}]]
}

proc orcap::kit::root {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "orcap: unknown kit '$kit' (known: [join [dict keys $kits] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "orcap: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "orcap: kit $kit is not installed under $::env(PDK_ROOT)"
    }
    return $root
}

proc orcap::kit::path {kit what} {
    variable kits
    return [file join [root $kit] [dict get $kits $kit $what]]
}

proc orcap::kit::esd_bins {kit} {
    variable kits
    return [dict get $kits $kit esd]
}

proc orcap::kit::pad {cell} {
    variable pads
    if {![dict exists $pads $cell]} {
        error "orcap: unknown pad '$cell' (known: [join [dict keys $pads] {, }])"
    }
    return [dict get $pads $cell]
}

# Control levels of a state: a named state or a dict of pin levels,
# laid over the pad's defaults
proc orcap::kit::state_levels {cell state} {
    set entry [pad $cell]
    set levels [dict get $entry levels]
    set states [dict get $entry states]
    if {[dict exists $states $state]} {
        set overrides [dict get $states $state]
    } elseif {[llength $state] % 2 == 0 && [llength $state] > 0} {
        set overrides $state
    } else {
        error "orcap: unknown state '$state' of $cell (named states: [join [dict keys $states] {, }])"
    }
    dict for {pin level} $overrides {
        if {![dict exists $levels $pin]} {
            error "orcap: state key '$pin' is not a control pin of $cell"
        }
        if {$level ni {0 1}} {
            error "orcap: state level of $pin must be 0 or 1, got '$level'"
        }
        dict set levels $pin $level
    }
    return $levels
}

proc orcap::kit::state_name {cell state} {
    set states [dict get [pad $cell] states]
    if {[dict exists $states $state]} {
        return $state
    }
    return [join $state " "]
}
