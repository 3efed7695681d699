# SETUP
set outdir [file join [pwd] build layout]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
set sizes_file [file join [pwd] design latch_osc.sizes.tcl]
set plan_file [file join [file dirname [file normalize [info script]]] bias_trim_plan.tcl]
file mkdir $outdir
foreach old [glob -nocomplain -directory $outdir bias_trim.*] {
    file delete $old
}
cd $outdir

# SIZES
# A Tcl error leaves Magic at its prompt, or exits 0 with no input, so
# every failure here is reported on stderr with exit status 1.
proc fail {message} {
    puts stderr "bias_trim: $message"
    exit 1
}

if {![file readable $sizes_file]} {
    fail "no sizes file $sizes_file, run make size"
}
if {[catch {source $sizes_file} message]} {
    fail "can't read $sizes_file: $message"
}
if {[catch {source $plan_file} message]} {
    fail "can't read $plan_file: $message"
}

proc size_of {group key} {
    global sizes sizes_file
    if {![info exists sizes($group)]} {
        fail "$sizes_file sets no sizes($group)"
    }
    if {[catch {dict exists $sizes($group) $key} found] || !$found} {
        fail "sizes($group) has no $key in $sizes_file"
    }
    return [dict get $sizes($group) $key]
}

proc check_range {what value low high} {
    if {![string is double -strict $value] || $value < $low - 1e-9 || $value > $high + 1e-9} {
        fail "$what = $value is outside $low to $high um, the range this layout is checked for"
    }
}

proc unit_count {group instance low high} {
    set units [size_of $group units]
    if {[catch {dict get $units $instance} count]} {
        fail "sizes($group) has no units for $instance"
    }
    if {![string is integer -strict $count] || $count < $low || $count > $high} {
        fail "units of $instance = $count, the layout takes $low to $high"
    }
    return $count
}

set pwidth [size_of pmirror w]
set plength [size_of pmirror l]
set nwidth [size_of nmirror w]
set nlength [size_of nmirror l]
set dwidth [size_of pullup w]
set dlength [size_of pullup l]
check_range "pmirror w" $pwidth 0.42 2
check_range "pmirror l" $plength 3 20
check_range "nmirror w" $nwidth 0.42 2
check_range "nmirror l" $nlength 3 20
check_range "pullup w" $dwidth 0.42 4
check_range "pullup l" $dlength 0.5 4
foreach instance {MPC MC0} {
    unit_count pmirror $instance 1 400
}
set legs {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend legs [unit_count pmirror ML$bit 1 64]
}
foreach instance {MNR MN1 MN2} {
    unit_count nmirror $instance 1 100
}
set diode_fingers [unit_count pullup MPD 1 6]

set given [dict create pmirror $sizes(pmirror) nmirror $sizes(nmirror)]
if {[catch {::bias_plan::plan $given} chosen]} {
    fail "no array plan: $chosen"
}
set pplan [dict get $chosen pmos]
set nplan [dict get $chosen nmos]
puts [format "PMOS array: %d rows of %d places, %d empty, %d dummies" [dict get $pplan rows] \
    [dict get $pplan real] [dict get $pplan empties] [expr {2 * [dict get $pplan rows]}]]
puts [format "NMOS array: %d rows of %d places, %d empty, %d dummies" [dict get $nplan rows] \
    [dict get $nplan real] [dict get $nplan empties] [expr {2 * [dict get $nplan rows]}]]

drc off
load bias_trim -silent
box values 0 0 0 0

# RULES
set row_gap $::bias_plan::gap   ;# diffusion rows of an array, as planned
set endcap 0.13
set gate_drop 0.32      ;# diffusion edge to the gate contact row
set gate_poly 0.485     ;# diffusion edge to the end of the gate below its contacts
set bus_pitch 0.5
set line_pitch 0.42     ;# metal2 lines of the side column
set bus_margin 0.45     ;# gate edge to the first bus over it
set signal_margin 0.2   ;# gate edge to a signal bus
set signal_gap 2.0      ;# signal bus to the next bus on its side
set track_pitch 0.7     ;# metal3 lines over the arrays
set tap_width 0.41
set chain_pitch 0.29    ;# island of a vertical chain

# GEOMETRY HELPERS
# via1 and via2 on a vertical metal2 line
proc via1 {x y} {
    patch via1 $x $y 0.26 0.26
    patch m1 $x $y 0.36 0.26
    patch m2 $x $y 0.26 0.36
}

proc via2 {x y} {
    patch via2 $x $y 0.28 0.28
    patch m2 $x $y 0.28 0.38
    patch m3 $x $y 0.38 0.38
}

# via3 with a metal3 pad of the least area, long in x or in y
proc via3 {x y {along y}} {
    patch via3 $x $y 0.32 0.32
    if {$along eq "x"} {
        patch m3 $x $y 0.64 0.38
    } else {
        patch m3 $x $y 0.38 0.64
    }
    patch m4 $x $y 0.34 0.34
}

proc polycontact {x y} {
    patch poly $x $y 0.27 0.33
    patch pc $x $y 0.17 0.17
    patch li $x $y 0.17 0.33
    patch mcon $x $y 0.17 0.17
    patch m1 $x $y 0.23 0.37
}

