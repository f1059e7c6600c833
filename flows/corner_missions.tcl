# Sourced by the check flows: an aged corner names its mission, which must be
# defined before any command takes the corner.
foreach corner $corners {
    set mission [dict get [::zd::kit::corner $corner] mission]
    if {$mission ne ""} {
        source missions/$mission.tcl
    }
}
