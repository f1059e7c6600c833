namespace eval ::zd::path {
    variable bound 0.10             ;# whole timed paths
    variable slew 0.1               ;# ns
    variable load 0.005             ;# pF
    variable wire 0                 ;# pF on each net between stages
    namespace import ::zd::timing::Ns
}

# LIBERTY CELLS

# Pins, arc senses, three-state enable arcs and table index ranges of every
# cell in a Liberty file. An enable arc is kept as its when, the output edges
# that its delay tables give and its timing_sense.
proc ::zd::path::liberty_cells {path} {
    set library [lindex [::zd::kit::read_liberty $path] 1]
    set cells {}
    foreach cell [::zd::kit::find_groups [lindex $library 3] cell] {
        set cellname [lindex $cell 2 0]
        set inputs {}
        set outputs {}
        set senses {}
        set enables {}
        set slews {}
        set loads {}
        foreach pin [::zd::kit::find_groups [lindex $cell 3] pin] {
            set pinname [lindex $pin 2 0]
            set direction [::zd::kit::attribute [lindex $pin 3] direction]
            switch -- $direction {
                input {lappend inputs $pinname}
                output {lappend outputs $pinname}
                default {error "$path: cell $cellname pin $pinname has direction '$direction'"}
            }
            foreach timing [::zd::kit::find_groups [lindex $pin 3] timing] {
                set statements [lindex $timing 3]
                set related [::zd::kit::attribute $statements related_pin]
                set sense [::zd::kit::attribute $statements timing_sense]
                if {[dict exists $senses $pinname $related] && [dict get $senses $pinname $related] ne $sense} {
                    set sense non_unate
                }
                dict set senses $pinname $related $sense
                if {[Optional $statements timing_type] eq "three_state_enable"} {
                    set edges {}
                    foreach key {cell_rise cell_fall} edge {rise fall} {
                        if {[llength [::zd::kit::find_groups $statements $key]]} {
                            lappend edges $edge
                        }
                    }
                    set arcs {}
                    if {[dict exists $enables $pinname $related]} {
                        set arcs [dict get $enables $pinname $related]
                    }
                    lappend arcs [dict create when [Optional $statements when] edges $edges \
                        sense [::zd::kit::attribute $statements timing_sense]]
                    dict set enables $pinname $related $arcs
                }
                foreach key {cell_rise cell_fall} {
                    foreach table [::zd::kit::find_groups $statements $key] {
                        foreach statement [lindex $table 3] {
                            if {[lindex $statement 0] ne "complex"} {
                                continue
                            }
                            switch -- [lindex $statement 1] {
                                index_1 {lappend slews {*}[::zd::kit::numbers [lindex $statement 2 0]]}
                                index_2 {lappend loads {*}[::zd::kit::numbers [lindex $statement 2 0]]}
                            }
                        }
                    }
                }
            }
        }
        set record [dict create inputs $inputs outputs $outputs senses $senses enables $enables]
        if {[llength $slews] && [llength $loads]} {
            dict set record slews [list [tcl::mathfunc::min {*}$slews] [tcl::mathfunc::max {*}$slews]]
            dict set record loads [list [tcl::mathfunc::min {*}$loads] [tcl::mathfunc::max {*}$loads]]
        }
        dict set cells $cellname $record
    }
    return $cells
}

proc ::zd::path::Optional {statements attrname} {
    if {[catch {::zd::kit::attribute $statements $attrname} value]} {
        return ""
    }
    return $value
}

# PATH TRACE

