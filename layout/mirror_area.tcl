# SETUP
set sizes_file [file join [pwd] design latch_osc.sizes.tcl]
set scratch [file join [pwd] build layout_area]
file mkdir $scratch
cd $scratch

proc fail {message} {
    puts stderr "mirror_area: $message"
    exit 1
}

if {[catch {source $sizes_file} message]} {
    fail "can't read $sizes_file: $message"
}

# FINGER FOOTPRINTS
# One finger of each mirror unit from the kit's generator, with no guard
# ring, as osc_core.tcl draws its devices.
proc footprint {name type w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 guard 0 topc 0 botc 0 min_allc 0
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    return [expr {[magic::i2u [expr {$urx - $llx}]] * [magic::i2u [expr {$ury - $lly}]]}]
}

load mirror_area
set total 0.0
foreach {group type} {pmirror pfet nmirror nfet} {
    if {[catch {dict get $sizes($group) units} units]} {
        fail "sizes($group) has no units"
    }
    set count [tcl::mathop::+ {*}[dict values $units]]
    set area [footprint unit_$group $type [dict get $sizes($group) w] [dict get $sizes($group) l]]
    set total [expr {$total + $count * $area}]
    puts [format "%s: %d fingers of W %s, L %s, %.2f um2 each, %.0f um2" $group $count \
        [dict get $sizes($group) w] [dict get $sizes($group) l] $area [expr {$count * $area}]]
}
puts [format "mirror fingers in all: %.0f um2, before dummies, wells, taps and wiring" $total]
quit -noprompt
