namespace eval ::zd::discover {
    variable pull_ohms 100k
    variable rail_fraction 0.1
}

# OUTPUT LEVELS

# Level of an output from its pulled-up and pulled-down solves: 1 or 0 when
# it stays within 10% of a rail in both, z when it follows the pull.
proc ::zd::discover::classify {vup vdown vdd} {
    variable rail_fraction
    foreach value [list $vup $vdown $vdd] {
        if {![string is double -strict $value]} {
            error "output level '$value' is not a number"
        }
    }
    set high [expr {(1.0 - $rail_fraction) * $vdd}]
    set low [expr {$rail_fraction * $vdd}]
    if {$vup >= $high && $vdown >= $high} {
        return 1
    }
    if {$vup <= $low && $vdown <= $low} {
        return 0
    }
    if {$vup >= $high && $vdown <= $low} {
        return z
    }
    error [format "output sits at %.3f V pulled up and %.3f V pulled down, near no rail and not floating" $vup $vdown]
}

# VECTORS

# Vector index to a dict input -> 0/1; the first input is the most significant bit.
proc ::zd::discover::assignment {inputs index} {
    set count [llength $inputs]
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        dict set result [lindex $inputs $bit] [expr {($index >> ($count - 1 - $bit)) & 1}]
    }
    return $result
}

proc ::zd::discover::vector_name {inputs index} {
    set text ""
    dict for {input value} [assignment $inputs $index] {
        append text $value
    }
    return $text
}

proc ::zd::discover::condition {assignment} {
    set literals {}
    dict for {input value} $assignment {
        lappend literals [expr {$value ? $input : "!$input"}]
    }
    return [join $literals &]
}

# MINIMAL SUM OF PRODUCTS

# Quine-McCluskey primes, then the smallest cover (fewest terms, then fewest
# literals). Implicants are {value mask}; mask bits are free.
proc ::zd::discover::primes {count ones dontcares} {
    set current {}
    foreach minterm [lsort -integer -unique [concat $ones $dontcares]] {
        lappend current [list $minterm 0]
    }
    set primes {}
    while {[llength $current]} {
        set next {}
        set used {}
        set length [llength $current]
        for {set i 0} {$i < $length} {incr i} {
            lassign [lindex $current $i] value1 mask1
            for {set j [expr {$i + 1}]} {$j < $length} {incr j} {
                lassign [lindex $current $j] value2 mask2
                if {$mask1 != $mask2} {
                    continue
                }
                set difference [expr {$value1 ^ $value2}]
                if {$difference == 0 || ($difference & ($difference - 1)) != 0} {
                    continue
                }
                set merged [list [expr {$value1 & ~$difference}] [expr {$mask1 | $difference}]]
                if {$merged ni $next} {
                    lappend next $merged
                }
                dict set used $i 1
                dict set used $j 1
            }
        }
        for {set i 0} {$i < $length} {incr i} {
            if {![dict exists $used $i] && [lindex $current $i] ni $primes} {
                lappend primes [lindex $current $i]
            }
        }
        set current $next
    }
    return $primes
}

proc ::zd::discover::covers {implicant minterm} {
    lassign $implicant value mask
    return [expr {($minterm & ~$mask) == $value}]
}

proc ::zd::discover::literal_count {count implicant} {
    set mask [lindex $implicant 1]
    set free 0
    for {set bit 0} {$bit < $count} {incr bit} {
        incr free [expr {($mask >> $bit) & 1}]
    }
    return [expr {$count - $free}]
}

proc ::zd::discover::minimal_cover {count ones dontcares} {
    if {![llength $ones]} {
        return {}
    }
    set primes [primes $count $ones $dontcares]
    set best {}
    set bestcost {}
    Search $count $primes [lsort -integer -unique $ones] {} best bestcost
    return [lsort -command [list ::zd::discover::ImplicantOrder $count] $best]
}