# Stages from the single input to the single output, found backwards from the
# output through each stage's only switching input.
proc ::zd::path::trace {design cells} {
    set path [dict get $design file]
    foreach kind {inputs outputs} {
        if {[llength [dict get $design $kind]] != 1} {
            error "$path: a timed path needs one primary input and one primary output, not [join [dict get $design $kind] {, }]"
        }
    }
    set input [lindex [dict get $design inputs] 0]
    set output [lindex [dict get $design outputs] 0]

    set drivers {}
    dict for {instance item} [dict get $design instances] {
        set cell [dict get $item cell]
        if {![dict exists $cells $cell]} {
            error "$path: instance '$instance' uses '$cell', which the Liberty does not hold"
        }
        set pins [dict get $item pins]
        dict for {pin net} $pins {
            if {$pin ni [concat [dict get $cells $cell inputs] [dict get $cells $cell outputs]]} {
                error "$path: instance '$instance' connects '$pin', which $cell does not have"
            }
        }
        foreach pin [dict get $cells $cell inputs] {
            if {![dict exists $pins $pin]} {
                error "$path: input $pin of instance '$instance' is not connected"
            }
        }
        foreach pin [dict get $cells $cell outputs] {
            if {![dict exists $pins $pin]} {
                continue
            }
            set net [dict get $pins $pin]
            if {[::zd::verilog::constant $net] || $net eq $input} {
                error "$path: instance '$instance' drives '$net'"
            }
            if {[dict exists $drivers $net]} {
                error "$path: net '$net' has two drivers"
            }
            dict set drivers $net [list $instance $pin]
        }
    }

    set stages {}
    set net $output
    while {$net ne $input} {
        if {[llength $stages] > [dict size [dict get $design instances]]} {
            error "$path: the path from '$output' back to '$input' loops"
        }
        if {![dict exists $drivers $net]} {
            error "$path: net '$net' has no driver on the way back from '$output' to '$input'"
        }
        lassign [dict get $drivers $net] instance outpin
        set cell [dict get $design instances $instance cell]
        set switching {}
        dict for {pin source} [dict get $design instances $instance pins] {
            if {$pin in [dict get $cells $cell inputs] && ![::zd::verilog::constant $source]} {
                lappend switching $pin $source
            }
        }
        if {[llength $switching] != 2} {
            error "$path: instance '$instance' has [expr {[llength $switching] / 2}] switching inputs; side inputs of a timed path must be tied to 1'b0 or 1'b1"
        }
        lassign $switching pin source
        if {![dict exists $cells $cell senses $outpin $pin]} {
            error "$path: $cell has no arc from $pin to $outpin"
        }
        set stage [dict create instance $instance cell $cell pin $pin outpin $outpin net $net]
        if {[dict exists $cells $cell enables $outpin $pin]} {
            set arc [EnableArc $path $instance $cell [dict get $design instances $instance pins] \
                $pin $outpin [dict get $cells $cell enables $outpin $pin]]
            dict set stage sense [dict get $arc sense]
            dict set stage enable [dict create when [dict get $arc when] edge [dict get $arc edges]]
        } else {
            set sense [dict get $cells $cell senses $outpin $pin]
            if {$sense ni {positive_unate negative_unate}} {
                error "$path: the arc $pin to $outpin of $cell is $sense, so the path edge is not defined"
            }
            dict set stage sense $sense
        }
        set stages [linsert $stages 0 $stage]
        set net $source
    }
    if {![llength $stages]} {
        error "$path: '$input' reaches '$output' through no cell"
    }
    return $stages
}

# The one enable arc of a three-state stage whose when holds with the tied
# inputs of the instance. Its disable arcs are not timed.
proc ::zd::path::EnableArc {path instance cell pins pin outpin arcs} {
    set tied {}
    dict for {side net} $pins {
        if {[::zd::verilog::constant $net]} {
            dict set tied $side [string index $net end]
        }
    }
    set matches {}
    foreach arc $arcs {
        if {[catch {::zd::disable::side_levels [dict get $arc when]} levels]} {
            error "$path: instance '$instance' ($cell) enable arc $pin to $outpin: $levels"
        }
        set holds 1
        dict for {side level} $levels {
            if {![dict exists $tied $side] || [dict get $tied $side] != $level} {
                set holds 0
            }
        }
        if {$holds} {
            lappend matches $arc
        }
    }
    set levels [expr {[dict size $tied] ? [join [lmap {side level} $tied {format "%s=%s" $side $level}] {, }] : "no input"}]
    if {[llength $matches] != 1} {
        set whens [join [lmap arc $arcs {format '%s' [dict get $arc when]}] {, }]
        error "$path: instance '$instance' ($cell) has [llength $matches] enable arcs from $pin to $outpin whose when holds with $levels tied, not one (whens $whens)"
    }
    set arc [lindex $matches 0]
    if {[dict get $arc sense] ni {positive_unate negative_unate}} {
        error "$path: the enable arc $pin to $outpin of $cell when '[dict get $arc when]' is [dict get $arc sense], so the enabling edge is not defined"
    }
    if {[llength [dict get $arc edges]] != 1} {
        error "$path: the enable arc $pin to $outpin of $cell when '[dict get $arc when]' has tables for [expr {[llength [dict get $arc edges]] ? [join [dict get $arc edges] { and }] : "no edge"}], so the output edge of instance '$instance' is not defined"
    }
    return $arc
}

