namespace eval ::zd::stress {
    variable gate_fraction 0.5      ;# gate at least VDD/2 below the source
    variable source_fraction 0.1    ;# source within 10% of VDD
}

# STRESS RULE

# A PMOS is under NBTI stress when its gate is at least VDD/2 below its
# source and that source is within 10% of VDD. The source is the higher
# channel terminal, so the drawn orientation does not matter.
proc ::zd::stress::stressed {levels vdd} {
    variable gate_fraction
    variable source_fraction
    foreach terminal {vd vg vs} {
        if {![dict exists $levels $terminal]} {
            error "no $terminal in the bias table"
        }
        if {![::zd::spice::is_number [dict get $levels $terminal]]} {
            error "$terminal '[dict get $levels $terminal]' is not a number"
        }
    }
    set source [expr {max([dict get $levels vd], [dict get $levels vs])}]
    set overdrive [expr {$source - [dict get $levels vg]}]
    return [expr {$overdrive >= $gate_fraction * $vdd && $source >= (1.0 - $source_fraction) * $vdd}]
}

# STRESSED-DEVICE TABLE

# Stress of every PMOS at every input vector from the discovery bias table.
# Where an output floats, the pull-up solve stands for the output held high
# and the pull-down solve for it held low, and the output's name becomes a
# variable of the stress function. At driven vectors both solves must agree.
# Result: device -> {variables V truth T function F states S}, where T is
# indexed by the variables with the first most significant and S gives
# vector -> {up U down D floating 0|1}.
proc ::zd::stress::table {cell discovery} {
    set cellname [dict get $cell name]
    set inputs [dict get $discovery inputs]
    set vdd [dict get $discovery vdd]
    set floating_outputs [dict keys [dict get $discovery three_states]]
    if {[llength $floating_outputs] > 1} {
        error "$cellname has three-state outputs [join $floating_outputs {, }], and the discovery pulls hold them together, so stress is taken for one at most"
    }
    set variables [concat $inputs $floating_outputs]
    set count [llength $inputs]
    set result {}
    dict for {devicename device} [dict get $cell devices] {
        if {[dict get $device type] ne "p"} {
            continue
        }
        set states {}
        set ones {}
        for {set index 0} {$index < (1 << $count)} {incr index} {
            set vector [::zd::discover::vector_name $inputs $index]
            set at [::zd::discover::condition [::zd::discover::assignment $inputs $index]]
            set floating 0
            foreach output [dict get $discovery outputs] {
                if {[lindex [dict get $discovery truth $output] $index] eq "z"} {
                    set floating 1
                }
            }
            set level {}
            foreach pull {up down} {
                if {![dict exists $discovery bias $vector $pull $devicename]} {
                    error "$cellname PMOS $devicename at inputs $at: the bias table has no $pull solve"
                }
                if {[catch {stressed [dict get $discovery bias $vector $pull $devicename] $vdd} stress]} {
                    error "$cellname PMOS $devicename at inputs $at, $pull solve: $stress"
                }
                dict set level $pull $stress
            }
            if {!$floating && [dict get $level up] != [dict get $level down]} {
                set which [expr {[dict get $level up] ? "pull-up" : "pull-down"}]
                error "$cellname PMOS $devicename at inputs $at: stressed only in the $which solve, though every output is driven"
            }
            dict set states $vector [dict merge $level [dict create floating $floating]]
            if {[llength $floating_outputs]} {
                if {[dict get $level down]} {
                    lappend ones [expr {$index << 1}]
                }
                if {[dict get $level up]} {
                    lappend ones [expr {($index << 1) | 1}]
                }
            } elseif {[dict get $level up]} {
                lappend ones $index
            }
        }
        set truth [lrepeat [expr {1 << [llength $variables]}] 0]
        foreach minterm $ones {
            lset truth $minterm 1
        }
        dict set result $devicename [dict create variables $variables truth $truth \
            function [::zd::discover::sop $variables $ones {}] states $states]
    }
    if {![dict size $result]} {
        error "$cellname has no PMOS device, so nothing ages under NBTI"
    }
    return $result
}

proc ::zd::stress::write_table {table path} {
    set lines [list "device,function"]
    dict for {devicename entry} $table {
        lappend lines "$devicename,[dict get $entry function]"
    }
    ::zd::output::write $path "[join $lines \n]\n"
}