proc ::zd::discover::Search {count primes remaining chosen bestVar costVar} {
    upvar 1 $bestVar best $costVar bestcost
    if {![llength $remaining]} {
        set literals 0
        foreach implicant $chosen {
            incr literals [literal_count $count $implicant]
        }
        set cost [list [llength $chosen] $literals]
        if {$bestcost eq "" || [lindex $cost 0] < [lindex $bestcost 0]
            || ([lindex $cost 0] == [lindex $bestcost 0] && [lindex $cost 1] < [lindex $bestcost 1])} {
            set best $chosen
            set bestcost $cost
        }
        return
    }
    if {$bestcost ne "" && [llength $chosen] + 1 > [lindex $bestcost 0]} {
        return
    }
    # branch on the first uncovered minterm
    set minterm [lindex $remaining 0]
    foreach implicant $primes {
        if {![covers $implicant $minterm]} {
            continue
        }
        set left {}
        foreach other $remaining {
            if {![covers $implicant $other]} {
                lappend left $other
            }
        }
        Search $count $primes $left [concat $chosen [list $implicant]] best bestcost
    }
}

proc ::zd::discover::ImplicantOrder {count a b} {
    set difference [expr {[literal_count $count $a] - [literal_count $count $b]}]
    if {$difference != 0} {
        return $difference
    }
    return [expr {[lindex $b 0] - [lindex $a 0]}]
}

proc ::zd::discover::sop {inputs ones dontcares} {
    set count [llength $inputs]
    set cover [minimal_cover $count $ones $dontcares]
    if {![llength $cover]} {
        return 0
    }
    set terms {}
    foreach implicant $cover {
        lassign $implicant value mask
        set literals {}
        for {set bit 0} {$bit < $count} {incr bit} {
            set weight [expr {1 << ($count - 1 - $bit)}]
            if {$mask & $weight} {
                continue
            }
            set input [lindex $inputs $bit]
            lappend literals [expr {($value & $weight) ? $input : "!$input"}]
        }
        if {![llength $literals]} {
            return 1
        }
        lappend terms [join $literals &]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms {) | (}])"
}

# ARCS

# Arcs of one output from its truth table (a list of 1, 0 or z per vector).
proc ::zd::discover::arcs_of {inputs output truth} {
    set count [llength $inputs]
    set arcs {}
    foreach input $inputs {
        set position [lsearch -exact $inputs $input]
        set weight [expr {1 << ($count - 1 - $position)}]
        set sides [lsearch -all -inline -not -exact $inputs $input]
        set found {}
        for {set index 0} {$index < (1 << $count)} {incr index} {
            if {$index & $weight} {
                continue
            }
            set low [lindex $truth $index]
            set high [lindex $truth [expr {$index | $weight}]]
            set side [assignment $inputs $index]
            dict unset side $input
            if {$low in {0 1} && $high in {0 1} && $low != $high} {
                set type combinational
                set sense [expr {$high == 1 ? "positive_unate" : "negative_unate"}]
                set final {}
            } elseif {$low eq "z" && $high in {0 1}} {
                set type three_state_enable
                set sense positive_unate
                set final $high
            } elseif {$high eq "z" && $low in {0 1}} {
                set type three_state_enable
                set sense negative_unate
                set final $low
            } else {
                continue
            }
            dict lappend found [list $type $sense] [list $side $final]
            if {$type eq "three_state_enable"} {
                set disable [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]
                dict lappend found [list three_state_disable $disable] [list $side $final]
            }
        }
        # an input with one sensitising side state over all its arcs needs no when
        set sidestates {}
        dict for {key states} $found {
            foreach state $states {
                dict set sidestates [lindex $state 0] 1
            }
        }
        set single [expr {[dict size $sidestates] == 1}]
        dict for {key states} $found {
            lassign $key type sense
            foreach state $states {
                lassign $state side final
                set when [expr {$single ? "" : [condition $side]}]
                lappend arcs [dict create pin $output related_pin $input timing_type $type \
                                  timing_sense $sense when $when side $side driven $final]
            }
        }
    }
    return $arcs
}

# DISCOVERY SESSION

proc ::zd::discover::top_node {port} {
    switch -- $port {
        VPWR - VPB {return vpwr}
        VGND - VNB {return vgnd}
    }
    return [string tolower $port]
}

proc ::zd::discover::net_probe {cell net} {
    if {$net in [dict get $cell ports]} {
        return "v([top_node $net])"
    }
    return "v(xdut.[string tolower $net])"
}