# Kit device of one finger centred at (x, y), its gate along y. Clear
# min_allc, or the kit staggers gate contacts over and under the finger
# where L is under 0.26 um; the gates are contacted here instead.
proc device {name type w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 guard 0 topc 0 botc 0 min_allc 0
    select cell $name
    lassign [box values] llx lly urx ury
    set width [magic::i2u [expr {$urx - $llx}]]
    set height [magic::i2u [expr {$ury - $lly}]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# Diffusion contacts of one island, centred on (x, y) and stacked along
# the island: up the row where vertical, across it otherwise.
proc contact_offsets {span} {
    set count [expr {max(1, int(floor(($span - 0.29) / 0.36 + 1e-6)) + 1)}]
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [expr {($k - ($count - 1) / 2.0) * 0.36}]
    }
    return $offsets
}

proc island {contact x y span vertical} {
    set offsets [contact_offsets $span]
    foreach offset $offsets {
        set cx [expr {$vertical ? $x : $x + $offset}]
        set cy [expr {$vertical ? $y + $offset : $y}]
        patch $contact $cx $cy 0.17 0.17
        patch mcon $cx $cy 0.17 0.17
    }
    set reach [expr {[lindex $offsets end]}]
    if {$vertical} {
        rect li [expr {$x - 0.085}] [expr {$y - $reach - 0.165}] [expr {$x + 0.085}] [expr {$y + $reach + 0.165}]
        rect m1 [expr {$x - 0.115}] [expr {$y - $reach - 0.145}] [expr {$x + 0.115}] [expr {$y + $reach + 0.145}]
    } else {
        rect li [expr {$x - $reach - 0.165}] [expr {$y - 0.085}] [expr {$x + $reach + 0.165}] [expr {$y + 0.085}]
        rect m1 [expr {$x - $reach - 0.145}] [expr {$y - 0.115}] [expr {$x + $reach + 0.145}] [expr {$y + 0.115}]
    }
    return $reach
}

# FINGER ARRAYS
# Gates are columns of poly across every row; each row is a strip of
# diffusion with a dummy finger at either end, cut where the plan's nets
# differ. Every island's metal1 stub runs over the gate beside it to a
# metal2 bus of its net over that gate. The gates take their contacts in
# a row below the array. Returns the columns, row centres, buses
# {net x low high} and the gate contact row.
#
# Every wire of a signal net over the array lies over the mirror gate. Its
# islands in a shared slot take the gate on their left, away from the bus
# of the diode-connected drain that the same slot feeds on the right. Its
# bus runs next to the gate edge and keeps signal_gap from the other buses
# on that side, less on a short gate, and where even that does not fit
# the islands go right as every other net's do.
set net_order {VDD VSS PC CS IREF PBIAS S0 S1 S2 S3 S4}

proc draw_array {name type positions rail gate width length x0 y0 {signal {}}} {
    global row_gap endcap gate_drop gate_poly
    set diff [expr {$type eq "pfet" ? "pdiff" : "ndiff"}]
    set contact [expr {$type eq "pfet" ? "pdc" : "ndc"}]
    set nreal [llength [lindex $positions 0]]
    set nrows [llength $positions]
    set kinds [::bias_plan::slot_kinds $positions $rail]

    set lefts {}
    set x [expr {$x0 + [::bias_plan::slot_width [lindex $kinds 0]]}]
    for {set column 0} {$column < $nreal + 2} {incr column} {
        lappend lefts $x
        set x [expr {$x + $length + [::bias_plan::slot_width [lindex $kinds [expr {$column + 1}]]]}]
    }
    set x1 $x
    set top [expr {$y0 + $nrows * $width + ($nrows - 1) * $row_gap}]

    # rows and their islands
    set centres {}
    set islands {}
    set dummy [list dummy $rail $rail]
    for {set row 0} {$row < $nrows} {incr row} {
        set ylow [expr {$y0 + $row * ($width + $row_gap)}]
        set yc [expr {$ylow + $width / 2.0}]
        lappend centres $yc
        set full [concat [list $dummy] [lindex $positions $row] [list $dummy]]
        foreach finger $full left $lefts {
            if {$finger ne {}} {
                rect $diff $left $ylow [expr {$left + $length}] [expr {$ylow + $width}]
            }
        }
        for {set slot 0} {$slot <= $nreal + 2} {incr slot} {
            set before [expr {$slot >= 1 ? [lindex $full [expr {$slot - 1}]] : {}}]
            set after [expr {$slot <= $nreal + 1 ? [lindex $full $slot] : {}}]
            set edge_left [expr {$slot >= 1 ? [lindex $lefts [expr {$slot - 1}]] + $length : {}}]
            set edge_right [expr {$slot <= $nreal + 1 ? [lindex $lefts $slot] : {}}]
            set parts {}
            if {$before ne {} && $after ne {} && [lindex $before 2] eq [lindex $after 1]} {
                set net [lindex $before 2]
                if {$net in $signal} {
                    lappend parts [list $net $edge_left $edge_right [expr {$slot - 1}] left 1]
                } else {
                    lappend parts [list $net $edge_left $edge_right $slot right 0]
                }
            } else {
                if {$before ne {}} {
                    lappend parts [list [lindex $before 2] $edge_left [expr {$edge_left + $::bias_plan::end}] \
                        [expr {$slot - 1}] left 0]
                }
                if {$after ne {}} {
                    lappend parts [list [lindex $after 1] [expr {$edge_right - $::bias_plan::end}] $edge_right \
                        $slot right 0]
                }
            }
            foreach part $parts {
                lassign $part net xa xb column side turned
                rect $diff $xa $ylow $xb [expr {$ylow + $width}]
                set xc [expr {($xa + $xb) / 2.0}]
                island $contact $xc $yc $width 1
                lappend islands [list $net $xc $yc $column $side $turned]
            }
        }
    }

    # buses; a signal bus that does not fit beside the buses of its gate
    # goes back to the gate on the right of its slot
    lassign [place_buses $islands $lefts $length $signal] busx short
    if {[dict size $short] > 0} {
        dict for {column nets} $short {
            set turned [lmap net $nets {expr {$net in $signal ? $net : [continue]}}]
            if {$turned ne {}} {
                puts "$name gate $column has no room for $turned beside [lmap net $nets {
                    expr {$net in $signal ? [continue] : $net}}], which go to gate [expr {$column + 1}]"
            }
        }
        set islands [lmap entry $islands {
            lassign $entry net xc yc column side turned
            expr {$turned && [dict exists $short $column]
                ? [list $net $xc $yc [expr {$column + 1}] right 0] : $entry}
        }]
        lassign [place_buses $islands $lefts $length $signal] busx short
    }
    dict for {column nets} $short {
        fail "$name gate $column is $length um long, too short for the buses of $nets"
    }

    set spans [dict create]
    foreach entry $islands {
        lassign $entry net xc yc column side
        set key $column/[expr {$side eq "right" ? "low" : "high"}]/$net
        set bx [dict get $busx $key]
        if {$side eq "right"} {
            rect m1 [expr {$xc - 0.115}] [expr {$yc - 0.145}] [expr {$bx + 0.18}] [expr {$yc + 0.145}]
        } else {
            rect m1 [expr {$bx - 0.18}] [expr {$yc - 0.145}] [expr {$xc + 0.115}] [expr {$yc + 0.145}]
        }
        via1 $bx $yc
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $yc)}] [expr {max($high, $yc)}]]
        } else {
            dict set spans $key [list $yc $yc]
        }
    }
    set buses {}
    dict for {key span} $spans {
        lassign [split $key /] column side net
        lassign $span low high
        lappend buses [list $net [dict get $busx $key] [expr {$low - 0.18}] [expr {$high + 0.18}] $column]
    }

    # gates and their contact row
    set ygate [expr {$y0 - $gate_drop}]
    foreach left $lefts {
        rect poly $left [expr {$y0 - $gate_poly}] [expr {$left + $length}] [expr {$top + $endcap}]
        set first [expr {$left + 0.3}]
        set last $first
        for {set xp $first} {$xp <= $left + $length - 0.3 + 1e-9} {set xp [expr {$xp + 0.6}]} {
            patch pc $xp $ygate 0.17 0.17
            patch mcon $xp $ygate 0.17 0.17
            set last $xp
        }
        rect li [expr {$first - 0.165}] [expr {$ygate - 0.085}] [expr {$last + 0.165}] [expr {$ygate + 0.085}]
    }
    set first_gate [lindex $lefts 1]
    set last_gate [expr {[lindex $lefts end-1] + $length}]
    rect m1 [expr {$first_gate + 0.05}] [expr {$ygate - 0.115}] [expr {$last_gate - 0.05}] [expr {$ygate + 0.115}]
    set dummies {}
    foreach column [list 0 [expr {$nreal + 1}]] {
        set left [lindex $lefts $column]
        rect m1 [expr {$left + 0.05}] [expr {$ygate - 0.115}] [expr {$left + $length - 0.05}] [expr {$ygate + 0.115}]
        lappend dummies $left
    }

    return [dict create lefts $lefts length $length centres $centres buses $buses ygate $ygate \
        x0 $x0 x1 $x1 y0 $y0 top $top gate_from [expr {$first_gate + 0.05}] \
        gate_to [expr {$last_gate - 0.05}] dummies $dummies]
}

