namespace eval ::zd::output {
    variable run "[pid]-[clock milliseconds]"
    variable flow ""            ;# flow script of this run, set by bin/zulu-drift
    variable begun {}           ;# build folders cleared for this run
}

# LEDGER
# Each build folder lists its outputs in outputs.txt, one Tcl list a line:
# run, flow script, corner (- for none) and path. A run removes what an
# earlier run of its flow wrote when it first touches the folder, and
# char_cell removes what an earlier run made from its corners, so a failed
# run leaves no older Liberty, netlist or report where its own would be.

proc ::zd::output::ledger {} {
    return [file join $::zd::builddir outputs.txt]
}

proc ::zd::output::entries {} {
    set path [ledger]
    if {![file exists $path]} {
        return {}
    }
    set entries {}
    set number 0
    foreach line [split [::zd::read_text $path "output ledger"] \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4 || [lindex $line 3] eq ""} {
            error "output ledger $path line $number: not a run, flow, corner and path"
        }
        lappend entries $line
    }
    return $entries
}

proc ::zd::output::store {entries} {
    set path [ledger]
    if {[catch {
        file mkdir [file dirname $path]
        set handle [open $path.partial w]
        foreach entry $entries {
            puts $handle $entry
        }
        close $handle
        file rename -force $path.partial $path
    } message]} {
        error "could not write the output ledger $path: $message"
    }
}

# Files tracked in the repository (grids, committed reports) are written
# only by a command that succeeded, so they are never listed or removed.
proc ::zd::output::listed {path} {
    set full [file normalize $path]
    set build [file normalize $::zd::builddir]
    set home [file normalize $::zd::home]
    return [expr {[string first "$build/" $full] == 0 || [string first "$home/" $full] != 0}]
}

# Listed outputs of other runs whose FIELD (1 flow, 2 corner) is VALUE,
# removed from disk and from the ledger; returns their paths.
proc ::zd::output::Remove {field value} {
    variable run
    set kept {}
    set removed {}
    foreach entry [entries] {
        if {[lindex $entry 0] ne $run && [lindex $entry $field] eq $value} {
            Delete [lindex $entry 3] "listed in [ledger]"
            lappend removed [lindex $entry 3]
        } else {
            lappend kept $entry
        }
    }
    if {[llength $removed]} {
        store $kept
    }
    return $removed
}

# Only a regular file is ever removed. A folder, link or device in the
# place of a listed output is refused with its name, because the ledger
# never wrote one.
proc ::zd::output::Delete {path what} {
    if {[catch {file type $path} type]} {
        return
    }
    if {$type ne "file"} {
        error "$path, $what, is a $type and not a file that a run wrote, so it is not removed"
    }
    if {[catch {file delete $path} message]} {
        error "could not remove $path: [string trim [lindex [split $message :] end]]"
    }
}

# A path that a command writes must name a file. A folder in its place is
# refused, and so is a missing folder outside the build folder, which
# would otherwise be made for a mistyped path.
proc ::zd::output::check_path {path} {
    if {[file isdirectory $path]} {
        error "'$path' is a folder, where a file is written"
    }
    set folder [file dirname [file normalize $path]]
    set build [file normalize $::zd::builddir]
    if {![file isdirectory $folder] && $folder ne $build && [string first "$build/" $folder] != 0} {
        error "the folder of '$path' does not exist"
    }
}

# CLEARING

# Called by every command before its work: an earlier run's outputs of this
# flow go the first time this run touches the build folder.
proc ::zd::output::begin {} {
    variable begun
    variable flow
    set build [file normalize $::zd::builddir]
    if {$build in $begun} {
        return {}
    }
    lappend begun $build
    if {[catch {Remove 1 $flow} removed]} {
        error "removing the outputs of an earlier run of [expr {$flow eq "" ? "this script" : $flow}] failed: $removed"
    }
    return $removed
}

# The project's own Liberty file of a corner, which the checks read.
proc ::zd::output::liberty_path {cornername} {
    return [file join $::zd::builddir lib $cornername zulu_drift__$cornername.lib]
}

# What earlier runs made from CORNER: its Liberty files wherever they were
# written, and the project's own Liberty path of the corner.
proc ::zd::output::clear_corner {cornername} {
    if {[catch {Remove 2 $cornername} removed]} {
        error "removing the outputs of an earlier run at $cornername failed: $removed"
    }
    set own [liberty_path $cornername]
    if {[file exists $own]} {
        Delete $own "the Liberty file of $cornername"
        lappend removed $own
    }
    return $removed
}

# WRITING

proc ::zd::output::record {path {cornername -}} {
    variable run
    variable flow
    if {![listed $path]} {
        return $path
    }
    set full [file normalize $path]
    set entries [lsearch -all -inline -not -index 3 -exact [entries] $full]
    lappend entries [list $run $flow $cornername $full]
    store $entries
    return $path
}

# TEXT written beside PATH and renamed onto it, so a failed write leaves
# no part of a file, then listed.
proc ::zd::output::write {path text {cornername -}} {
    check_path $path
    file mkdir [file dirname $path]
    set handle [open $path.partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.partial $path
    return [record $path $cornername]
}
