namespace eval ::zd::mis {
    variable span_ns 0.3            ;# skews from -span to +span
    variable coarse_ns 0.02
    variable fine_ns 0.005
    variable fine_span_ns 0.05      ;# the fine step within this of zero skew
    variable window_fraction 0.05
    variable results {}             ;# corner -> cell -> sweep result of this run
    namespace import ::zd::timing::Ns
}

# SKEWS

# Skews of the sweep (ns), every coarse step over the span and every fine
# step near zero, each once and in order.
proc ::zd::mis::skews {} {
    variable span_ns
    variable coarse_ns
    variable fine_ns
    variable fine_span_ns
    set steps {}
    set coarse [expr {round($span_ns / $coarse_ns)}]
    for {set i -$coarse} {$i <= $coarse} {incr i} {
        dict set steps [expr {round($i * $coarse_ns / $fine_ns)}] 1
    }
    set fine [expr {round($fine_span_ns / $fine_ns)}]
    for {set i -$fine} {$i <= $fine} {incr i} {
        dict set steps $i 1
    }
    return [lmap step [lsort -integer [dict keys $steps]] {
        expr {double([format %.6g [expr {$step * $fine_ns}]])}
    }]
}

# PAIR

# How a pair of inputs of a discovered cell switches together: the output,
# the side inputs at the levels that let both inputs move it, the level at
# which each input leaves the other in control, and for each output edge its
# input edge, whether it is the series edge (the output moves once both have
# switched) or the parallel one (it moves on the first), and its window in
# the transient.
proc ::zd::mis::plan {cellname reference partner} {
    if {![dict exists $::zd::discovered $cellname]} {
        error "cell $cellname is not discovered (discover_arcs $cellname first)"
    }
    set discovery [dict get $::zd::discovered $cellname]
    set inputs [dict get $discovery inputs]
    foreach pin [list $reference $partner] {
        if {$pin ni $inputs} {
            error "$cellname has no input $pin (inputs: [join $inputs {, }])"
        }
    }
    if {$reference eq $partner} {
        error "the pair of $cellname names $reference twice"
    }
    set outputs [dict get $discovery outputs]
    if {[llength $outputs] != 1} {
        error "$cellname has [llength $outputs] outputs, and a pair is swept on a cell of one"
    }
    set output [lindex $outputs 0]
    if {[dict exists $discovery three_states $output]} {
        error "$cellname drives $output three-state, and a pair is swept on a driven output only"
    }
    set truth [dict get $discovery truth $output]
    set others [lsearch -all -inline -not -regexp $inputs "^($reference|$partner)\$"]

    # side levels under which the pair forms a two-input gate
    set found {}
    for {set index 0} {$index < (1 << [llength $others])} {incr index} {
        set side [::zd::discover::assignment $others $index]
        set values {}
        foreach levels {{0 0} {0 1} {1 0} {1 1}} {
            lassign $levels r p
            set state [dict merge $side [dict create $reference $r $partner $p]]
            set vector [lmap input $inputs {dict get $state $input}]
            lappend values [lindex $truth [expr "0b[join $vector {}]"]]
        }
        # one value differs from the other three at both low or both high
        lassign $values v00 v01 v10 v11
        if {$v00 == $v01 && $v01 == $v10 && $v10 != $v11} {
            lappend found [list $side 1 [expr {$v00 ? "fall" : "rise"}]]
        } elseif {$v01 == $v10 && $v10 == $v11 && $v00 != $v11} {
            lappend found [list $side 0 [expr {$v00 ? "fall" : "rise"}]]
        }
    }
    if {![llength $found]} {
        error "no level of the side inputs of $cellname ([join $others {, }]) lets both $reference and $partner switch $output, so the side inputs cannot be held non-controlling"
    }
    if {[llength $found] > 1} {
        error "[llength $found] side states of $cellname let both $reference and $partner switch $output, and the sweep takes one"
    }
    lassign [lindex $found 0] side seriesup firstedge
    set other [expr {$firstedge eq "rise" ? "fall" : "rise"}]

    # the first transient edge takes both inputs from low to high
    set edges [dict create \
        $firstedge [dict create input rise kind [expr {$seriesup ? "series" : "parallel"}] window 1] \
        $other [dict create input fall kind [expr {$seriesup ? "parallel" : "series"}] window 2]]
    return [dict create cell $cellname output $output reference $reference partner $partner \
                side $side holding [expr {$seriesup ? 1 : 0}] edges $edges]
}

