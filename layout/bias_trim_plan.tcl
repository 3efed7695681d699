namespace eval ::bias_plan {
    # island and row spacing of the finger arrays (um)
    variable shared 0.29       ;# slot of a contact shared by two fingers
    variable end 0.29          ;# diffusion beyond the last gate of a piece
    variable gap 0.27          ;# diffusion to diffusion
    variable poly_space 0.08   ;# diffusion to a gate it does not cross, 0.075 on the 0.01 grid
    # the cell outside the arrays, as drawn at the committed sizes, for
    # the choice of rows only
    variable side 14.5         ;# switches, inverters and the diode beside the arrays
    variable overhead 3.7      ;# taps, gate contact rows and the channel between arrays
    variable side_height 18.0  ;# least height of the side column
}

# ARRAY CONTENTS
# Each finger is {device left right}, the nets of its left and right
# islands. A unit is a list of fingers that chain through shared islands.
# Pairs share their drain, legs their own source, and a leg pair sits
# between two fingers of its partner, which shares the leg's drain.
proc ::bias_plan::pair {device drain rail} {
    return [list [list $device $rail $drain] [list $device $drain $rail]]
}

proc ::bias_plan::single {device drain rail} {
    return [list [list $device $rail $drain]]
}

proc ::bias_plan::leg_block {leg source partner drain rail} {
    return [list [list $partner $rail $drain] [list $leg $drain $source] \
        [list $leg $source $drain] [list $partner $drain $rail]]
}

proc ::bias_plan::half_leg {leg source partner drain rail} {
    return [list [list $partner $rail $drain] [list $leg $drain $source]]
}

proc ::bias_plan::reversed {unit} {
    set result {}
    foreach finger [lreverse $unit] {
        lassign $finger device left right
        lappend result [list $device $right $left]
    }
    return $result
}

# Pools of a group: rail fingers by device, leg blocks and half legs. A
# group is {rail R devices {NAME {drain NET count N} ...} legs {NAME
# {drain NET source NET count N partner NAME} ...}}.
proc ::bias_plan::pools {group} {
    set fingers [dict create]
    dict for {device entry} [dict get $group devices] {
        dict set fingers $device [dict get $entry count]
    }
    set blocks [dict create]
    set halves [dict create]
    dict for {leg entry} [dict get $group legs] {
        set partner [dict get $entry partner]
        set count [dict get $entry count]
        dict set blocks $leg [expr {$count / 2}]
        dict set halves $leg [expr {$count % 2}]
        dict incr fingers $partner [expr {-($count / 2) * 2 - $count % 2}]
        if {[dict get $fingers $partner] < 0} {
            error "bias_plan: $partner has fewer units than the legs that sit between its fingers"
        }
    }
    return [dict create fingers $fingers blocks $blocks halves $halves]
}

proc ::bias_plan::finger_total {group} {
    set total 0
    foreach kind {devices legs} {
        dict for {name entry} [dict get $group $kind] {
            incr total [dict get $entry count]
        }
    }
    return $total
}

# SEGMENTS
# Every row is cut once, after its first part, into two pieces of
# diffusion. Rows in the lower half are cut at hl, rows in the upper half
# at hr, so that each lower row turned by 180 degrees lands on its upper
# partner. Pieces are {row side capacity}; the cut side of a left piece is
# its right end.
proc ::bias_plan::segments {rows} {
    set result {}
    foreach row $rows {
        lassign $row index first second
        lappend result [list $index left $first] [list $index right $second]
    }
    return $result
}

