# SETUP
set outdir [file join [pwd] build layout]
source [file join [file dirname [file normalize [info script]]] geometry.tcl]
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

# via3 onto a metal3 line of a cell, which holds the via's enclosure
proc pin_via3 {x y} {
    patch via3 $x $y 0.32 0.32
    patch m3 $x $y 0.38 0.38
    patch m4 $x $y 0.34 0.34
}

# vertical and horizontal wires by their centre line
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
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
# Each cell is placed by its outline, and its pins are read from the
# labels of its own .mag file, so the routes follow the cells when the
# sizes change.
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    select cell [lindex [cellname list childinst latch_osc] end]
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1
    delete
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    select cell [lindex [cellname list childinst latch_osc] end]
    identify $name
    set bounds [lmap value [box values] {magic::i2u $value}]
    select clear
    return [list $dx $dy {*}$bounds]
}

# Centre of each port label of a cell, in the cell's own um.
proc pins {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp -line {^magscale 1 2$} $text] ? 0.005 : 0.01}]
    set result [dict create]
    foreach {all x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set result $name [list [expr {($x1 + $x2) * $scale / 2.0}] [expr {($y1 + $y2) * $scale / 2.0}]]
    }
    return $result
}

# Where the block lands on each port of a cell, as its generator wrote it.
proc access {cell} {
    if {[catch {open $cell.access} handle]} {
        fail "$cell.access is not built"
    }
    set result [dict create]
    while {[gets $handle line] >= 0} {
        if {![regexp {^(\S+) (-?[0-9.]+) (-?[0-9.]+)$} $line -> name x y]} {
            close $handle
            fail "$cell.access has a line that does not parse: $line"
        }
        dict set result $name [list $x $y]
    }
    close $handle
    return $result
}

proc pin {pins cell name} {
    if {![dict exists $pins $name]} {
        fail "$cell has no label $name"
    }
    return [dict get $pins $name]
}

lassign [place bias_trim XB 0.0 0.0] xb yb bx1 by1 bx2 by2

# n-well ring box, inner edge
set nx1 [expr {$bx1 - $nring_clear}]
set ny1 [expr {$by1 - $nring_clear}]
set nx2 [expr {$bx2 + $nring_clear}]
set ny2 [expr {$by2 + $nring_clear}]

lassign [place osc_core XC [expr {$nx2 + $nring_width + $cell_gap}] $by1] xc yc cx1 cy1 cx2 cy2
lassign [place div2 XD [expr {$cx2 + $div_gap}] $by1] xd yd dx1 dy1 dx2 dy2
set core_pins [pins osc_core]
set core_access [access osc_core]
set bias_pins [pins bias_trim]
set div_pins [pins div2]