# The input whose delay an edge is measured from at SKEW: the later one on
# the series edge, the earlier one on the parallel edge. At zero skew both
# cross together, and the reference is named.
proc ::zd::mis::measured {plan edge skew} {
    set kind [dict get $plan edges $edge kind]
    if {$skew == 0} {
        return [dict get $plan reference]
    }
    set partnerlater [expr {$skew > 0}]
    if {($kind eq "series") == $partnerlater} {
        return [dict get $plan partner]
    }
    return [dict get $plan reference]
}

# Delay (ns) from PIN, given the output crossing after the reference's
# crossing at SKEW.
proc ::zd::mis::delay_from {plan pin afterreference skew} {
    if {$pin eq [dict get $plan reference]} {
        return $afterreference
    }
    if {$pin eq [dict get $plan partner]} {
        return [expr {$afterreference - $skew}]
    }
    error "$pin is neither input of the pair [dict get $plan reference] and [dict get $plan partner]"
}

# DECK

# Edge times of one point (ns): each input's ramp starts at its offset into
# each window, so that the partner crosses SKEW after the reference.
proc ::zd::mis::point_times {slew load skew thresholds} {
    namespace upvar ::zd::timing arc_start_ns start_ns arc_settle_ns settle_ns settle_ns_per_pf settle_ns_per_pf
    set ramp [::zd::char::ramp_ns $slew $thresholds rise]
    set window [expr {$ramp + abs($skew) + $settle_ns + $settle_ns_per_pf * $load}]
    set t0 $start_ns
    set t1 [expr {round(($t0 + $window) * 1e4) / 1e4}]
    set t2 [expr {round(($t1 + $window) * 1e4) / 1e4}]
    set step [expr {min(0.002, max(0.0002, $ramp / 100.0))}]
    return [dict create ramp $ramp t0 $t0 t1 $t1 t2 $t2 step $step \
                reference [expr {max(0.0, -$skew)}] partner [expr {max(0.0, $skew)}]]
}

# Crossing time of an input ramp that starts at BEGIN, on EDGE.
proc ::zd::mis::crossing {begin ramp thresholds edge} {
    set share [expr {[dict get $thresholds input_threshold_pct_$edge]}]
    if {$edge eq "fall"} {
        set share [expr {1.0 - $share}]
    }
    return [expr {$begin + $share * $ramp}]
}

# NETLIST and SUBCKT, where given, put another netlist of the cell in place
# of the corner's (a study netlist of one engine).
proc ::zd::mis::deck {cell corner plan slew points {netlist ""} {subckt ""}} {
    if {$netlist eq ""} {
        set netlist [::zd::char::netlist_path $cell $corner]
    }
    if {$subckt eq ""} {
        set subckt [dict get $cell libcell]
    }
    set thresholds [::zd::char::thresholds]
    set vdd [dict get $corner vdd]
    set output [dict get $plan output]
    set outnode [::zd::discover::top_node $output]
    set sources {}
    foreach role {reference partner} {
        lappend sources "V$role [::zd::discover::top_node [dict get $plan $role]] 0 pwl(0 0 1n 0)"
    }
    dict for {side value} [dict get $plan side] {
        lappend sources "Vside_[string tolower $side] [::zd::discover::top_node $side] 0 [expr {$value * $vdd}]"
    }
    set nodes [lmap port [dict get $cell ports] {::zd::discover::top_node $port}]
    set steps {}
    set index 0
    foreach point $points {
        lassign $point skew load
        set times [point_times $slew $load $skew $thresholds]
        dict with times {}
        lappend steps "alter cload = [expr {$load * 1e-12}]" "echo ZD-MARK p$index"
        foreach role {reference partner} {
            set offset [dict get $times $role]
            set pwl [list 0 0 [Ns [expr {$t0 + $offset}]] 0 [Ns [expr {$t0 + $offset + $ramp}]] $vdd \
                         [Ns [expr {$t1 + $offset}]] $vdd [Ns [expr {$t1 + $offset + $ramp}]] 0]
            lappend steps "alter @v$role\[pwl\] = \[ [join $pwl] \]"
        }
        lappend steps "tran [Ns [expr {$step / 10.0}]] [Ns [expr {$t2 + 0.01}]] 0 [Ns $step]"
        dict for {edge item} [dict get $plan edges] {
            set number [dict get $item window]
            set level [expr {[dict get $thresholds output_threshold_pct_$edge] * $vdd}]
            set td [expr {$number == 2 ? "td=[Ns $t1] " : ""}]
            lappend steps "meas tran y$number when v($outnode)=[format %.6g $level] $td$edge=1"
        }
        lappend steps "meas tran v1 find v($outnode) at=[Ns $t1]" "meas tran v2 find v($outnode) at=[Ns $t2]"
        incr index
    }
    return [::zd::spice::fill mis.sp [dict create \
        CELL [dict get $cell name] PAIR "[dict get $plan reference] [dict get $plan partner]" \
        CORNER [dict get $corner name] MODELS [::zd::kit::models] PROCESS [dict get $corner process] \
        NETLIST $netlist TEMP [dict get $corner temp] VDD $vdd \
        SOURCES [join $sources \n] NODES [join $nodes] LIBCELL $subckt OUTNODE $outnode \
        STEPS [join [concat $steps [::zd::aged::readback_steps $cell $corner]] \n]]]
}