# Bus positions {column/side/net x} of the islands' nets, stubs from the
# left slot of a gate taking its low side, and the gates too short for
# their buses as {column nets}.
proc place_buses {islands lefts length signal} {
    global bus_pitch net_order
    set wanted [dict create]
    foreach entry $islands {
        lassign $entry net xc yc column side
        set key $column/[expr {$side eq "right" ? "low" : "high"}]
        if {![dict exists $wanted $key] || $net ni [dict get $wanted $key]} {
            dict lappend wanted $key $net
        }
    }
    set busx [dict create]
    set short [dict create]
    for {set column 0} {$column < [llength $lefts]} {incr column} {
        set left [lindex $lefts $column]
        set low_nets {}
        set high_nets {}
        foreach side {low high} {
            if {[dict exists $wanted $column/$side]} {
                set ${side}_nets [lsort -command [list net_compare $net_order] [dict get $wanted $column/$side]]
            }
        }
        foreach gap [signal_gaps] {
            set low [bus_offsets $low_nets $signal $gap]
            set high [bus_offsets $high_nets $signal $gap]
            set room [expr {$length - [innermost $low] - [innermost $high] - $bus_pitch}]
            if {$room > -1e-9} break
        }
        if {$room < -1e-9} {
            dict set short $column [concat $low_nets $high_nets]
        }
        dict for {net offset} $low {
            dict set busx $column/low/$net [expr {$left + $offset}]
        }
        dict for {net offset} $high {
            dict set busx $column/high/$net [expr {$left + $length - $offset}]
        }
    }
    return [list $busx $short]
}

proc net_compare {order one two} {
    return [expr {[lsearch $order $one] - [lsearch $order $two]}]
}

# Offsets from the gate edge of the buses of one side, signal nets first.
proc bus_offsets {nets signal gap} {
    global bus_margin bus_pitch signal_margin
    set offsets [dict create]
    set next $bus_margin
    foreach net $nets {
        if {$net in $signal} {
            set offset [expr {$signal_margin + [dict size $offsets] * $bus_pitch}]
            dict set offsets $net $offset
            set next [expr {max($bus_margin, $offset + $gap)}]
        }
    }
    foreach net $nets {
        if {$net ni $signal} {
            dict set offsets $net $next
            set next [expr {$next + $bus_pitch}]
        }
    }
    return $offsets
}

# A short gate takes a narrower signal gap, down to the bus pitch.
proc signal_gaps {} {
    global signal_gap bus_pitch
    set gaps {}
    for {set gap $signal_gap} {$gap > $bus_pitch + 1e-9} {set gap [expr {$gap - 0.25}]} {
        lappend gaps $gap
    }
    return [lappend gaps $bus_pitch]
}

# Offset of the bus furthest from the edge; an empty side leaves the
# margin that the other side's buses must keep.
proc innermost {offsets} {
    global bus_margin bus_pitch
    if {[dict size $offsets] == 0} {
        return [expr {$bus_margin - $bus_pitch}]
    }
    return [tcl::mathfunc::max {*}[dict values $offsets]]
}

proc buses_of {array net} {
    set result {}
    foreach bus [dict get $array buses] {
        if {[lindex $bus 0] eq $net} {lappend result $bus}
    }
    return $result
}

# metal2 of one bus, stretched to the heights it must reach
proc draw_bus {bus heights} {
    lassign $bus net x low high
    foreach y $heights {
        set low [expr {min($low, $y - 0.19)}]
        set high [expr {max($high, $y + 0.19)}]
    }
    rect m2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
}