# Fills pieces from the pools. Rail pairs and leg blocks are
# interleaved by their share of the region; a single finger or a half leg
# takes the cut end. Returns {contents pools empties}, contents being
# per piece a list of units in left-to-right order with its empties as
# {} at the cut end.
proc ::bias_plan::fill {pieces pools group} {
    set rail [dict get $group rail]
    set fingers [dict get $pools fingers]
    set blocks [dict get $pools blocks]
    set halves [dict get $pools halves]

    # shares by finger count
    set share [dict create]
    set total 0
    dict for {device count} $fingers {
        dict set share pair:$device $count
        incr total $count
    }
    dict for {leg count} $blocks {
        dict set share block:$leg [expr {4 * $count}]
        incr total [expr {4 * $count}]
    }
    set placed [dict create]
    foreach kind [dict keys $share] {
        dict set placed $kind 0
    }
    set placed_total 0

    set odd_left 0
    foreach piece $pieces {
        if {[lindex $piece 2] % 2} {incr odd_left}
    }

    set contents {}
    set empties 0
    foreach piece $pieces {
        lassign $piece row side capacity
        set units {}
        set loose {}

        # cut end
        set half {}
        dict for {leg count} $halves {
            if {$count > 0} {set half $leg; break}
        }
        if {$capacity % 2} {
            incr odd_left -1
            set odd_devices [lsort [lmap {device count} $fingers {
                expr {$count % 2 ? $device : [continue]}
            }]]
            set device {}
            if {$odd_devices ne {}} {
                set device [lindex $odd_devices 0]
            } elseif {$odd_left > 0} {
                # a pair split here closes on a later odd piece
                set device [largest $fingers]
            }
            if {$device ne {}} {
                set loose [single $device [dict get $group devices $device drain] $rail]
                dict incr fingers $device -1
                incr capacity -1
                set half {}
            }
        }
        if {$loose eq {} && $half eq {} && $odd_left == 0} {
            # an odd device with no odd piece left takes an even one
            set odd_devices [lsort [lmap {device count} $fingers {
                expr {$count % 2 ? $device : [continue]}
            }]]
            if {$odd_devices ne {}} {
                set device [lindex $odd_devices 0]
                set loose [single $device [dict get $group devices $device drain] $rail]
                dict incr fingers $device -1
                incr capacity -1
            }
        }
        if {$half ne {} && $capacity >= 2} {
            set entry [dict get $group legs $half]
            set loose [half_leg $half [dict get $entry source] [dict get $entry partner] \
                [dict get $entry drain] $rail]
            dict incr halves $half -1
            incr capacity -2
        }

        # interleaved body
        while {$capacity >= 2} {
            set best {}
            set best_score -1e9
            foreach kind [lsort [dict keys $share]] {
                lassign [split $kind :] what name
                if {$what eq "pair"} {
                    if {[dict get $fingers $name] < 2} continue
                    set width 2
                } else {
                    if {[dict get $blocks $name] < 1 || $capacity < 4} continue
                    set width 4
                }
                set target [expr {double([dict get $share $kind]) / $total}]
                set score [expr {$target * ($placed_total + $width) - [dict get $placed $kind]}]
                if {$score > $best_score + 1e-9} {
                    set best $kind
                    set best_score $score
                    set best_width $width
                }
            }
            if {$best eq {}} break
            lassign [split $best :] what name
            if {$what eq "pair"} {
                lappend units [pair $name [dict get $group devices $name drain] $rail]
                dict incr fingers $name -2
            } else {
                set entry [dict get $group legs $name]
                lappend units [leg_block $name [dict get $entry source] [dict get $entry partner] \
                    [dict get $entry drain] $rail]
                dict incr blocks $name -1
            }
            dict incr placed $best $best_width
            incr placed_total $best_width
            incr capacity -$best_width
        }

        set gaps [lrepeat $capacity {}]
        incr empties $capacity
        if {$side eq "left"} {
            if {$loose ne {}} {lappend units $loose}
            lappend units {*}$gaps
        } else {
            set units [concat $gaps [expr {$loose ne {} ? [list [reversed $loose]] : {}}] $units]
        }
        lappend contents $units
    }
    set left [dict create fingers $fingers blocks $blocks halves $halves]
    return [list $contents $left $empties]
}

proc ::bias_plan::largest {fingers} {
    set best {}
    set most 0
    foreach device [lsort [dict keys $fingers]] {
        if {[dict get $fingers $device] > $most} {
            set best $device
            set most [dict get $fingers $device]
        }
    }
    return $best
}