# Output crossing after the reference's crossing (ns) per point and output
# edge: a list of dicts with skew, load and one entry an edge. An output that
# has not settled to its rail before the next edge fails.
proc ::zd::mis::figures {blocks plan corner slew points} {
    namespace upvar ::zd::timing settle_fraction settle_fraction
    set thresholds [::zd::char::thresholds]
    set vdd [dict get $corner vdd]
    set result {}
    set index 0
    foreach point $points {
        lassign $point skew load
        set times [point_times $slew $load $skew $thresholds]
        set get [list ::zd::spice::value $blocks p$index]
        set record [dict create skew $skew load $load]
        dict for {edge item} [dict get $plan edges] {
            set number [dict get $item window]
            set level [expr {$edge eq "rise" ? $vdd : 0.0}]
            set settled [{*}$get v$number]
            if {abs($settled - $level) > $settle_fraction * $vdd} {
                error [format "output at %.4f V, not settled to %.2f V at the end of window %d of point %d (skew %g ns, load %g pF)" \
                    $settled $level $number $index $skew $load]
            }
            set begin [expr {[dict get $times t[expr {$number - 1}]] + [dict get $times reference]}]
            set crossing [crossing $begin [dict get $times ramp] $thresholds [dict get $item input]]
            dict set record $edge [expr {([{*}$get y$number] * 1e9) - $crossing}]
        }
        lappend result $record
        incr index
    }
    return $result
}

# SINGLE-INPUT DELAYS

# The characterised arc from PIN to the output with the partner holding the
# level that leaves PIN in control and the side inputs at the sweep's levels.
proc ::zd::mis::single_arc {result plan pin} {
    set other [expr {$pin eq [dict get $plan reference] ? [dict get $plan partner] : [dict get $plan reference]}]
    set side [dict merge [dict get $plan side] [dict create $other [dict get $plan holding]]]
    foreach arc [dict get $result arcs] {
        if {[dict get $arc related_pin] eq $pin && [dict get $arc pin] eq [dict get $plan output]
            && [dict get $arc timing_type] eq "combinational" && [lsort -stride 2 $side] eq [lsort -stride 2 [dict get $arc side]]} {
            return $arc
        }
    }
    error "[dict get $result cell] at [dict get $result corner] has no characterised arc from $pin to [dict get $plan output] with [::zd::discover::condition $side]"
}

# Single-input delays (ns) of both inputs at SLEW and each load, from the
# corner's tables: pin -> edge -> list by load.
proc ::zd::mis::single_delays {result plan slew loads} {
    set grid [dict get $result grid]
    set delays {}
    foreach pin [list [dict get $plan reference] [dict get $plan partner]] {
        set arc [single_arc $result $plan $pin]
        foreach edge [dict keys [dict get $plan edges]] {
            dict set delays $pin $edge [lmap load $loads {
                ::zd::table::bilinear [dict get $grid slews] [dict get $grid loads] \
                    [dict get $arc tables cell_$edge] $slew $load
            }]
        }
    }
    return $delays
}

# Slew and loads of a cell's sweep: the namesake's middle slew, and every
# load of the grid it is characterised on. With the smallest, middle and
# largest load alone, the ratio read between 8.6 fF and 146 fF missed direct
# runs by up to 9.4% on nand3_1's parallel edge (check_mis, seed 19). The
# grid's loads were refined on the single-input tables.
proc ::zd::mis::slew_loads {cell result} {
    set namesake [::zd::char::namesake_grid $cell]
    set slews [dict get $namesake slews]
    return [list [lindex $slews [expr {[llength $slews] / 2}]] [dict get $result grid loads]]
}

