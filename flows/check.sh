#!/bin/sh
# Every step runs even when an earlier one fails, so one CI log shows all of them.
set -u
mkdir -p build/check
summary=build/check/steps.txt
: > "$summary"
aged=aged_clock_10hz_25pct_tt_125C_1v80

step() {
    name=$1
    shift
    echo "=== $name: $*"
    start=$(date +%s)
    if "$@"; then
        echo "pass $name" >> "$summary"
    else
        echo "fail $name" >> "$summary"
    fi
    echo "=== $name took $(( $(date +%s) - start )) s"
}

step build bin/zulu-drift flows/ci.tcl
step tests tclsh tests/all.tcl
step path bin/zulu-drift flows/path.tcl designs/path_ci.v fresh_tt_025C_1v80 fresh_tt_125C_1v80 $aged
step path_ebufn_chain bin/zulu-drift flows/path.tcl designs/path_ebufn_chain.v fresh_tt_025C_1v80 fresh_tt_125C_1v80 $aged
step path_ebufn_enable bin/zulu-drift flows/path.tcl designs/path_ebufn_enable.v fresh_tt_025C_1v80 fresh_tt_125C_1v80 $aged
step sdf bin/zulu-drift flows/sdf.tcl designs/path_ci.v $aged
step derate bin/zulu-drift flows/derate.tcl $aged
step disable bin/zulu-drift flows/disable.tcl fresh_tt_025C_1v80 fresh_tt_125C_1v80 $aged
step mis bin/zulu-drift flows/mis.tcl build/reports/mis_ci.md "make check" fresh_tt_025C_1v80 fresh_tt_125C_1v80 $aged
step engines bin/zulu-drift flows/engines.tcl build/reports/engines_ci.md "make check" clock_mixed inv_1
step mapping bin/zulu-drift flows/map.tcl fresh_tt_025C_1v80 fresh_tt_125C_1v80 $aged
step signoff sh -c 'signoff run signoff/zulu-drift.toml > build/check/signoff.txt 2>&1; status=$?; cat build/check/signoff.txt; exit $status'
tclsh flows/summary.tcl "$summary" build/check/tcltest.txt
