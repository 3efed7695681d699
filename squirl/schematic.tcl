namespace eval ::squirl::schematic {
    # Squirl's size groups and the instances that carry them
    variable groups {
        comparator {osc_core {M1 M4}}
        capacitor {osc_core {CA1 CA2 CA3 CA4 CB1 CB2 CB3 CB4}}
        nmirror {bias_trim {MNR MN1 MN2}}
        pmirror {bias_trim {MPC MC0 ML0 ML1 ML2 ML3 ML4}}
        pullup {bias_trim {MPD} osc_core {MPA MPB}}
    }
    # testbenches that run at the typical corner's code of the trim plan
    variable code_benches {tb_fixed}
    # The dummy fingers at the ends of the matched rows, one instance each
    # with the group's unit and as many fingers as the layout's plan draws.
    variable dummies {MDP {bias_trim pmirror} MDN {bias_trim nmirror}}
}

# {group cell instance} for every instance that carries a group's size
proc ::squirl::schematic::placements {} {
    variable groups
    set result {}
    dict for {group placement} $groups {
        foreach {cell names} $placement {
            foreach name $names {
                lappend result [list $group $cell $name]
            }
        }
    }
    return $result
}

# SIZES FILE
proc ::squirl::schematic::read_sizes {path} {
    variable groups
    if {![file readable $path]} {
        error "squirl sizes: cannot read $path"
    }
    set interp [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "squirl sizes: $path does not parse: $message"
    }
    set sizes [dict create]
    if {[catch {$interp eval {set sizes(trim)}} entry]} {
        interp delete $interp
        error "squirl sizes: $path has no sizes(trim)"
    }
    dict set sizes trim [check_trim $entry $path]
    foreach group [dict keys $groups] {
        if {[catch {$interp eval [list set sizes($group)]} entry]} {
            interp delete $interp
            error "squirl sizes: $path has no sizes($group)"
        }
        dict set sizes $group [check_group $group $entry $path]
    }
    interp delete $interp
    return $sizes
}

# The trim plan: base N0, unit current, the typical case's code and the
# frequency step there.
proc ::squirl::schematic::check_trim {entry where} {
    if {[catch {dict size $entry}]} {
        error "squirl sizes: sizes(trim) in $where is not a key-value list"
    }
    foreach key {base unit_na code slope_mhz} {
        if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
            error "squirl sizes: sizes(trim) in $where has no number $key"
        }
    }
    if {[dict get $entry slope_mhz] <= 0} {
        error "squirl sizes: sizes(trim) slope_mhz in $where is not a positive step"
    }
    set code [dict get $entry code]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "squirl sizes: sizes(trim) code in $where is not a code from 0 to 31"
    }
    return $entry
}

# A group is either one size for every instance ({w l nf}) or a unit
# device with a count of units for each instance ({w l units}), each unit
# drawn as one finger.
proc ::squirl::schematic::check_group {group entry where} {
    variable groups
    if {[catch {dict size $entry}]} {
        error "squirl sizes: sizes($group) in $where is not a key-value list"
    }
    set keys [expr {[dict exists $entry units] ? {w l} : {w l nf}}]
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "squirl sizes: sizes($group) in $where has no $key"
        }
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "squirl sizes: sizes($group) $key in $where is not a positive number: $value"
        }
    }
    if {[dict exists $entry units]} {
        set units [dict get $entry units]
        if {[catch {dict size $units}]} {
            error "squirl sizes: sizes($group) units in $where is not a key-value list"
        }
        set instances {}
        foreach {cell names} [dict get $groups $group] {
            lappend instances {*}$names
        }
        foreach instance $instances {
            if {![dict exists $units $instance]} {
                error "squirl sizes: sizes($group) in $where has no units for $instance"
            }
            set count [dict get $units $instance]
            if {![string is integer -strict $count] || $count < 1} {
                error "squirl sizes: sizes($group) units of $instance in $where is not a whole number: $count"
            }
        }
    } elseif {![string is integer -strict [dict get $entry nf]]} {
        error "squirl sizes: sizes($group) nf in $where is not a whole number"
    }
    return $entry
}

# W, L and nf of one instance of a group
proc ::squirl::schematic::instance_size {entry instance} {
    if {![dict exists $entry units]} {
        return [list [dict get $entry w] [dict get $entry l] [dict get $entry nf]]
    }
    set count [dict get $entry units $instance]
    return [list [width_of $count [dict get $entry w]] [dict get $entry l] $count]
}

proc ::squirl::schematic::width_of {count unit} {
    set width [format %.4f [expr {$count * $unit}]]
    return [string trimright [string trimright $width 0] .]
}

# DUMMIES
# The layout generator of bias_trim plans its rows with the same Tcl file,
# so the counts here are the fingers it draws.
proc ::squirl::schematic::dummy_counts {sizes} {
    if {[namespace which ::bias_plan::dummies] eq ""} {
        set path [file join $::squirl::root layout bias_trim_plan.tcl]
        if {[catch {source $path} message]} {
            error "squirl sizes: cannot read the array plan $path: $message"
        }
    }
    if {[catch {::bias_plan::dummies $sizes} counts]} {
        error "squirl sizes: the mirror units have no array plan: $counts"
    }
    return $counts
}