proc ::bias_plan::pools_empty {pools} {
    foreach key {fingers blocks halves} {
        dict for {name count} [dict get $pools $key] {
            if {$count != 0} {return 0}
        }
    }
    return 1
}

# Row positions from the pieces of one row: a list of fingers or {} for
# an empty place.
proc ::bias_plan::row_positions {left right} {
    set positions {}
    foreach unit [concat $left $right] {
        if {$unit eq {}} {
            lappend positions {}
        } else {
            lappend positions {*}$unit
        }
    }
    return $positions
}

# MIDDLE ROWS
# The middle row (or the middle pair of rows) takes what the mirrored
# rows leave. Units that pair up are mirrored about the array centre;
# the odd ones sit at the cut, loose ends facing it. Pieces are
# {id capacity}, images {primary image}, and the content is counted by
# kind: pair:DEVICE, single:DEVICE, block:LEG, half:LEG.
proc ::bias_plan::unit_of {kind group} {
    set rail [dict get $group rail]
    lassign [split $kind :] what name
    switch -- $what {
        pair { return [pair $name [dict get $group devices $name drain] $rail] }
        single { return [single $name [dict get $group devices $name drain] $rail] }
        block -
        half {
            set entry [dict get $group legs $name]
            set proc [expr {$what eq "block" ? "leg_block" : "half_leg"}]
            return [$proc $name [dict get $entry source] [dict get $entry partner] [dict get $entry drain] $rail]
        }
    }
}

proc ::bias_plan::kind_width {kind} {
    return [dict get {pair 2 single 1 block 4 half 2} [lindex [split $kind :] 0]]
}

proc ::bias_plan::kind_loose {kind} {
    return [expr {[lindex [split $kind :] 0] in {single half}}]
}

proc ::bias_plan::middle_kinds {pools} {
    set content [dict create]
    dict for {device count} [dict get $pools fingers] {
        if {$count >= 2} {dict set content pair:$device [expr {$count / 2}]}
        if {$count % 2} {dict set content single:$device 1}
    }
    dict for {leg count} [dict get $pools blocks] {
        if {$count > 0} {dict set content block:$leg $count}
    }
    dict for {leg count} [dict get $pools halves] {
        if {$count > 0} {dict set content half:$leg $count}
    }
    return $content
}

# Mirrored units of the given widths into primaries with the given room,
# largest first. Returns a list per primary or {} when they don't fit.
proc ::bias_plan::pack_mirrored {kinds room} {
    set order [lsort -decreasing -command {apply {{a b} {
        expr {[::bias_plan::kind_width $a] - [::bias_plan::kind_width $b]}
    }}} $kinds]
    set placed [lrepeat [llength $room] {}]
    foreach kind $order {
        set best -1
        set most -1
        for {set k 0} {$k < [llength $room]} {incr k} {
            if {[lindex $room $k] >= [kind_width $kind] && [lindex $room $k] > $most} {
                set best $k
                set most [lindex $room $k]
            }
        }
        if {$best < 0} {return {}}
        lset room $best [expr {[lindex $room $best] - [kind_width $kind]}]
        lset placed $best [concat [lindex $placed $best] [list $kind]]
    }
    return $placed
}

# Interleaves kinds so that each spreads along the piece.
proc ::bias_plan::interleave {kinds} {
    set counts [dict create]
    foreach kind $kinds {dict incr counts $kind}
    set total [llength $kinds]
    set placed [dict create]
    set result {}
    for {set k 0} {$k < $total} {incr k} {
        set best {}
        set best_score -1e9
        foreach kind [lsort [dict keys $counts]] {
            set left [dict get $counts $kind]
            if {$left == 0} continue
            set done [expr {[dict exists $placed $kind] ? [dict get $placed $kind] : 0}]
            set all [expr {$left + $done}]
            set score [expr {double($all) / $total * ($k + 1) - $done}]
            if {$score > $best_score + 1e-9} {
                set best $kind
                set best_score $score
            }
        }
        lappend result $best
        dict incr counts $best -1
        dict incr placed $best
    }
    return $result
}

