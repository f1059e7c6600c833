namespace eval ::zd::spice {
    variable workers 0
    variable running 0
    variable queue {}
    variable results {}
    variable counts {sessions 0 transients 0 operating_points 0 seconds 0.0 retried 0}
    variable command_counts {}      ;# program -> jobs and their summed seconds
    variable progress {stage pool done 0 planned 0}
    variable end_marker ZD-END      ;# last line of every deck's control block
    variable deckdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] decks]
}

proc ::zd::spice::set_workers {count} {
    variable workers
    if {![regexp {^[0-9]+$} $count] || [decimal $count] < 1} {
        error "worker count must be a positive integer, not '$count'"
    }
    set workers [decimal $count]
}

proc ::zd::spice::worker_count {} {
    variable workers
    if {$workers > 0} {
        return $workers
    }
    if {[info exists ::env(ZD_JOBS)] && $::env(ZD_JOBS) ne ""} {
        set_workers $::env(ZD_JOBS)
        return $workers
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        set cores 1
    }
    set workers $cores
    return $workers
}

# DECK TEMPLATES

# Text of the template at PATH with every @KEY@ replaced; DESCRIPTION names
# it in errors.
proc ::zd::spice::fill_file {path mapping description} {
    if {![file isfile $path]} {
        error "$description does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pairs {}
    dict for {key value} $mapping {
        lappend pairs "@$key@" $value
    }
    set text [string map $pairs $text]
    if {[regexp {@[A-Z_]+@} $text leftover]} {
        error "$description has no value for $leftover"
    }
    return $text
}

proc ::zd::spice::fill {templatename mapping} {
    variable deckdir
    return [fill_file [file join $deckdir $templatename] $mapping "deck template '$templatename'"]
}

# POOL

# Each job is a dict: tag, dir, deck, transients, ops. Every job gets a fresh
# run folder and one ngspice process with one thread. STAGE names the
# command in the one progress line of each session.
#
# A job may carry a command in place of a deck: tag, dir, command (the
# program and its arguments), program (the name in its progress line and
# counts), and optionally files (name -> text, written into the fresh
# folder) and summary (text for its progress line). Such jobs share the
# workers with the ngspice sessions and are counted apart from them.
proc ::zd::spice::run_jobs {jobs {stage pool}} {
    variable queue
    variable running
    variable results
    variable counts
    variable progress
    foreach job $jobs {
        if {[dict exists $job command]} {
            foreach key {tag dir program} {
                if {![dict exists $job $key]} {
                    error "a command job ([dict get $job command]) has no $key"
                }
            }
        }
    }
    set queue $jobs
    set results {}
    set running 0
    set progress [dict create stage $stage done 0 planned [llength $jobs]]
    set limit [worker_count]
    set started [clock milliseconds]
    while {[llength $queue] || $running} {
        while {$running < $limit && [llength $queue]} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            Start $job
        }
        vwait ::zd::spice::running
    }
    set sessions 0
    foreach job $jobs {
        if {[dict exists $job command]} {
            continue
        }
        incr sessions
        dict incr counts transients [expr {[dict exists $job transients] ? [dict get $job transients] : 0}]
        dict incr counts operating_points [expr {[dict exists $job ops] ? [dict get $job ops] : 0}]
    }
    if {$sessions} {
        dict incr counts sessions $sessions
        dict set counts seconds [expr {[dict get $counts seconds] + ([clock milliseconds] - $started) / 1000.0}]
    }
    return $results
}

proc ::zd::spice::Start {job} {
    variable running
    set dir [dict get $job dir]
    file delete -force $dir
    file mkdir $dir
    if {[dict exists $job command]} {
        if {[dict exists $job files]} {
            dict for {name text} [dict get $job files] {
                set handle [open [file join $dir $name] w]
                puts -nonewline $handle $text
                close $handle
            }
        }
        set command [list sh -c {cd "$0" && exec "$@" 2>&1} $dir {*}[dict get $job command]]
    } else {
        set handle [open [file join $dir deck.sp] w]
        puts -nonewline $handle [dict get $job deck]
        close $handle
        set command [list env OMP_NUM_THREADS=1 sh -c "cd '$dir' && exec ngspice -b deck.sp 2>&1"]
    }
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0 -translation auto
    incr running
    dict set job started [clock milliseconds]
    set ::zd::spice::buffers($pipe) ""
    fileevent $pipe readable [list ::zd::spice::Collect $pipe $job]
}

