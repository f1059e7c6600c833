namespace eval ::zd::aged {
    variable probe 0.01                         ;# parameter value that measures a size's scale
    variable tolerance_mv 0.1                   ;# read-back delvto against its target
    variable scales {}                          ;# {model w l nf} -> {base scale}, measured once a process
    variable columns {device w l nf permanent_mV transient_mV healability total_mV last_minute_peak_mV scale parameter delvto_V}
}

# CORNERS AND PATHS

# The aged corner of a mission: the declared one that names it, or the
# corner label that one would have.
proc ::zd::aged::corner_of {missionname} {
    foreach cornername [::zd::kit::corner_names] {
        set corner [::zd::kit::corner $cornername]
        if {[dict get $corner mission] eq $missionname} {
            return $corner
        }
    }
    set temp [dict get $::zd::missions $missionname temperature]
    if {$temp != round($temp)} {
        error "mission $missionname is at $temp C, and an aged corner is named for whole degrees"
    }
    set corner [dict create process tt vdd 1.8 temp [expr {int(round($temp))}] mission $missionname state aged]
    dict set corner name [::zd::kit::corner_label $corner]
    return $corner
}

proc ::zd::aged::devices_path {cell corner} {
    return "[file rootname [::zd::char::netlist_path $cell $corner]].devices.csv"
}

proc ::zd::aged::pmos_names {cell} {
    set names {}
    dict for {devicename device} [dict get $cell devices] {
        if {[dict get $device type] eq "p"} {
            lappend names $devicename
        }
    }
    return $names
}

# SCALE
# The kit's device subcircuit turns its parameter sw_vth0_MODEL_mc into the
# delvto of its inner BSIM4 instance mMODEL, by a factor that depends on W
# and L. The factor is read back from ngspice for every size, with the
# parameter at zero and at the probe value, rather than taken from the
# model file.

proc ::zd::aged::parameter {model} {
    return sw_vth0_${model}_mc
}

proc ::zd::aged::size_of {device} {
    return [list [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nf]]
}

proc ::zd::aged::device_line {name nodes size} {
    lassign $size model w l nf
    set line "$name [join $nodes] $model w=[format %.6g $w] l=[format %.6g $l]"
    if {$nf != 1} {
        append line " nf=[format %.6g $nf]"
    }
    return $line
}

proc ::zd::aged::measure_scales {sizes} {
    variable scales
    variable probe
    set missing {}
    foreach size $sizes {
        if {![dict exists $scales $size] && $size ni $missing} {
            lappend missing $size
        }
    }
    if {![llength $missing]} {
        return $scales
    }
    set wrappers {}
    set instances {}
    set steps {}
    set index 0
    foreach size $missing {
        set model [lindex $size 0]
        lappend wrappers ".subckt zd_probe_$index d g s b" ".param [parameter $model]=$probe" \
            [device_line Xd {d g s b} $size] ".ends"
        lappend instances "Xprobe$index 0 0 supply supply zd_probe_$index" \
            [device_line Xplain$index {0 0 supply supply} $size]
        lappend steps "let probe$index = @m.xprobe$index.xd.m$model\[delvto\]" "print probe$index" \
            "let plain$index = @m.xplain$index.m$model\[delvto\]" "print plain$index"
        incr index
    }
    set corner [::zd::kit::corner fresh_tt_125C_1v80]
    set deck [::zd::spice::fill delvto.sp [dict create MODELS [::zd::kit::models] PROCESS [dict get $corner process] \
        TEMP [dict get $corner temp] VDD [dict get $corner vdd] WRAPPERS [join $wrappers \n] \
        INSTANCES [join $instances \n] STEPS [join $steps \n]]]
    set tag "delvto scale of [llength $missing] PMOS [expr {[llength $missing] == 1 ? "size" : "sizes"}]"
    set results [::zd::spice::run_jobs [list [dict create tag $tag dir [file join $::zd::builddir runs delvto] \
                                                  deck $deck ops 1]] age_cell]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
    set index 0
    foreach size $missing {
        set base [::zd::spice::value $blocks delvto plain$index]
        set scale [expr {([::zd::spice::value $blocks delvto probe$index] - $base) / $probe}]
        if {$scale <= 0} {
            error "$tag: [lindex $size 0] of W=[lindex $size 1] L=[lindex $size 2] reads a delvto scale of $scale, so [parameter [lindex $size 0]] does not reach its delvto"
        }
        dict set scales $size [list $base $scale]
        incr index
    }
    return $scales
}