# Input edge at the switching pin that enables a three-state stage.
proc ::zd::path::enabling_edge {stage} {
    return [expr {[dict get $stage sense] eq "positive_unate" ? "rise" : "fall"}]
}

# Edge at each stage output for an input edge, up to the first enable stage
# that the edge disables: {edges instance}, the instance empty when the edge
# enables every such stage.
proc ::zd::path::Propagate {stages first} {
    set edge $first
    set result {}
    foreach stage $stages {
        if {[dict exists $stage enable]} {
            if {$edge ne [enabling_edge $stage]} {
                return [list $result [dict get $stage instance]]
            }
            set edge [dict get $stage enable edge]
        } elseif {[dict get $stage sense] eq "negative_unate"} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        lappend result $edge
    }
    return [list $result ""]
}

# Edge at each stage output for an input edge.
proc ::zd::path::edges {stages first} {
    lassign [Propagate $stages $first] result instance
    if {$instance ne ""} {
        set stage [lindex $stages [llength $result]]
        set edge [expr {[llength $result] ? [lindex $result end] : $first}]
        error "the $first input edge reaches [dict get $stage pin] of instance '$instance' ([dict get $stage cell]) as a $edge, which disables it, so that edge is not timed"
    }
    return $result
}

# Three-state stage that an input edge disables, or empty.
proc ::zd::path::disabled {stages first} {
    return [lindex [Propagate $stages $first] 1]
}

# Input edges that enable every three-state stage of the path.
proc ::zd::path::timed_edges {stages} {
    return [lmap edge {rise fall} {
        if {[disabled $stages $edge] ne ""} continue
        set edge
    }]
}

# SPICE DECK

proc ::zd::path::node {net} {
    switch -- $net {
        1'b1 {return vpwr}
        1'b0 {return vgnd}
    }
    return [string tolower $net]
}

proc ::zd::path::subckt_ports {path cellname} {
    set text [::zd::read_text $path netlist]
    foreach line [::zd::netlist::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cellname} {
            return [lrange $words 2 end]
        }
    }
    error "netlist '$path' has no subcircuit $cellname"
}

proc ::zd::path::netlist_file {cornername cellname} {
    return [file join $::zd::builddir netlist $cornername $cellname.sp]
}

# Instance lines of every cell of the design, in the port order of the
# corner's netlists.
proc ::zd::path::instance_lines {design cells cornername} {
    set seen {}
    dict for {instance item} [dict get $design instances] {
        foreach net [dict values [dict get $item pins]] {
            if {[::zd::verilog::constant $net]} {
                continue
            }
            set lower [node $net]
            if {$lower in {vpwr vgnd 0}} {
                error "net '$net' clashes with a supply node of the deck"
            }
            if {[dict exists $seen $lower] && [dict get $seen $lower] ne $net} {
                error "nets '[dict get $seen $lower]' and '$net' differ only in case"
            }
            dict set seen $lower $net
        }
    }
    set lines {}
    set includes {}
    dict for {instance item} [dict get $design instances] {
        set cell [dict get $item cell]
        set file [netlist_file $cornername $cell]
        if {".include $file" ni $includes} {
            lappend includes ".include $file"
        }
        set nodes {}
        foreach port [subckt_ports $file $cell] {
            switch -- [::zd::kit::supply_role $port] {
                primary_power - nwell {lappend nodes vpwr}
                primary_ground - pwell {lappend nodes vgnd}
                default {
                    if {[dict exists $item pins $port]} {
                        lappend nodes [node [dict get $item pins $port]]
                    } elseif {$port in [dict get $cells $cell outputs]} {
                        lappend nodes [string tolower "open_${instance}_$port"]
                    } else {
                        error "port $port of $cell has no connection on instance '$instance'"
                    }
                }
            }
        }
        lappend lines "X$instance [join $nodes] $cell"
    }
    return [list $includes $lines]
}

# AGED CORNERS

proc ::zd::path::devices_file {cornername cellname} {
    return "[file rootname [netlist_file $cornername $cellname]].devices.csv"
}