# A placing of the odd units over the pieces, loose ones at distinct cut
# ends, with the mirrored units packed into what is left: the first found
# by a depth-first search that tries the roomiest piece first, or {}.
proc ::bias_plan::place_odd {ids primaries mirror capacity mirrored odd} {
    set order [lsort -decreasing -command {apply {{a b} {
        set la [::bias_plan::kind_loose $a]
        set lb [::bias_plan::kind_loose $b]
        if {$la != $lb} {return [expr {$la - $lb}]}
        expr {[::bias_plan::kind_width $a] - [::bias_plan::kind_width $b]}
    }}} $odd]
    variable search_steps 0
    return [place_next $ids $primaries $mirror $capacity $mirrored $order {} {}]
}

proc ::bias_plan::place_next {ids primaries mirror room mirrored odd loose inner} {
    variable search_steps
    if {[incr search_steps] > 5000} {return {}}
    if {$odd eq {}} {
        set free [lmap id $primaries {expr {min([dict get $room $id], [dict get $room [dict get $mirror $id]])}}]
        set packed [pack_mirrored $mirrored $free]
        if {$mirrored ne {} && $packed eq {}} {return {}}
        return [list {} $loose $inner $packed]
    }
    set kind [lindex $odd 0]
    set width [kind_width $kind]
    set tried [lsort -decreasing -command [list apply {{room a b} {
        expr {[dict get $room $a] - [dict get $room $b]}
    }} $room] $ids]
    foreach id $tried {
        if {[dict get $room $id] < $width} continue
        set next_loose $loose
        set next_inner $inner
        if {[kind_loose $kind]} {
            if {[dict exists $loose $id]} continue
            dict set next_loose $id $kind
        } else {
            dict lappend next_inner $id $kind
        }
        set next_room $room
        dict incr next_room $id [expr {-$width}]
        set found [place_next $ids $primaries $mirror $next_room $mirrored [lrange $odd 1 end] \
            $next_loose $next_inner]
        if {$found ne {}} {return $found}
    }
    return {}
}

proc ::bias_plan::middle {pieces images content group} {
    set capacity [dict create]
    foreach piece $pieces {dict set capacity {*}$piece}
    set primaries [lmap image $images {lindex $image 0}]
    set mirror [dict create]
    foreach image $images {
        dict set mirror [lindex $image 0] [lindex $image 1]
        dict set mirror [lindex $image 1] [lindex $image 0]
    }

    # the mirrored and the odd units; pairs that can't be mirrored are
    # split into odd units, the widest kind first
    set mirrored {}
    set odd {}
    dict for {kind count} $content {
        lappend mirrored {*}[lrepeat [expr {$count / 2}] $kind]
        if {$count % 2} {lappend odd $kind}
    }
    set ids [lmap piece $pieces {lindex $piece 0}]
    while 1 {
        set best [place_odd $ids $primaries $mirror $capacity $mirrored $odd]
        if {$best ne {} || $mirrored eq {}} break
        set kind [lindex [lsort -decreasing -command {apply {{a b} {
            expr {[::bias_plan::kind_width $a] - [::bias_plan::kind_width $b]}
        }}} $mirrored] 0]
        set index [lsearch $mirrored $kind]
        set mirrored [lreplace $mirrored $index $index]
        lappend odd $kind $kind
    }
    if {$best eq {}} {
        error "bias_plan: the middle rows do not take [dict keys $content]"
    }
    lassign $best score loose inner packed

    # pieces from the dummy end to the cut
    set outer [dict create]
    foreach id $primaries kinds $packed {
        set units [lmap kind [interleave $kinds] {unit_of $kind $group}]
        dict set outer $id $units
        dict set outer [dict get $mirror $id] [lmap unit $units {reversed $unit}]
    }
    set result [dict create]
    set empties 0
    foreach id $ids {
        set units [expr {[dict exists $outer $id] ? [dict get $outer $id] : {}}]
        if {[dict exists $inner $id]} {
            foreach kind [dict get $inner $id] {lappend units [unit_of $kind $group]}
        }
        if {[dict exists $loose $id]} {lappend units [unit_of [dict get $loose $id] $group]}
        set width 0
        foreach unit $units {incr width [llength $unit]}
        set gap [expr {[dict get $capacity $id] - $width}]
        incr empties $gap
        dict set result $id [list $units $gap]
    }
    return [list $result $empties]
}

