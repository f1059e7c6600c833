namespace eval ::zd::commands {}

proc ::zd::commands::options {arguments allowed} {
    set result {}
    set positional {}
    while {[llength $arguments]} {
        set word [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
        if {[string index $word 0] ne "-"} {
            lappend positional $word
            continue
        }
        set key [string range $word 1 end]
        if {![dict exists $allowed $key]} {
            error "unknown option '$word' (allowed: [join [lmap k [dict keys $allowed] {string cat - $k}] {, }])"
        }
        if {[dict get $allowed $key] eq "flag"} {
            dict set result $key 1
            continue
        }
        if {![llength $arguments]} {
            error "option '$word' needs a value"
        }
        dict set result $key [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
    }
    dict for {key kind} $allowed {
        if {![dict exists $result $key]} {
            dict set result $key [expr {$kind eq "flag" ? 0 : $kind}]
        }
    }
    return [list $positional $result]
}

# USER COMMANDS

proc use_kit {kitname} {
    return [::zd::kit::use $kitname]
}

proc set_workers {count} {
    ::zd::spice::set_workers $count
}

proc set_build_dir {path} {
    set ::zd::builddir [file normalize $path]
}

proc read_netlist {path} {
    ::zd::kit::require
    set cellname [file rootname [file tail $path]]
    set cell [::zd::netlist::read $path $cellname]
    dict set ::zd::cells $cellname $cell
    return $cellname
}

proc discover_arcs {cellname} {
    if {![dict exists $::zd::cells $cellname]} {
        error "read_netlist must read $cellname before discover_arcs"
    }
    set cell [dict get $::zd::cells $cellname]
    set rundir [file join $::zd::builddir runs discover $cellname]
    set discovery [::zd::discover::run $cell $rundir]
    ::zd::discover::write_bias $cell $discovery [file join $::zd::builddir discover $cellname bias.csv]
    dict set ::zd::discovered $cellname $discovery
    return [llength [dict get $discovery arcs]]
}

# char_cell CELLS -corner CORNERS ?-grid committed|namesake? ?-midpoints?
proc char_cell {args} {
    lassign [::zd::commands::options $args {corner {} grid committed midpoints flag}] positional options
    set cellnames [concat {*}$positional]
    set cornernames [dict get $options corner]
    if {![llength $cellnames] || ![llength $cornernames]} {
        error "usage: char_cell CELLS -corner CORNERS ?-grid committed|namesake? ?-midpoints?"
    }
    set grids {}
    foreach cellname $cellnames {
        if {![dict exists $::zd::cells $cellname]} {
            error "read_netlist must read $cellname before char_cell"
        }
        switch -- [dict get $options grid] {
            committed {dict set grids $cellname [::zd::char::read_grid [::zd::char::grid_file $cellname]]}
            namesake {dict set grids $cellname [::zd::char::namesake_grid [dict get $::zd::cells $cellname]]}
            default {error "-grid is committed or namesake, not '[dict get $options grid]'"}
        }
    }
    set collected [::zd::char::run $cellnames $cornernames $grids [dict get $options midpoints]]
    foreach cornername $cornernames {
        foreach cellname $cellnames {
            set result [::zd::char::assemble $cellname $cornername [dict get $grids $cellname] \
                            [dict get $collected "$cornername $cellname"]]
            ::zd::char::save $result
            dict set ::zd::characterised $cornername $cellname $result
        }
    }
    return [llength $cellnames]
}

# Grid refinement of the main job: midpoints against bilinear
# interpolation, at most two passes and 13 points an axis unless -points
# gives another limit.
# refine_grid CELLS -corner CORNERS ?-points N?
proc refine_grid {args} {
    lassign [::zd::commands::options $args [dict create corner {} points $::zd::table::axis_limit]] positional options
    set cellnames [concat {*}$positional]
    set cornernames [dict get $options corner]
    set limit [dict get $options points]
    if {![llength $cellnames] || ![llength $cornernames]} {
        error "usage: refine_grid CELLS -corner CORNERS ?-points N?"
    }
    if {![string is integer -strict $limit] || $limit < 2} {
        error "refine_grid: -points must be an integer of at least 2, not '$limit'"
    }
    foreach cellname $cellnames {
        if {![dict exists $::zd::cells $cellname]} {
            error "read_netlist must read $cellname before refine_grid"
        }
    }
    set grids {}
    foreach cellname $cellnames {
        dict set grids $cellname [::zd::char::namesake_grid [dict get $::zd::cells $cellname]]
    }
    set history {}
    for {set pass 1} {$pass <= $::zd::table::refine_passes} {incr pass} {
        set collected [::zd::char::run $cellnames $cornernames $grids 1]
        set changed 0
        foreach cellname $cellnames {
            set grid [dict get $grids $cellname]
            set slewcandidates {}
            set loadcandidates {}
            set worst 0.0
            foreach cornername $cornernames {
                foreach item [dict get $collected "$cornername $cellname"] {
                    if {[lindex $item 0] ne "arc"} {
                        continue
                    }
                    lassign $item - arc figures
                    foreach error [::zd::char::midpoint_errors $figures $grid [::zd::char::table_keys $arc]] {
                        lassign $error slew load key simulated interpolated excess
                        set worst [expr {max($worst, $excess)}]
                        set onslew [expr {$slew in [dict get $grid slews]}]
                        set onload [expr {$load in [dict get $grid loads]}]
                        if {!$onslew && (![dict exists $slewcandidates $slew] || $excess > [dict get $slewcandidates $slew])} {
                            dict set slewcandidates $slew $excess
                        }
                        if {!$onload && (![dict exists $loadcandidates $load] || $excess > [dict get $loadcandidates $load])} {
                            dict set loadcandidates $load $excess
                        }
                    }
                }
            }
            set newgrid [dict create \
                slews [::zd::table::refine_axis [dict get $grid slews] $slewcandidates $limit] \
                loads [::zd::table::refine_axis [dict get $grid loads] $loadcandidates $limit]]
            lappend history [list $pass $cellname [llength [dict get $grid slews]] [llength [dict get $grid loads]] $worst]
            if {$newgrid ne $grid} {
                set changed 1
            }
            dict set grids $cellname $newgrid
        }
        if {!$changed} {
            break
        }
    }
    foreach cellname $cellnames {
        ::zd::char::write_grid [::zd::char::grid_file $cellname] $cellname [dict get $grids $cellname] \
            "refine_grid at [join $cornernames {, }], at most $limit points an axis"
    }
    return $history
}

# write_liberty FILE -corner NAME ?-cells CELLS?
proc write_liberty {args} {
    lassign [::zd::commands::options $args {corner {} cells {}}] positional options
    if {[llength $positional] != 1 || [dict get $options corner] eq ""} {
        error "usage: write_liberty FILE -corner NAME ?-cells CELLS?"
    }
    set cornername [dict get $options corner]
    if {![dict exists $::zd::characterised $cornername]} {
        error "no cell is characterised at $cornername"
    }
    set characterised [dict get $::zd::characterised $cornername]
    set cellnames [dict get $options cells]
    if {![llength $cellnames]} {
        set cellnames [dict keys $characterised]
    }
    set results {}
    foreach cellname $cellnames {
        if {![dict exists $characterised $cellname]} {
            error "$cellname is not characterised at $cornername"
        }
        lappend results [dict get $characterised $cellname]
    }
    return [::zd::liberty::write [lindex $positional 0] $cornername $results]
}

proc report_counts {} {
    return [::zd::spice::counts]
}

proc write_refinement_report {path command} {
    return [::zd::report::refinement $path $command]
}

proc write_arc_report {path command} {
    return [::zd::report::arcs $path $command]
}

proc write_counts {path command} {
    return [::zd::report::counts $path $command]
}