# Model of the inner instance Xd of every wrapped PMOS of an aged netlist,
# by device name.
proc ::zd::path::aged_models {path cellname} {
    set text [::zd::read_text $path netlist]
    if {[catch {::zd::netlist::numbered_lines $text} lines]} {
        error "$path $lines"
    }
    set inner {}
    set devices {}
    set subckt ""
    foreach item $lines {
        lassign $item number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set subckt [lindex $words 1]
            continue
        }
        if {$head eq ".ends"} {
            set subckt ""
            continue
        }
        if {$subckt eq "" || [string index $head 0] ne "x"} {
            continue
        }
        if {$subckt eq $cellname} {
            set masters [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            dict set devices [lindex $words 0] [lindex $masters end]
        } elseif {$head eq "xd"} {
            if {[llength $words] < 6} {
                error "$path line $number: the inner instance of $subckt has no model"
            }
            dict set inner $subckt [lindex $words 5]
        }
    }
    set models {}
    dict for {devicename master} $devices {
        if {[dict exists $inner $master]} {
            dict set models $devicename [dict get $inner $master]
        }
    }
    if {![llength $models]} {
        error "aged netlist $path wraps no device of $cellname"
    }
    return $models
}

# Targets and models of a cell at an aged corner: {targets models}. A cell
# that is not read is checked against its devices file and aged netlist
# alone, because check_path can run without read_netlist.
proc ::zd::path::aged_cell {corner cellname} {
    set cornername [dict get $corner name]
    set netlist [netlist_file $cornername $cellname]
    set path [devices_file $cornername $cellname]
    if {![file isfile $path]} {
        error "no per-device ageing file of $cellname at $cornername: $path does not exist"
    }
    set cell {}
    dict for {name item} $::zd::cells {
        if {[dict get $item libcell] eq $cellname} {
            set cell $item
        }
    }
    if {[llength $cell]} {
        set targets [::zd::aged::targets $cell $corner]
    } else {
        set targets [::zd::aged::read_devices $path]
        if {[dict get $targets corner] ne $cornername || [dict get $targets mission] ne [dict get $corner mission]} {
            error "per-device ageing file $path line 1: written for [dict get $targets corner] under [dict get $targets mission], not for $cornername under [dict get $corner mission]"
        }
    }
    set models [aged_models $netlist $cellname]
    foreach devicename [dict keys [dict get $targets devices]] {
        if {![dict exists $models $devicename]} {
            error "aged netlist $netlist does not wrap $devicename, which $path lists"
        }
    }
    foreach devicename [dict keys $models] {
        if {![dict exists $targets devices $devicename]} {
            error "per-device ageing file $path has no row for $devicename, which $netlist wraps"
        }
    }
    return [list $targets $models]
}

# Targets and models of every instance of the design: instance -> {targets models}.
proc ::zd::path::aged_instances {design corner} {
    set bycell {}
    set result {}
    dict for {instance item} [dict get $design instances] {
        set cellname [dict get $item cell]
        if {![dict exists $bycell $cellname]} {
            dict set bycell $cellname [aged_cell $corner $cellname]
        }
        dict set result $instance [dict get $bycell $cellname]
    }
    return $result
}

proc ::zd::path::readback_steps {instance models} {
    set lower [string tolower $instance]
    return [::zd::aged::readback_lines "delvto $lower" x$lower $models]
}

# Read-back of one instance against its targets, by the tolerance of the
# characterisation decks.
proc ::zd::path::check_readback {blocks instance targets} {
    set label "delvto [string tolower $instance]"
    if {![dict exists $blocks $label]} {
        error "ngspice output has no block '$label'"
    }
    if {[catch {::zd::aged::check_readback $blocks $targets {} $label} message]} {
        error "instance $instance: $message"
    }
}

proc ::zd::path::times {stages slew load {wire 0}} {
    namespace upvar ::zd::timing path_start_ns start_ns path_settle_ns settle_ns \
        path_settle_ns_per_stage settle_ns_per_stage settle_ns_per_pf settle_ns_per_pf
    set thresholds [::zd::char::thresholds]
    set rise [::zd::char::ramp_ns $slew $thresholds rise]
    set fall [::zd::char::ramp_ns $slew $thresholds fall]
    set capacitance [expr {$load + $wire * ([llength $stages] - 1)}]
    set window [expr {max($rise, $fall) + $settle_ns + $settle_ns_per_stage * [llength $stages] + $settle_ns_per_pf * $capacitance}]
    set t1 [expr {round(($start_ns + $window) * 1e4) / 1e4}]
    set t2 [expr {round(($t1 + $window) * 1e4) / 1e4}]
    set step [expr {min(0.002, max(0.0002, min($rise, $fall) / 100.0))}]
    return [dict create t0 $start_ns t1 $t1 t2 $t2 rise $rise fall $fall step $step]
}