# Centroid of each device's fingers from the array centre (um), x and y.
proc centroids {array positions} {
    set lefts [dict get $array lefts]
    set length [dict get $array length]
    set centres [dict get $array centres]
    set xmid [expr {([lindex $lefts 0] + [lindex $lefts end] + $length) / 2.0}]
    set ymid [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
    set sums [dict create]
    foreach row $positions yc $centres {
        set column 1
        foreach finger $row {
            if {$finger ne {}} {
                set device [lindex $finger 0]
                set xc [expr {[lindex $lefts $column] + $length / 2.0}]
                if {![dict exists $sums $device]} {dict set sums $device {0 0 0}}
                lassign [dict get $sums $device] count sx sy
                dict set sums $device [list [incr count] [expr {$sx + $xc}] [expr {$sy + $yc}]]
            }
            incr column
        }
    }
    set result {}
    foreach device [lsort [dict keys $sums]] {
        lassign [dict get $sums $device] count sx sy
        lappend result [format "%s %d fingers, %+.2f %+.2f" $device $count \
            [expr {$sx / $count - $xmid}] [expr {$sy / $count - $ymid}]]
    }
    return $result
}

# VERTICAL CHAINS
# Fingers stacked upwards with their gates across a diffusion strip at
# x: each finger is {device gate below above}, the last two the nets of
# its islands. The gates of one device join in a poly bar on the given
# side, with a contact beyond it, level with the middle of the device or
# at the height given in at. Returns the islands {net y}, the gate
# contacts {device y x} and the top.
proc draw_chain {type fingers width length x y0 {at {}} {bars left}} {
    global chain_pitch endcap
    set diff [expr {$type eq "pfet" ? "pdiff" : "ndiff"}]
    set contact [expr {$type eq "pfet" ? "pdc" : "ndc"}]
    set xmid [expr {$x + $width / 2.0}]
    set islands {}
    set spans [dict create]
    set y $y0
    set count [llength $fingers]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $fingers $k] device gate below above
        if {$k == 0} {
            lappend islands [list $below [expr {$y + $chain_pitch / 2.0}]]
            set y [expr {$y + $chain_pitch}]
        }
        if {$bars eq "left"} {
            rect poly [expr {$x - 0.245}] $y [expr {$x + $width + $endcap}] [expr {$y + $length}]
        } else {
            rect poly [expr {$x - $endcap}] $y [expr {$x + $width + 0.245}] [expr {$y + $length}]
        }
        if {[dict exists $spans $device]} {
            dict set spans $device [list [lindex [dict get $spans $device] 0] [expr {$y + $length}]]
        } else {
            dict set spans $device [list $y [expr {$y + $length}]]
        }
        set y [expr {$y + $length}]
        lappend islands [list $above [expr {$y + $chain_pitch / 2.0}]]
        set y [expr {$y + $chain_pitch}]
        if {$k < $count - 1 && [lindex $fingers [expr {$k + 1}] 2] ne $above} {
            rect $diff $x $y0 [expr {$x + $width}] $y
            set y [expr {$y + 0.27}]
            set y0 $y
            lappend islands [list [lindex $fingers [expr {$k + 1}] 2] [expr {$y + $chain_pitch / 2.0}]]
            set y [expr {$y + $chain_pitch}]
        }
    }
    rect $diff $x $y0 [expr {$x + $width}] $y
    foreach entry $islands {
        island $contact $xmid [lindex $entry 1] $width 0
    }

    set gates {}
    dict for {device span} $spans {
        lassign $span low high
        set yg [expr {[dict exists $at $device] ? [dict get $at $device] : ($low + $high) / 2.0}]
        set low [expr {min($low, $yg - 0.085)}]
        set high [expr {max($high, $yg + 0.085)}]
        if {$bars eq "left"} {
            rect poly [expr {$x - 0.245}] $low [expr {$x - 0.075}] $high
            rect poly [expr {$x - 0.6}] [expr {$yg - 0.085}] [expr {$x - 0.1}] [expr {$yg + 0.085}]
            set xg [expr {$x - 0.6}]
        } else {
            set xr [expr {$x + $width}]
            rect poly [expr {$xr + 0.075}] $low [expr {$xr + 0.245}] $high
            rect poly [expr {$xr + 0.1}] [expr {$yg - 0.085}] [expr {$xr + 0.6}] [expr {$yg + 0.085}]
            set xg [expr {$xr + 0.6}]
        }
        polycontact $xg $yg
        lappend gates [list $device $yg $xg]
    }
    return [dict create islands $islands gates $gates top $y]
}

# metal1 stub from a chain island at y to a metal2 line at xline
proc chain_stub {xright y xline} {
    rect m1 $xright [expr {$y - 0.115}] [expr {$xline + 0.18}] [expr {$y + 0.115}]
    via1 $xline $y
}

# DEVICES OF THE SIDE COLUMN
# Switch k has a finger for every two units of leg k, and at least one;
# the chain runs from switch 4 at the bottom to switch 0 at the top, so
# that the gate lines from the inverters step aside in order.
set switch_width 1.68
set switch_length 0.35   ;# an off switch of 0.15 um leaks into CS through its leg when hot
set switch_fingers {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set count [expr {max(1, [lindex $legs $bit] / 2)}]
    set below VDD
    for {set k 0} {$k < $count} {incr k} {
        set above [expr {$below eq "VDD" ? "S$bit" : "VDD"}]
        lappend switch_fingers [list MS$bit TB$bit $below $above]
        set below $above
    }
}
# A switch with an odd count ends on its own drain, which a cut then
# separates from the next switch.
set diode_list {}
set below VDD
for {set k 0} {$k < $diode_fingers} {incr k} {
    set above [expr {$below eq "VDD" ? "PBIAS" : "VDD"}]
    lappend diode_list [list MPD PBIAS $below $above]
    set below $above
}

# FLOORPLAN
# From the bottom: the substrate tap, the NMOS array with its gate row
# below it, the channel with the n-well tap and the PMOS gate row, the
# PMOS array and the top tap. The switches, inverters, the diode and the
# CS hold take a column on the right.
set y0_n [expr {$tap_width + 0.2 + $gate_poly}]
set nheight [dict get $nplan height]
set pheight [dict get $pplan height]
# MHN of the hold lies in a row of its own under the inverters, which a
# single thin NMOS row would not leave room for.
set yhold_n [expr {$tap_width + 0.3}]
set ytop_n [expr {max($y0_n + $nheight, $yhold_n + 1.45)}]
set ywell [expr {$ytop_n + 0.34}]
set ytap_c [expr {$ywell + 0.18}]
set y0_p [expr {$ytap_c + $tap_width + 0.15 + $gate_poly}]
set ytop_p [expr {$y0_p + $pheight}]

