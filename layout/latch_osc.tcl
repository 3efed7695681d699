# SETUP
set outdir [file join [pwd] build layout]
foreach cell {osc_core bias_trim div2} {
    if {![file exists [file join $outdir $cell.mag]]} {
        puts stderr "latch_osc: $cell.mag is not built"
        exit 1
    }
}
foreach old {latch_osc.mag latch_osc.gds latch_osc.ext} {
    file delete [file join $outdir $old]
}
cd $outdir

proc fail {message} {
    puts stderr "latch_osc: $message"
    exit 1
}

# GEOMETRY HELPERS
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

proc via3 {x y} {
    patch via3 $x $y 0.32 0.32
    patch m3 $x $y 0.38 0.64
    patch m4 $x $y 0.34 0.34
}

# vertical and horizontal wires by their centre line
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc tapstrip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Four tap strips around a box, each of the given width, outside it.
proc tapring {diff contact x1 y1 x2 y2 width} {
    set xo1 [expr {$x1 - $width}]
    set yo1 [expr {$y1 - $width}]
    set xo2 [expr {$x2 + $width}]
    set yo2 [expr {$y2 + $width}]
    tapstrip $diff $contact $xo1 $yo1 $xo2 $y1
    tapstrip $diff $contact $xo1 $y2 $xo2 $yo2
    tapstrip $diff $contact $xo1 $yo1 $x1 $yo2
    tapstrip $diff $contact $x2 $yo1 $xo2 $yo2
}

proc label_at {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

proc port_label {name layer x y index} {
    label_at $name $layer $x $y
    port make $index
}

drc off
load latch_osc -silent
box values 0 0 0 0

# RULES
set tap_width 0.41
set nring_clear 0.6     ;# bias_trim outline to the n-well ring
set nring_width 1.0     ;# n-well of the ring
set ring_gap 0.4        ;# n-well ring to the p-tap ring
set cell_gap 0.8        ;# n-well ring to osc_core
set div_gap 0.6         ;# osc_core to div2
set track_width 0.3     ;# metal3 and metal4 routes
set m2_width 0.26

# PLACEMENT
# Each cell keeps its own coordinates, shifted by its origin. The
# outlines below are Magic's, from the generators at the committed sizes.
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    select cell [lindex [cellname list childinst latch_osc] end]
    identify $name
    set bounds [lmap value [box values] {magic::i2u $value}]
    select clear
    return $bounds
}

set xb 0.0
lassign [place bias_trim XB $xb 0.0] bx1 by1 bx2 by2

# n-well ring box, inner edge
set nx1 [expr {$bx1 - $nring_clear}]
set ny1 [expr {$by1 - $nring_clear}]
set nx2 [expr {$bx2 + $nring_clear}]
set ny2 [expr {$by2 + $nring_clear}]

set xc [expr {$nx2 + $nring_width + $cell_gap + 2.065}]
lassign [place osc_core XC $xc 0.0] cx1 cy1 cx2 cy2
set xd [expr {$cx2 + $div_gap + 0.545}]
lassign [place div2 XD $xd 0.0] dx1 dy1 dx2 dy2

# N-WELL RING ON VDD
# The ring's well joins the well of bias_trim's PMOS array on three sides,
# because two wells of one net closer than 1.27 um are a DRC error.
set bwell_bottom 3.165
set bwell_left -0.6
set bwell_right 157.935
set bwell_top 20.86
set wx1 [expr {$nx1 - $nring_width}]
set wy1 [expr {$ny1 - $nring_width}]
set wx2 [expr {$nx2 + $nring_width}]
set wy2 [expr {$ny2 + $nring_width}]
rect nwell $wx1 $wy1 $wx2 $ny1
rect nwell $wx1 $ny2 $wx2 $wy2
rect nwell $wx1 $wy1 $nx1 $wy2
rect nwell $nx2 $wy1 $wx2 $wy2
rect nwell [expr {$bwell_left + $xb}] [expr {$bwell_top}] [expr {$bwell_right + $xb}] $ny2
rect nwell $nx1 $bwell_bottom [expr {$bwell_left + $xb}] $ny2
rect nwell [expr {$bwell_right + $xb}] $bwell_bottom $nx2 $ny2
set inset [expr {($nring_width - $tap_width) / 2.0}]
tapring nsd nsc [expr {$nx1 - $inset}] [expr {$ny1 - $inset}] [expr {$nx2 + $inset}] [expr {$ny2 + $inset}] $tap_width
set nring_mid_left [expr {$nx1 - $nring_width / 2.0}]
set nring_mid_right [expr {$nx2 + $nring_width / 2.0}]
set nring_mid_top [expr {$ny2 + $nring_width / 2.0}]
set nring_mid_bottom [expr {$ny1 - $nring_width / 2.0}]