# Nets between stages, which take the wire capacitance.
proc ::zd::path::inner_nets {stages} {
    return [lmap stage [lrange $stages 0 end-1] {dict get $stage net}]
}

# Deck of the timed input edges, the first at t0 and a second at t1. An
# enable stage's output is held by .ic at the rail it leaves, because while
# the stage is disabled the operating point leaves it floating.
proc ::zd::path::deck {design cells stages cornername slew load wire {readback {}}} {
    set corner [::zd::kit::corner $cornername]
    set vdd [dict get $corner vdd]
    set thresholds [::zd::char::thresholds]
    set times [times $stages $slew $load $wire]
    dict with times {}
    set innode [node [lindex [dict get $design inputs] 0]]
    set outnode [node [lindex [dict get $design outputs] 0]]
    lassign [instance_lines $design $cells $cornername] includes instances
    set edges [timed_edges $stages]
    if {![llength $edges]} {
        error "[dict get $design file]: neither input edge enables every three-state stage, so no edge is timed"
    }

    foreach edge {rise fall} {
        set inhalf($edge) [expr {[dict get $thresholds input_threshold_pct_$edge] * $vdd}]
        set outhalf($edge) [expr {[dict get $thresholds output_threshold_pct_$edge] * $vdd}]
        set rail($edge) [expr {$edge eq "rise" ? $vdd : 0}]
    }

    # input ramps and measures
    set level [expr {[lindex $edges 0] eq "rise" ? 0 : $vdd}]
    set pwl [list 0 $level]
    set measures {}
    foreach edge $edges start [list $t0 $t1] settle [list $t1 $t2] after [list "" "td=[Ns $t1] "] {
        if {$edge eq ""} {
            break
        }
        lappend pwl [Ns $start] $level [Ns [expr {$start + [set $edge]}]] $rail($edge)
        set level $rail($edge)
        set outedges [edges $stages $edge]
        lappend measures [format "meas tran delay_%s trig v(%s) val=%s %s%s=1 targ v(%s) val=%s %s%s=1" \
                $edge $innode $inhalf($edge) $after $edge $outnode $outhalf([lindex $outedges end]) $after [lindex $outedges end]] \
            "meas tran level_$edge find v($outnode) at=[Ns $settle]"
        set index 1
        foreach stage $stages outedge $outedges {
            lappend measures [format "meas tran stage_%s_%d trig v(%s) val=%s %s%s=1 targ v(%s) val=%s %s%s=1" \
                $edge $index $innode $inhalf($edge) $after $edge [node [dict get $stage net]] \
                $outhalf($outedge) $after $outedge]
            incr index
        }
        set stop $settle
    }

    # wires and enable outputs
    set wires {}
    if {$wire > 0} {
        foreach net [inner_nets $stages] {
            lappend wires "Cwire_[node $net] [node $net] 0 [format %.6gp $wire]"
        }
    }
    set initial {}
    foreach stage $stages {
        if {[dict exists $stage enable]} {
            set from [expr {[dict get $stage enable edge] eq "rise" ? 0 : $vdd}]
            lappend initial ".ic v([node [dict get $stage net]])=$from"
        }
    }

    return [::zd::spice::fill path.sp [dict create \
        DESIGN [dict get $design module] CORNER $cornername MODELS [::zd::kit::models] \
        PROCESS [dict get $corner process] INCLUDES [join $includes \n] TEMP [dict get $corner temp] \
        VDD $vdd INNODE $innode OUTNODE $outnode PWL [join $pwl] LOAD [format %.6gp $load] \
        WIRES [join $wires \n] INSTANCES [join $instances \n] INITIAL [join $initial \n] \
        STEP [Ns [expr {$step / 10.0}]] STOP [Ns [expr {$stop + 0.01}]] MAXSTEP [Ns $step] \
        MEASURES [join $measures \n] READBACK [join $readback \n]]]
}

