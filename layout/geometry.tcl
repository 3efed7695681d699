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

proc port_label {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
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