# ARRAYS
set parray [draw_array PMOS pfet [dict get $pplan positions] VDD PC $pwidth $plength 0 $y0_p {CS}]
set narray [draw_array NMOS nfet [dict get $nplan positions] VSS IREF $nwidth $nlength 0 $y0_n]
set xarrays [expr {max([dict get $parray x1], [dict get $narray x1])}]
puts "Centroids from each array's centre (x, y um):"
foreach line [concat [centroids $parray [dict get $pplan positions]] \
    [centroids $narray [dict get $nplan positions]]] {
    puts "  $line"
}

# SIDE COLUMN
set xs [expr {$xarrays + 0.6}]
set inverter_pitch 1.0
set yin [expr {$ytop_n - 0.56}]
set yip [expr {$ywell + 0.18}]
set ygc [expr {($yin + 0.42 + $yip) / 2.0}]
set xgate [expr {$xs + 4 * $inverter_pitch + 0.585 + 0.415}]
set xchain [expr {$xgate + 0.6}]
set xlines [expr {$xchain + $switch_width + 0.6}]
set line_nets {VDD S4 S3 S2 S1 S0 PBIAS}
set linex [dict create]
foreach net $line_nets {
    dict set linex $net [expr {$xlines + [lsearch $line_nets $net] * $line_pitch}]
}
set xdiode [expr {[dict get $linex PBIAS] + 0.5}]
set xdiode_vdd [expr {$xdiode + $dwidth + 0.6 + 0.135 + 0.14 + 0.4}]
set xside_end [expr {$xdiode_vdd + 0.4}]

# inverters: nmos in the substrate, pmos above the well edge, gate
# contact between them over the source, drains joined on metal1
for {set bit 0} {$bit < 5} {incr bit} {
    set xi [expr {$xs + $bit * $inverter_pitch}]
    set xsrc [expr {$xi + 0.145}]
    set xdrn [expr {$xi + 0.585}]
    rect ndiff $xi $yin [expr {$xi + 0.73}] [expr {$yin + 0.42}]
    rect pdiff $xi $yip [expr {$xi + 0.73}] [expr {$yip + 0.84}]
    rect poly [expr {$xi + 0.29}] [expr {$yin - $endcap}] [expr {$xi + 0.44}] [expr {$yip + 0.84 + $endcap}]
    rect poly [expr {$xsrc - 0.135}] [expr {$ygc - 0.165}] [expr {$xi + 0.44}] [expr {$ygc + 0.165}]
    polycontact $xsrc $ygc
    island ndc $xsrc [expr {$yin + 0.21}] 0.42 1
    island ndc $xdrn [expr {$yin + 0.21}] 0.42 1
    island pdc $xsrc [expr {$yip + 0.42}] 0.84 1
    island pdc $xdrn [expr {$yip + 0.42}] 0.84 1
    rect m1 [expr {$xsrc - 0.1}] [expr {$tap_width - 0.04}] [expr {$xsrc + 0.1}] [expr {$yin + 0.21}]
    via1 $xsrc [expr {$yip + 0.42}]
    dict set inverter_gates T$bit [list $xsrc $ygc]
    dict set inverter_drains TB$bit $xdrn
}
rect m2 [expr {$xs + 0.145 - 0.13}] [expr {$yip + 0.42 - 0.14}] \
    [dict get $linex VDD] [expr {$yip + 0.42 + 0.14}]

# switch chain, and the diode right of the lines, with its gate contact
# on its far side and a VDD line of its own
set ychain [expr {$yip + 0.84 + 0.6}]
set switches [draw_chain pfet $switch_fingers $switch_width $switch_length $xchain $ychain]
set ydiode $ychain
set first_drain [expr {$ydiode + 0.29 + $dlength + 0.145}]
set diode [draw_chain pfet $diode_list $dwidth $dlength $xdiode $ydiode [dict create MPD $first_drain] right]
# The diode's gate contact sits level with its first drain island, and a
# local interconnect strap joins them.
rect li [expr {$xdiode + $dwidth - 0.2}] [expr {$first_drain - 0.085}] \
    [expr {$xdiode + $dwidth + 0.6}] [expr {$first_drain + 0.085}]
set yside_top [expr {max([dict get $switches top], [dict get $diode top])}]

foreach entry [dict get $switches islands] {
    lassign $entry net y
    chain_stub [expr {$xchain + $switch_width / 2.0 + 0.1}] $y [dict get $linex $net]
    dict lappend line_points $net $y
}
foreach entry [dict get $diode islands] {
    lassign $entry net y
    if {$net eq "PBIAS"} {
        set xpad [expr {$xdiode + 0.2}]
        rect m1 [expr {[dict get $linex PBIAS] - 0.18}] [expr {$y - 0.115}] $xpad [expr {$y + 0.115}]
        via1 [dict get $linex PBIAS] $y
        dict lappend line_points PBIAS $y
    } else {
        set xpad [expr {$xdiode + $dwidth - 0.2}]
        rect m1 $xpad [expr {$y - 0.115}] [expr {$xdiode_vdd + 0.18}] [expr {$y + 0.115}]
        via1 $xdiode_vdd $y
        lappend diode_vdd $y
    }
}

# gate lines from the inverters to the switch gates on metal1
foreach entry [dict get $switches gates] {
    lassign $entry device yg xg
    set bit [string range $device 2 end]
    set xline [dict get $inverter_drains TB$bit]
    rect m1 [expr {$xline - 0.1}] [expr {$yin + 0.21}] [expr {$xline + 0.1}] [expr {$yg + 0.1}]
    rect m1 [expr {$xline - 0.1}] [expr {$yg - 0.1}] [expr {$xchain - 0.6}] [expr {$yg + 0.1}]
}

# CELL HEIGHT
# The PMOS array takes its own top tap where the side column is taller.
set ytap_a [expr {$ytop_p + $endcap + 0.15}]
set ytap_t [expr {max($ytap_a, $yside_top + 0.3)}]
set own_tap [expr {$ytap_t > $ytap_a + 1e-9}]
set ywell_top [expr {$ytap_t + $tap_width + 0.18}]

