#!/bin/sh
# Every step runs even when an earlier one fails, so one CI log shows all of them.
set -u
mkdir -p build/check
summary=build/check/steps.txt
: > "$summary"

step() {
    name=$1
    shift
    echo "=== $name: $*"
    if "$@"; then
        echo "pass $name" >> "$summary"
    else
        echo "fail $name" >> "$summary"
    fi
}

step build bin/zulu-drift flows/ci.tcl
step tests tclsh tests/all.tcl
step path bin/zulu-drift flows/path.tcl designs/path_ci.v
step disable bin/zulu-drift flows/disable.tcl fresh_tt_025C_1v80 fresh_tt_125C_1v80 aged_clock_10hz_25pct_tt_125C_1v80
step mapping bin/zulu-drift flows/map.tcl
step signoff sh -c 'signoff run signoff/zulu-drift.toml > build/check/signoff.txt 2>&1; status=$?; cat build/check/signoff.txt; exit $status'
tclsh flows/summary.tcl "$summary" build/check/tcltest.txt