# Pieces of a middle row in left-to-right order, from units listed from
# the dummy end to the cut.
proc ::bias_plan::piece_positions {units gap side} {
    set flat {}
    foreach unit $units {lappend flat {*}$unit}
    set flat [concat $flat [lrepeat $gap {}]]
    if {$side eq "left"} {
        return $flat
    }
    return [lmap finger [lreverse $flat] {
        expr {$finger eq {} ? {} : [list [lindex $finger 0] [lindex $finger 2] [lindex $finger 1]]}
    }]
}

# ROWS
# Rows of one array with nreal places each. The lower rows are filled,
# the upper rows take them turned by 180 degrees, and the middle row (or
# the middle pair of rows, for an even count) takes the rest. Returns
# {positions empties} or an error.
proc ::bias_plan::rows {group nrows nreal} {
    set pools [pools $group]
    set hl [expr {$nreal / 2}]
    set hr [expr {$nreal - $hl}]
    set paired [expr {($nrows - 1) / 2}]

    # halves: every pool halved, then rail fingers moved to the middle
    # rows until a half fits its rows
    set half [dict create fingers {} blocks {} halves {}]
    dict for {name count} [dict get $pools fingers] {dict set half fingers $name [expr {$count / 2}]}
    dict for {name count} [dict get $pools blocks] {dict set half blocks $name [expr {$count / 2}]}
    dict for {name count} [dict get $pools halves] {dict set half halves $name 0}
    set demand 0
    dict for {name count} [dict get $half fingers] {incr demand $count}
    dict for {name count} [dict get $half blocks] {incr demand [expr {4 * $count}]}
    set excess [expr {$demand - $paired * $nreal}]
    while {$excess > 0} {
        set device [largest [dict get $half fingers]]
        if {$device eq {}} {
            set leg [largest [dict get $half blocks]]
            if {$leg eq {}} {error "bias_plan: nothing to move to the middle rows"}
            dict set half blocks $leg [expr {[dict get $half blocks $leg] - 1}]
            incr excess -4
            continue
        }
        dict set half fingers $device [expr {[dict get $half fingers $device] - 1}]
        incr excess -1
    }
    set rest [dict create fingers {} blocks {} halves {}]
    foreach key {fingers blocks halves} {
        dict for {name count} [dict get $pools $key] {
            dict set rest $key $name [expr {$count - 2 * [dict get $half $key $name]}]
        }
    }

    set empties 0
    set positions [lrepeat $nrows {}]
    if {$paired > 0} {
        set lower {}
        for {set row 0} {$row < $paired} {incr row} {
            lappend lower [list $row $hl $hr]
        }
        lassign [fill [segments $lower] $half $group] contents left count
        if {![pools_empty $left]} {
            error "bias_plan: the lower rows do not take their half ($left)"
        }
        incr empties [expr {2 * $count}]
        foreach {first second} $contents row $lower {
            set index [lindex $row 0]
            set placed [row_positions $first $second]
            lset positions $index $placed
            set turned [lmap finger [lreverse $placed] {
                expr {$finger eq {} ? {} : [list [lindex $finger 0] [lindex $finger 2] [lindex $finger 1]]}
            }]
            lset positions [expr {$nrows - 1 - $index}] $turned
        }
    }

    set content [middle_kinds $rest]
    if {$nrows % 2} {
        set row $paired
        lassign [middle [list [list left $hl] [list right $hr]] {{left right}} $content $group] \
            placed count
        lassign [dict get $placed left] units gap
        set first [piece_positions $units $gap left]
        lassign [dict get $placed right] units gap
        lset positions $row [concat $first [piece_positions $units $gap right]]
    } else {
        set low [expr {$nrows / 2 - 1}]
        set high [expr {$nrows / 2}]
        lassign [middle [list [list a.left $hl] [list a.right $hr] [list b.left $hr] [list b.right $hl]] \
            {{a.left b.right} {a.right b.left}} $content $group] placed count
        foreach {row one two} [list $low a.left a.right $high b.left b.right] {
            lassign [dict get $placed $one] units gap
            set first [piece_positions $units $gap left]
            lassign [dict get $placed $two] units gap
            lset positions $row [concat $first [piece_positions $units $gap right]]
        }
    }
    incr empties $count
    return [list $positions $empties]
}