# P-TAP RING ON VSS
set px1 [expr {$wx1 - $ring_gap}]
set py1 [expr {$wy1 - $ring_gap}]
set px2 [expr {$dx2 + $div_gap}]
set py2 [expr {$wy2 + $ring_gap}]
tapring psd psc $px1 $py1 $px2 $py2 $tap_width
set pring_bottom [expr {$py1 - $tap_width}]
set pring_mid_bottom [expr {$py1 - $tap_width / 2.0}]

# SUPPLIES
# bias_trim's top rail meets the n-well ring in metal1. Its bottom rail
# reaches the p-tap ring in metal2 over the n-well ring.
set btop_rail 20.52
foreach x {10.0 40.0 70.0 100.0 130.0} {
    vwire m1 [expr {$xb + $x}] $btop_rail $nring_mid_top 0.5
}
set bvss_rail 0.205
foreach x {3.0 30.0 60.0 90.0 120.0} {
    set x [expr {$xb + $x}]
    via1 $x $bvss_rail
    vwire m2 $x $pring_mid_bottom $bvss_rail $m2_width
    via1 $x $pring_mid_bottom
}

# osc_core and div2 stand on the p-tap ring in metal1.
set cvss_rail 0.205
foreach x {5.0 15.0 25.0 35.0 43.0} {
    vwire m1 [expr {$xc + $x}] $pring_mid_bottom $cvss_rail 0.5
}
set dvss_rail 0.33
foreach x {4.0 12.0} {
    vwire m1 [expr {$xd + $x}] $pring_mid_bottom $dvss_rail 0.5
}

# VDD of osc_core from the n-well ring, over osc_core's own p-tap ring,
# onto the left and right sides of its n-tap ring; div2's VDD from there.
set yvdd 14.0
set cvdd_left -0.95
set cvdd_right 44.095
via1 $nring_mid_right $yvdd
hwire m2 $yvdd $nring_mid_right [expr {$xc + $cvdd_left}] $m2_width
via1 [expr {$xc + $cvdd_left}] $yvdd
set dvdd_x [expr {$xd + 8.0}]
set dvdd_rail 6.26
via1 [expr {$xc + $cvdd_right}] $yvdd
hwire m2 $yvdd [expr {$xc + $cvdd_right}] [expr {$dvdd_x + $m2_width / 2.0}] $m2_width
vwire m2 $dvdd_x $dvdd_rail $yvdd $m2_width
via1 $dvdd_x $dvdd_rail

# SIGNAL ROUTES
# Horizontal runs in metal3, vertical runs in metal4, except CS, which
# stays in metal4 to join the metal4 of bias_trim.
set yen -0.55
set ypbias -1.55

# CS: osc_core's metal3 drop to bias_trim's metal4
set ycs 18.5
set xcs [expr {$xc + 20.95}]
via3 $xcs 12.35
vwire m4 $xcs 12.2 [expr {$ycs + $track_width / 2.0}] $track_width
hwire m4 $ycs [expr {$xb + 157.0}] [expr {$xcs + $track_width / 2.0}] $track_width

# PBIAS: bias_trim's metal3 track under its arrays to osc_core
set xpb_from [expr {$xb + 125.0}]
set xpb_to [expr {$xc + 28.96}]
via3 $xpb_from 1.285
vwire m4 $xpb_from $ypbias 1.285 $track_width
via3 $xpb_from $ypbias
hwire m3 $ypbias $xpb_from $xpb_to 0.38
via3 $xpb_to $ypbias
vwire m4 $xpb_to $ypbias 11.935 $track_width
via3 $xpb_to 11.935