# pin centres in the top cell's um
proc at {pins cell name dx dy} {
    lassign [pin $pins $cell $name] x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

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
rect nwell [expr {$bwell_left + $xb}] [expr {$bwell_top + $yb}] [expr {$bwell_right + $xb}] $ny2
rect nwell $nx1 [expr {$bwell_bottom + $yb}] [expr {$bwell_left + $xb}] $ny2
rect nwell [expr {$bwell_right + $xb}] [expr {$bwell_bottom + $yb}] $nx2 $ny2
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
set btop_rail [expr {$yb + 20.52}]
foreach x {10.0 40.0 70.0 100.0 130.0} {
    vwire m1 [expr {$xb + $x}] $btop_rail $nring_mid_top 0.5
}
set bvss_rail [expr {$yb + 0.205}]
foreach x {3.0 30.0 60.0 90.0 120.0} {
    set x [expr {$xb + $x}]
    via1 $x $bvss_rail
    vwire m2 $x $pring_mid_bottom $bvss_rail $m2_width
    via1 $x $pring_mid_bottom
}

# osc_core and div2 stand on the p-tap ring in metal1.
set cvss_rail [expr {$cy1 + 0.205}]
foreach share {0.15 0.35 0.55 0.75 0.93} {
    vwire m1 [expr {$cx1 + $share * ($cx2 - $cx1)}] $pring_mid_bottom $cvss_rail 0.5
}
set dvss_rail [expr {$dy1 + 0.33}]
foreach share {0.25 0.7} {
    vwire m1 [expr {$dx1 + $share * ($dx2 - $dx1)}] $pring_mid_bottom $dvss_rail 0.5
}

# VDD of osc_core from the n-well ring, over osc_core's own p-tap ring,
# onto the left and right sides of its n-tap ring; div2's VDD from there.
set yvdd [expr {$cy2 - 2.2}]
set cvdd_left [expr {$cx1 + 1.115}]
set cvdd_right [expr {$cx2 - 1.115}]
via1 $nring_mid_right $yvdd
hwire m2 $yvdd $nring_mid_right $cvdd_left $m2_width
via1 $cvdd_left $yvdd
set dvdd_x [expr {$dx1 + 8.545}]
set dvdd_rail [expr {$dy1 + 6.26}]
via1 $cvdd_right $yvdd
hwire m2 $yvdd $cvdd_right [expr {$dvdd_x + $m2_width / 2.0}] $m2_width
vwire m2 $dvdd_x $dvdd_rail $yvdd $m2_width
via1 $dvdd_x $dvdd_rail

# SIGNAL ROUTES
# Horizontal runs in metal3, vertical runs in metal4, except CS, which
# stays in metal4 to join the metal4 of bias_trim.
set yen -0.55
set ypbias -1.55

# CS: osc_core's metal3 drop to bias_trim's metal4
set ycs [expr {min(20.2, $cy2 + 2.3)}]
lassign [at $core_access osc_core CS $xc $yc] xcs ycs_pin
pin_via3 $xcs $ycs_pin
vwire m4 $xcs $ycs_pin [expr {$ycs + $track_width / 2.0}] $track_width
hwire m4 $ycs [expr {$xb + 157.0}] [expr {$xcs + $track_width / 2.0}] $track_width

# PBIAS: bias_trim's metal3 track under its arrays to osc_core
set xpb_from [expr {$xb + 125.0}]
set ypb_track [lindex [at $bias_pins bias_trim PBIAS $xb $yb] 1]
lassign [at $core_access osc_core PBIAS $xc $yc] xpb_to ypb_pin
via3 $xpb_from $ypb_track
vwire m4 $xpb_from $ypbias $ypb_track $track_width
via3 $xpb_from $ypbias
hwire m3 $ypbias $xpb_from $xpb_to 0.38
via3 $xpb_to $ypbias
vwire m4 $xpb_to $ypbias $ypb_pin $track_width
pin_via3 $xpb_to $ypb_pin

# EN: osc_core and div2, and the port
lassign [at $core_access osc_core EN $xc $yc] xen_core yen_pin
lassign [at $div_pins div2 EN $xd $yd] xen_div yen_div
set xen_port [expr {$xen_core + 5.4}]
pin_via3 $xen_core $yen_pin
vwire m4 $xen_core $yen $yen_pin $track_width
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
div2_pin $xen_div [expr {$yen_div - 0.365}] [expr {$yen_div + 0.13}] [expr {$yen_div - 0.145}]
vwire m4 $xen_div $yen [expr {$yen_div - 0.145}] $track_width

# ABUF: osc_core output to the clock input of div2
lassign [at $core_access osc_core ABUF $xc $yc] xab_core yab_pin
lassign [at $div_pins div2 CK $xd $yd] xab_div yck
set yab [expr {$cy2 - 1.2}]
pin_via3 $xab_core $yab_pin
vwire m4 $xab_core $yab_pin $yab $track_width
via3 $xab_core $yab
hwire m3 $yab $xab_core $xab_div 0.38
via3 $xab_div $yab
div2_pin $xab_div [expr {$yck - 0.365}] [expr {$yck + 0.13}] [expr {$yck - 0.145}]
vwire m4 $xab_div [expr {$yck - 0.145}] $yab $track_width

# CLK: div2 output to the port
lassign [at $div_pins div2 CLK $xd $yd] xclk yclk
div2_pin $xclk [expr {$yclk - 0.13}] [expr {$yclk + 0.375}] [expr {$yclk + 0.125}]
vwire m4 $xclk $pring_bottom [expr {$yclk + 0.125}] $track_width

# IREF and TRIM[4:0] leave bias_trim in metal2.
# IREF's label sits under a VSS strap of metal2, so IREF leaves 1.37 um to
# its right, where its metal1 runs on alone.
lassign [at $bias_pins bias_trim IREF $xb $yb] xiref yiref
set xiref [expr {$xiref + 1.37}]
rect m1 [expr {$xiref - 0.13}] [expr {$yiref - 0.115}] [expr {$xiref + 0.13}] [expr {$yiref + 0.325}]
via1 $xiref [expr {$yiref + 0.085}]
vwire m2 $xiref $pring_bottom [expr {$yiref + 0.085}] $m2_width
set trim_x [dict create]
foreach bit {0 1 2 3 4} {
    lassign [at $bias_pins bias_trim T$bit $xb $yb] x y
    dict set trim_x $bit $x
    via1 $x $y
    vwire m2 $x $pring_bottom $y $m2_width
}

# PORTS
set ylabel [expr {$pring_bottom + 0.15}]
set index 1
# VDD over the top side of the n-well ring, VSS over the top side of the
# p-tap ring, each the metal1 of its side between the corners.
set rail_half [expr {$tap_width / 2.0 - 0.04}]
set pring_mid_top [expr {$py2 + $tap_width / 2.0}]
port_area VDD m1 $nx1 [expr {$nring_mid_top - $rail_half}] $nx2 [expr {$nring_mid_top + $rail_half}] \
    $index bidirectional power
port_area VSS m1 $px1 [expr {$pring_mid_top - $rail_half}] $px2 [expr {$pring_mid_top + $rail_half}] \
    [incr index] bidirectional ground
port_label IREF m2 $xiref $ylabel [incr index] bidirectional analog
port_label EN m4 $xen_port $ylabel [incr index] input signal
foreach bit {4 3 2 1 0} {
    port_label TRIM\[$bit\] m2 [dict get $trim_x $bit] $ylabel [incr index] input signal
}
port_label CLK m4 $xclk $ylabel [incr index] output signal

# INNER NETS
# Labelled in the top cell, on metal of its own over each pin of
# osc_core, so that the benches can probe them in the flat netlist.
foreach net {A B AN BN} {
    lassign [at $core_pins osc_core $net $xc $yc] x y
    patch m2 $x $y 0.2 0.2
    label_at $net m2 $x $y
}
label_at CS m4 $xcs [expr {($ycs_pin + $ycs) / 2.0}]
label_at PBIAS m3 [expr {($xpb_from + $xpb_to) / 2.0}] $ypbias
label_at ABUF m3 [expr {($xab_core + $xab_div) / 2.0}] $yab

# CHECKS
set errors [check_cell]

# OUTPUT
cellname delete (UNNAMED)
save latch_osc
gds write latch_osc.gds
if {$errors > 0} {
    fail "$errors Magic DRC errors"
}
set moved [moved_ports latch_osc.mag]
if {[llength $moved] > 0} {
    fail "port labels not drawn where placed: $moved"
}
quit -noprompt