# Simulated delays (ns) per timed input edge, with the output settled before
# the next edge.
proc ::zd::path::spice_delays {blocks stages cornername} {
    namespace upvar ::zd::timing settle_fraction settle_fraction
    set vdd [dict get [::zd::kit::corner $cornername] vdd]
    set result {}
    foreach edge [timed_edges $stages] {
        set final [lindex [edges $stages $edge] end]
        set level [expr {$final eq "rise" ? $vdd : 0.0}]
        set settled [::zd::spice::value $blocks path level_$edge]
        if {abs($settled - $level) > $settle_fraction * $vdd} {
            error [format "path output at %.4f V, not settled to %.2f V after the %s input edge" $settled $level $edge]
        }
        set arrivals {}
        for {set index 1} {$index <= [llength $stages]} {incr index} {
            lappend arrivals [expr {[::zd::spice::value $blocks path stage_${edge}_$index] * 1e9}]
        }
        set delay [expr {[::zd::spice::value $blocks path delay_$edge] * 1e9}]
        if {$delay <= 0} {
            error "simulated $edge path delay is $delay ns"
        }
        dict set result $edge [dict create arrival $delay stages $arrivals]
    }
    return $result
}

# COMPARISON

proc ::zd::path::relative_error {sta spice} {
    foreach value [list $sta $spice] {
        if {![string is double -strict $value]} {
            error "path delay '$value' is not a number"
        }
    }
    if {$spice <= 0} {
        error "simulated path delay $spice ns is not positive"
    }
    return [expr {($sta - $spice) / double($spice)}]
}

# Edge with the largest error magnitude: {edge error}.
proc ::zd::path::worst {errors} {
    set result {}
    dict for {edge value} $errors {
        if {![string is double -strict $value]} {
            error "error '$value' of the $edge edge is not a number"
        }
        if {![llength $result] || abs($value) > abs([lindex $result 1])} {
            set result [list $edge $value]
        }
    }
    if {![llength $result]} {
        error "no path errors to compare"
    }
    return $result
}

proc ::zd::path::within {error bound} {
    return [expr {abs($error) <= $bound}]
}

# CHECK

# OpenSTA, a positive slew and load, a wire capacitance of at least 0 and at
# least one corner, ahead of any run.
proc ::zd::path::require_inputs {command cornernames slew load {wire 0}} {
    set program $::zd::sta::program
    if {[auto_execok $program] eq ""} {
        error "OpenSTA ('$program') is not on PATH"
    }
    foreach {label value} [list slew $slew load $load] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$label must be a positive number, not '$value'"
        }
    }
    if {![string is double -strict $wire] || $wire < 0} {
        error "wire must be a number of at least 0, not '$wire'"
    }
    if {![llength $cornernames]} {
        error "$command needs at least one corner"
    }
}

proc ::zd::path::report_file {designname cornername} {
    return [file join $::zd::builddir reports path_${designname}_$cornername.txt]
}