# AGED NETLIST
# Every PMOS goes through a wrapper that sets the kit parameter for its
# shift, so the kit's model line turns it into delvto. NMOS lines are kept,
# and a PMOS that is never stressed gets a shift of zero.

proc ::zd::aged::write {cellname missionname engine rows} {
    if {![dict exists $::zd::cells $cellname]} {
        error "cell '$cellname' is not read, so its aged netlist cannot be written"
    }
    set cell [dict get $::zd::cells $cellname]
    set corner [corner_of $missionname]
    lassign [texts $cell $missionname $engine $rows [dict get $corner name]] netlisttext devicestext
    set netlist [::zd::char::netlist_path $cell $corner]
    set text "* aged netlist of $cellname under mission $missionname ($engine engine), written by age_cell from cells/[file tail [dict get $cell file]]\n"
    append text "* each PMOS is wrapped to set the kit's sw_vth0 parameter of its model, which the model turns into delvto (targets in [file tail [devices_path $cell $corner]])\n"
    append text $netlisttext
    ::zd::output::write [devices_path $cell $corner] $devicestext [dict get $corner name]
    ::zd::output::write $netlist $text [dict get $corner name]
    return $netlist
}

# Aged netlist and per-device text of a cell from an engine's rows: the
# subcircuit named SUBCKT (the cell's own name by default), its wrappers
# named zd_PREFIX_CELL_DEVICE, and each PMOS's total shift plus the mV that
# EXTRA gives it.
proc ::zd::aged::texts {cell missionname engine rows cornername {subckt ""} {prefix aged} {extra {}}} {
    variable columns
    set cellname [dict get $cell name]
    if {$subckt eq ""} {
        set subckt [dict get $cell libcell]
    }
    set byname {}
    foreach row $rows {
        dict set byname [dict get $row device] $row
    }
    set pmos [pmos_names $cell]
    foreach devicename $pmos {
        if {![dict exists $byname $devicename]} {
            error "$cellname under $missionname: the $engine engine gives no shift for PMOS $devicename"
        }
    }
    set scales [measure_scales [lmap devicename $pmos {size_of [dict get $cell devices $devicename]}]]

    set wrappers {}
    set lines [list "$engine,$missionname,$cornername" [join $columns ,]]
    foreach devicename $pmos {
        set device [dict get $cell devices $devicename]
        set row [dict get $byname $devicename]
        set size [size_of $device]
        lassign [dict get $scales $size] base scale
        set added [expr {[dict exists $extra $devicename] ? [dict get $extra $devicename] : 0.0}]
        set shift [expr {([dict get $row total] + $added) / 1000.0}]
        set value [expr {-$shift / $scale}]
        set delvto [expr {$base - $shift}]
        set wrapper "zd_${prefix}_${cellname}_$devicename"
        lappend wrappers ".subckt $wrapper d g s b" ".param [parameter [dict get $device model]]=[format %.12g $value]" \
            [device_line Xd {d g s b} $size] ".ends"
        lappend lines [join [list $devicename {*}[lmap number [list {*}[lrange $size 1 end] [dict get $row permanent] [dict get $row transient] \
            [dict get $row healability] [expr {[dict get $row total] + $added}] [dict get $row peak] $scale $value $delvto] {format %.12g $number}]] ,]
    }
    set body [list ".subckt $subckt [join [dict get $cell ports]]"]
    dict for {devicename device} [dict get $cell devices] {
        set nodes [lmap terminal {d g s b} {dict get $device $terminal}]
        if {$devicename in $pmos} {
            lappend body "$devicename [join $nodes] zd_${prefix}_${cellname}_$devicename"
        } else {
            lappend body [device_line $devicename $nodes [size_of $device]]
        }
    }
    lappend body ".ends"
    return [list "[join [concat $wrappers $body] \n]\n" "[join $lines \n]\n"]
}

# TARGETS
# The per-device file beside an aged netlist: its engine, mission and
# corner, then one row a PMOS.

