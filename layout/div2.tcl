# SETUP
set outdir [file join [pwd] build layout]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
file mkdir $outdir
foreach old {div2.mag div2.gds div2.ext} {
    file delete [file join $outdir $old]
}
cd $outdir

proc fail {message} {
    puts stderr "div2: $message"
    exit 1
}

drc off
load div2 -silent
box values 0 0 0 0

# RULES
set track_pitch 0.46
set track_width 0.26
set track_gap 0.2       ;# end to end on one track
set tap_width 0.41
set diff_tap 0.27
set row_clear 0.36      ;# diffusion edge to the nearest track
set poly_jog 0.08       ;# diffusion edge to a gate jog

# same-layer spacing between slices
set spacing {diff 0.27 poly 0.21 m1 0.14 li 0.17}

# GEOMETRY HELPERS
proc via1 {x y} {
    patch via1 $x $y 0.26 0.26
    patch m1 $x $y 0.26 0.36
    patch m2 $x $y 0.36 0.26
}

proc polycontact {x y} {
    patch poly $x $y 0.27 0.33
    patch pc $x $y 0.17 0.17
    patch li $x $y 0.17 0.33
    patch mcon $x $y 0.17 0.17
    patch m1 $x $y 0.23 0.29
}

proc device {name type w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w [expr {$w / double($nf)}] l $l nf $nf guard 0 topc 0 botc 0 min_allc 0
    select cell $name
    lassign [box values] llx lly urx ury
    set width [magic::i2u [expr {$urx - $llx}]]
    set height [magic::i2u [expr {$ury - $lly}]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# SLICES
# A slice is one gate: its nmos under its pmos, drawn around x = 0. Each
# feature is one of
#   nmos/pmos NAME W L NF X   kit device centred at X
#   vss/vdd X                 contact at X to the rail
#   strap NET X               metal1 from the nmos contact at X to the pmos one
#   ncol/pcol NET X           metal1 from the nmos (pmos) contact at X to the track
#   gate NET {X ...} XC       shared poly fingers, contacted at XC on the track
#   ngate/pgate NET X XC      gate of one device, jogged to XC beside its row
# Contacts sit L + 0.29 apart around a single finger, as the kit draws
# them. The kit spaces fingers of L = 0.15 at 0.48, and no other length
# has more than one finger here.
proc contact_pitch {l nf} {
    if {$nf == 1} {
        return [expr {$l + 0.29}]
    }
    if {$l != 0.15} {
        fail "no contact pitch known for $nf fingers of L = $l"
    }
    return 0.48
}

proc inverter {name in out wn wp} {
    return [list \
        [list nmos ${name}_M1 $wn 0.15 1 0] [list pmos ${name}_M2 $wp 0.15 1 0] \
        {vss -0.22} {vdd -0.22} \
        [list strap $out 0.22] \
        [list gate $in {0} -0.26]]
}

# Output driver in two fingers, so that its rows are no taller than the
# others. The kit draws the fingers apart; the contact bar joins them.
proc driver {name in out wn wp} {
    return [list \
        [list nmos ${name}_M1 $wn 0.15 2 0] [list pmos ${name}_M2 $wp 0.15 2 0] \
        {vss -0.48} {vss 0.48} {vdd -0.48} {vdd 0.48} \
        [list strap $out 0] \
        [list gate $in {-0.24 0.24} -0.41]]
}

proc tgate {name a y c cb} {
    return [list \
        [list nmos ${name}_M1 0.42 0.15 1 0] [list pmos ${name}_M2 0.42 0.15 1 0] \
        [list strap $a -0.22] [list strap $y 0.22] \
        [list ngate $c 0 -0.62] [list pgate $cb 0 0.62]]
}

# The two devices of each row share their middle diffusion, so the kit
# cells overlap by one contact. The pmos pair is the series stack, input
# A next to VDD as in the schematic. B is contacted beyond the pmos
# column of Y.
proc nor {name a b y} {
    return [list \
        [list nmos ${name}_M1 0.42 0.15 1 -0.22] [list nmos ${name}_M2 0.42 0.15 1 0.22] \
        [list pmos ${name}_M3 0.84 0.15 1 -0.22] [list pmos ${name}_M4 0.84 0.15 1 0.22] \
        {vss -0.44} {vss 0.44} {vdd -0.44} \
        [list ncol $y 0] [list pcol $y 0.44] \
        [list gate $a {-0.22} -0.41] [list gate $b {0.22} 0.85]]
}

proc mirror {features} {
    set flipped {}
    foreach feature $features {
        set kind [lindex $feature 0]
        switch -- $kind {
            nmos - pmos {lset feature 5 [expr {-[lindex $feature 5]}]}
            vss - vdd {lset feature 1 [expr {-[lindex $feature 1]}]}
            strap - ncol - pcol {lset feature 2 [expr {-[lindex $feature 2]}]}
            gate {
                set xs {}
                foreach x [lindex $feature 2] {lappend xs [expr {-$x}]}
                lset feature 2 $xs
                lset feature 3 [expr {-[lindex $feature 3]}]
            }
            ngate - pgate {
                lset feature 2 [expr {-[lindex $feature 2]}]
                lset feature 3 [expr {-[lindex $feature 3]}]
            }
        }
        lappend flipped $feature
    }
    return $flipped
}

# Layer extents of a slice as {layer lo hi}, every shape taken as if it
# ran the full height of the cell.
proc extents {features} {
    set spans {}
    foreach feature $features {
        switch -- [lindex $feature 0] {
            nmos - pmos {
                lassign $feature kind name w l nf x
                set step [contact_pitch $l $nf]
                set half [expr {$nf * $step / 2.0}]
                set finger [expr {$half - $step / 2.0 + $l / 2.0}]
                lappend spans [list diff [expr {$x - $half - 0.145}] [expr {$x + $half + 0.145}]]
                lappend spans [list m1 [expr {$x - $half - 0.115}] [expr {$x + $half + 0.115}]]
                lappend spans [list li [expr {$x - $half - 0.085}] [expr {$x + $half + 0.085}]]
                lappend spans [list poly [expr {$x - $finger}] [expr {$x + $finger}]]
            }
            strap - ncol - pcol {
                set x [lindex $feature 2]
                lappend spans [list m1 [expr {$x - 0.13}] [expr {$x + 0.13}]]
            }
            gate - ngate - pgate {
                lassign $feature kind net xs xc
                foreach x $xs {
                    lappend spans [list poly [expr {min($x - 0.075, $xc - 0.135)}] [expr {max($x + 0.075, $xc + 0.135)}]]
                }
                lappend spans [list m1 [expr {$xc - 0.13}] [expr {$xc + 0.13}]]
                lappend spans [list li [expr {$xc - 0.085}] [expr {$xc + 0.085}]]
            }
        }
    }
    set result [dict create]
    foreach span $spans {
        lassign $span layer lo hi
        if {[dict exists $result $layer]} {
            lassign [dict get $result $layer] oldlo oldhi
            set lo [expr {min($lo, $oldlo)}]
            set hi [expr {max($hi, $oldhi)}]
        }
        dict set result $layer [list $lo $hi]
    }
    return $result
}

# Least distance between the origins of two slices side by side
proc pitch {left right} {
    global spacing
    set need 0
    set pairs {}
    dict for {layer space} $spacing {lappend pairs [list $layer $layer $space]}
    lappend pairs {poly diff 0.075} {diff poly 0.075}
    foreach pair $pairs {
        lassign $pair layer_left layer_right space
        if {![dict exists $left $layer_left] || ![dict exists $right $layer_right]} continue
        set hi [lindex [dict get $left $layer_left] 1]
        set lo [lindex [dict get $right $layer_right] 0]
        set need [expr {max($need, $hi + $space - $lo)}]
    }
    return [expr {ceil($need * 100 - 1e-6) / 100.0}]
}

# NETLIST
# Enable and clock inverters, master, slave, output buffer. Each latch is
# placed as input gate, nor, feedback gate, inverter, so that none of its
# own nets spans more than three slices.
set slices [list \
    [inverter XIE EN ENB 0.42 0.84] \
    [inverter XI1 CK CKB 0.42 0.84] \
    [inverter XI2 CKB CKI 0.42 0.84] \
    [tgate XT1 QB M CKB CKI] \
    [nor XG1 M ENB MB] \
    [tgate XT2 MF M CKI CKB] \
    [inverter XI3 MB MF 0.42 0.84] \
    [tgate XT3 MB S CKI CKB] \
    [nor XG2 S ENB Q] \
    [tgate XT4 QB S CKB CKI] \
    [inverter XI4 Q QB 0.42 0.84] \
    [inverter XO1 Q QO 0.42 0.84] \
    [driver XO2 QO CLK 1 2]]
set port_nets {CK EN CLK}

# PLACEMENT
# Each slice may be mirrored. The orientations that give the narrowest
# row are found by dynamic programming over the pitch of each pair.
set count [llength $slices]
set variants {}
foreach slice $slices {
    set pair [list $slice [mirror $slice]]
    lappend variants [list $pair [list [extents [lindex $pair 0]] [extents [lindex $pair 1]]]]
}
set cost [list 0 0]
set back {}
for {set i 1} {$i < $count} {incr i} {
    set prev [lindex $variants [expr {$i - 1}] 1]
    set here [lindex $variants $i 1]
    set next_cost {}
    set choice {}
    foreach right {0 1} {
        set best 1e9
        set from 0
        foreach left {0 1} {
            set total [expr {[lindex $cost $left] + [pitch [lindex $prev $left] [lindex $here $right]]}]
            if {$total < $best - 1e-9} {
                set best $total
                set from $left
            }
        }
        lappend next_cost $best
        lappend choice $from
    }
    set cost $next_cost
    lappend back $choice
}
set orient [expr {[lindex $cost 0] <= [lindex $cost 1] ? 0 : 1}]
set orients [list $orient]
for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
    set orient [lindex $back $i $orient]
    set orients [linsert $orients 0 $orient]
}

set placed {}
set x 0.0
for {set i 0} {$i < $count} {incr i} {
    set orient [lindex $orients $i]
    if {$i > 0} {
        set prev [lindex $variants [expr {$i - 1}] 1 [lindex $orients [expr {$i - 1}]]]
        set x [expr {$x + [pitch $prev [lindex $variants $i 1 $orient]]}]
    }
    lappend placed [list $x [lindex $variants $i 0 $orient] [lindex $variants $i 1 $orient]]
}

# CHANNEL TRACKS
# Every vertical shape of the channel has a column of its own, so nets
# take tracks by the left-edge rule with no order between them.
set pins [dict create]
foreach entry $placed {
    lassign $entry x0 features
    foreach feature $features {
        switch -- [lindex $feature 0] {
            strap - ncol - pcol {
                dict lappend pins [lindex $feature 1] [expr {$x0 + [lindex $feature 2]}]
            }
            gate - ngate - pgate {
                dict lappend pins [lindex $feature 1] [expr {$x0 + [lindex $feature 3]}]
            }
        }
    }
}
foreach net $port_nets {
    if {![dict exists $pins $net]} {
        fail "port $net has no pin in the slices"
    }
}
set spans {}
dict for {net xs} $pins {
    set xs [lsort -real $xs]
    lappend spans [list $net [expr {[lindex $xs 0] - 0.18}] [expr {[lindex $xs end] + 0.18}]]
}
set track_ends {}
set track_of [dict create]
foreach span [lsort -real -index 1 $spans] {
    lassign $span net lo hi
    set track 0
    while {$track < [llength $track_ends] && [lindex $track_ends $track] + $track_gap > $lo} {
        incr track
    }
    if {$track == [llength $track_ends]} {
        lappend track_ends $hi
    } else {
        lset track_ends $track $hi
    }
    dict set track_of $net $track
}
set track_count [llength $track_ends]
puts "Channel: [dict size $pins] nets on $track_count tracks"

# ROWS
# Each row is aligned on the edge of its diffusion that faces the
# channel. Taller devices grow towards their rail.
set widest_n 0
set widest_p 0
foreach entry $placed {
    foreach feature [lindex $entry 1] {
        lassign $feature kind name w l nf
        if {$kind eq "nmos"} {set widest_n [expr {max($widest_n, $w / double($nf))}]}
        if {$kind eq "pmos"} {set widest_p [expr {max($widest_p, $w / double($nf))}]}
    }
}
set yvss_lo 0.125
set yvss [expr {$yvss_lo + $tap_width / 2.0}]
set ynbot [expr {$yvss_lo + $tap_width + $diff_tap}]
set ytrack0 [expr {$ynbot + $widest_n + $row_clear}]
proc track_y {net} {
    global track_of ytrack0 track_pitch
    return [expr {$ytrack0 + [dict get $track_of $net] * $track_pitch}]
}
set ypbot [expr {$ytrack0 + ($track_count - 1) * $track_pitch + $row_clear}]
set yvdd_lo [expr {$ypbot + $widest_p + $diff_tap}]
set yvdd [expr {$yvdd_lo + $tap_width / 2.0}]
set ycontact_n [expr {$ynbot + 0.21}]
set ycontact_p [expr {$ypbot + 0.21}]

# DEVICES AND WIRING
foreach entry $placed {
    lassign $entry x0 features
    set finger_n 0.42
    set finger_p 0.42
    foreach feature $features {
        lassign $feature kind name w l nf x
        switch -- $kind {
            nmos {
                set finger_n [expr {$w / double($nf)}]
                device $name nfet $w $l $nf [expr {$x0 + $x}] [expr {$ynbot + $finger_n / 2.0}]
            }
            pmos {
                set finger_p [expr {$w / double($nf)}]
                device $name pfet $w $l $nf [expr {$x0 + $x}] [expr {$ypbot + $finger_p / 2.0}]
            }
        }
    }
    set ntop [expr {$ynbot + $finger_n}]
    foreach feature $features {
        set kind [lindex $feature 0]
        switch -- $kind {
            vss {
                set x [expr {$x0 + [lindex $feature 1]}]
                rect m1 [expr {$x - 0.115}] $yvss [expr {$x + 0.115}] $ycontact_n
            }
            vdd {
                set x [expr {$x0 + [lindex $feature 1]}]
                rect m1 [expr {$x - 0.115}] $ycontact_p [expr {$x + 0.115}] $yvdd
            }
            strap - ncol - pcol {
                lassign $feature kind net x
                set x [expr {$x0 + $x}]
                set yt [track_y $net]
                set ylo [expr {$kind eq "pcol" ? $yt : $ycontact_n}]
                set yhi [expr {$kind eq "ncol" ? $yt : $ycontact_p}]
                rect m1 [expr {$x - 0.115}] $ylo [expr {$x + 0.115}] $yhi
                via1 $x $yt
            }
            gate {
                lassign $feature kind net xs xc
                set xc [expr {$x0 + $xc}]
                set yt [track_y $net]
                set lo [expr {$xc - 0.135}]
                set hi [expr {$xc + 0.135}]
                foreach x $xs {
                    set x [expr {$x0 + $x}]
                    rect poly [expr {$x - 0.075}] $ntop [expr {$x + 0.075}] $ypbot
                    set lo [expr {min($lo, $x - 0.075)}]
                    set hi [expr {max($hi, $x + 0.075)}]
                }
                rect poly $lo [expr {$yt - 0.165}] $hi [expr {$yt + 0.165}]
                polycontact $xc $yt
                via1 $xc $yt
            }
            ngate - pgate {
                # The jog clears the diffusion by the poly spacing and
                # runs under the straps of its own device. The riser is as
                # wide as the contact, or a contact on the first track
                # would leave a notch over the jog.
                lassign $feature kind net x xc
                set x [expr {$x0 + $x}]
                set xc [expr {$x0 + $xc}]
                set yt [track_y $net]
                if {$kind eq "ngate"} {
                    set yjog [expr {$ntop + $poly_jog}]
                    set yend [expr {$yjog + 0.15}]
                } else {
                    set yjog [expr {$ypbot - $poly_jog}]
                    set yend [expr {$yjog - 0.15}]
                }
                rect poly [expr {min($x, $xc) - 0.075}] $yjog [expr {max($x, $xc) + 0.075}] $yend
                rect poly [expr {$xc - 0.135}] $yjog [expr {$xc + 0.135}] $yt
                polycontact $xc $yt
                via1 $xc $yt
            }
        }
    }
}

# TRACKS
dict for {net xs} $pins {
    set xs [lsort -real $xs]
    set yt [track_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$yt - $track_width / 2.0}] \
        [expr {[lindex $xs end] + 0.18}] [expr {$yt + $track_width / 2.0}]
}

