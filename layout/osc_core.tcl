# SETUP
set outdir [file join [pwd] build layout]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
set sizes_file [file join [pwd] design latch_osc.sizes.tcl]
file mkdir $outdir
foreach old [glob -nocomplain -directory $outdir *.mag *.gds *.ext *.access] {
    file delete $old
}
cd $outdir

# SIZES
# A Tcl error leaves Magic at its prompt, or exits 0 with no input, so
# every failure here is reported on stderr with exit status 1.
proc fail {message} {
    puts stderr "osc_core: $message"
    exit 1
}

if {![file readable $sizes_file]} {
    fail "no sizes file $sizes_file, run make size"
}
if {[catch {source $sizes_file} message]} {
    fail "can't read $sizes_file: $message"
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

set comp_width [size_of comparator w]
set comp_length [size_of comparator l]
set comp_fingers [size_of comparator nf]
set cap_width [size_of capacitor w]
set cap_length [size_of capacitor l]
set cap_fingers [size_of capacitor nf]
set cap_count [size_of capacitor count]

if {$comp_fingers ni {2 4}} {
    fail "comparator nf = $comp_fingers, the row takes 2 or 4"
}
check_range "comparator w" $comp_width 1 16
check_range "comparator l" $comp_length 0.25 2
check_range "comparator finger width" [expr {$comp_width / double($comp_fingers)}] 0.42 4
if {$cap_fingers != 1 || $cap_count != 4} {
    fail "capacitor nf = $cap_fingers, count = $cap_count, the row holds 4 single-finger units per node"
}
check_range "capacitor w" $cap_width 0.5 4
check_range "capacitor l" $cap_length 0.5 2

# Pull-ups are unit devices, one finger of w by l per unit. MPD of the
# group is drawn in bias_trim.
set pullup_width [size_of pullup w]
set pullup_length [size_of pullup l]
set pullup_units [size_of pullup units]
if {[catch {dict size $pullup_units}]} {
    fail "sizes(pullup) units in $sizes_file is not a key-value list"
}
foreach instance {MPA MPB} {
    if {[catch {dict get $pullup_units $instance} count]} {
        fail "sizes(pullup) has no units for $instance in $sizes_file"
    }
    if {![string is integer -strict $count] || $count < 2 || $count > 6} {
        fail "pull-up units of $instance = $count, the row takes 2 to 6"
    }
}
set pullup_count [dict get $pullup_units MPA]
if {[dict get $pullup_units MPB] != $pullup_count} {
    fail "pull-up units MPA = $pullup_count, MPB = [dict get $pullup_units MPB], the latch takes equal counts"
}
check_range "pull-up w" $pullup_width 1 6
check_range "pull-up l" $pullup_length 0.5 4
set pullup_total [expr {$pullup_count * $pullup_width}]

drc off
load osc_core -silent
box values 0 0 0 0

# RULES
set pitch 0.5          ;# channel track pitch
set track_width 0.28
set ncol_space 0.5     ;# metal1 column pitch in the nmos rows
set pcol_space 0.7     ;# metal3 column pitch in the pmos row
set tap_width 0.41
set diff_tap 0.34

# GEOMETRY HELPERS
proc via1 {x y} {
    patch via1 $x $y 0.26 0.26
    patch m1 $x $y 0.26 0.36
    patch m2 $x $y 0.36 0.26
}

proc via2 {x y} {
    patch via2 $x $y 0.28 0.28
    patch m2 $x $y 0.38 0.28
    patch m3 $x $y 0.38 0.38
}

proc polycontact {x y} {
    patch poly $x $y 0.27 0.33
    patch pc $x $y 0.17 0.17
    patch li $x $y 0.17 0.33
    patch mcon $x $y 0.17 0.17
    patch m1 $x $y 0.23 0.29
}

proc tapring {diff contact x1 y1 x2 y2} {
    global tap_width
    tapstrip $diff $contact $x1 $y1 $x2 [expr {$y1 + $tap_width}]
    tapstrip $diff $contact $x1 [expr {$y2 - $tap_width}] $x2 $y2
    tapstrip $diff $contact $x1 $y1 [expr {$x1 + $tap_width}] $y2
    tapstrip $diff $contact [expr {$x2 - $tap_width}] $y1 $x2 $y2
}

# DEVICE PLANNING
# Each device is {name type W L nf drain gate source}. Contacts sit at a
# pitch of L + 0.29 with the drain on even contacts, as mos_draw does.
proc contact_offsets {l nf} {
    set offsets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend offsets [expr {($k - $nf / 2.0) * ($l + 0.29)}]
    }
    return $offsets
}