# METAL3 LINES
# The switch nodes cross the PMOS array on metal3 to the side column;
# PBIAS and the NMOS side of PC cross the NMOS array.
set ytrack [expr {$y0_p + 0.4}]
foreach net {S4 S3 S2 S1 S0} {
    dict set tracks $net $ytrack
    set ytrack [expr {$ytrack + $track_pitch}]
}
dict set ntracks PBIAS [expr {$y0_n + 0.19}]
dict set ntracks PC [expr {$y0_n + 0.19 + $track_pitch}]

# CS LINE
# CS leaves the array on metal4 over the tap above it, where no mirror
# gate lies below, and drops to the hold switch at the right edge.
set ptap_mid [expr {$ytap_t + $tap_width / 2.0}]
set atap_mid [expr {$ytap_a + $tap_width / 2.0}]
set ycs $atap_mid
# Where the array has a tap of its own, a metal2 strap joins its VDD buses
# on the tap, so the CS buses end below it.
set ycs_via [expr {$own_tap ? $atap_mid - 0.5 : $ycs}]

# PMOS buses: PC down to the gate row, VDD and CS up to the top tap, the
# rest to their lines
set ygate_p [dict get $parray ygate]
foreach bus [dict get $parray buses] {
    lassign $bus net x low high column
    switch -- $net {
        PC {
            draw_bus $bus [list $ygate_p]
            via1 $x $ygate_p
        }
        VDD {
            set heights [list $atap_mid]
            if {$x < [dict get $parray gate_from] || $x > [dict get $parray gate_to]} {
                lappend heights $ygate_p
                via1 $x $ygate_p
            }
            draw_bus $bus $heights
            via1 $x $atap_mid
        }
        CS {
            draw_bus $bus [list $ycs_via]
            via2 $x $ycs_via
            via3 $x $ycs_via
            rect m4 [expr {$x - 0.17}] $ycs_via [expr {$x + 0.17}] $ycs
            lappend cs_xs $x
        }
        default {
            draw_bus $bus [list [dict get $tracks $net]]
            via2 $x [dict get $tracks $net]
        }
    }
}
# dummy gates down to the channel tap
foreach left [dict get $parray dummies] {
    set xj [expr {$left + $plength / 2.0}]
    rect m1 [expr {$xj - 0.2}] [expr {$ytap_c + $tap_width - 0.04}] [expr {$xj + 0.2}] $ygate_p
}

# NMOS buses: VSS down to the substrate tap, IREF to the gate row
set ntap_mid [expr {$tap_width / 2.0}]
set ygate_n [dict get $narray ygate]
foreach bus [dict get $narray buses] {
    lassign $bus net x low high column
    switch -- $net {
        IREF {
            draw_bus $bus [list $ygate_n]
            via1 $x $ygate_n
        }
        VSS {
            draw_bus $bus [list $ntap_mid]
            via1 $x $ntap_mid
            if {$x < [dict get $narray gate_from] || $x > [dict get $narray gate_to]} {
                via1 $x $ygate_n
            }
        }
        default {
            draw_bus $bus [list [dict get $ntracks $net]]
            via2 $x [dict get $ntracks $net]
        }
    }
}
foreach left [dict get $narray dummies] {
    set xj [expr {$left + $nlength / 2.0}]
    rect m1 [expr {$xj - 0.2}] [expr {$tap_width - 0.04}] [expr {$xj + 0.2}] $ygate_n
}

# PC from the NMOS line up to the PMOS gate row, at the middle of a PMOS
# gate that no NMOS bus crosses.
set nbus_xs [lmap bus [dict get $narray buses] {lindex $bus 1}]
set lefts [dict get $parray lefts]
set middle [expr {[llength $lefts] / 2}]
set xdrop {}
for {set step 0} {$step < [llength $lefts]} {incr step} {
    foreach column [list [expr {$middle + $step}] [expr {$middle - $step}]] {
        if {$column < 1 || $column > [llength $lefts] - 2} continue
        set xc [expr {[lindex $lefts $column] + $plength / 2.0}]
        set clear 1
        foreach xb $nbus_xs {
            if {abs($xb - $xc) < 0.6} {set clear 0}
        }
        if {$clear && $xdrop eq {}} {set xdrop $xc}
    }
}
if {$xdrop eq {}} {
    fail "no PMOS gate is clear of the NMOS buses for the PC drop"
}
set ypc_n [dict get $ntracks PC]
via2 $xdrop $ypc_n
rect m2 [expr {$xdrop - 0.14}] [expr {$ypc_n - 0.19}] [expr {$xdrop + 0.14}] [expr {$ygate_p + 0.18}]
via1 $xdrop $ygate_p

# metal3 lines over the arrays
foreach {array lines} [list $parray $tracks $narray $ntracks] {
    dict for {net y} $lines {
        set xs_line [lmap bus [buses_of $array $net] {lindex $bus 1}]
        if {[dict exists $linex $net]} {lappend xs_line [dict get $linex $net]}
        if {$array eq $narray && $net eq "PC"} {lappend xs_line $xdrop}
        set low [expr {[tcl::mathfunc::min {*}$xs_line] - 0.19}]
        set high [expr {[tcl::mathfunc::max {*}$xs_line] + 0.19}]
        rect m3 $low [expr {$y - 0.19}] $high [expr {$y + 0.19}]
        dict set track_from $net $low
    }
}

# CS HOLD
# MHN (IREF) holds R low until MHR (PC) lifts it, XIH turns R into H,
# and MHC holds CS at VSS while H is high. The devices take the fixed
# sizes of the schematic, not the sizes file. MHN lies across the
# substrate under the inverters, XIH stands beside them, MHR beside XIH
# over the well edge, and MHC under the CS drop at the right edge. R
# climbs a metal1 column from the left end of MHN and crosses to MHR on
# metal2; H runs on metal1 between the wells.
# MHR is four fingers of 0.42 um in one strip, sources at either end and
# in the middle, so that its threshold mismatch stays well under the
# margin of the release when cold. The far drain joins the near one on
# metal3, because the PBIAS line closes metal2 to the right.
set mhn_length 8
set xhold [expr {$xs + 5 * $inverter_pitch}] ;# left end of MHN
set xhold_end [expr {$xhold + $mhn_length + 0.58}]
set xr_col [expr {$xhold + 0.145}]           ;# R column, MHN contact
set xh [expr {$xr_col + 0.62}]               ;# XIH
set xr [expr {max($xh + 1.175, [dict get $linex VDD] + 0.45)}]
set mhr_length 1
set mhr_fingers 4
set mhr_pitch [expr {$mhr_length + 0.29}]
set xr_source [expr {$xr - 0.395}]            ;# first source of MHR
set xr_gate [expr {$xr_source + 0.145 + $mhr_length / 2.0}] ;# MHR gate contact
set ypc_hold [expr {$yip + 0.755}]           ;# MHR gate contact and PC line
set xcs $xdiode_vdd                          ;# CS drop, MHC drain
set xm [expr {$xcs - 0.395}]                 ;# MHC
set xi [expr {[dict get $linex PBIAS] + 0.85}] ;# MHN gate contact
set yi [expr {$yhold_n + 0.79}]
set yiref [expr {$tap_width + 0.19}]         ;# IREF line on metal4