proc ::zd::discover::deck {cell vdd} {
    variable pull_ohms
    set inputs [::zd::netlist::ports_by_direction $cell input]
    set outputs [::zd::netlist::ports_by_direction $cell output]
    set sources {}
    foreach input $inputs {
        lappend sources "Vin_[string tolower $input] [top_node $input] 0 0"
    }
    set pulls {}
    foreach output $outputs {
        lappend pulls "Rpull_[string tolower $output] [top_node $output] pull $pull_ohms"
    }
    set nodes {}
    foreach port [dict get $cell ports] {
        lappend nodes [top_node $port]
    }
    set probes {}
    foreach net [dict get $cell nets] {
        set probe [net_probe $cell $net]
        if {$probe ni $probes} {
            lappend probes $probe
        }
    }
    set steps {}
    set count [llength $inputs]
    for {set index 0} {$index < (1 << $count)} {incr index} {
        dict for {input value} [assignment $inputs $index] {
            lappend steps "alter @vin_[string tolower $input]\[dc\] = [expr {$value * $vdd}]"
        }
        foreach {pull level} [list up $vdd down 0] {
            lappend steps "alter @vpull\[dc\] = $level" "op" \
                "echo ZD-MARK [vector_name $inputs $index] $pull" "print [join $probes { }]"
        }
    }
    return [::zd::spice::fill discover.sp [dict create \
        CELL [dict get $cell name] MODELS [::zd::kit::models] NETLIST [dict get $cell file] \
        VDD $vdd SOURCES [join $sources \n] PULLS [join $pulls \n] NODES [join $nodes] \
        LIBCELL [dict get $cell libcell] STEPS [join $steps \n]]]
}

# Truth table, function, three_state, arcs and the bias table from one session.
proc ::zd::discover::run {cell rundir} {
    set vdd 1.8
    set inputs [::zd::netlist::ports_by_direction $cell input]
    set outputs [::zd::netlist::ports_by_direction $cell output]
    set count [llength $inputs]
    set tag "[dict get $cell name] truth table"
    set results [::zd::spice::run_jobs [list [dict create tag $tag dir $rundir \
        deck [deck $cell $vdd] ops [expr {2 << $count}]]] discover_arcs]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
    return [analyse $cell $blocks $vdd]
}

proc ::zd::discover::analyse {cell blocks vdd} {
    set inputs [::zd::netlist::ports_by_direction $cell input]
    set outputs [::zd::netlist::ports_by_direction $cell output]
    set count [llength $inputs]
    set truth {}
    set bias {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector [vector_name $inputs $index]
        foreach pull {up down} {
            set label "$vector $pull"
            set levels {}
            foreach net [dict get $cell nets] {
                dict set levels $net [::zd::spice::value $blocks $label [net_probe $cell $net]]
            }
            dict for {devicename device} [dict get $cell devices] {
                foreach terminal {d g s b} {
                    dict set bias $vector $pull $devicename v$terminal \
                        [dict get $levels [dict get $device $terminal]]
                }
            }
            dict set bias $vector $pull nets $levels
        }
        foreach output $outputs {
            set vup [dict get $bias $vector up nets $output]
            set vdown [dict get $bias $vector down nets $output]
            if {[catch {classify $vup $vdown $vdd} level]} {
                error "[dict get $cell name] output $output at inputs [condition [assignment $inputs $index]]: $level"
            }
            dict lappend truth $output $level
        }
    }
    set functions {}
    set three_states {}
    set arcs {}
    foreach output $outputs {
        set ones {}
        set floats {}
        set driven {}
        set index 0
        foreach level [dict get $truth $output] {
            switch -- $level {
                1 {lappend ones $index; lappend driven $index}
                0 {lappend driven $index}
                z {lappend floats $index}
            }
            incr index
        }
        if {![llength $driven]} {
            error "[dict get $cell name] output $output is never driven: it floats at every input state"
        }
        set levels [lsort -unique [dict get $truth $output]]
        if {[llength $levels] == 1} {
            error "[dict get $cell name] output $output never toggles: it is $levels at every input state"
        }
        dict set functions $output [sop $inputs $ones $floats]
        if {[llength $floats]} {
            dict set three_states $output [sop $inputs $floats {}]
        }
        lappend arcs {*}[arcs_of $inputs $output [dict get $truth $output]]
    }
    foreach input $inputs {
        if {![llength [lmap arc $arcs {expr {[dict get $arc related_pin] eq $input ? 1 : [continue]}}]]} {
            error "[dict get $cell name] input $input changes no output at any state of the other inputs, so it has no arc"
        }
    }
    return [dict create inputs $inputs outputs $outputs truth $truth functions $functions \
                three_states $three_states arcs $arcs bias $bias vdd $vdd]
}

