namespace eval ::squirl::wiring {
    # Routing layers li1 and metal1 to metal4, over every layer below them
    variable capacitance_pattern {^c(l1|m[1-4])[a-z0-9]*$}
}

# KIT PARAMETERS
# The parameters of one r+c corner file and of the file of layer
# capacitances that it includes. Its other include is the model file, which
# is not read.
proc ::squirl::wiring::read_parameters {path} {
    set text [::squirl::file_text $path "squirl wiring"]
    set values [parameter_pairs $text]
    set included 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]
                && [file tail [file dirname $name]] eq "parameters"} {
            set values [dict merge $values [parameter_pairs \
                [::squirl::file_text [file join [file dirname $path] $name] "squirl wiring"]]]
            incr included
        }
    }
    if {$included != 1} {
        error "squirl wiring: $path includes $included files of layer parameters, not one"
    }
    return $values
}

proc ::squirl::wiring::parameter_pairs {text} {
    set values [dict create]
    foreach line [split $text \n] {
        regsub {[;$].*$} $line "" line
        if {![regsub {^\s*(\+|\.param)} $line "" line]} continue
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line] {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# The largest corner-to-typical ratio of the named parameters for the high
# corner, the least for the low one, with the name that gives it.
proc ::squirl::wiring::worst_ratio {typical corner names side} {
    if {$side ni {high low}} {
        error "squirl wiring: side must be high or low, not $side"
    }
    if {[llength $names] == 0} {
        error "squirl wiring: no parameters to compare"
    }
    set worst ""
    foreach name $names {
        foreach {label values} [list typical $typical corner $corner] {
            if {![dict exists $values $name]} {
                error "squirl wiring: no parameter $name in the $label file"
            }
            set value [dict get $values $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "squirl wiring: parameter $name of the $label file is not a positive number: $value"
            }
        }
        set ratio [expr {double([dict get $corner $name]) / [dict get $typical $name]}]
        if {$worst eq "" || ($side eq "high" ? $ratio > $worst : $ratio < $worst)} {
            set worst $ratio
            set worst_name $name
        }
    }
    if {($side eq "high" && $worst < 1) || ($side eq "low" && $worst > 1)} {
        error "squirl wiring: the $side corner gives a worst ratio of [format %.4f $worst] ($worst_name)"
    }
    return [list $worst $worst_name]
}

proc ::squirl::wiring::capacitance_names {values} {
    variable capacitance_pattern
    return [lsort [lsearch -all -inline -regexp [dict keys $values] $capacitance_pattern]]
}

# SCALED NETLIST
# Every wire resistor and capacitor of one extracted subcircuit, scaled.
# signoff refuses a netlist with less than half of Magic's capacitance, so
# a capacitance ratio below 0.5 is refused here first.
proc ::squirl::wiring::scale {text resistance capacitance note} {
    if {$resistance <= 0} {
        error "squirl wiring: resistance ratio must be positive, not $resistance"
    }
    if {$capacitance < 0.5} {
        error "squirl wiring: capacitance ratio [format %.4f $capacitance] leaves less than half of the wiring"
    }
    set out {}
    set count [dict create R 0 C 0 subckt 0 ends 0]
    set previous ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set kind [string toupper [string index $line 0]]
        switch -- $kind {
            R - C {
                # Node names such as TRIM[0] must stay as written, so the line is not taken as a Tcl list
                if {![regexp {^(\S+\s+\S+\s+\S+\s+)(\S+)\s*$} $line -> head value]
                        || ![string is double -strict $value] || $value <= 0} {
                    error "squirl wiring: line $number is not a wire element: $line"
                }
                set factor [expr {$kind eq "R" ? $resistance : $capacitance}]
                set line $head[format %.7g [expr {$value * $factor}]]
                dict incr count $kind
            }
            + {
                if {$previous ne "X"} {
                    error "squirl wiring: line $number continues a line that is not a device"
                }
                set kind X
            }
            X - * - "" {}
            . {
                if {[regexp -nocase {^\.subckt\s} $line]} {
                    dict incr count subckt
                } elseif {[regexp -nocase {^\.ends\M} $line]} {
                    dict incr count ends
                } else {
                    error "squirl wiring: line $number is not part of an extracted subcircuit: $line"
                }
            }
            default {
                error "squirl wiring: line $number is not part of an extracted subcircuit: $line"
            }
        }
        set previous $kind
        lappend out $line
    }
    if {[dict get $count subckt] != 1 || [dict get $count ends] != 1} {
        error "squirl wiring: the netlist is not one subcircuit"
    }
    if {[dict get $count R] == 0 || [dict get $count C] == 0} {
        error "squirl wiring: the netlist has no wire resistors or no wire capacitors"
    }
    set out [linsert $out 1 "* $note"]
    return [dict create text [join $out \n] resistors [dict get $count R] capacitors [dict get $count C]]
}

proc ::squirl::wiring::wiring {netlist out side resistances typical_path corner_path} {
    set text [::squirl::file_text $netlist "squirl wiring"]
    set typical [read_parameters $typical_path]
    set corner [read_parameters $corner_path]
    lassign [worst_ratio $typical $corner $resistances $side] resistance resistance_name
    set names [capacitance_names $typical]
    if {$names ne [capacitance_names $corner]} {
        error "squirl wiring: the two files give different layer capacitances"
    }
    lassign [worst_ratio $typical $corner $names $side] capacitance capacitance_name
    set note [format "wiring %s: resistors x%.4f (%s, the worst of %s), capacitors x%.4f (%s of %d layer capacitances), %s against %s" \
        $side $resistance $resistance_name [join $resistances ,] $capacitance $capacitance_name [llength $names] \
        [file tail $corner_path] [file tail $typical_path]]
    set result [scale $text $resistance $capacitance $note]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [dict get $result text]
    close $handle
    return [dict merge $result [dict create resistance $resistance resistance_name $resistance_name \
        capacitance $capacitance capacitance_name $capacitance_name note $note \
        capacitance_count [llength $names]]]
}