# Place a row left to right from the first contact at start. Rail nets
# leave on the far side of the row, so they take no column. Pmos columns
# are metal3 and need a wider pitch, which a metal2 jog provides.
proc plan_row {specs start rail space} {
    set plan {}
    set cursor $start
    foreach spec $specs {
        lassign $spec name type w l nf drain gate source
        set offsets [contact_offsets $l $nf]
        set x [expr {$cursor - [lindex $offsets 0]}]
        set sdcols {}
        set last {}
        set k 0
        foreach offset $offsets {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set xc [expr {$x + $offset}]
            if {$net ne $rail} {
                set col $xc
                if {$last ne {} && $col < $last + $space} {
                    set col [expr {$last + $space}]
                }
                lappend sdcols [list $net $xc $col]
                set last $col
            }
            incr k
        }
        set xg [expr {$x + [lindex $offsets end] + 0.5}]
        if {$last ne {} && $xg < $last + $space} {
            set xg [expr {$last + $space}]
        }
        lappend plan [list $spec $x $sdcols $xg]
        set cursor [expr {$xg + $space}]
    }
    return $plan
}

# DEVICE DRAWING
# Clear min_allc, or the kit staggers gate contacts over and under the
# fingers where L is under 0.26 um. The gate bar joins the fingers instead.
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

# Join the fingers with a poly bar on the face side and contact it
# beside the last finger. Returns the contact height.
proc gatebar {x y wf l nf xg face} {
    set yb [expr {$y + $face * ($wf / 2.0 + 0.165)}]
    set pitch [expr {$l + 0.29}]
    set xfirst [expr {$x + (0.5 - $nf / 2.0) * $pitch - $l / 2.0}]
    rect poly $xfirst [expr {$yb - 0.085}] $xg [expr {$yb + 0.085}]
    polycontact $xg $yb
    return $yb
}

# Nmos rows: rail stripes run to the rail, the rest become metal1
# columns that the channel picks up. Devices named in flipped are raised
# by the given amount and take their gate bar on the rail side. Returns
# {net x y} per column.
proc draw_nmos {plan ybot face yrail {yground {}} {flipped {}}} {
    set columns {}
    foreach entry $plan {
        lassign $entry spec x sdcols xg
        lassign $spec name type w l nf drain gate source
        set wf [expr {$w / double($nf)}]
        set side $face
        set lift 0
        if {[dict exists $flipped $name]} {
            set side [expr {-$face}]
            set lift [dict get $flipped $name]
        }
        set y [expr {$ybot + $lift + $wf / 2.0}]
        device $name $type $w $l $nf $x $y
        set k 0
        foreach offset [contact_offsets $l $nf] {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set xc [expr {$x + $offset}]
            if {$net eq "VSS"} {
                rect m1 [expr {$xc - 0.115}] $y [expr {$xc + 0.115}] $yrail
            }
            incr k
        }
        foreach sd $sdcols {
            lassign $sd net xc col
            lappend columns [list $net $col $y]
        }
        set yg [gatebar $x $y $wf $l $nf $xg $side]
        if {$gate eq "VSS"} {
            rect m1 [expr {$xg - 0.115}] $yg [expr {$xg + 0.115}] $yground
        } else {
            lappend columns [list $gate $xg $yg]
        }
    }
    return $columns
}

