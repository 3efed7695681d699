# GEOMETRY HELPERS
# Shared by the generators of every cell, in um on the 0.005 um grid.

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc tapstrip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

proc port_label {name layer x y index {class ""} {use ""}} {
    port_area $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index $class $use
}

# A port label over a whole piece of metal, which the LEF abstract takes as
# the pin.
proc port_area {name layer x1 y1 x2 y2 index {class ""} {use ""}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    dict set ::port_areas $name [lmap value [box values] {magic::i2u $value}]
    label $name c $layer
    port make $index
    if {$class ne ""} {
        port class $class
    }
    if {$use ne ""} {
        port use $use
    }
}

# Magic shrinks a label that covers more than one piece of its layer, so
# every port label is read back from the saved cell. Returns the names of
# those whose area changed.
proc moved_ports {magfile} {
    set handle [open $magfile]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]
    set moved {}
    dict for {name area} $::port_areas {
        set pattern "^rlabel \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\d+ [regsub -all {[][]} $name {\\&}]\$"
        if {![regexp -line $pattern $text -> lx1 ly1 lx2 ly2]} {
            lappend moved $name
            continue
        }
        foreach wanted $area drawn [list $lx1 $ly1 $lx2 $ly2] {
            if {abs($wanted - $drawn * $scale) > 0.001} {
                lappend moved $name
                break
            }
        }
    }
    return $moved
}

# CHECKS
# Prints the outline and Magic's full DRC count of the top cell, with the
# first places of each rule broken, and returns the count.
proc check_cell {} {
    select top cell
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    puts [format "Cell bounding box %.3f x %.3f um, %.1f um2" $width $height [expr {$width * $height}]]
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "Magic DRC count: $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes]"
            foreach place [lrange $boxes 0 3] {
                puts "    [lmap value $place {magic::i2u $value}]"
            }
        }
    }
    return $errors
}
