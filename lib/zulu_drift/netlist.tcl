namespace eval ::zd::netlist {
    variable device_models {
        sky130_fd_pr__pfet_01v8 p
        sky130_fd_pr__nfet_01v8 n
    }
}

# SPICE NUMBERS

proc ::zd::netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    foreach {prefix factor} $scales {
        if {[string match ${prefix}* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {double([::zd::spice::decimal $mantissa]) * $scale}]
}

# NETLIST READER

# Statements of a SPICE text with the number of the line each starts on;
# comments dropped and continuations joined.
proc ::zd::netlist::numbered_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set line [string trim [string range $line 0 [expr {$semicolon - 1}]]]
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: continuation line before any statement"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc ::zd::netlist::logical_lines {text} {
    return [lmap item [numbered_lines $text] {lindex $item 1}]
}

proc ::zd::netlist::read {path cellname} {
    variable device_models
    set text [::zd::read_text $path netlist]

    set libcell [::zd::kit::namesake $cellname]
    set inside 0
    set found 0
    set ports {}
    set devices {}
    set order {}
    if {[catch {numbered_lines $text} lines]} {
        error "$path $lines"
    }
    foreach item $lines {
        lassign $item number line
        set at "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$inside} {
                error "$at: nested .subckt"
            }
            if {[lindex $words 1] eq $libcell} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        error "$at: subcircuit parameters are not supported ($word)"
                    }
                    lappend ports $word
                }
            } else {
                set inside 2
            }
            continue
        }
        if {$head eq ".ends"} {
            if {!$inside} {
                error "$at: .ends without .subckt"
            }
            set inside 0
            continue
        }
        if {$inside != 1} {
            if {[string index $head 0] ne "."} {
                if {!$inside} {
                    error "$at: element outside a subcircuit: $line"
                }
            }
            continue
        }
        if {[string index $head 0] ne "x"} {
            error "$at: only X instances of kit devices are read, not '$line'"
        }
        set positional {}
        set parameters {}
        set raw {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                if {[catch {number $value} scaled]} {
                    error "$at: $scaled"
                }
                dict set parameters [string tolower $key] $scaled
                dict set raw [string tolower $key] $value
            } elseif {[llength $parameters]} {
                error "$at: node after parameters in '$line'"
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] != 5} {
            error "$at: a device needs four nodes and a model: '$line'"
        }
        lassign $positional drain gate source bulk model
        if {![dict exists $device_models $model]} {
            error "$at: unknown device model '$model' in '$line'"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$at: device [lindex $words 0] has no $key"
            }
            if {[dict get $parameters $key] <= 0} {
                error "$at: device [lindex $words 0] has $key=[dict get $raw $key], not a positive size"
            }
        }
        set devicename [lindex $words 0]
        if {[dict exists $devices $devicename]} {
            error "$at: device '$devicename' appears twice"
        }
        dict set devices $devicename [dict create type [dict get $device_models $model] model $model \
            d $drain g $gate s $source b $bulk \
            w [dict get $parameters w] l [dict get $parameters l] \
            nf [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]]
        lappend order $devicename
    }
    if {$inside} {
        error "$path: .subckt without .ends"
    }
    if {!$found} {
        error "$path: no subcircuit '$libcell'"
    }
    if {![llength $devices]} {
        error "$path: subcircuit '$libcell' has no devices"
    }
    set pins [classify_ports $path $ports $devices]
    set nets {}
    dict for {devicename device} $devices {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [dict create name $cellname libcell $libcell file [file normalize $path] \
                ports $ports pins $pins devices $devices nets $nets]
}

# Direction from topology: gate-only is an input, a channel terminal is an
# output, supplies go by name.
proc ::zd::netlist::classify_ports {path ports devices} {
    set pins {}
    foreach port $ports {
        set role [::zd::kit::supply_role $port]
        if {$role ne ""} {
            dict set pins $port [dict create direction supply role $role]
            continue
        }
        set gate 0
        set channel 0
        set body 0
        dict for {devicename device} $devices {
            if {[dict get $device g] eq $port} {incr gate}
            if {[dict get $device d] eq $port || [dict get $device s] eq $port} {incr channel}
            if {[dict get $device b] eq $port} {incr body}
        }
        if {$body} {
            error "$path: port '$port' reaches a device body"
        }
        if {$gate && $channel} {
            error "$path: port '$port' touches both gates and channels, so it has no unique direction"
        }
        if {$gate} {
            dict set pins $port [dict create direction input]
        } elseif {$channel} {
            dict set pins $port [dict create direction output]
        } else {
            error "$path: port '$port' connects to no device"
        }
    }

    # an output must reach a supply through channels
    set supplies [lmap {port pin} $pins {expr {[dict get $pin direction] eq "supply" ? $port : [continue]}}]
    foreach {port pin} $pins {
        if {[dict get $pin direction] ne "output"} {
            continue
        }
        if {![llength [lmap net [channel_group $port $devices] {expr {$net in $supplies ? $net : [continue]}}]]} {
            error "$path: port '$port' touches only channels and no channel path from it reaches a supply, so the cell never drives it. It reads as a pass-gate data input, and pass-gate inputs are not characterised"
        }
    }
    foreach direction {input output} {
        if {![llength [lmap {port pin} $pins {expr {[dict get $pin direction] eq $direction ? $port : [continue]}}]]} {
            error "$path: the cell has no $direction port, and zulu-drift characterises cells with at least one input and one output"
        }
    }
    foreach role {primary_power primary_ground nwell pwell} {
        set present 0
        dict for {port pin} $pins {
            if {[dict exists $pin role] && [dict get $pin role] eq $role} {
                set present 1
            }
        }
        if {!$present} {
            error "$path: no supply port for $role"
        }
    }
    return $pins
}

# Nets joined to NET through device channels (drain to source), stopping at
# the supplies.
proc ::zd::netlist::channel_group {net devices} {
    set group [list $net]
    set frontier [list $net]
    while {[llength $frontier]} {
        set next {}
        foreach member $frontier {
            if {[::zd::kit::supply_role $member] ne ""} {
                continue
            }
            dict for {devicename device} $devices {
                foreach {here there} {d s s d} {
                    set other [dict get $device $there]
                    if {[dict get $device $here] eq $member && $other ni $group} {
                        lappend group $other
                        lappend next $other
                    }
                }
            }
        }
        set frontier $next
    }
    return $group
}

proc ::zd::netlist::ports_by_direction {cell direction} {
    set found {}
    foreach port [dict get $cell ports] {
        if {[dict get $cell pins $port direction] eq $direction} {
            lappend found $port
        }
    }
    return $found
}