proc ::zd::discover::write_bias {cell discovery path} {
    set lines [list "vector,pull,device,type,vd,vg,vs,vb"]
    dict for {vector pulls} [dict get $discovery bias] {
        dict for {pull devices} $pulls {
            dict for {devicename levels} $devices {
                if {$devicename eq "nets"} {
                    continue
                }
                set type [dict get $cell devices $devicename type]
                lappend lines [join [list $vector $pull $devicename $type \
                    {*}[lmap terminal {vd vg vs vb} {format %.4f [dict get $levels $terminal]}]] ,]
            }
        }
    }
    ::zd::output::write $path "[join $lines \n]\n"
}

# NAMESAKE COMPARISON

# Truth of a Liberty condition (!, &, |, parentheses, 1 and 0) for an input
# assignment; an empty condition always holds.
proc ::zd::discover::holds {condition assignment} {
    if {[string trim $condition] eq ""} {
        return 1
    }
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $condition]} {
        error "condition '$condition' has characters outside !, &, |, parentheses and names"
    }
    set text $condition
    dict for {input value} $assignment {
        regsub -all "\\m${input}\\M" $text $value text
    }
    if {[regexp {[A-Za-z_]} $text]} {
        error "condition '$condition' names a pin outside [join [dict keys $assignment] {, }]"
    }
    return [expr [string map {& && | || ! !} $text] ? 1 : 0]
}

# Discovered arcs against the namesake's, one row per related_pin, sense and
# type: {pin related sense type kit ours covered note}. A namesake arc is
# covered when every side state that its when allows, and in which the input
# toggles the output, is the side state of one discovered arc.
proc ::zd::discover::compare_namesake {cell discovery namesakearcs} {
    set keys {}
    foreach arc [concat $namesakearcs [dict get $discovery arcs]] {
        set key [list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type]]
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    set rows {}
    foreach key $keys {
        lassign $key pin related sense type
        set kit {}
        set ours {}
        foreach arc $namesakearcs {
            if {[list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type]] eq $key} {
                lappend kit $arc
            }
        }
        foreach arc [dict get $discovery arcs] {
            if {[list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type]] eq $key} {
                lappend ours $arc
            }
        }
        set sides [lmap arc $ours {dict get $arc side}]
        set covered 1
        foreach arc $kit {
            foreach side [sensitising_sides $discovery $pin $related $sense $type] {
                set assignment $side
                dict set assignment $related 0
                if {[holds [dict get $arc when] $assignment] && $side ni $sides} {
                    set covered 0
                }
            }
        }
        if {![llength $kit]} {
            set note "no namesake arc of this pin, sense and type"
        } elseif {![llength $ours]} {
            set note "not discovered"
        } elseif {[llength $ours] > [llength $kit]} {
            set note "split by side state, one arc with its when for each"
        } elseif {[llength [lsearch -all -inline -not [lmap arc $ours {dict get $arc when}] ""]]
                  && ![llength [lsearch -all -inline -not [lmap arc $kit {dict get $arc when}] ""]]} {
            set note "same count, ours with its side state as when"
        } else {
            set note "same count"
        }
        lappend rows [list $pin $related $sense $type [llength $kit] [llength $ours] $covered $note]
    }
    return $rows
}

# Side states (dicts without the related input) in which toggling RELATED
# gives an arc of this sense and type, from the truth table.
proc ::zd::discover::sensitising_sides {discovery pin related sense type} {
    set result {}
    foreach arc [arcs_of [dict get $discovery inputs] $pin [dict get $discovery truth $pin]] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc timing_sense] eq $sense
            && [dict get $arc timing_type] eq $type} {
            lappend result [dict get $arc side]
        }
    }
    return $result
}
