# ==========================================================================
# rows.tcl
# Device rows, routing tracks and checks of the cell frame
# ==========================================================================

namespace eval bo {
    variable here [file dirname [file normalize [info script]]]
    variable grid 0.005

    # ------------------------------------------------------------------
    # Row plan (um)
    # ------------------------------------------------------------------
    # NMOS Activ is bottom-aligned and PMOS Activ top-aligned, so every
    # gate column crosses the channel straight and narrow devices leave
    # the channel wider. NW.d keeps NMOS Activ below 1.44 and pSD.i keeps
    # PMOS gates above 2.06.
    variable plan
    array set plan {
        nmos_bottom     0.840
        nmos_high       1.440
        pmos_top        3.060
        pmos_low        2.060
        pitch           0.510
        contact         0.160
        contact_reach   0.130
        poly_half       0.065
        gate_extension  0.180
        diff_enclosure  0.070

        r1_bottom       0.450
        r1_top          0.610
        r5_bottom       3.220
        r5_top          3.380

        pad_poly        0.070
        pad_reach       0.130
        via_reach       0.145

        jl_bottom       0.220
        jl_top          0.350
        ju_bottom       3.430
        ju_top          3.560

        m1_space        0.180

        edge_riser_in   0.145
        edge_riser_out  0.305
    }

    proc fmt {value} {
        variable grid
        set snapped [expr {round($value / $grid) * $grid}]
        return [format %.3f $snapped]
    }

    proc fail {message} {
        return -code error "layout: $message"
    }

    # layout/CELL.tcl holds each cell's rows and wiring.
    proc cell_source {name} {
        variable here
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "cell name $name is not a plain name"
        }
        set path [file normalize [file join $here .. $name.tcl]]
        if {![file readable $path]} {
            fail "no cell source $path"
        }
        return $path
    }
}

# ==========================================================================
# Template numbers measured from the kit
# ==========================================================================
namespace eval bo {
    variable template_file [file normalize [file join $here .. .. tech template.tcl]]
    if {![file readable $template_file]} {
        fail "cannot read $template_file"
    }
    uplevel #0 [list source $template_file]
    variable t
    array set t [array get ::template]
    foreach name {cell_height site_width rail_width nwell_bottom nwell_top
                  nwell_overhang psd_tap_bottom psd_tap_top psd_pmos_bottom
                  psd_pmos_top tap_vss_bottom tap_vss_top tap_vdd_bottom
                  tap_vdd_top tap_cut_size tap_cut_offset tap_cut_pitch} {
        if {![info exists t($name)]} {
            fail "template value $name is missing from $template_file"
        }
    }
}
