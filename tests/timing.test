set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# DECK TIMES

test timing-1.1 {times are written in ns to six significant digits} -body {
    lmap value {0.05 0.1234567 12.3456789 0.0002 1e-05 3} {::zd::timing::Ns $value}
} -result {0.05n 0.123457n 12.3457n 0.0002n 1e-05n 3n}

test timing-1.2 {arc and path decks write times alike} -body {
    list [namespace origin ::zd::char::Ns] [namespace origin ::zd::path::Ns]
} -result {::zd::timing::Ns ::zd::timing::Ns}

cleanupTests
