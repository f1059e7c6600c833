namespace eval ::zd::verilog {}

# Text of a Verilog file without its comments. KIND names the file in the
# error for a missing one.
proc ::zd::verilog::uncommented {path kind} {
    set text [::zd::read_text $path $kind]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    return $text
}

# One module of cell instances connected by name, with scalar nets and
# 1'b0/1'b1 ties.
proc ::zd::verilog::read_verilog {path} {
    set text [uncommented $path "Verilog netlist"]
    set name {[A-Za-z_][A-Za-z0-9_]*}
    if {![regexp "^\\s*module\\s+($name)\\s*\\((\[^)\]*)\\)\\s*;(.*)\\mendmodule\\s*\$" $text -> module portlist body]} {
        error "$path: expected exactly one module with a port list"
    }
    set ports {}
    foreach port [split $portlist ,] {
        set port [string trim $port]
        if {![regexp "^$name\$" $port]} {
            error "$path: port '$port' is not a plain name"
        }
        lappend ports $port
    }

    set declared {}
    set inputs {}
    set outputs {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|wire) (.*)$} $statement -> kind names]} {
            foreach net [split $names ,] {
                set net [string trim $net]
                if {![regexp "^$name\$" $net]} {
                    error "$path: '$net' in '$statement' is not a plain net name (buses are not read)"
                }
                if {[dict exists $declared $net]} {
                    if {$kind ne "wire" && [dict get $declared $net] ne "wire"} {
                        error "$path: net '$net' is declared twice"
                    }
                    if {$kind eq "wire"} {
                        continue
                    }
                }
                dict set declared $net $kind
                switch -- $kind {
                    input {lappend inputs $net}
                    output {lappend outputs $net}
                }
            }
            continue
        }
        if {![regexp "^($name) ($name) ?\\((.*)\\)\$" $statement -> cell instance connections]} {
            error "$path: cannot read the statement '$statement'"
        }
        if {[dict exists $instances $instance]} {
            error "$path: instance '$instance' appears twice"
        }
        set pattern {\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)}
        set rest [regsub -all $pattern $connections ""]
        if {[string trim $rest ", "] ne ""} {
            error "$path: instance '$instance' has connections that are not by name: '$rest'"
        }
        set pins {}
        foreach {- pin net} [regexp -all -inline $pattern $connections] {
            if {[dict exists $pins $pin]} {
                error "$path: instance '$instance' connects pin '$pin' twice"
            }
            if {$net eq ""} {
                continue
            }
            if {[regexp {^1'[bB]([01])$} $net -> bit]} {
                set net "1'b$bit"
            } elseif {![regexp "^$name\$" $net]} {
                error "$path: instance '$instance' pin '$pin' connects '$net', which is neither a net nor 1'b0/1'b1"
            }
            dict set pins $pin $net
        }
        dict set instances $instance [dict create cell $cell pins $pins]
    }

    foreach port $ports {
        if {![dict exists $declared $port] || [dict get $declared $port] eq "wire"} {
            error "$path: port '$port' has no input or output declaration"
        }
    }
    dict for {net kind} $declared {
        if {$kind ne "wire" && $net ni $ports} {
            error "$path: $kind '$net' is not in the port list"
        }
    }
    dict for {instance item} $instances {
        dict for {pin net} [dict get $item pins] {
            if {![constant $net] && ![dict exists $declared $net]} {
                error "$path: instance '$instance' pin '$pin' uses the undeclared net '$net'"
            }
        }
    }
    return [dict create file $path module $module inputs $inputs outputs $outputs instances $instances]
}

proc ::zd::verilog::constant {net} {
    return [expr {$net in {1'b0 1'b1}}]
}