# SLOTS
# Width of each slot of an array whose rows carry a dummy at either end:
# slot k lies left of column k, columns 0 and nreal + 1 being the dummies,
# and slot nreal + 2 is the outer end on the right. A slot is shared where
# both sides carry fingers with a common net in every row, and wider where
# diffusion stops in any row.
proc ::bias_plan::slot_kinds {positions rail} {
    set nreal [llength [lindex $positions 0]]
    set kinds [lrepeat [expr {$nreal + 3}] shared]
    lset kinds 0 end
    lset kinds end end
    foreach row $positions {
        set full [concat [list [list dummy $rail $rail]] $row [list [list dummy $rail $rail]]]
        for {set slot 1} {$slot <= $nreal + 1} {incr slot} {
            set left [lindex $full [expr {$slot - 1}]]
            set right [lindex $full $slot]
            if {$left eq {} && $right eq {}} continue
            if {$left eq {} || $right eq {}} {
                set kind spaced
            } elseif {[lindex $left 2] ne [lindex $right 1]} {
                set kind cut
            } else {
                continue
            }
            set current [lindex $kinds $slot]
            if {$current eq "cut" || ($current eq "spaced" && $kind eq "spaced")} continue
            lset kinds $slot $kind
        }
    }
    return $kinds
}

proc ::bias_plan::slot_width {kind} {
    variable shared
    variable end
    variable gap
    variable poly_space
    switch -- $kind {
        shared { return $shared }
        end { return $end }
        spaced { return [expr {$end + $poly_space}] }
        cut { return [expr {2 * $end + $gap}] }
    }
    error "bias_plan: no slot kind $kind"
}

proc ::bias_plan::array_size {positions rail width length} {
    variable gap
    set nreal [llength [lindex $positions 0]]
    set across [expr {($nreal + 2) * $length}]
    foreach kind [slot_kinds $positions $rail] {
        set across [expr {$across + [slot_width $kind]}]
    }
    set rows [llength $positions]
    return [list $across [expr {$rows * $width + ($rows - 1) * $gap}]]
}

# CHOICE OF ROWS
# A row count with its least row length that holds the group, filled,
# or {} where it can't be.
proc ::bias_plan::candidate {group nrows width length} {
    set total [finger_total $group]
    set nreal [expr {($total + $nrows - 1) / $nrows}]
    foreach tried [list $nreal [expr {$nreal + 1}]] {
        if {$tried < 2} continue
        if {[catch {rows $group $nrows $tried} result_rows]} continue
        lassign $result_rows positions empties
        lassign [array_size $positions [dict get $group rail] $width $length] across high
        return [dict create rows $nrows real $tried positions $positions \
            empties $empties width $across height $high]
    }
    return {}
}

# The least size an array of this row count can have: every slot shared.
proc ::bias_plan::least_size {group nrows width length} {
    variable shared
    variable end
    variable gap
    set total [finger_total $group]
    set nreal [expr {($total + $nrows - 1) / $nrows}]
    return [list [expr {($nreal + 2) * $length + ($nreal + 1) * $shared + 2 * $end}] \
        [expr {$nrows * $width + ($nrows - 1) * $gap}]]
}

