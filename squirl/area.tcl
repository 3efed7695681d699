namespace eval ::squirl::area {
    variable types {nmirror nfet pmirror pfet pullup pfet}    ;# device of each mirror group
    variable dummies 2                                        ;# one at each end of a matched row
    variable loaded {}
}

# FOOTPRINT TABLE
proc ::squirl::area::default_path {} {
    return [file join $::squirl::root squirl finger_area.tcl]
}

proc ::squirl::area::read_table {path} {
    set text [::squirl::file_text $path "squirl area"]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "squirl area: $path does not parse: $message"
    }
    set table [dict create]
    foreach key {lengths nfet pfet} {
        if {[catch {$interp eval [list set finger_area($key)]} value]} {
            interp delete $interp
            error "squirl area: $path has no finger_area($key)"
        }
        dict set table $key $value
    }
    interp delete $interp
    set lengths [dict get $table lengths]
    if {[llength $lengths] < 2} {
        error "squirl area: $path has fewer than two lengths"
    }
    set previous 0
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= $previous} {
            error "squirl area: the lengths in $path do not rise: $length"
        }
        set previous $length
    }
    foreach type {nfet pfet} {
        set rows [dict get $table $type]
        if {[catch {dict size $rows}] || [dict size $rows] == 0} {
            error "squirl area: finger_area($type) in $path is not a list of widths and rows"
        }
        set previous 0
        dict for {width row} $rows {
            if {![string is double -strict $width] || $width <= $previous} {
                error "squirl area: the $type widths in $path do not rise: $width"
            }
            set previous $width
            if {[llength $row] != [llength $lengths]} {
                error "squirl area: the $type row of W $width in $path has [llength $row] areas for [llength $lengths] lengths"
            }
            foreach area $row {
                if {![string is double -strict $area] || $area <= 0} {
                    error "squirl area: the $type row of W $width in $path holds $area, not an area"
                }
            }
        }
    }
    return $table
}

# The table of the package, read once.
proc ::squirl::area::table {} {
    variable loaded
    if {$loaded eq {}} {
        set loaded [read_table [default_path]]
    }
    return $loaded
}

proc ::squirl::area::widths {table type} {
    return [dict keys [dict get $table $type]]
}

# One finger's drawn area, linear in L between the table's lengths at one of
# its widths. A width off the table or a length outside it is an error.
proc ::squirl::area::footprint {table type w l} {
    if {![dict exists $table $type]} {
        error "squirl area: no $type in the finger table"
    }
    foreach {name value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "squirl area: $type $name $value is not a size"
        }
    }
    set row {}
    dict for {width areas} [dict get $table $type] {
        if {abs($width - $w) < 1e-9} {
            set row $areas
        }
    }
    if {$row eq {}} {
        error "squirl area: W $w um is not a $type width of the finger table ([join [widths $table $type] {, }])"
    }
    set lengths [dict get $table lengths]
    if {$l < [lindex $lengths 0] - 1e-9 || $l > [lindex $lengths end] + 1e-9} {
        error "squirl area: L $l um is outside the finger table ([lindex $lengths 0] to [lindex $lengths end] um)"
    }
    return [::squirl::size::interpolate $lengths $row $l]
}

# DRAWN AREA OF THE MIRRORS
# A group draws one matched row in each cell that holds its instances, with
# a dummy finger at each end. Returns one {cell fingers dummies finger area}
# for each row.
proc ::squirl::area::group_rows {table group entry} {
    variable types
    variable dummies
    if {![dict exists $types $group]} {
        error "squirl area: no mirror group $group"
    }
    set finger [footprint $table [dict get $types $group] [dict get $entry w] [dict get $entry l]]
    set rows {}
    foreach {cell instances} [dict get $::squirl::schematic::groups $group] {
        set fingers 0
        foreach instance $instances {
            incr fingers [dict get $entry units $instance]
        }
        lappend rows [list $cell $fingers $dummies $finger [expr {($fingers + $dummies) * $finger}]]
    }
    return $rows
}

proc ::squirl::area::group_area {table group entry} {
    set sum 0.0
    foreach row [group_rows $table $group $entry] {
        set sum [expr {$sum + [lindex $row end]}]
    }
    return $sum
}

proc ::squirl::area::mirror_area {table sizes} {
    variable types
    set sum 0.0
    foreach group [dict keys $types] {
        set sum [expr {$sum + [group_area $table $group [dict get $sizes $group]]}]
    }
    return $sum
}

proc ::squirl::area::report {table sizes bound {channel stdout}} {
    variable types
    puts $channel "| group   | cell      | fingers | dummies | unit W | unit L | finger um2 | area um2 |"
    puts $channel "|---------|-----------|---------|---------|--------|--------|------------|----------|"
    foreach group [dict keys $types] {
        set entry [dict get $sizes $group]
        foreach row [group_rows $table $group $entry] {
            lassign $row cell fingers dummies finger area
            puts $channel [format "| %-7s | %-9s | %7d | %7d | %6s | %6s | %10.3f | %8.1f |" $group $cell \
                $fingers $dummies [dict get $entry w] [dict get $entry l] $finger $area]
        }
    }
    set total [mirror_area $table $sizes]
    puts $channel [format "mirror rows in all: %.1f um2 against the bound of %s um2" $total $bound]
    return $total
}
