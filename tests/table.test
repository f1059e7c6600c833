set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# 3 x 4 table, every corner different. The axes are integers on purpose,
# so interpolation must not truncate the interval fractions.
set xs {1 2 4}
set ys {10 20 30 50}
set values {
    {1 2 4 8}
    {3 5 9 10}
    {7 11 13 20}
}

# BILINEAR INTERPOLATION

test table-1.1 {off the grid in both axes, first intervals} -body {
    # 0.75*0.8*1 + 0.75*0.2*2 + 0.25*0.8*3 + 0.25*0.2*5
    ::zd::table::bilinear $xs $ys $values 1.25 12
} -match near -result 1.75

test table-1.2 {off the grid, unequal weights in an inner interval} -body {
    # 0.5*0.2*2 + 0.5*0.8*4 + 0.5*0.2*5 + 0.5*0.8*9
    ::zd::table::bilinear $xs $ys $values 1.5 28
} -match near -result 5.9

test table-1.3 {off the grid in the last interval of each axis} -body {
    # 0.25*0.75*9 + 0.25*0.25*10 + 0.75*0.75*13 + 0.75*0.25*20
    ::zd::table::bilinear $xs $ys $values 3.5 35
} -match near -result 13.375

test table-1.4 {exactly on grid points} -body {
    lmap point {{1 10} {2 20} {2 30} {4 10} {1 50} {4 30}} {
        ::zd::table::bilinear $xs $ys $values {*}$point
    }
} -match near -result {1 5 9 7 8 13}

test table-1.5 {far corner} -body {
    ::zd::table::bilinear $xs $ys $values 4 50
} -match near -result 20

test table-1.6 {on a grid line of one axis only} -body {
    # x on the grid at 2, y = 40 halfway between 30 and 50
    ::zd::table::bilinear $xs $ys $values 2 40
} -match near -result 9.5

test table-1.7 {below the first index_1 point fails} -body {
    ::zd::table::bilinear $xs $ys $values 0.999 20
} -returnCodes error -match glob -result {index_1 0.999 lies outside 1 to 4}

test table-1.8 {beyond the last index_2 point fails} -body {
    ::zd::table::bilinear $xs $ys $values 2 50.001
} -returnCodes error -match glob -result {index_2 50.001 lies outside 10 to 50}

test table-1.9 {non-numeric table value fails} -body {
    ::zd::table::bilinear $xs $ys {{1 2 4 8} {3 5 abc 10} {7 11 13 20}} 2 20
} -returnCodes error -result {table value 'abc' is not a number}

test table-1.10 {ragged table fails} -body {
    ::zd::table::bilinear $xs $ys {{1 2 4 8} {3 5 9} {7 11 13 20}} 2 20
} -returnCodes error -match glob -result {table row has 3 values for 4 index_2 points}

test table-1.11 {missing row fails} -body {
    ::zd::table::bilinear $xs $ys {{1 2 4 8} {3 5 9 10}} 2 20
} -returnCodes error -match glob -result {table has 2 rows for 3 index_1 points}

test table-1.12 {non-numeric lookup point fails} -body {
    ::zd::table::bilinear $xs $ys $values x 20
} -returnCodes error -match glob -result {index_1 'x' is not a number}

test table-1.13 {non-increasing axis fails} -body {
    ::zd::table::bilinear {1 2 2} $ys $values 1.5 20
} -returnCodes error -match glob -result {index_1 axis is not strictly increasing*}

test table-1.14 {same table on axes in ns and pF} -body {
    set slews {0.01 0.02 0.04}
    set loads {0.001 0.002 0.003 0.005}
    lmap point {{0.0125 0.0012} {0.015 0.0028} {0.035 0.0035} {0.02 0.004} {0.04 0.005} {0.02 0.002}} {
        ::zd::table::bilinear $slews $loads $values {*}$point
    }
} -match near -result {1.75 5.9 13.375 9.5 20 5}

# REFINEMENT TOLERANCE

test table-2.1 {above 40 ps: just over 2.5%} -body {
    ::zd::table::excess 0.2 [expr {0.2 - 0.00501}]
} -match near -result 0.00001

test table-2.2 {above 40 ps: just under 2.5%} -body {
    ::zd::table::excess 0.2 [expr {0.2 - 0.00499}]
} -match near -result -0.00001

test table-2.3 {above 40 ps: interpolation above the simulation} -body {
    ::zd::table::excess 0.2 [expr {0.2 + 0.00501}]
} -match near -result 0.00001

test table-2.4 {below 40 ps: just over 1 ps} -body {
    ::zd::table::excess 0.02 [expr {0.02 + 0.00101}]
} -match near -result 0.00001

test table-2.5 {below 40 ps: just under 1 ps although over 2.5%} -body {
    ::zd::table::excess 0.02 [expr {0.02 - 0.00099}]
} -match near -result -0.00001

test table-2.6 {non-numeric midpoint value fails} -body {
    ::zd::table::excess abc 0.1
} -returnCodes error -match glob -result {midpoint value 'abc' is not a number}

test table-2.7 {midpoints of an axis} -body {
    ::zd::table::midpoints {0.01 0.03 0.07}
} -match near -result {0.02 0.05}

# AXIS REFINEMENT

set twelve {1 2 3 4 5 6 7 8 9 10 11 12}

test table-3.1 {one slot left: larger excess first, given second} -body {
    ::zd::table::refine_axis $twelve {1.5 0.002 7.5 0.005}
} -result {1 2 3 4 5 6 7 7.5 8 9 10 11 12}

test table-3.2 {one slot left: larger excess first, given first} -body {
    ::zd::table::refine_axis $twelve {7.5 0.005 1.5 0.002}
} -result {1 2 3 4 5 6 7 7.5 8 9 10 11 12}

test table-3.3 {the 13-point limit is held} -body {
    set axis {1 2 3 4 5 6 7 8 9 10 11}
    set result [::zd::table::refine_axis $axis {1.5 0.004 2.5 0.001 3.5 0.003 4.5 0.005 5.5 0.002}]
    list [llength $result] $result
} -result {13 {1 1.5 2 3 4 4.5 5 6 7 8 9 10 11}}

test table-3.4 {zero and negative excess add nothing} -body {
    ::zd::table::refine_axis {1 2 3} {1.5 0 2.5 -0.001}
} -result {1 2 3}

test table-3.5 {every positive excess is added when there is room} -body {
    ::zd::table::refine_axis {1 2 3} {2.5 0.001 1.5 0.002}
} -result {1 1.5 2 2.5 3}

test table-3.6 {explicit limit} -body {
    ::zd::table::refine_axis {1 2 3} {2.5 0.001 1.5 0.002} 4
} -result {1 1.5 2 3}

test table-3.7 {non-numeric excess fails} -body {
    ::zd::table::refine_axis {1 2 3} {1.5 big}
} -returnCodes error -result {excess 'big' is not a number}

test table-3.8 {the limit and pass count of the main job} -body {
    list $::zd::table::axis_limit $::zd::table::refine_passes
} -result {13 2}

cleanupTests