# Indices of the loads whose windows are reported: the smallest, the middle
# and the largest.
proc ::zd::mis::window_loads {loads} {
    set count [llength $loads]
    return [lsort -integer -unique [list 0 [expr {$count / 2}] [expr {$count - 1}]]]
}

# SWEEP

proc ::zd::mis::result_path {cornername cellname} {
    return [file join $::zd::builddir mis $cornername $cellname.dict]
}

# One session per cell and corner: every skew at every load, both edges in
# one transient. The result holds, per output edge, the output crossing after
# the reference's crossing (rows by skew, columns by load) and the single-input
# delays of both inputs.
proc ::zd::mis::sweep {cellname reference partner cornernames} {
    set cell [dict get $::zd::cells $cellname]
    set plan [plan $cellname $reference $partner]
    set skews [skews]
    set jobs {}
    set inputs {}
    foreach cornername $cornernames {
        set corner [::zd::kit::corner $cornername]
        set result [::zd::report::Characterised $cornername $cellname]
        if {$result eq ""} {
            error "$cellname has no characterisation at $cornername, whose single-input delays the sweep is taken against (char_cell $cellname -corner $cornername first)"
        }
        lassign [slew_loads $cell $result] slew loads
        set single [single_delays $result $plan $slew $loads]
        set targets {}
        if {[dict get $corner state] eq "aged"} {
            set targets [::zd::aged::targets $cell $corner]
        }
        set points {}
        foreach skew $skews {
            foreach load $loads {
                lappend points [list $skew $load]
            }
        }
        set tag "skew $cornername $cellname $reference $partner"
        lappend jobs [dict create tag $tag dir [file join $::zd::builddir runs mis $cornername $cellname] \
            transients [llength $points] deck [deck $cell $corner $plan $slew $points]]
        dict set inputs $cornername [list $tag $slew $loads $single $points $targets]
    }
    set results [::zd::spice::run_jobs $jobs sweep_skew]

    set failures {}
    set swept {}
    dict for {cornername input} $inputs {
        lassign $input tag slew loads single points targets
        set corner [::zd::kit::corner $cornername]
        if {[catch {
            set blocks [::zd::aged::session_blocks $results $tag $targets]
            set figures [figures $blocks $plan $corner $slew $points]
        } message]} {
            lappend failures "$tag: $message"
            continue
        }
        set bypoint {}
        foreach record $figures {
            dict set bypoint [list [dict get $record skew] [dict get $record load]] $record
        }
        set edges {}
        dict for {edge item} [dict get $plan edges] {
            set rows {}
            foreach skew $skews {
                lappend rows [lmap load $loads {dict get $bypoint [list $skew $load] $edge}]
            }
            dict set edges $edge [dict merge $item [dict create after $rows]]
        }
        set result [dict create cell $cellname corner $cornername reference $reference partner $partner \
            output [dict get $plan output] side [dict get $plan side] holding [dict get $plan holding] \
            slew $slew loads $loads skews $skews edges $edges single $single]
        ::zd::output::write [result_path $cornername $cellname] "$result\n" $cornername
        dict set ::zd::mis::results $cornername $cellname $result
        dict set swept $cornername $result
    }
    if {[llength $failures]} {
        error "skew sweep failed:\n[join $failures \n]"
    }
    return $swept
}

# A sweep result of this run, or from disk; empty when there is none.
proc ::zd::mis::result {cornername cellname} {
    variable results
    if {[dict exists $results $cornername $cellname]} {
        return [dict get $results $cornername $cellname]
    }
    set path [result_path $cornername $cellname]
    if {![file isfile $path]} {
        return {}
    }
    return [load $path]
}

