set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# READER

test verilog-1.1 {the CI path drives fanouts of two and three} -body {
    set design [::zd::verilog::read_verilog [file join $root designs path_ci.v]]
    set fanout {}
    dict for {instance item} [dict get $design instances] {
        dict incr fanout [dict get $item pins A]
        foreach pin {B C} {
            if {[dict exists $item pins $pin] && ![::zd::verilog::constant [dict get $item pins $pin]]} {
                dict incr fanout [dict get $item pins $pin]
            }
        }
    }
    lmap net {n1 n2 n3 n4 n5 n6} {dict get $fanout $net}
} -result {2 1 3 1 2 1}

test verilog-1.2 {an undeclared net fails} -body {
    ::zd::verilog::read_verilog [file join $root tests cases implicit_net.v]
} -returnCodes error -match glob -result {*uses the undeclared net 'n1'}

test verilog-1.3 {only 1'b0 and 1'b1 are constants} -body {
    lmap net {1'b0 1'b1 1'bx n1} {::zd::verilog::constant $net}
} -result {1 1 0 0}

cleanupTests