# {cell instance W L nf} of every sized instance, the dummies included
proc ::squirl::schematic::instance_sizes {sizes} {
    variable dummies
    set result {}
    foreach placement [placements] {
        lassign $placement group cell name
        lappend result [list $cell $name {*}[instance_size [dict get $sizes $group] $name]]
    }
    set counts [dummy_counts $sizes]
    dict for {name placement} $dummies {
        lassign $placement cell group
        set count [dict get $counts $name]
        set entry [dict get $sizes $group]
        lappend result [list $cell $name [width_of $count [dict get $entry w]] [dict get $entry l] $count]
    }
    return $result
}

proc ::squirl::schematic::write_sizes {path sizes} {
    variable groups
    set lines [list "# Generated by Squirl (squirl/squirl.tcl size, trim and mirrors); rerun them, never edit."]
    lappend lines "set sizes(trim) {[dict get $sizes trim]}"
    foreach group [dict keys $groups] {
        lappend lines "set sizes($group) {[dict get $sizes $group]}"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# NETLIST
# Writes the sizes into the named instances of an xschem netlist. Every
# instance and dummy of the given cells (by default every sized cell) must
# be found.
proc ::squirl::schematic::resize_netlist {text sizes {cells {}}} {
    set wanted [dict create]
    foreach entry [instance_sizes $sizes] {
        lassign $entry owner name width length fingers
        dict set wanted $owner/$name [list $width $length $fingers]
    }
    set found [dict create]
    set cell ""
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp {^\.ends} $line]} {
            set cell ""
        } elseif {[regexp {^X(\S+)\s} $line -> instance] && [dict exists $wanted $cell/$instance]} {
            lassign [dict get $wanted $cell/$instance] width length fingers
            set new [format " L=%s W=%s nf=%s " $length $width $fingers]
            if {[regsub { L=\S+ W=\S+ nf=\S+ } $line $new line] != 1} {
                error "squirl netlist: no L, W and nf on instance $instance of $cell"
            }
            dict set found $cell/$instance 1
        }
        lappend out $line
    }
    foreach key [dict keys $wanted] {
        lassign [split $key /] owner name
        if {$cells ne {} && $owner ni $cells} continue
        if {![dict exists $found $key]} {
            error "squirl netlist: instance $name of $owner not found"
        }
    }
    return [join $out \n]
}

# SCHEMATICS
# Rewrites W, L and nf of the named instances in place. Every instance of a
# group, and every dummy, must be found exactly once.
proc ::squirl::schematic::apply_text {text cell sizes} {
    set wanted [dict create]
    foreach entry [instance_sizes $sizes] {
        lassign $entry owner name width length fingers
        if {$owner eq $cell} {
            dict set wanted $name [list $width $length $fingers]
        }
    }
    set found [dict create]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^C \{[^\}]*\} \S+ \S+ \S+ \S+ \{name=(\S+) } $line -> instance]
                && [dict exists $wanted $instance]} {
            if {[dict exists $found $instance]} {
                error "squirl apply: instance $instance appears twice in $cell"
            }
            lassign [dict get $wanted $instance] width length fingers
            foreach {value attribute} [list $width W $length L $fingers nf] {
                if {[regsub " $attribute=\\S+ " $line " $attribute=$value " line] != 1} {
                    error "squirl apply: instance $instance of $cell has no $attribute"
                }
            }
            dict set found $instance 1
        }
        lappend out $line
    }
    foreach name [dict keys $wanted] {
        if {![dict exists $found $name]} {
            error "squirl apply: instance $name not found in $cell"
        }
    }
    return [join $out \n]
}

# The line "let run_code = N" of a fixed-code testbench, set to the code.
proc ::squirl::schematic::apply_code {text code where} {
    if {[regsub -all -line {^let run_code = [0-9]+$} $text "let run_code = $code" new] != 1} {
        error "squirl apply: $where has no single line \"let run_code = N\""
    }
    return $new
}

# The control lines with which every searching testbench starts its trim
# search: the typical corner's code and Squirl's frequency step there.
proc ::squirl::schematic::search_start_text {sizes} {
    return [join [list "* SEARCH START" \
        "* Written by squirl apply from the sizes file: the typical corner's code and" \
        "* Squirl's frequency step at that code (MHz). Rerun make apply, never edit." \
        "let search_start = [dict get $sizes trim code]" \
        "let search_slope = [dict get $sizes trim slope_mhz]"] \n]
}

proc ::squirl::schematic::apply {folder sizes} {
    variable groups
    variable code_benches
    set cells [lmap placement [placements] {lindex $placement 1}]
    set changed {}
    foreach cell [lsort -unique [concat $cells $code_benches]] {
        set path [file join $folder $cell.sch]
        if {![file readable $path]} {
            error "squirl apply: cannot read $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {$cell in $code_benches} {
            set new [apply_code $text [dict get $sizes trim code] $path]
        } else {
            set new [apply_text $text $cell $sizes]
        }
        if {$new ne $text} {
            set handle [open $path w]
            puts -nonewline $handle $new
            close $handle
            lappend changed $cell
        }
    }
    set path [file join $folder spice search_start.spice]
    set new "[search_start_text $sizes]\n"
    if {![file exists $path] || [::squirl::file_text $path "squirl apply"] ne $new} {
        set handle [open $path w]
        puts -nonewline $handle $new
        close $handle
        lappend changed search_start
    }
    return $changed
}