# EN: osc_core and div2, and the port
set xen_core [expr {$xc + 2.58}]
set xen_div [expr {$xd - 0.26}]
set xen_port [expr {$xc + 8.0}]
via3 $xen_core 8.1
vwire m4 $xen_core $yen 8.1 $track_width
via3 $xen_core $yen
hwire m3 $yen $xen_core $xen_div 0.38
via3 $xen_div $yen
via3 $xen_port $yen
vwire m4 $xen_port $pring_bottom $yen $track_width

# div2 pins are short in metal2, so each gets a longer metal2 patch.
proc div2_pin {x y1 y2 yvia} {
    rect m2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    via2 $x $yvia
    via3 $x $yvia
}
div2_pin $xen_div 1.30 1.795 1.52
vwire m4 $xen_div $yen 1.52 $track_width

# ABUF: osc_core output to the clock input of div2
set xab_core [expr {$xc + 18.61}]
set xab_div [expr {$xd + 0.74}]
set yab 15.0
via3 $xab_core 12.52
vwire m4 $xab_core 12.52 $yab $track_width
via3 $xab_core $yab
hwire m3 $yab $xab_core $xab_div 0.38
via3 $xab_div $yab
div2_pin $xab_div 1.30 1.795 1.52
vwire m4 $xab_div 1.52 $yab $track_width

# CLK: div2 output to the port
set xclk [expr {$xd + 16.26}]
div2_pin $xclk 1.995 2.5 2.25
vwire m4 $xclk $pring_bottom 2.25 $track_width

# IREF and TRIM[4:0] leave bias_trim in metal2.
set xiref [expr {$xb + 11.5}]
rect m1 [expr {$xiref - 0.13}] 0.66 [expr {$xiref + 0.13}] 1.1
via1 $xiref 0.86
vwire m2 $xiref $pring_bottom 0.86 $m2_width
foreach bit {0 1 2 3 4} {
    set x [expr {$xb + 144.025 + $bit}]
    via1 $x 3.015
    vwire m2 $x $pring_bottom 3.015 $m2_width
}

# PORTS
set ylabel [expr {$pring_bottom + 0.15}]
set index 1
port_label VDD m1 [expr {($nx1 + $nx2) / 2.0}] $nring_mid_top $index
port_label VSS m1 [expr {($px1 + $px2) / 2.0}] $pring_mid_bottom [incr index]
port_label IREF m2 $xiref $ylabel [incr index]
port_label EN m4 $xen_port $ylabel [incr index]
foreach bit {4 3 2 1 0} {
    port_label TRIM\[$bit\] m2 [expr {$xb + 144.025 + $bit}] $ylabel [incr index]
}
port_label CLK m4 $xclk $ylabel [incr index]

# INNER NETS
# Labelled in the top cell, on metal of its own over each pin of
# osc_core, so that the benches can probe them in the flat netlist.
foreach {net x y} {A 22.56 8.545 B 29.02 9.545 AN 11.735 1.0 BN 15.025 1.5} {
    patch m2 [expr {$xc + $x}] $y 0.2 0.2
    label_at $net m2 [expr {$xc + $x}] $y
}
label_at CS m4 $xcs 16.0
label_at PBIAS m3 [expr {($xpb_from + $xpb_to) / 2.0}] $ypbias
label_at ABUF m3 [expr {($xab_core + $xab_div) / 2.0}] $yab

# CHECKS
select top cell
set area [expr {[magic::i2u [box width]] * [magic::i2u [box height]]}]
puts [format "Cell bounding box %.3f x %.3f um, %.1f um2" \
    [magic::i2u [box width]] [magic::i2u [box height]] $area]
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "Magic DRC count: $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach area [lrange $boxes 0 3] {
            puts "    [lmap value $area {magic::i2u $value}]"
        }
    }
}

# OUTPUT
cellname delete (UNNAMED)
save latch_osc
gds write latch_osc.gds
if {$errors > 0} {
    fail "$errors Magic DRC errors"
}
quit -noprompt
