set corners [expr {[llength $argv] ? $argv : {fresh_tt_025C_1v80 fresh_tt_125C_1v80}}]

set failures {}
foreach corner $corners {
    set liberty [file join $::zd::builddir lib $corner zulu_drift__$corner.lib]
    if {[catch {check_mapping designs/map_small.v -liberty $liberty} message]} {
        puts stderr $message
        lappend failures $corner
    }
}
if {[llength $failures]} {
    error "mapping check failed at [join $failures {, }]"
}