# Pmos row: the channel lies below, the VDD ring above. Every signal
# contact is lifted to metal3 where it stands or after a metal2 jog.
proc draw_pmos {plan ybot yrail} {
    set columns {}
    foreach entry $plan {
        lassign $entry spec x sdcols xg
        lassign $spec name type w l nf drain gate source
        set wf [expr {$w / double($nf)}]
        set y [expr {$ybot + $wf / 2.0}]
        device $name $type $w $l $nf $x $y
        set k 0
        foreach offset [contact_offsets $l $nf] {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set xc [expr {$x + $offset}]
            if {$net eq "VDD"} {
                rect m1 [expr {$xc - 0.115}] $y [expr {$xc + 0.115}] $yrail
            }
            incr k
        }
        # Jogged and straight stacks of one device sit at different
        # heights so that their metal2 pads keep apart.
        set jogs 0
        foreach sd $sdcols {
            if {[lindex $sd 1] != [lindex $sd 2]} {incr jogs}
        }
        foreach sd $sdcols {
            lassign $sd net xc col
            set ys $y
            if {$jogs > 0} {
                set ys [expr {$xc == $col ? $y + 0.25 : $y - 0.25}]
            }
            via1 $xc $ys
            if {$xc != $col} {
                rect m2 $xc [expr {$ys - 0.13}] $col [expr {$ys + 0.13}]
            }
            via2 $col $ys
            lappend columns [list $net $col $ys]
        }
        set yg [gatebar $x $y $wf $l $nf $xg -1]
        via1 $xg $yg
        via2 $xg $yg
        lappend columns [list $gate $xg $yg]
    }
    return $columns
}

# TRACK ASSIGNMENT
# Left-edge assignment over tracks that start low in the nmos row. A net
# may only use a track at or above the highest nmos gate contact it has.
proc assign_tracks {spans ybase} {
    global pitch
    set order [lsort -real -index 1 $spans]
    set rows {}
    set result [dict create]
    foreach span $order {
        lassign $span net lo hi ymin
        set track 0
        while 1 {
            set ytrack [expr {$ybase + $track * $pitch}]
            if {$track >= [llength $rows]} {lappend rows -1e9}
            if {$ytrack >= $ymin && [lindex $rows $track] < $lo - 0.2} {break}
            incr track
        }
        lset rows $track $hi
        dict set result $net $ytrack
    }
    return $result
}

proc draw_tracks {tracks extents} {
    global track_width
    dict for {net ytrack} $tracks {
        lassign [dict get $extents $net] lo hi
        rect m2 $lo [expr {$ytrack - $track_width / 2.0}] $hi [expr {$ytrack + $track_width / 2.0}]
    }
}

# columns to their tracks
proc draw_columns {columns tracks layer} {
    foreach column $columns {
        lassign $column net x y
        if {![dict exists $tracks $net]} continue
        set ytrack [dict get $tracks $net]
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ytrack
            via1 $x $ytrack
        } else {
            rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ytrack
            via2 $x $ytrack
        }
    }
}

# The metal3 pad is tall to meet the 0.24 um2 area rule on its own.
proc via3 {x y} {
    patch via3 $x $y 0.32 0.32
    patch m3 $x $y 0.38 0.64
    patch m4 $x $y 0.4 0.4
}

# metal4 drop from a via2 stack at y to a metal2 track below, landing
# at xland
proc drop4 {x y ytrack xland} {
    via3 $x $y
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ytrack
    if {$xland != $x} {
        set side [expr {$xland > $x ? 0.2 : -0.2}]
        rect m4 [expr {$x - $side}] [expr {$ytrack - 0.2}] [expr {$xland + $side}] [expr {$ytrack + 0.2}]
    }
    via3 $xland $ytrack
    via2 $xland $ytrack
}