device MHN nfet 0.42 $mhn_length [expr {($xhold + $xhold_end) / 2.0}] [expr {$yhold_n + 0.21}]
device XIH_M1 nfet 0.42 0.15 $xh [expr {$yin + 0.21}]
device XIH_M2 pfet 0.84 0.15 $xh [expr {$yip + 0.42}]
for {set k 0} {$k <= $mhr_fingers} {incr k} {
    island pdc [expr {$xr_source + $k * $mhr_pitch}] [expr {$yip + 0.21}] 0.42 1
}
rect pdiff [expr {$xr_source - 0.145}] $yip \
    [expr {$xr_source + $mhr_fingers * $mhr_pitch + 0.145}] [expr {$yip + 0.42}]
device MHC nfet 0.42 0.5 $xm [expr {$yin + 0.21}]
# The kit's well of XIH reaches below the cell's n-well; one rectangle
# closes the notch beside it, under the first fingers of MHR.
rect nwell [expr {$xh - 0.545}] [expr {$yip - 0.31}] [expr {$xr + 0.72}] $ywell

# gates
rect poly [expr {$xh - 0.075}] [expr {$yin + 0.42}] [expr {$xh + 0.075}] $yip
rect poly $xr_col [expr {$ygc - 0.085}] [expr {$xh + 0.075}] [expr {$ygc + 0.085}]
polycontact $xr_col $ygc
rect poly [expr {$xm - 0.135}] [expr {$yin + 0.42}] [expr {$xm + 0.135}] $ygc
polycontact $xm $ygc
for {set k 0} {$k < $mhr_fingers} {incr k} {
    set x [expr {$xr_source + 0.145 + $k * $mhr_pitch}]
    rect poly $x [expr {$yip - $endcap}] [expr {$x + $mhr_length}] $ypc_hold
}
rect poly [expr {$xr_source + 0.145}] [expr {$ypc_hold - 0.085}] \
    [expr {$xr_source + 0.145 + ($mhr_fingers - 1) * $mhr_pitch + $mhr_length}] [expr {$ypc_hold + 0.085}]
polycontact $xr_gate $ypc_hold
rect poly [expr {$xi - 0.135}] [expr {$yhold_n + 0.42}] [expr {$xi + 0.135}] $yi
polycontact $xi $yi

# VSS straps to the substrate tap, VDD to the inverter strap and line
foreach {x y} [list [expr {$xh - 0.22}] $yin [expr {$xm - 0.395}] $yin \
        [expr {$xhold_end - 0.145}] $yhold_n] {
    rect m1 [expr {$x - 0.115}] [expr {$tap_width - 0.04}] [expr {$x + 0.115}] [expr {$y + 0.21}]
}
via1 [expr {$xh - 0.22}] [expr {$yip + 0.42}]
via1 [dict get $linex VDD] [expr {$yip + 0.25}]
dict lappend line_points VDD [expr {$yip + 0.25}]
rect m1 [expr {[dict get $linex VDD] - 0.18}] [expr {$yip + 0.12}] \
    [expr {$xr - 0.28}] [expr {$yip + 0.38}]
set yr_sources [expr {$ypc_hold + 0.45}]
for {set k 0} {$k <= $mhr_fingers} {incr k 2} {
    set x [expr {$xr_source + $k * $mhr_pitch}]
    rect m1 [expr {$x - 0.115}] [expr {$yip + 0.21}] [expr {$x + 0.115}] [expr {$yr_sources + 0.1}]
}
rect m1 [expr {$xr_source - 0.115}] [expr {$yr_sources - 0.1}] \
    [expr {$xr_source + $mhr_fingers * $mhr_pitch + 0.115}] [expr {$yr_sources + 0.1}]

# R
rect m1 [expr {$xr_col - 0.115}] [expr {$yhold_n + 0.21}] [expr {$xr_col + 0.115}] $ygc
via1 $xr_col $ygc
set xr_drain [expr {$xr_source + $mhr_pitch}]
set xr_far [expr {$xr_source + 3 * $mhr_pitch}]
set xr_join [expr {$xr_drain + 0.485}]
via1 $xr_drain [expr {$yip + 0.105}]
rect m2 [expr {$xr_col - 0.13}] [expr {$ygc - 0.14}] [expr {$xr_drain + 0.14}] [expr {$ygc + 0.14}]
rect m2 [expr {$xr_drain - 0.14}] [expr {$ygc - 0.14}] [expr {$xr_drain + 0.14}] [expr {$yip + 0.285}]
rect m2 [expr {$xr_drain - 0.14}] [expr {$yip - 0.035}] [expr {$xr_join + 0.14}] [expr {$yip + 0.245}]
via2 $xr_join [expr {$yip + 0.105}]
via1 $xr_far [expr {$yip + 0.105}]
via2 $xr_far [expr {$yip + 0.105}]
rect m3 [expr {$xr_join - 0.19}] [expr {$yip - 0.045}] [expr {$xr_far + 0.19}] [expr {$yip + 0.255}]

# H
rect m1 [expr {$xh + 0.12}] [expr {$yin + 0.21}] [expr {$xh + 0.32}] [expr {$yip + 0.42}]
rect m1 [expr {$xh + 0.12}] [expr {$ygc - 0.1}] $xm [expr {$ygc + 0.1}]