proc ::zd::aged::read_devices {path} {
    variable columns
    set text [::zd::read_text $path "per-device ageing file"]
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} {
        error "per-device ageing file $path is cut short: it has no column line"
    }
    set fields [split [lindex $lines 0] ,]
    if {[llength $fields] != 3 || [lindex $fields 0] ni {psb fst}} {
        error "per-device ageing file $path line 1: not an engine, mission and corner: '[lindex $lines 0]'"
    }
    lassign $fields engine missionname cornername
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "per-device ageing file $path line 2: the columns are not [join $columns ,]"
    }
    set devices {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set values [split $line ,]
        if {[llength $values] != [llength $columns]} {
            error "per-device ageing file $path line $number: [llength $values] fields, where [llength $columns] are needed"
        }
        set row {}
        foreach column $columns value $values {
            if {$column ne "device" && ![::zd::spice::is_number $value]} {
                error "per-device ageing file $path line $number: $column [::zd::spice::not_number $value number]"
            }
            dict set row $column [expr {$column eq "device" ? $value : [::zd::spice::decimal $value]}]
        }
        if {[dict exists $devices [dict get $row device]]} {
            error "per-device ageing file $path line $number: device [dict get $row device] appears twice"
        }
        dict set devices [dict get $row device] $row
    }
    return [dict create engine $engine mission $missionname corner $cornername devices $devices]
}

# Targets of a cell at an aged corner, checked against the cell: every PMOS
# has exactly one row, and the file belongs to this corner.
proc ::zd::aged::targets {cell corner} {
    set netlist [::zd::char::netlist_path $cell $corner]
    set path [devices_path $cell $corner]
    if {![file isfile $netlist] || ![file isfile $path]} {
        error "no aged netlist of [dict get $cell name] at [dict get $corner name] ($netlist with [file tail $path]): age_cell [dict get $cell name] -mission [dict get $corner mission] writes it first"
    }
    set read [read_devices $path]
    if {[dict get $read corner] ne [dict get $corner name] || [dict get $read mission] ne [dict get $corner mission]} {
        error "per-device ageing file $path line 1: written for [dict get $read corner] under [dict get $read mission], not for [dict get $corner name]"
    }
    set pmos [pmos_names $cell]
    foreach devicename $pmos {
        if {![dict exists $read devices $devicename]} {
            error "per-device ageing file $path: no row for PMOS $devicename of [dict get $cell name]"
        }
    }
    foreach devicename [dict keys [dict get $read devices]] {
        if {$devicename ni $pmos} {
            error "per-device ageing file $path: $devicename is not a PMOS of [dict get $cell name]"
        }
    }
    return $read
}

# READ-BACK
# Lines that every deck of an aged corner ends with, giving each PMOS's
# delvto as ngspice holds it after the run.

proc ::zd::aged::readback_steps {cell corner} {
    if {[dict get $corner state] ne "aged"} {
        return {}
    }
    set models {}
    foreach devicename [pmos_names $cell] {
        dict set models $devicename [dict get $cell devices $devicename model]
    }
    return [readback_lines delvto xdut $models]
}

# Read-back lines of the wrapped PMOS devices (device -> model) inside
# subcircuit instance INSTANCE, in a block named LABEL.
proc ::zd::aged::readback_lines {label instance models} {
    set steps [list "echo ZD-MARK $label"]
    dict for {devicename model} $models {
        set name [string tolower $devicename]
        lappend steps "let delvto_$name = @m.[string tolower $instance].$name.xd.m[string tolower $model]\[delvto\]" \
            "print delvto_$name"
    }
    return $steps
}

# Every aged PMOS's read-back delvto within tolerance_mv of its target, or
# an error naming the device, its target and what ngspice read.
proc ::zd::aged::check_readback {blocks targets {tolerance_mv {}} {label delvto}} {
    if {$tolerance_mv eq ""} {
        set tolerance_mv $::zd::aged::tolerance_mv
    }
    dict for {devicename row} [dict get $targets devices] {
        set read [::zd::spice::value $blocks $label delvto_[string tolower $devicename]]
        set target [dict get $row delvto_V]
        if {abs($read - $target) * 1000.0 > $tolerance_mv} {
            error [format "PMOS %s reads back delvto %.6f mV against its target %.6f mV, more than %g mV off" \
                       $devicename [expr {$read * 1000.0}] [expr {$target * 1000.0}] $tolerance_mv]
        }
    }
}

# Blocks of a session's output, failed where ngspice aborted a transient or
# where an aged PMOS reads back off its target (TARGETS is empty on a fresh
# corner).
proc ::zd::aged::session_blocks {results tag targets} {
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag 1]]
    if {[llength [::zd::spice::aborted $blocks]]} {
        error "ngspice aborted the transients [join [::zd::spice::aborted $blocks] {, }]"
    }
    if {[llength $targets]} {
        check_readback $blocks $targets
    }
    return $blocks
}