proc ::zd::path::check {verilog cornernames slew load {wire 0}} {
    variable bound
    require_inputs check_path $cornernames $slew $load $wire
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set design [::zd::verilog::read_verilog $verilog]
    set designname [dict get $design module]

    # Liberty, stages, timed edges and ageing targets of every corner, ahead of any run
    set prepared {}
    foreach cornername $cornernames {
        set corner [::zd::kit::corner $cornername]
        set liberty [::zd::output::liberty_path $cornername]
        if {![file isfile $liberty]} {
            error "no Liberty for $cornername: $liberty does not exist"
        }
        set cells [liberty_cells $liberty]
        set stages [trace $design $cells]
        if {![llength [timed_edges $stages]]} {
            set blocked [lmap edge {rise fall} {format "the %s disables %s" $edge [disabled $stages $edge]}]
            error "$verilog: neither input edge enables every three-state stage ([join $blocked {, }]), so no edge is timed"
        }
        set first [dict get $cells [dict get [lindex $stages 0] cell]]
        set last [dict get $cells [dict get [lindex $stages end] cell]]
        if {![dict exists $first slews] || $slew < [lindex [dict get $first slews] 0] || $slew > [lindex [dict get $first slews] 1]} {
            error "slew $slew ns lies outside the tables of [dict get [lindex $stages 0] cell] in $liberty"
        }
        if {![dict exists $last loads] || $load < [lindex [dict get $last loads] 0] || $load > [lindex [dict get $last loads] 1]} {
            error "load $load pF lies outside the tables of [dict get [lindex $stages end] cell] in $liberty"
        }
        set aged {}
        if {[dict get $corner state] eq "aged"} {
            set aged [aged_instances $design $corner]
        }
        dict set prepared $cornername [dict create liberty $liberty cells $cells stages $stages aged $aged]
    }
    set pairs [ageing_pairs $cornernames]
    set ageingpath [file join $::zd::builddir reports path_ageing_$designname.txt]
    if {[llength $pairs]} {
        file delete -force $ageingpath
    }

    # STA and decks
    set jobs {}
    set plans {}
    dict for {cornername item} $prepared {
        dict with item {}
        set rundir [file join $::zd::builddir runs path $designname $cornername]
        set timed [::zd::sta::delays $design $stages $liberty $slew $load $rundir $wire]
        set tag "path $designname $cornername"
        set readback {}
        dict for {instance pair} $aged {
            lappend readback {*}[readback_steps $instance [lindex $pair 1]]
        }
        lappend jobs [dict create tag $tag dir [file join $rundir spice] transients 1 \
            deck [deck $design $cells $stages $cornername $slew $load $wire $readback]]
        lappend plans [list $cornername $tag $stages $timed $liberty $aged]
    }

    # simulation, one session per corner
    set results [::zd::spice::run_jobs $jobs check_path]

    set outcome {}
    set failures {}
    foreach plan $plans {
        lassign $plan cornername tag stages timed liberty aged
        set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
        dict for {instance pair} $aged {
            if {[catch {check_readback $blocks $instance [lindex $pair 0]} message]} {
                error "$tag: $message"
            }
        }
        set simulated [spice_delays $blocks $stages $cornername]
        set errors {}
        foreach edge [timed_edges $stages] {
            set sta [dict get $timed $edge arrival]
            set spice [dict get $simulated $edge arrival]
            dict set errors $edge [relative_error $sta $spice]
            puts [format "%s %s %s input: sta %s ns, spice %s ns, error %s%%" \
                $designname $cornername $edge [::zd::report::figure $sta 4] [::zd::report::figure $spice 4] \
                [::zd::report::figure [expr {100 * [dict get $errors $edge]}] 2 +]]
        }
        lassign [worst $errors] worstedge worsterror
        set pass [within $worsterror $bound]
        set verdict [format "%s %s: %s, worst |error| %s%% on the %s input edge, bound %g%%" \
            $designname $cornername [expr {$pass ? "pass" : "FAIL"}] [::zd::report::figure [expr {100 * abs($worsterror)}] 2] \
            $worstedge [expr {100 * $bound}]]
        puts $verdict
        WriteReport $cornername $design $stages $liberty $slew $load $wire $timed $simulated $errors $verdict
        if {!$pass} {
            lappend failures $verdict
        }
        dict set outcome $cornername [dict create errors $errors worst [list $worstedge $worsterror] \
            pass $pass sta $timed spice $simulated]
    }
    if {[llength $pairs]} {
        WriteAgeing $ageingpath $design $cornernames $pairs $outcome $slew $load $wire [llength $stages]
    }
    if {[llength $failures]} {
        error "path check failed:\n[join $failures \n]"
    }
    return $outcome
}

# AGEING CHANGE

# Aged corners of the list whose fresh corner, at the same process, supply
# and temperature, is also in the list: {aged fresh ...}.
proc ::zd::path::ageing_pairs {cornernames} {
    set pairs {}
    foreach cornername $cornernames {
        set corner [::zd::kit::corner $cornername]
        if {[dict get $corner state] ne "aged"} {
            continue
        }
        set fresh [::zd::kit::corner_label [dict replace $corner mission {}]]
        if {$fresh in $cornernames} {
            lappend pairs $cornername $fresh
        }
    }
    return $pairs
}

# Fresh-to-aged change of a path delay in STA and in ngspice, and the STA
# change less the ngspice one. Delays are in ns, the results in ps.
proc ::zd::path::ageing_change {sta_fresh sta_aged spice_fresh spice_aged} {
    foreach value [list $sta_fresh $sta_aged $spice_fresh $spice_aged] {
        if {![string is double -strict $value]} {
            error "path delay '$value' is not a number"
        }
    }
    set sta [expr {1000.0 * ($sta_aged - $sta_fresh)}]
    set spice [expr {1000.0 * ($spice_aged - $spice_fresh)}]
    return [dict create sta_ps $sta spice_ps $spice difference_ps [expr {$sta - $spice}]]
}