# Output is gathered in a buffer of its own rather than handed on in the
# callback, which copied the whole output at every read; a session of 1,089
# points then kept the pool's process busy for half a core.
proc ::zd::spice::Collect {pipe job} {
    variable results
    variable running
    variable buffers
    append buffers($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set sofar $buffers($pipe)
    unset buffers($pipe)
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    set log [file join [dict get $job dir] run.log]
    set handle [open $log w]
    puts -nonewline $handle $sofar
    close $handle
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    dict set results [dict get $job tag] [dict create status $status output $sofar log $log]
    if {[dict exists $job command]} {
        CountCommand [dict get $job program] $seconds
    }
    puts [progress_line $job $status $seconds]
    flush stdout
    incr running -1
}

proc ::zd::spice::CountCommand {program seconds} {
    variable command_counts
    set jobs 1
    if {[dict exists $command_counts $program]} {
        set jobs [expr {[dict get $command_counts $program jobs] + 1}]
        set seconds [expr {[dict get $command_counts $program seconds] + $seconds}]
    }
    dict set command_counts $program [dict create jobs $jobs seconds $seconds]
}

# One line a finished session: the stage, sessions done of those planned in
# this pool, the tag (corner, cell, arc or step), its points and seconds.
proc ::zd::spice::progress_line {job status seconds} {
    variable progress
    dict incr progress done
    if {[dict exists $job command]} {
        set summary [expr {[dict exists $job summary] ? "[dict get $job summary], " : ""}]
        return [format "%s %s %d/%d %s: %sexit %d, %.1f s" [dict get $job program] [dict get $progress stage] \
                    [dict get $progress done] [dict get $progress planned] [dict get $job tag] \
                    $summary $status $seconds]
    }
    set points {}
    foreach {key noun} {transients transient ops {operating point}} {
        if {[dict exists $job $key] && [dict get $job $key]} {
            set count [dict get $job $key]
            lappend points "$count $noun[expr {$count == 1 ? {} : {s}}]"
        }
    }
    if {![llength $points]} {
        set points {{no points counted}}
    }
    return [format "ngspice %s %d/%d %s: %s, exit %d, %.1f s" [dict get $progress stage] \
                [dict get $progress done] [dict get $progress planned] [dict get $job tag] \
                [join $points {, }] $status $seconds]
}

# Output of one job, or an error naming its log when ngspice failed. With
# ABORTS, exit status 1 is taken when ngspice printed an aborted transient,
# because it then exits 1 after finishing the session; the aborted blocks fail
# on their own.
proc ::zd::spice::output_of {results tag {aborts 0}} {
    variable end_marker
    if {![dict exists $results $tag]} {
        error "no ngspice result for '$tag'"
    }
    set result [dict get $results $tag]
    set explained [expr {$aborts && [dict get $result status] == 1
                         && [string first "Timestep too small" [dict get $result output]] >= 0}]
    if {[dict get $result status] != 0 && !$explained} {
        error "ngspice failed for '$tag' (exit [dict get $result status]), see [dict get $result log]"
    }
    foreach line [split [dict get $result output] "\n"] {
        # a failed measurement is judged in its own block, and after an
        # aborted last transient ngspice also reports an empty netlist
        if {[regexp {^\s*Error: measure\s} $line]
            || ($explained && [regexp {^\s*Error: incomplete or empty netlist} $line])} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {
            error "ngspice reported '[string trim $line]' for '$tag', see [dict get $result log]"
        }
    }
    set ends [llength [lsearch -all -exact [split [dict get $result output] "\n"] $end_marker]]
    if {$ends != 1} {
        set what [expr {$ends ? "repeats its end marker $end_marker" : "has no end marker $end_marker, so it is cut or empty"}]
        error "ngspice output for '$tag' $what, see [dict get $result log]"
    }
    return [dict get $result output]
}

# OUTPUT PARSING

# Blocks of ngspice output after each 'ZD-MARK label' echo. Each block is a
# dict of name -> value from "name = value" lines, the names of measurements
# that ngspice reports as failed, and whether ngspice aborted a transient in
# the block (timestep too small).
proc ::zd::spice::blocks {output} {
    variable end_marker
    set blocks {}
    set label ""
    foreach line [split $output "\n"] {
        if {$line eq $end_marker} {
            break
        }
        if {[regexp {^ZD-MARK\s+(.+?)\s*$} $line -> next]} {
            set label $next
            if {[dict exists $blocks $label]} {
                error "ngspice output repeats the block '$label'"
            }
            dict set blocks $label {values {} failed {} aborted 0}
            continue
        }
        if {$label eq ""} {
            continue
        }
        if {[regexp {Timestep too small} $line]} {
            dict set blocks $label aborted 1
            continue
        }
        if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> name]
            || [regexp {^\s*Error: measure\s+(\S+)} $line -> name]} {
            dict with blocks $label {lappend failed [string tolower $name]}
            continue
        }
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_().#:\-]*)\s*=\s*(\S*)} $line -> name value]} {
            set value [string trimright $value ,]
            if {![is_number $value]} {
                error "ngspice line in block '$label' does not parse: '[string trim $line]'"
            }
            set name [string tolower $name]
            set values [dict get $blocks $label values]
            if {[dict exists $values $name]} {
                error "ngspice block '$label' gives '$name' twice"
            }
            dict set blocks $label values $name [expr {double([decimal $value])}]
        }
    }
    return $blocks
}

