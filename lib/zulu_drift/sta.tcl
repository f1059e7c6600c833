package require json

namespace eval ::zd::sta {
    variable program sta
    variable time_tolerance 1e-5    ;# ns, arrivals have six decimals
    variable json_tolerance 5e-4    ;# relative, JSON arrivals have four significant digits
    variable scriptdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sta]
}

# SCRIPT AND RUN

# SDF holds the lines of check_sdf that write or read back an SDF after the
# constraints, and is empty for check_path. EDGES are the input edges that
# are reported, and WIRES maps inner nets to their capacitance in pF.
proc ::zd::sta::script {design liberty slew load {sdf ""} {edges {rise fall}} {wires {}}} {
    variable scriptdir
    set template [file join $scriptdir path.tcl]
    set lines [lmap {net capacitance} $wires {format "set_load %s \[get_nets %s\]" $capacitance $net}]
    return [::zd::spice::fill_file $template [dict create \
        LIBERTY [file normalize $liberty] VERILOG [file normalize [dict get $design file]] \
        TOP [dict get $design module] INPUT [lindex [dict get $design inputs] 0] \
        OUTPUT [lindex [dict get $design outputs] 0] SLEW $slew LOAD $load WIRES [join $lines \n] \
        SDF $sdf EDGES $edges] "template '$template'"]
}

proc ::zd::sta::run {script rundir} {
    variable program
    set executable [auto_execok $program]
    if {$executable eq ""} {
        error "OpenSTA ('$program') is not on PATH"
    }
    file mkdir $rundir
    set scriptfile [file join $rundir sta.tcl]
    set handle [open $scriptfile w]
    puts -nonewline $handle $script
    close $handle
    set failed [catch {exec {*}$executable -no_init -no_splash -exit $scriptfile 2>@1} output options]
    set log [file join $rundir sta.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$failed} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with status [lindex $code 2]" : "failed ($output)"}]
        set first [lsearch -inline -regexp [split $output \n] {(?i)^\s*(warning|error)\M}]
        error "OpenSTA $reason[expr {$first ne "" ? ": [string trim $first]" : ""}], see $log"
    }
    return $output
}

# STA delays of a design for each timed input edge: dict edge -> {arrival
# stages}. WIRE (pF) is set on every net between stages.
proc ::zd::sta::delays {design stages liberty slew load rundir {wire 0}} {
    set edges [::zd::path::timed_edges $stages]
    set wires {}
    if {$wire > 0} {
        foreach net [::zd::path::inner_nets $stages] {
            dict set wires $net $wire
        }
    }
    set output [run [script $design $liberty $slew $load "" $edges $wires] $rundir]
    return [parse $output [lindex [dict get $design inputs] 0] [lindex [dict get $design outputs] 0] $stages $edges]
}

# OUTPUT

# Paths of an OpenSTA run for each of EDGES: arrival (ns) and the arrival at
# each stage output. Each edge has the JSON of report_checks and the points
# that the script lists, and every other line fails.
proc ::zd::sta::parse {text input output stages {edges {rise fall}}} {
    if {[lsort $edges] ni {rise fall {fall rise}}} {
        error "'$edges' is not a list of distinct rise and fall edges"
    }
    set sections {}
    set order {}
    set current ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp -nocase {^\s*(warning|error)\M} $line]} {
            error "OpenSTA reported '[string trim $line]'"
        }
        if {[regexp {^ZD-PATH (.+)$} $line -> name]} {
            lappend order $name
            set current $name
            dict set sections $name ""
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {$current in {"" end}} {
            error "OpenSTA line outside a path report: '[string trim $line]'"
        }
        dict append sections $current $line\n
    }
    set expected [concat {*}[lmap edge $edges {list "$edge checks" "$edge points"}] end]
    if {$order ne $expected} {
        error "OpenSTA output holds the sections '[join $order {, }]', not the checks and points of [join $edges { and }] and the end, so it is truncated or garbled"
    }
    set result {}
    foreach edge $edges {
        set checks [Json [dict get $sections "$edge checks"] "OpenSTA $edge checks"]
        set points [Json [dict get $sections "$edge points"] "OpenSTA $edge points"]
        dict set result $edge [Path $edge $checks $points $input $output $stages]
    }
    return $result
}

