if {[llength $argv] != 3} {
    error "flows/compare_char.tcl: BEFORE AFTER OUTPUT, two build folders and the report file"
}
lassign $argv before after output
set cells {inv_1 nand3_1 ebufn_2}
set corners {fresh_tt_025C_1v80 fresh_tt_125C_1v80}

set rows [::zd::report::char_moves $before $after $corners $cells]
set lines [list "| corner | cell | arc | table | largest move | unit | before | after |" "|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row corner cell arc table unit worst at
    lassign [concat $at {{} {}}] first second
    lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s |" $corner $cell $arc $table \
                       [::zd::report::figure $worst 3] $unit $first $second]
}
set timing [lmap row $rows {expr {[lindex $row 4] eq "ps" ? [lindex $row 5] : [continue]}}]
set energy [lmap row $rows {expr {[lindex $row 4] eq "%" ? [lindex $row 5] : [continue]}}]
lappend lines "" "Largest move of a delay or slew: [::zd::report::figure [tcl::mathfunc::max {*}$timing] 3] ps. Largest move of an energy table, against its largest magnitude: [::zd::report::figure [tcl::mathfunc::max {*}$energy] 3]%."
::zd::output::write $output "[join $lines \n]\n"
puts [lindex $lines end]