# A sweep result file, checked whole: its fields, skews, loads, every edge's
# rows and both inputs' single-input delays.
proc ::zd::mis::load {path} {
    set text [::zd::read_text $path "skew sweep result"]
    set fields {cell corner reference partner output side holding slew loads skews edges single}
    if {[catch {dict size $text}]} {
        error "skew sweep result '$path' is garbled"
    }
    foreach field $fields {
        if {![dict exists $text $field]} {
            error "skew sweep result '$path' is garbled: it has no $field"
        }
    }
    set skews [dict get $text skews]
    set loads [dict get $text loads]
    foreach value [concat $skews $loads [dict get $text slew]] {
        if {![string is double -strict $value]} {
            error "skew sweep result '$path': '$value' is not a number"
        }
    }
    if {[dict size [dict get $text edges]] != 2} {
        error "skew sweep result '$path' holds [dict size [dict get $text edges]] output edges, not two"
    }
    dict for {edge item} [dict get $text edges] {
        foreach field {input kind window after} {
            if {![dict exists $item $field]} {
                error "skew sweep result '$path': the $edge edge has no $field"
            }
        }
        if {[dict get $item kind] ni {series parallel}} {
            error "skew sweep result '$path': the $edge edge is of kind '[dict get $item kind]'"
        }
        if {[llength [dict get $item after]] != [llength $skews]} {
            error "skew sweep result '$path': the $edge rows do not cover its [llength $skews] skews"
        }
        foreach row [dict get $item after] {
            if {[llength $row] != [llength $loads]} {
                error "skew sweep result '$path': a $edge row holds [llength $row] values for [llength $loads] loads"
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "skew sweep result '$path': $edge value '$value' is not a number"
                }
            }
        }
        foreach pin [list [dict get $text reference] [dict get $text partner]] {
            if {![dict exists $text single $pin $edge] || [llength [dict get $text single $pin $edge]] != [llength $loads]} {
                error "skew sweep result '$path': the single-input $edge delays of $pin do not cover its [llength $loads] loads"
            }
        }
    }
    return $text
}

# CURVES AND WINDOWS

# Delay (ns) of one output edge at one load against skew, from the later
# input on the series edge and the earlier on the parallel edge: a list of
# {skew delay pin}.
proc ::zd::mis::curve {result edge loadindex} {
    set plan [dict create reference [dict get $result reference] partner [dict get $result partner] \
                  edges [dict get $result edges]]
    set curve {}
    foreach skew [dict get $result skews] row [dict get $result edges $edge after] {
        set pin [measured $plan $edge $skew]
        lappend curve [list $skew [delay_from $plan $pin [lindex $row $loadindex] $skew] $pin]
    }
    return $curve
}

# Skew window of a curve: the skews over which the delay differs by more than
# window_fraction from the delay at the sweep's end on the same side; at zero
# skew the larger of both sides counts. Each edge lies where the difference
# crosses the fraction, by linear interpolation from the next point outward.
# Returns a dict: left, right (ns, empty where no point differs), open_left,
# open_right, and the end delays.
proc ::zd::mis::window {curve} {
    variable window_fraction
    if {[llength $curve] < 3} {
        error "a skew curve needs three points, has [llength $curve]"
    }
    set skews {}
    set delays {}
    foreach point $curve {
        lassign $point skew delay
        foreach value [list $skew $delay] {
            if {![string is double -strict $value]} {
                error "skew curve value '$value' is not a number"
            }
        }
        lappend skews $skew
        lappend delays $delay
    }
    set left [lindex $delays 0]
    set right [lindex $delays end]
    foreach end [list $left $right] {
        if {$end <= 0} {
            error "the delay at an end of the sweep is $end ns, not positive"
        }
    }
    set differences [lmap skew $skews delay $delays {
        set low [expr {abs($delay - $left) / $left}]
        set high [expr {abs($delay - $right) / $right}]
        expr {$skew < 0 ? $low : ($skew > 0 ? $high : max($low, $high))}
    }]
    set first -1
    set last -1
    set index 0
    foreach difference $differences {
        if {$difference > $window_fraction} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    set result [dict create left {} right {} open_left 0 open_right 0 end_left $left end_right $right]
    if {$first < 0} {
        return $result
    }
    dict set result left [Edge $skews $delays $first [expr {$first - 1}] $left $right]
    dict set result right [Edge $skews $delays $last [expr {$last + 1}] $left $right]
    dict set result open_left [expr {$first == 1}]
    dict set result open_right [expr {$last == [llength $skews] - 2}]
    return $result
}

# Skew at which the difference from the end delay of INSIDE's side crosses
# the fraction, between the point INSIDE (past it) and OUTSIDE (within it).
proc ::zd::mis::Edge {skews delays inside outside left right} {
    variable window_fraction
    set skew [lindex $skews $inside]
    set end [expr {$skew < 0 ? $left : $right}]
    if {$skew == 0} {
        set end [expr {abs([lindex $delays $inside] - $left) / $left >= abs([lindex $delays $inside] - $right) / $right ? $left : $right}]
    }
    set past [expr {abs([lindex $delays $inside] - $end) / $end}]
    set within [expr {abs([lindex $delays $outside] - $end) / $end}]
    set share [expr {$past == $within ? 1.0 : ($window_fraction - $within) / ($past - $within)}]
    set share [expr {min(1.0, max(0.0, $share))}]
    set outer [lindex $skews $outside]
    return [expr {$outer + $share * ($skew - $outer)}]
}
