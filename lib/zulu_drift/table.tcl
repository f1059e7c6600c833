namespace eval ::zd::table {
    variable refine_fraction 0.025  ;# half the sign-off bound of 5%
    variable refine_floor 0.001     ;# ns, half of 2 ps
    variable refine_passes 2
    variable axis_limit 13
}

# INTERPOLATION

proc ::zd::table::check_axis {axis label} {
    if {[llength $axis] < 2} {
        error "$label axis needs two points, has [llength $axis]"
    }
    set previous {}
    foreach value $axis {
        if {![string is double -strict $value]} {
            error "$label axis value '$value' is not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            error "$label axis is not strictly increasing at $value"
        }
        set previous $value
    }
}

proc ::zd::table::interval {axis value label} {
    if {![string is double -strict $value]} {
        error "$label '$value' is not a number"
    }
    set last [expr {[llength $axis] - 1}]
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$label $value lies outside [lindex $axis 0] to [lindex $axis end]"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value < [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    return $i
}

# Bilinear interpolation of VALUES (rows follow XS, columns follow YS), as
# table-lookup STA does between grid points.
proc ::zd::table::bilinear {xs ys values x y} {
    check_axis $xs index_1
    check_axis $ys index_2
    if {[llength $values] != [llength $xs]} {
        error "table has [llength $values] rows for [llength $xs] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != [llength $ys]} {
            error "table row has [llength $row] values for [llength $ys] index_2 points"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "table value '$value' is not a number"
            }
        }
    }
    set i [interval $xs $x index_1]
    set j [interval $ys $y index_2]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $j]
    set y1 [lindex $ys [expr {$j + 1}]]
    set u [expr {double($x - $x0) / ($x1 - $x0)}]
    set v [expr {double($y - $y0) / ($y1 - $y0)}]
    set f00 [lindex $values $i $j]
    set f01 [lindex $values $i [expr {$j + 1}]]
    set f10 [lindex $values [expr {$i + 1}] $j]
    set f11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01
                  + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# REFINEMENT

proc ::zd::table::midpoints {axis} {
    set result {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

proc ::zd::table::tolerance {simulated} {
    variable refine_fraction
    variable refine_floor
    set relative [expr {$refine_fraction * abs($simulated)}]
    return [expr {$relative > $refine_floor ? $relative : $refine_floor}]
}

# How far a midpoint's interpolation error lies beyond the refinement
# tolerance (ns); positive means the point is needed.
proc ::zd::table::excess {simulated interpolated} {
    foreach value [list $simulated $interpolated] {
        if {![string is double -strict $value]} {
            error "midpoint value '$value' is not a number"
        }
    }
    return [expr {abs($simulated - $interpolated) - [tolerance $simulated]}]
}

# Add the candidates (midpoint -> excess) with positive excess, largest
# first, until the axis holds LIMIT points.
proc ::zd::table::refine_axis {axis candidates {limit {}}} {
    variable axis_limit
    if {$limit eq ""} {
        set limit $axis_limit
    }
    check_axis $axis axis
    set ranked {}
    dict for {point value} $candidates {
        if {![string is double -strict $value]} {
            error "excess '$value' is not a number"
        }
        if {$value > 0 && $point ni $axis} {
            lappend ranked [list $point $value]
        }
    }
    set ranked [lsort -real -decreasing -index 1 $ranked]
    set result $axis
    foreach item $ranked {
        if {[llength $result] >= $limit} {
            break
        }
        lappend result [lindex $item 0]
    }
    return [lsort -real $result]
}

# PLAYBACK

# COUNT points off both axes of a table, from draw START of the seeded
# stream KEY: a drawn interval of each axis and a drawn place in it, clear of
# both its ends by MARGIN of the interval. Returns the points and the next
# draw.
proc ::zd::table::draw_points {xs ys count key start margin} {
    set points {}
    set index $start
    for {set number 0} {$number < $count} {incr number} {
        set point {}
        foreach axis [list $xs $ys] {
            set intervals [expr {[llength $axis] - 1}]
            set interval [expr {min($intervals - 1, int([::zd::waveform::uniform $key $index] * $intervals))}]
            set share [expr {$margin + (1.0 - 2.0 * $margin) * [::zd::waveform::uniform $key [expr {$index + 1}]]}]
            incr index 2
            set low [lindex $axis $interval]
            set high [lindex $axis [expr {$interval + 1}]]
            lappend point [format %.6g [expr {$low + $share * ($high - $low)}]]
        }
        lappend points $point
    }
    return [list $points $index]
}

# The entry whose difference from its simulated value lies furthest beyond
# BOUND of that value or FLOOR, whichever is larger, with that share. WHAT
# names the entries in an error.
proc ::zd::table::furthest {entries bound floor what} {
    set result {}
    set most -Inf
    foreach entry $entries {
        set difference [dict get $entry difference]
        set simulated [dict get $entry simulated]
        foreach value [list $difference $simulated] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "$what entry '$difference' against '$simulated' is not a number"
            }
        }
        set share [expr {abs($difference) / max($bound * abs($simulated), $floor)}]
        if {$share > $most} {
            set most $share
            set result [dict replace $entry share $share]
        }
    }
    if {$result eq ""} {
        error "no $what entries to compare"
    }
    return $result
}