proc ::bias_plan::cell_area {pwidth pheight nwidth nheight} {
    variable side
    variable overhead
    variable side_height
    return [expr {(max($pwidth, $nwidth) + $side) * max($pheight + $nheight + $overhead, $side_height)}]
}

# The pair of arrays, one above the other, with the least estimated cell.
# Row counts are tried in the order of their least cell, and the search
# stops where that exceeds the best cell found.
proc ::bias_plan::choose {pgroup pwidth plength ngroup nwidth nlength} {
    set tries {}
    foreach {group width length} [list $pgroup $pwidth $plength $ngroup $nwidth $nlength] {
        set total [finger_total $group]
        set sizes {}
        for {set nrows 1} {$nrows <= $total} {incr nrows} {
            set nreal [expr {($total + $nrows - 1) / $nrows}]
            if {$nreal < 4 && $nrows > 1} break
            lappend sizes [list $nrows {*}[least_size $group $nrows $width $length]]
        }
        lappend tries $sizes
    }
    lassign $tries psizes nsizes
    set pairs {}
    foreach upper $psizes {
        foreach lower $nsizes {
            lassign $upper prows pw ph
            lassign $lower nrows nw nh
            lappend pairs [list [cell_area $pw $ph $nw $nh] $prows $nrows]
        }
    }
    set best {}
    set made [dict create]
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair bound prows nrows
        if {$best ne {} && $bound >= [dict get $best area] - 1e-6} break
        foreach {key group width length count} [list pmos $pgroup $pwidth $plength $prows \
                nmos $ngroup $nwidth $nlength $nrows] {
            if {![dict exists $made $key/$count]} {
                dict set made $key/$count [candidate $group $count $width $length]
            }
        }
        set upper [dict get $made pmos/$prows]
        set lower [dict get $made nmos/$nrows]
        if {$upper eq {} || $lower eq {}} continue
        set area [cell_area [dict get $upper width] [dict get $upper height] \
            [dict get $lower width] [dict get $lower height]]
        if {$best eq {} || $area < [dict get $best area] - 1e-6} {
            set best [dict create area $area pmos $upper nmos $lower]
        }
    }
    if {$best eq {}} {
        error "bias_plan: no row counts fill the arrays"
    }
    return $best
}

# GROUPS FROM THE SIZES
proc ::bias_plan::groups {sizes} {
    set punits [dict get $sizes pmirror units]
    set nunits [dict get $sizes nmirror units]
    set legs [dict create]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set legs ML$bit [dict create drain CS source S$bit count [dict get $punits ML$bit] partner MC0]
    }
    set pgroup [dict create rail VDD legs $legs devices [dict create \
        MPC [dict create drain PC count [dict get $punits MPC]] \
        MC0 [dict create drain CS count [dict get $punits MC0]]]]
    set ngroup [dict create rail VSS legs {} devices [dict create \
        MNR [dict create drain IREF count [dict get $nunits MNR]] \
        MN1 [dict create drain PBIAS count [dict get $nunits MN1]] \
        MN2 [dict create drain PC count [dict get $nunits MN2]]]]
    return [list $pgroup $ngroup]
}

# Plan of both arrays from a sizes dict (sizes(group) values by group).
proc ::bias_plan::plan {sizes} {
    lassign [groups $sizes] pgroup ngroup
    pools $pgroup
    pools $ngroup
    return [choose $pgroup [dict get $sizes pmirror w] [dict get $sizes pmirror l] \
        $ngroup [dict get $sizes nmirror w] [dict get $sizes nmirror l]]
}

# Dummy fingers: one at either end of every row. squirl apply writes these
# counts into the schematic, so they must come from the plan that the
# layout generator draws, never from a count of its own.
proc ::bias_plan::dummies {sizes} {
    set chosen [plan $sizes]
    return [dict create MDP [expr {2 * [dict get $chosen pmos rows]}] \
        MDN [expr {2 * [dict get $chosen nmos rows]}]]
}