proc ::zd::path::conditions {slew load wire count} {
    return "input slew $slew ns, output load $load pF, wire $wire pF on each inner net, $count stages"
}

proc ::zd::path::command {file slew load wire cornernames} {
    return [list check_path $file -corner $cornernames -slew $slew -load $load -wire $wire]
}

# An edge that is timed at neither corner of a pair gets a row that says so.
proc ::zd::path::WriteAgeing {path design cornernames pairs outcome slew load wire count} {
    set file [dict get $design file]
    set lines [list "path ageing of [dict get $design module] ($file), aged corners against fresh" \
        "run: [::zd::report::run_label [command $file $slew $load $wire $cornernames]]" \
        [conditions $slew $load $wire $count] \
        "delays in ns, changes from fresh to aged and their difference (sta less spice) in ps" ""]
    set format "%-6s %10s %10s %12s %12s %11s %13s %11s"
    foreach {aged fresh} $pairs {
        lappend lines "$aged against $fresh" \
            [format $format input "sta fresh" "sta aged" "spice fresh" "spice aged" "sta change" "spice change" "difference"]
        foreach edge {rise fall} {
            set timed [lmap corner [list $fresh $aged] {dict exists $outcome $corner sta $edge}]
            if {$timed eq {0 0}} {
                lappend lines [format "%-6s %s" $edge "not timed"]
                continue
            }
            if {$timed ne {1 1}} {
                error "the $edge input edge is timed at [expr {[lindex $timed 0] ? $fresh : $aged}] only"
            }
            set delays [lmap {corner tool} [list $fresh sta $aged sta $fresh spice $aged spice] {
                dict get $outcome $corner $tool $edge arrival
            }]
            lassign $delays stafresh staaged spicefresh spiceaged
            set change [ageing_change $stafresh $staaged $spicefresh $spiceaged]
            lappend lines [format $format $edge {*}[lmap delay $delays {::zd::report::figure $delay 5}] \
                [::zd::report::figure [dict get $change sta_ps] 2 +] [::zd::report::figure [dict get $change spice_ps] 2 +] \
                [::zd::report::figure [dict get $change difference_ps] 2 +]]
        }
        lappend lines ""
    }
    ::zd::report::WriteLines $path [lrange $lines 0 end-1]
}

proc ::zd::path::WriteReport {cornername design stages liberty slew load wire timed simulated errors verdict} {
    set designname [dict get $design module]
    set file [dict get $design file]
    set lines [list "path check of $designname ($file) at $cornername" \
        "run: [::zd::report::run_label [command $file $slew $load $wire $cornername]]" \
        "Liberty: [::zd::report::relative $liberty]" \
        [conditions $slew $load $wire [llength $stages]] "" \
        [format "%-6s %12s %12s %10s" "input" "sta (ns)" "spice (ns)" "error (%)"]]
    foreach edge {rise fall} {
        if {![dict exists $errors $edge]} {
            lappend lines [format "%-6s not timed, disables %s" $edge [disabled $stages $edge]]
            continue
        }
        lappend lines [format "%-6s %12s %12s %10s" $edge [::zd::report::figure [dict get $timed $edge arrival] 5] \
            [::zd::report::figure [dict get $simulated $edge arrival] 5] [::zd::report::figure [expr {100 * [dict get $errors $edge]}] 2 +]]
    }
    lappend lines "" "arrival at each stage output (ns), sta / spice" \
        [format "%-10s %-6s %-18s %-18s" "instance" "pin" "rising input" "falling input"]
    set index 0
    foreach stage $stages {
        set arrivals {}
        foreach edge {rise fall} {
            foreach result [list $timed $simulated] {
                if {[dict exists $result $edge]} {
                    lappend arrivals [::zd::report::figure [lindex [dict get $result $edge stages] $index] 5]
                } else {
                    lappend arrivals -
                }
            }
        }
        lappend lines [format "%-10s %-6s %8s %8s  %8s %8s" [dict get $stage instance] [dict get $stage pin] {*}$arrivals]
        incr index
    }
    lappend lines "" $verdict
    ::zd::report::WriteLines [report_file $designname $cornername] $lines
}
