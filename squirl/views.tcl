namespace eval ::squirl::views {
    variable directions {in INPUT out OUTPUT inout INOUT}
}

# BUS NAMES
# TRIM[4:0] is TRIM[4] to TRIM[0], in that order.
proc ::squirl::views::expand {name where} {
    if {![string match {*\[*} $name]} {
        return [list $name]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]$} $name -> base bit]} {
        return [list $name]
    }
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\[(\d+):(\d+)\]$} $name -> base first last]} {
        error "$where: pin name \"$name\" is neither a name, a bit nor a bus"
    }
    set step [expr {$first >= $last ? -1 : 1}]
    set names {}
    for {set bit $first} {$bit != $last + $step} {incr bit $step} {
        lappend names "$base\[$bit\]"
    }
    return $names
}

# SYMBOL
# The pins of an xschem symbol in drawing order, each {name dir}, with
# buses expanded.
proc ::squirl::views::symbol_pins {path} {
    set text [::squirl::file_text $path "squirl views"]
    if {![regexp {^v \{xschem version=} $text]} {
        error "$path: not an xschem file"
    }
    set pins {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match {B 5 *} $line]} {
            continue
        }
        set where "$path:$number"
        if {![regexp {^B 5( -?[0-9.]+){4} \{(.*)\}$} $line -> - attributes]} {
            error "$where: pin box does not parse: $line"
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "$where: pin box has no name"
        }
        if {![regexp {(?:^|\s)dir=(\S+)} $attributes -> dir]} {
            error "$where: pin $name has no dir"
        }
        if {![dict exists $::squirl::views::directions $dir]} {
            error "$where: pin $name has dir \"$dir\", not in, out or inout"
        }
        foreach bit [expand $name $where] {
            lappend pins [list $bit $dir]
        }
    }
    if {$pins eq {}} {
        error "$path: the symbol has no pins"
    }
    return $pins
}

# NETLIST
# The ports of one .subckt line, continuation lines joined.
proc ::squirl::views::subckt_ports {path cell} {
    set text [::squirl::file_text $path "squirl views"]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                lappend ports $word
            }
            return $ports
        }
    }
    error "$path: no .subckt $cell"
}

# LEF
# The pins of one macro, in the file's order, each {name direction}.
proc ::squirl::views::lef_pins {path macro} {
    set text [::squirl::file_text $path "squirl views"]
    set pins {}
    set inside 0
    set pin ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        if {$words eq {}} {
            continue
        }
        set where "$path:$number"
        if {!$inside} {
            if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $macro} {
                set inside 1
            }
            continue
        }
        switch -- [lindex $words 0] {
            PIN {
                if {$pin ne ""} {
                    error "$where: PIN [lindex $words 1] inside PIN $pin"
                }
                set pin [lindex $words 1]
                set direction ""
            }
            DIRECTION {
                if {$pin eq "" || [lindex $words end] ne ";"} {
                    error "$where: DIRECTION does not parse: $line"
                }
                set direction [lindex $words 1]
            }
            END {
                set name [lindex $words 1]
                if {$pin ne "" && $name eq $pin} {
                    if {$direction eq ""} {
                        error "$where: PIN $pin has no DIRECTION"
                    }
                    lappend pins [list $pin $direction]
                    set pin ""
                } elseif {$name eq $macro} {
                    if {$pin ne ""} {
                        error "$where: PIN $pin has no END"
                    }
                    if {$pins eq {}} {
                        error "$path: macro $macro has no pins"
                    }
                    return $pins
                }
            }
        }
    }
    if {$inside} {
        error "$path: macro $macro has no END"
    }
    error "$path: no MACRO $macro"
}

# COMPARISON
# Every difference between the symbol, the .subckt line and the LEF. The
# symbol must list the ports in the .subckt order, because xschem wires
# an instance by that order.
proc ::squirl::views::compare {symbol ports lef} {
    set problems {}
    set names [lmap pin $symbol {lindex $pin 0}]
    foreach name $ports {
        if {$name ni $names} {
            lappend problems "symbol lacks $name of the netlist"
        }
    }
    foreach name $names {
        if {$name ni $ports} {
            lappend problems "symbol has $name, which the netlist lacks"
        }
    }
    if {$problems eq {} && $names ne $ports} {
        lappend problems "symbol pin order \"$names\" is not the netlist's \"$ports\""
    }

    set lef_directions [dict create]
    foreach pin $lef {
        lassign $pin name direction
        if {[dict exists $lef_directions $name]} {
            lappend problems "LEF has PIN $name twice"
        }
        dict set lef_directions $name $direction
    }
    foreach pin $symbol {
        lassign $pin name dir
        if {![dict exists $lef_directions $name]} {
            lappend problems "LEF lacks PIN $name"
            continue
        }
        set wanted [dict get $::squirl::views::directions $dir]
        set found [dict get $lef_directions $name]
        if {$found ne $wanted} {
            lappend problems "PIN $name is $found in the LEF, $dir in the symbol"
        }
    }
    foreach name [dict keys $lef_directions] {
        if {$name ni $names} {
            lappend problems "LEF has PIN $name, which the symbol lacks"
        }
    }
    return $problems
}

proc ::squirl::views::check {symbol_path netlist_path lef_path cell} {
    return [compare [symbol_pins $symbol_path] [subckt_ports $netlist_path $cell] [lef_pins $lef_path $cell]]
}