# The value of TOKEN, a whole decimal number as ngspice prints it, in the
# variable VAR; 0 where TOKEN is no such number. The value is read by scan,
# which reads 0019 as decimal where expr would take it for octal, and a
# value past 1.797e308 reads as Inf.
proc ::zd::spice::Decimal {token var} {
    upvar 1 $var value
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]
                  && [scan $token %g value] == 1}]
}

# A decimal number that is finite as a double; nan, inf, a cut exponent,
# an empty field or a value past 1.797e308 is not one.
proc ::zd::spice::is_number {token} {
    return [expr {[Decimal $token value] && abs($value) < Inf}]
}

# TOKEN, which is_number accepts, in the form that expr reads as the same
# decimal value. Leading zeros of the whole part go, because expr takes
# 010 for octal 8 and refuses 08.
proc ::zd::spice::decimal {token} {
    regsub {^([-+]?)0+(?=[0-9])} $token {\1} token
    return $token
}

# Why TOKEN is not a NOUN ("number", "positive number"): the words of an
# error, naming a number too large for a double as such.
proc ::zd::spice::not_number {token noun} {
    if {[Decimal $token value] && abs($value) == Inf} {
        return "'$token' is not a finite $noun: it lies past the largest double, 1.797e308"
    }
    return "'$token' is not a $noun"
}

# Value NAME of block LABEL; a failed or missing measurement is an error.
proc ::zd::spice::value {blocks label name} {
    if {![dict exists $blocks $label]} {
        error "ngspice output has no block '$label'"
    }
    set name [string tolower $name]
    if {[dict exists $blocks $label aborted] && [dict get $blocks $label aborted]} {
        error "ngspice aborted the transient of block '$label' (timestep too small)"
    }
    if {$name in [dict get $blocks $label failed]} {
        error "measurement '$name' failed in block '$label'"
    }
    if {![dict exists $blocks $label values $name]} {
        error "measurement '$name' missing in block '$label'"
    }
    return [dict get $blocks $label values $name]
}

proc ::zd::spice::aborted {blocks} {
    set labels {}
    dict for {label block} $blocks {
        if {[dict exists $block aborted] && [dict get $block aborted]} {
            lappend labels $label
        }
    }
    return $labels
}

proc ::zd::spice::count_retries {count} {
    variable counts
    dict incr counts retried $count
}

proc ::zd::spice::counts {} {
    variable counts
    return $counts
}

proc ::zd::spice::command_counts {} {
    variable command_counts
    return $command_counts
}