# json2dict ignores text after the first value, so the text is validated too.
proc ::zd::sta::Json {text what} {
    if {[catch {::json::json2dict $text} value]} {
        error "$what are not JSON: $value"
    }
    if {![::json::validate $text]} {
        error "$what are not one JSON value"
    }
    return $value
}

proc ::zd::sta::Field {record key what} {
    if {[catch {dict exists $record $key} found] || !$found} {
        error "$what have no '$key'"
    }
    return [dict get $record $key]
}

proc ::zd::sta::Number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

proc ::zd::sta::Path {edge checks points input output stages} {
    variable time_tolerance
    variable json_tolerance
    set report "OpenSTA $edge checks"
    set listed "OpenSTA $edge points"
    set paths [Field $checks checks $report]
    if {[llength $paths] != 1} {
        error "$report hold [llength $paths] paths, not one"
    }
    set path [lindex $paths 0]
    foreach {key wanted} [list startpoint $input endpoint $output path_type max] {
        set value [Field $path $key $report]
        if {$value ne $wanted} {
            error "$report have the $key '$value', not '$wanted'"
        }
    }

    # expected points: pin, cell and edge from the input port to the output port
    set symbol(rise) "^"
    set symbol(fall) v
    set expected [list [list $input "" $symbol($edge)]]
    set inedge $edge
    foreach stage $stages outedge [::zd::path::edges $stages $edge] {
        set instance [dict get $stage instance]
        set cell [dict get $stage cell]
        lappend expected [list $instance/[dict get $stage pin] $cell $symbol($inedge)] \
            [list $instance/[dict get $stage outpin] $cell $symbol($outedge)]
        set inedge $outedge
    }
    lappend expected [list $output "" $symbol($inedge)]

    set rows [Field $path source_path $report]
    set pointlist [Field $points points $listed]
    foreach {what items} [list $report $rows $listed $pointlist] {
        if {[llength $items] != [llength $expected]} {
            error "$what have [llength $items] path rows, the path has [llength $expected]"
        }
    }
    set arrivals {}
    foreach row $rows point $pointlist want $expected {
        lassign $want pin cell mark
        set rowpin [Field $row pin $report]
        set rowcell [Field $row cell $report]
        if {$rowpin ne $pin || ($cell ne "" && $rowcell ne $cell)} {
            error "$report have the row '$rowpin ($rowcell)' where the path has '$pin[expr {$cell ne "" ? " ($cell)" : ""}]'"
        }
        set pointpin [Field $point pin $listed]
        set pointmark [Field $point edge $listed]
        if {$pointpin ne $pin || $pointmark ne $mark} {
            error "$listed have '$pointmark $pointpin' where the path has '$mark $pin'"
        }

        # report_checks gives seconds
        set seconds [Number [Field $row arrival $report] "$report arrival at $pin"]
        set arrival [Number [Field $point arrival $listed] "$listed arrival at $pin"]
        if {abs($seconds * 1e9 - $arrival) > $json_tolerance * abs($seconds * 1e9) + $time_tolerance} {
            error "$report have $seconds s at $pin where the points have $arrival ns"
        }
        lappend arrivals $arrival
    }
    if {abs([lindex $arrivals 0]) > $time_tolerance} {
        error "$listed launch at [lindex $arrivals 0] ns, not 0"
    }
    set arrival [Number [Field $points arrival $listed] "$listed arrival"]
    if {abs($arrival - [lindex $arrivals end]) > $time_tolerance} {
        error "$listed arrival $arrival ns differs from the last row at [lindex $arrivals end] ns"
    }

    # arrivals at the stage outputs, every second point after the input port
    set outputs [lmap {pinpoint outpoint} [lrange $arrivals 1 end-1] {set outpoint}]
    return [dict create arrival [expr {double($arrival)}] stages $outputs]
}