# metal3 drop from a via stack at y to a track below
proc drop {x y ytrack} {
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ytrack
    via2 $x $ytrack
}

# DEVICE LISTS
set signal_ports {PBIAS EN CS ABUF AB A B AN BN}

# Timing capacitor row, common-centroid with a dummy at each end
set cap_order {DUM1 A1 B1 B2 A2 A3 B3 B4 A4 DUM2}
set caps {}
foreach slot $cap_order {
    switch -glob -- $slot {
        DUM* { set gate VSS }
        A* { set gate AN }
        B* { set gate BN }
    }
    set name [expr {[string match DUM* $slot] ? "X$slot" : "XC$slot"}]
    lappend caps [list $name nfet $cap_width $cap_length 1 VSS $gate VSS]
}

# Drain and source are swapped on the comparators so that A and B take
# the shared middle diffusion, which halves their junction capacitance.
set nmos [subst {
    {XICN  nfet 0.42 0.15 1 CLRB CLR  VSS}
    {XGCN2 nfet 0.42 0.15 1 NC   EN   VSS}
    {XGCN1 nfet 0.42 0.15 1 CLR  SDN  NC}
    {XIXN  nfet 0.42 0.15 1 SDN  X    VSS}
    {XCX   nfet 2    2    1 VSS  X    VSS}
    {XMWN  nfet 0.42 0.15 1 X    SN   VSS}
    {XGSN2 nfet 0.42 0.15 1 NS   BB   VSS}
    {XGSN1 nfet 0.42 0.15 1 SN   AB   NS}
    {XMDA  nfet 0.42 0.15 1 AN   DA   VSS}
    {XGDAN2 nfet 0.42 0.15 1 NDA CLRB VSS}
    {XGDAN1 nfet 0.42 0.15 1 DA  AB   NDA}
    {XIA2N nfet 0.42 0.15 1 ABUF AB   VSS}
    {XIAN  nfet 0.42 0.15 1 AB   A    VSS}
    {XMR   nfet 0.42 0.15 1 A    CLR  VSS}
    {XM1   nfet $comp_width $comp_length $comp_fingers VSS BN A}
    {XMLA  nfet 0.42 0.15 1 A    B    VSS}
    {XMLB  nfet 0.42 0.15 1 B    A    VSS}
    {XM4   nfet $comp_width $comp_length $comp_fingers VSS AN B}
    {XIBN  nfet 0.42 0.15 1 BB   B    VSS}
    {XIB2N nfet 0.42 0.15 1 BBUF BB   VSS}
    {XGDBN1 nfet 0.42 0.15 1 DB  BB   NDB}
    {XGDBN2 nfet 0.42 0.15 1 NDB CLRB VSS}
    {XMDB  nfet 0.42 0.15 1 BN   DB   VSS}
}]

set pmos [subst {
    {XICP  pfet 0.84 0.15 1 CLRB CLR  VDD}
    {XGCP2 pfet 0.84 0.15 1 CLR  EN   VDD}
    {XGCP1 pfet 0.84 0.15 1 CLR  SDN  VDD}
    {XIXP  pfet 0.84 0.15 1 SDN  X    VDD}
    {XMWP  pfet 0.42 4    1 X    SN   VDD}
    {XGSP2 pfet 0.84 0.15 1 SN   BB   VDD}
    {XGSP1 pfet 0.84 0.15 1 SN   AB   VDD}
    {XGDAP2 pfet 0.84 0.15 1 DA  CLRB VDD}
    {XGDAP1 pfet 0.84 0.15 1 DA  AB   VDD}
    {XIA2P pfet 0.84 0.15 1 ABUF AB   VDD}
    {XMSA  pfet 1    0.15 1 AN   ABUF CS}
    {XIAP  pfet 0.84 0.15 1 AB   A    VDD}
    {XMPA  pfet $pullup_total $pullup_length $pullup_count A PBIAS VDD}
    {XMPB  pfet $pullup_total $pullup_length $pullup_count B PBIAS VDD}
    {XIBP  pfet 0.84 0.15 1 BB   B    VDD}
    {XMSB  pfet 1    0.15 1 BN   BBUF CS}
    {XIB2P pfet 0.84 0.15 1 BBUF BB   VDD}
    {XGDBP1 pfet 0.84 0.15 1 DB  BB   VDD}
    {XGDBP2 pfet 0.84 0.15 1 DB  CLRB VDD}
}]