# IREF from the end of the NMOS gate row on metal4
set xiref [expr {[dict get $narray gate_to] - 0.2}]
via1 $xiref $ygate_n
rect m2 [expr {$xiref - 0.14}] [expr {$yiref - 0.19}] [expr {$xiref + 0.14}] [expr {$ygate_n + 0.18}]
via2 $xiref $yiref
via3 $xiref $yiref x
rect m4 [expr {$xiref - 0.17}] [expr {$yiref - 0.15}] [expr {$xi + 0.15}] [expr {$yiref + 0.15}]
rect m4 [expr {$xi - 0.15}] [expr {$yiref - 0.15}] [expr {$xi + 0.15}] [expr {$yi + 0.17}]
via1 $xi $yi
via2 $xi $yi
via3 $xi $yi x

# PC from the end of the PMOS gate row on metal3
set xpc [expr {[dict get $parray gate_to] - 0.2}]
via1 $xpc $ygate_p
rect m2 [expr {$xpc - 0.14}] [expr {$ygate_p - 0.18}] [expr {$xpc + 0.14}] [expr {$ypc_hold + 0.19}]
via2 $xpc $ypc_hold
rect m3 [expr {$xpc - 0.19}] [expr {$ypc_hold - 0.19}] [expr {$xr_gate + 0.19}] [expr {$ypc_hold + 0.19}]
via1 $xr_gate $ypc_hold
via2 $xr_gate $ypc_hold

# CS on metal4 from the array to the drain of MHC
set xcs_from [expr {[tcl::mathfunc::min {*}$cs_xs] - 0.17}]
rect m4 $xcs_from [expr {$ycs - 0.15}] [expr {$xcs + 0.15}] [expr {$ycs + 0.15}]
rect m4 [expr {$xcs - 0.15}] [expr {$yin + 0.04}] [expr {$xcs + 0.15}] [expr {$ycs + 0.15}]
via1 $xcs [expr {$yin + 0.21}]
via2 $xcs [expr {$yin + 0.21}]
via3 $xcs [expr {$yin + 0.21}]

# side column lines
dict lappend line_points PBIAS [dict get $ntracks PBIAS]
dict lappend line_points VDD [expr {$yip + 0.42}] $ptap_mid
dict for {net y} $tracks {
    if {[dict exists $linex $net]} {dict lappend line_points $net $y}
}
dict for {net points} $line_points {
    set x [dict get $linex $net]
    set low [expr {[tcl::mathfunc::min {*}$points] - 0.19}]
    set high [expr {[tcl::mathfunc::max {*}$points] + 0.19}]
    rect m2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
}
via1 [dict get $linex VDD] $ptap_mid
lappend diode_vdd $ptap_mid
rect m2 [expr {$xdiode_vdd - 0.14}] [expr {[tcl::mathfunc::min {*}$diode_vdd] - 0.19}] \
    [expr {$xdiode_vdd + 0.14}] [expr {$ptap_mid + 0.19}]
via1 $xdiode_vdd $ptap_mid
dict for {net y} $tracks {
    if {[dict exists $linex $net]} {via2 [dict get $linex $net] $y}
}
via2 [dict get $linex PBIAS] [dict get $ntracks PBIAS]

# WELLS AND TAPS
set xleft -0.6
set xright [expr {max($xside_end, $xhold_end) + 0.3}]
rect nwell [expr {$xleft}] $ywell $xright $ywell_top
tapstrip nsd nsc [expr {$xleft + 0.18}] $ytap_t [expr {$xright - 0.18}] [expr {$ytap_t + $tap_width}]
tapstrip nsd nsc [expr {$xleft + 0.18}] $ytap_c [expr {$xs - 0.35}] [expr {$ytap_c + $tap_width}]
tapstrip psd psc $xleft 0 $xright $tap_width
if {$own_tap} {
    tapstrip nsd nsc [expr {$xleft + 0.18}] $ytap_a [expr {$xs - 0.35}] [expr {$ytap_a + $tap_width}]
    set vdd_xs [lmap bus [buses_of $parray VDD] {lindex $bus 1}]
    rect m2 [expr {[tcl::mathfunc::min {*}$vdd_xs] - 0.14}] [expr {$atap_mid - 0.14}] \
        [dict get $linex VDD] [expr {$atap_mid + 0.14}]
}
# A strip under the diode's VDD line keeps every finger of a tall side
# column within the latch-up distance of an n-well tap.
tapstrip nsd nsc [expr {$xdiode_vdd - $tap_width / 2.0}] $ytap_c \
    [expr {$xdiode_vdd + $tap_width / 2.0}] [expr {$ytap_t + $tap_width}]

# PORTS
set index 1
port_label VDD m1 [expr {($xleft + $xright) / 2.0}] $ptap_mid $index
port_label VSS m1 [expr {($xleft + $xright) / 2.0}] $ntap_mid [incr index]
port_label IREF m1 [expr {[dict get $narray gate_from] + 0.3}] $ygate_n [incr index]
port_label PBIAS m3 [expr {[dict get $track_from PBIAS] + 0.3}] [dict get $ntracks PBIAS] [incr index]
port_label CS m4 [expr {$xcs_from + 0.3}] $ycs [incr index]
foreach bit {4 3 2 1 0} {
    lassign [dict get $inverter_gates T$bit] x y
    port_label T$bit m1 $x $y [incr index]
}

# CHECKS
set errors [check_cell]
set area [expr {[magic::i2u [box width]] * [magic::i2u [box height]]}]
set parea [expr {([dict get $parray x1] - [dict get $parray x0]) * ([dict get $parray top] - $ygate_p + 0.165)}]
set narea [expr {([dict get $narray x1] - [dict get $narray x0]) * ([dict get $narray top] - $ygate_n + 0.165)}]
set sarea [expr {($xright - $xs) * ($ywell_top)}]
puts [format "PMOS array %.1f um2, NMOS array %.1f um2, side column %.1f um2, taps and wiring %.1f um2" \
    $parea $narea $sarea [expr {$area - $parea - $narea - $sarea}]]

# OUTPUT
# The views are written even with errors, to look at, but the run fails.
cellname delete (UNNAMED)
writeall force
gds write bias_trim.gds
if {$errors > 0} {
    fail "$errors Magic DRC errors at these sizes"
}
quit -noprompt
