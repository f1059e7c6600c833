namespace eval ::zd::timing {
    variable settle_ns_per_pf 60.0
    variable settle_fraction 0.01   ;# output must sit within 1% of its rail before the next edge

    # arc decks, one cell
    variable arc_start_ns 0.05
    variable arc_settle_ns 0.3
    variable arc_step_ns_per_pf 0.05 ;# step limit after the input ramp grows with the load, up to the ramp rule's 2 ps
    variable arc_ramp_segments 20    ;# collinear PWL points that hold the step down on each input ramp
    variable arc_stop_fraction 1e-4  ;# an edge's transient ends once its output is this close to its rail

    # path decks, a chain of cells
    variable path_start_ns 0.1
    variable path_settle_ns 0.5
    variable path_settle_ns_per_stage 0.3

    namespace export Ns
}

# Time for a SPICE deck, in ns with six significant digits.
proc ::zd::timing::Ns {value} {
    return "[format %.6g $value]n"
}