# FLOORPLAN
# Rows are planned from x = 0 and then shifted so that the latch pair
# in the nmos row sits under the pull-up pair and the capacitor array
# is centred on the cell.
proc row_center {plan first second} {
    set xs {}
    foreach entry $plan {
        if {[lindex $entry 0 0] in [list $first $second]} {lappend xs [lindex $entry 1]}
    }
    return [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
}

proc shift_plan {plan dx} {
    set moved {}
    foreach entry $plan {
        lassign $entry spec x sdcols xg
        set cols {}
        foreach sd $sdcols {
            lassign $sd net xc col
            lappend cols [list $net [expr {$xc + $dx}] [expr {$col + $dx}]]
        }
        lappend moved [list $spec [expr {$x + $dx}] $cols [expr {$xg + $dx}]]
    }
    return $moved
}

proc max_finger {specs} {
    set widest 0
    foreach spec $specs {
        lassign $spec name type w l nf
        set widest [expr {max($widest, $w / double($nf))}]
    }
    return $widest
}

proc plan_columns {plan} {
    set columns {}
    foreach entry $plan {
        lassign $entry spec x sdcols xg
        foreach sd $sdcols {lappend columns [list [lindex $sd 0] [lindex $sd 2]]}
        lappend columns [list [lindex $spec 6] $xg]
    }
    return $columns
}

set pplan [plan_row $pmos 0 VDD $pcol_space]
set nplan [plan_row $nmos 0 VSS $ncol_space]
set cplan [plan_row $caps 0 VSS $ncol_space]
set nplan [shift_plan $nplan [expr {[row_center $pplan XMPA XMPB] - [row_center $nplan XMLA XMLB]}]]
set pmid [expr {[lindex $pplan end 3] / 2.0}]
set cplan [shift_plan $cplan [expr {$pmid - [row_center $cplan XCA2 XCA3]}]]

set xmin 1e9
set xmax -1e9
foreach entry [concat $pplan $nplan $cplan] {
    lassign $entry spec x sdcols xg
    lassign $spec name type w l nf
    set half [expr {($l + 0.29) * $nf / 2.0 + 0.145}]
    set xmin [expr {min($xmin, $x - $half)}]
    set xmax [expr {max($xmax, $xg + 0.15)}]
}

# vertical stack from the outer ring
set yring 0.0
set ymini_an 1.0
set ymini_bn 1.5
set ycbot [expr {$ymini_bn + 0.6 + 0.165}]
set yrail_lo [expr {$ycbot + [max_finger $caps] + $diff_tap}]
set yrail_hi [expr {$yrail_lo + $tap_width}]
set yrail [expr {($yrail_lo + $yrail_hi) / 2.0}]
set ynbot [expr {$yrail_hi + $diff_tap}]

# The comparators take their gate contact between the diffusion and the
# rail, raised just enough to clear the rail metal, so that AN and BN
# drop straight to the capacitor channel. The lowest track starts above
# the via stacks of those drops.
set flipped [dict create XM1 0.2 XM4 0.2]
set ytrack0 [expr {$ynbot + 0.65}]
set timing_nets {AN BN}

# CHANNEL TRACKS
set spans {}
set extents [dict create]
set ymins [dict create]
set ntop $ynbot
foreach entry $nplan {
    lassign $entry spec x sdcols xg
    lassign $spec name type w l nf drain gate source
    set wf [expr {$w / double($nf)}]
    set lift [expr {[dict exists $flipped $name] ? [dict get $flipped $name] : 0}]
    set ntop [expr {max($ntop, $ynbot + $lift + $wf)}]
    foreach sd $sdcols {
        set net [lindex $sd 0]
        if {![dict exists $ymins $net]} {dict set ymins $net 0}
    }
    if {[dict exists $flipped $name]} continue
    set yg [expr {$ynbot + $wf + 0.165}]
    if {![dict exists $ymins $gate] || [dict get $ymins $gate] < $yg} {
        dict set ymins $gate $yg
    }
}
foreach column [concat [plan_columns $nplan] [plan_columns $pplan]] {
    lassign $column net x
    if {$net in $timing_nets} continue
    if {[dict exists $extents $net]} {
        lassign [dict get $extents $net] lo hi
        dict set extents $net [list [expr {min($lo, $x - 0.19)}] [expr {max($hi, $x + 0.19)}]]
    } else {
        dict set extents $net [list [expr {$x - 0.19}] [expr {$x + 0.19}]]
    }
}
dict for {net span} $extents {
    set ymin [expr {[dict exists $ymins $net] ? [dict get $ymins $net] : 0}]
    lappend spans [list $net {*}$span $ymin]
}
set tracks [assign_tracks $spans $ytrack0]
set ytop $ytrack0
dict for {net ytrack} $tracks {set ytop [expr {max($ytop, $ytrack)}]}
puts "Channel: [dict size $tracks] nets, top track at [format %.3f $ytop]"

# The n-tap ring runs 1.01 below the pmos diffusion. Its metal1 must
# clear the vias of the top track, and its n-well the tallest nmos
# fingers by the 0.34 ndiff spacing.
set ring_drop 1.01
set ypbot [expr {max($ytop + 0.18 + 0.14 + $ring_drop - 0.04,
    $ntop + 0.34 + 0.18 + $ring_drop)}]
set yvdd_lo [expr {$ypbot + [max_finger $pmos] + $diff_tap}]
set ynring_lo [expr {$ypbot - $ring_drop}]
set ynring_hi [expr {$yvdd_lo + $tap_width}]
set yvdd [expr {$yvdd_lo + $tap_width / 2.0}]

# PMOS ROW
set pcolumns [draw_pmos $pplan $ypbot $yvdd]

# NMOS ROW
set ncolumns [draw_nmos $nplan $ynbot 1 $yrail {} $flipped]

# CAPACITOR ROW
# Timing capacitors in an ABBA ABBA row, gates down to a two-track
# channel of their own. The end dummies are shorted to VSS, gate to the
# outer ring, so that LVS drops them.
set ccolumns [draw_nmos $cplan $ycbot -1 $yrail \
    [expr {$yring + $tap_width / 2.0}]]

# ROUTING
draw_tracks $tracks $extents
draw_columns $ncolumns $tracks m1
draw_columns $pcolumns $tracks m3

# TIMING NODES
# AN and BN never enter the channel. Their nmos contacts step down to the
# rail on metal2 and drop on metal3 from there, clear of the pmos columns
# that end on the low tracks. The pmos drains cross the channel on metal4,
# away from the metal3 columns of the logic.
set minitracks [dict create AN $ymini_an BN $ymini_bn]
set drops {}
foreach column $ncolumns {
    lassign $column net x y
    if {$net ni $timing_nets} continue
    via1 $x $y
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yrail
    via2 $x $yrail
    lappend drops [list $net $x $yrail]
}
# A long comparator puts its gate drop under the spine of the other
# node, so that spine lands on its track to one side of the drop. A
# spine within 0.7 of a drop of its own node lands on that drop instead,
# because the pull-up size slides the spines along the nmos row and two
# separate metal3 pads there would break the spacing rule.
set spines {}
foreach column $pcolumns {
    lassign $column net x y
    if {$net ni $timing_nets} continue
    set xland $x
    foreach drop $drops {
        lassign $drop other xdrop
        if {abs($xdrop - $x) >= 0.7} continue
        if {$other eq $net} {
            set xland $xdrop
        } else {
            set xland [expr {$xdrop + ($x > $xdrop ? 0.7 : -0.7)}]
        }
    }
    lappend spines [list $net $xland $y $x]
}
set miniextents [dict create]
foreach column [concat $ccolumns $drops $spines] {
    lassign $column net x
    if {[dict exists $miniextents $net]} {
        lassign [dict get $miniextents $net] lo hi
        dict set miniextents $net [list [expr {min($lo, $x - 0.19)}] [expr {max($hi, $x + 0.19)}]]
    } else {
        dict set miniextents $net [list [expr {$x - 0.19}] [expr {$x + 0.19}]]
    }
}
draw_tracks $minitracks $miniextents
draw_columns $ccolumns $minitracks m1
foreach column $drops {
    lassign $column net x y
    drop $x $y [dict get $minitracks $net]
}
foreach column $spines {
    lassign $column net xland y x
    drop4 $x $y [dict get $minitracks $net] $xland
}

# WELLS AND TAPS
set xnring_lo [expr {$xmin - 0.2}]
set xnring_hi [expr {$xmax + 0.2}]
foreach entry $pplan {
    lassign $entry spec x sdcols xg
    lassign $spec name type w l nf
    set half [expr {($l + 0.29) * $nf / 2.0 + 0.145}]
    set xnring_lo [expr {min($xnring_lo, $x - $half - 0.6)}]
    set xnring_hi [expr {max($xnring_hi, $xg + 0.6)}]
}
set xnring_lo [expr {$xnring_lo - $tap_width}]
set xnring_hi [expr {$xnring_hi + $tap_width}]
rect nwell [expr {$xnring_lo - 0.18}] [expr {$ynring_lo - 0.18}] \
    [expr {$xnring_hi + 0.18}] [expr {$ynring_hi + 0.18}]
tapring nsd nsc $xnring_lo $ynring_lo $xnring_hi $ynring_hi

set xring_lo [expr {$xnring_lo - 0.5 - $tap_width}]
set xring_hi [expr {$xnring_hi + 0.5 + $tap_width}]
set yring_hi [expr {$ynring_hi + 0.5 + $tap_width}]
tapring psd psc $xring_lo $yring $xring_hi $yring_hi
tapstrip psd psc $xring_lo $yrail_lo $xring_hi $yrail_hi

# PORTS
# Labels sit on the left end of each track, on the via pad there.
set index 1
port_label VDD m1 [expr {($xnring_lo + $xnring_hi) / 2.0}] $yvdd $index
incr index
port_label VSS m1 [expr {($xring_lo + $xring_hi) / 2.0}] [expr {$yring + $tap_width / 2.0}] $index
foreach net $signal_ports {
    incr index
    if {$net in $timing_nets} {
        set xlabel [lindex [dict get $miniextents $net] 0]
        set ylabel [dict get $minitracks $net]
    } else {
        set xlabel [lindex [dict get $extents $net] 0]
        set ylabel [dict get $tracks $net]
    }
    port_label $net m2 [expr {$xlabel + 0.15}] $ylabel $index
}

# ACCESS POINTS
# The pin end of the first metal3 column of each port that leaves the
# cell, where layout/latch_osc.tcl lands a via3 from above.
set handle [open osc_core.access w]
foreach net {PBIAS EN CS ABUF} {
    set found {}
    foreach column $pcolumns {
        lassign $column name x y
        if {$name eq $net} {
            set found [list $x $y]
            break
        }
    }
    if {$found eq {}} {
        fail "no metal3 column of $net for the block above"
    }
    puts $handle [format "%s %.3f %.3f" $net {*}$found]
}
close $handle

# CHECKS
set errors [check_cell]

# OUTPUT
cellname delete (UNNAMED)
writeall force
gds write osc_core.gds
quit -noprompt