# WELLS AND TAPS
# The cell edge lies where the n-well must enclose the pmos diffusion.
# The implant of a tap grows 0.125 past its diffusion, so the taps stop
# at least that far inside the edge, the p-tap at the bottom too.
set xlo 1e9
set xhi -1e9
foreach entry $placed {
    lassign $entry x0 features spans
    dict for {layer span} $spans {
        lassign $span lo hi
        set margin [expr {$layer eq "diff" ? 0.18 : 0}]
        set xlo [expr {min($xlo, $x0 + $lo - $margin)}]
        set xhi [expr {max($xhi, $x0 + $hi + $margin)}]
    }
}
# The kit's own n-well reaches 0.31 past the pmos diffusion, past its poly.
set ywell_lo [expr {$ypbot - 0.31}]
set ywell_hi [expr {$yvdd_lo + $tap_width + 0.18}]
rect nwell $xlo $ywell_lo $xhi $ywell_hi
tapstrip nsd nsc [expr {$xlo + 0.18}] $yvdd_lo [expr {$xhi - 0.18}] [expr {$yvdd_lo + $tap_width}]
tapstrip psd psc [expr {$xlo + 0.125}] $yvss_lo [expr {$xhi - 0.125}] [expr {$yvss_lo + $tap_width}]

# PORTS
port_label VDD m1 [expr {($xlo + $xhi) / 2.0}] $yvdd 1
port_label VSS m1 [expr {($xlo + $xhi) / 2.0}] $yvss 2
set index 2
foreach net $port_nets {
    incr index
    port_label $net m2 [lindex [lsort -real [dict get $pins $net]] 0] [track_y $net] $index
}

# CHECKS
set errors [check_cell]

# OUTPUT
cellname delete (UNNAMED)
writeall force
gds write div2.gds
quit -noprompt
