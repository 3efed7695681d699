namespace eval ::squirl::size {
    # sizes that the osc_core generator can draw (um)
    variable capacitor_widths {0.5 4}
    variable comparator_widths {1 16}
    variable settle_passes 4
    variable design_keys {frequency_mhz corner vdd iref temperatures
        comparator_l comparator_grid tc_lengths capacitor_l capacitor_w capacitor_count
        charging_ua iref_range mismatch_sigma mismatch_target mismatch_samples spare_codes
        step_coarse step_fine units mirror_start mirror_area_max mirror_lengths}
}

# DESIGN TARGETS
proc ::squirl::size::read_design {path} {
    variable design_keys
    set text [::squirl::file_text $path "squirl design"]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "squirl design: $path does not parse: $message"
    }
    set design [dict create]
    foreach key $design_keys {
        if {[catch {$interp eval [list set design($key)]} value]} {
            interp delete $interp
            error "squirl design: $path has no design($key)"
        }
        dict set design $key $value
    }
    interp delete $interp
    foreach key {frequency_mhz vdd iref comparator_l capacitor_l capacitor_w charging_ua
            mismatch_sigma mismatch_target step_coarse step_fine mirror_area_max} {
        if {![string is double -strict [dict get $design $key]]} {
            error "squirl design: design($key) in $path is not a number"
        }
    }
    set ranges [dict get $design mirror_lengths]
    if {[catch {dict size $ranges}]} {
        error "squirl design: design(mirror_lengths) in $path is not a key-value list"
    }
    dict for {group range} $ranges {
        lassign $range least most
        if {[llength $range] != 2 || ![string is double -strict $least] || ![string is double -strict $most]
                || $least <= 0 || $most < $least} {
            error "squirl design: design(mirror_lengths) of $group in $path is not a rising pair of lengths"
        }
    }
    set temps [dict get $design temperatures]
    if {[llength $temps] != 3 || [lsort -real $temps] ne $temps} {
        error "squirl design: design(temperatures) in $path must be three rising temperatures"
    }
    return $design
}

# The design's targets with the code that the typical case trims to, from
# the trim plan in the sizes.
proc ::squirl::size::with_code {design sizes} {
    dict set design code [dict get $sizes trim code]
    return $design
}

proc ::squirl::size::conditions {design} {
    return [list -corner [dict get $design corner] -vdd [dict get $design vdd] \
        -iref [dict get $design iref]]
}

# INTERPOLATION
proc ::squirl::size::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "squirl model: too few points to interpolate"
    }
    set k 0
    while {$k < $count - 2 && $x > [lindex $xs [expr {$k + 1}]]} {
        incr k
    }
    set x0 [lindex $xs $k]
    set x1 [lindex $xs [expr {$k + 1}]]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys [expr {$k + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# MODEL
# The thesis period, per half period of the core: T_half = C_eff * V_trip /
# Ic + t_d, with C_eff the charge that the source delivers to the timing
# node up to V_trip, divided by V_trip. The output is the core divided by 2,
# so f_out = 1 / (4 * T_half).
proc ::squirl::size::charging_current {currents tindex code level levels} {
    set values {}
    foreach lindex [::squirl::sweep::range [llength $levels]] {
        lappend values [dict get $currents ic_${tindex}_${code}_$lindex]
    }
    return [interpolate $levels $values $level]
}

# Charge to V_trip from the first ramp: the time to reach V_trip at the
# charging current of the mean CS voltage.
proc ::squirl::size::node_capacitance {charge currents tindex code vtrip levels} {
    set reach {}
    set used {}
    foreach level [dict get $charge levels] lindex [::squirl::sweep::range [llength [dict get $charge levels]]] {
        set time [dict get $charge reach_${tindex}_$lindex]
        if {$time <= 0} break
        lappend used $level
        lappend reach $time
    }
    if {[llength $used] < 2 || [lindex $used end] < $vtrip} {
        error "squirl model: the ramp does not reach the trip voltage [format %.3f $vtrip] V"
    }
    set time [expr {[interpolate $used $reach $vtrip] - [dict get $charge start_$tindex]}]
    set current [charging_current $currents $tindex $code [dict get $charge vcs_$tindex] $levels]
    return [dict create cap [expr {$current * $time / $vtrip}] vcs [dict get $charge vcs_$tindex]]
}

proc ::squirl::size::half_period {cap vtrip current delay} {
    return [expr {$cap * $vtrip / $current + $delay}]
}

proc ::squirl::size::frequency_mhz {half_period} {
    return [expr {1e-6 / (4.0 * $half_period)}]
}

# Frequency TC in ppm/C: the slope end to end, signed, and the box.
proc ::squirl::size::slope_ppm {temps freqs} {
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set middle [lindex $freqs [expr {[llength $freqs] / 2}]]
    return [expr {1e6 * ([lindex $freqs end] - [lindex $freqs 0]) / ($middle * $span)}]
}

proc ::squirl::size::box_ppm {temps freqs} {
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set middle [lindex $freqs [expr {[llength $freqs] / 2}]]
    set sorted [lsort -real $freqs]
    return [expr {1e6 * ([lindex $sorted end] - [lindex $sorted 0]) / ($middle * $span)}]
}

# ZERO CROSSING
# Of a quantity that changes with a size, on a log scale of the size. The
# points come in any order. Returns the crossing, or the size with the
# smallest magnitude and found 0 when there is no sign change.
proc ::squirl::size::zero_crossing {sizes values} {
    if {[llength $sizes] != [llength $values] || [llength $sizes] < 2} {
        error "squirl size: a zero crossing needs two or more points"
    }
    set pairs {}
    foreach size $sizes value $values {
        if {![string is double -strict $size] || $size <= 0 || ![string is double -strict $value]} {
            error "squirl size: unusable point $size, $value"
        }
        lappend pairs [list $size $value]
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set k 0} {$k < [llength $pairs] - 1} {incr k} {
        lassign [lindex $pairs $k] s0 v0
        lassign [lindex $pairs [expr {$k + 1}]] s1 v1
        if {$v0 == 0} {return [dict create size $s0 found 1]}
        if {($v0 < 0) != ($v1 < 0) || $v1 == 0} {
            set x0 [expr {log($s0)}]
            set x1 [expr {log($s1)}]
            set x [expr {$x0 - $v0 * ($x1 - $x0) / ($v1 - $v0)}]
            return [dict create size [expr {exp($x)}] found 1]
        }
    }
    set best [lindex $pairs 0]
    foreach pair $pairs {
        if {abs([lindex $pair 1]) < abs([lindex $best 1])} {set best $pair}
    }
    return [dict create size [lindex $best 0] found 0]
}

# Of several sign changes of the slope along the sizes, the one where the
# box TC, interpolated between the two sizes around it, is least: the
# slope is zero at each, and the box shows how much curvature is left.
# Without a sign change, the size with the least slope magnitude.
proc ::squirl::size::least_box_crossing {sizes slopes boxes} {
    if {[llength $boxes] != [llength $sizes]} {
        error "squirl size: [llength $sizes] sizes and [llength $boxes] box figures"
    }
    set first [zero_crossing $sizes $slopes]
    if {![dict get $first found]} {
        return $first
    }
    set points [lsort -real -index 0 [lmap size $sizes slope $slopes box $boxes {list $size $slope $box}]]
    set best {}
    for {set k 0} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k] s0 v0 b0
        lassign [lindex $points [expr {$k + 1}]] s1 v1 b1
        if {!($v0 == 0 || $v1 == 0 || ($v0 < 0) != ($v1 < 0))} continue
        set size [dict get [zero_crossing [list $s0 $s1] [list $v0 $v1]] size]
        set share [expr {log($size / $s0) / log($s1 / $s0)}]
        set box [expr {$b0 + $share * ($b1 - $b0)}]
        if {$best eq {} || $box < [lindex $best 1]} {
            set best [list $size $box]
        }
    }
    return [dict create size [lindex $best 0] found 1 box [lindex $best 1]]
}

# SIZE ROUNDING
proc ::squirl::size::round_to {value grid} {
    return [expr {$grid * round($value / double($grid))}]
}

proc ::squirl::size::number {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc ::squirl::size::comparator_entry {width length} {
    set width [round_to [expr {max($width, 1.0)}] 0.05]
    set fingers [expr {2 * int(ceil($width / 8.0 - 1e-9))}]
    return [dict create w [number $width] l [number $length] nf $fingers]
}

# A comparison device of the given W/L. It keeps the design's L while W is
# at least the layout's two-finger minimum of 1 um, and grows L below that.
proc ::squirl::size::aspect_entry {ratio length} {
    set minimum 1.0
    if {$ratio * $length >= $minimum} {
        return [comparator_entry [expr {$ratio * $length}] $length]
    }
    return [comparator_entry $minimum [round_to [expr {$minimum / $ratio}] 0.05]]
}

proc ::squirl::size::aspect {entry} {
    return [expr {[dict get $entry w] / double([dict get $entry l])}]
}

proc ::squirl::size::capacitor_entry {width length count} {
    set width [round_to [expr {max($width, 0.42)}] 0.01]
    return [dict create w [number $width] l [number $length] nf 1 count $count]
}

# SWEEP RUNS
proc ::squirl::size::with_comparator {sizes entry} {
    dict set sizes comparator $entry
    return $sizes
}

proc ::squirl::size::with_capacitor {sizes entry} {
    dict set sizes capacitor $entry
    return $sizes
}

proc ::squirl::size::trips {design sizes entries} {
    set temps [dict get $design temperatures]
    set job [::squirl::sweep::trip $sizes $entries $temps {*}[conditions $design]]
    set figures [lindex [::squirl::spice::run_many [list $job]] 0]
    set result {}
    foreach k [::squirl::sweep::range [llength $entries]] {
        set row {}
        foreach tindex [::squirl::sweep::range [llength $temps]] {
            lappend row [dict get $figures vtrip_${tindex}_$k]
        }
        lappend result $row
    }
    return $result
}

proc ::squirl::size::currents {design sizes} {
    set job [::squirl::sweep::currents $sizes [dict get $design temperatures] {*}[conditions $design]]
    set figures [lindex [::squirl::spice::run_many [list $job]] 0]
    dict set figures levels $::squirl::sweep::cs_levels
    return $figures
}

# Core transients of several sizes, each at every temperature. Returns per
# size the frequency and delay lists.
proc ::squirl::size::transients {design sizes_list trips_list code view {stop 600n}} {
    set temps [dict get $design temperatures]
    set jobs {}
    foreach sizes $sizes_list trips $trips_list {
        lappend jobs [::squirl::sweep::core $sizes $temps $code $view $trips \
            {*}[conditions $design] -stop $stop]
    }
    set results {}
    foreach figures [::squirl::spice::run_many $jobs] {
        set freqs {}
        set delays {}
        foreach tindex [::squirl::sweep::range [llength $temps]] {
            lappend freqs [frequency_mhz [dict get $figures thalf_$tindex]]
            lappend delays [dict get $figures delay_$tindex]
        }
        lappend results [dict create freqs $freqs delays $delays]
    }
    return $results
}

proc ::squirl::size::charges {design sizes_list code view {temps {}}} {
    if {$temps eq {}} {set temps [dict get $design temperatures]}
    set jobs {}
    foreach sizes $sizes_list {
        lappend jobs [::squirl::sweep::charge $sizes $temps $code $view {*}[conditions $design]]
    }
    set results {}
    foreach job $jobs figures [::squirl::spice::run_many $jobs] {
        dict set figures levels [dict get $job levels]
        lappend results $figures
    }
    return $results
}

# OPERATING-POINT ESTIMATE
# Ramp time alone against temperature for each width of the grid: trip
# voltage from the operating points, node charge from the first ramp.
proc ::squirl::size::estimate {design sizes currents} {
    set temps [dict get $design temperatures]
    set code [dict get $design code]
    set length [dict get $design comparator_l]
    set entries {}
    set sizes_list {}
    foreach width [dict get $design comparator_grid] {
        set entry [comparator_entry $width $length]
        lappend entries $entry
        lappend sizes_list [with_comparator $sizes $entry]
    }
    set trips_list [trips $design $sizes $entries]
    set charge_list [charges $design $sizes_list $code layout]
    set rows {}
    set widths {}
    set slopes {}
    foreach entry $entries trips $trips_list charge $charge_list {
        set freqs {}
        foreach tindex [::squirl::sweep::range [llength $temps]] {
            set vtrip [lindex $trips $tindex]
            set node [node_capacitance $charge $currents $tindex $code $vtrip [dict get $currents levels]]
            set current [charging_current $currents $tindex $code [dict get $node vcs] [dict get $currents levels]]
            lappend freqs [frequency_mhz [half_period [dict get $node cap] $vtrip $current 0]]
        }
        set slope [slope_ppm $temps $freqs]
        lappend widths [aspect $entry]
        lappend slopes $slope
        lappend rows [list [dict get $entry w] [dict get $entry l] {*}$trips $slope]
    }
    set crossing [zero_crossing $widths $slopes]
    return [dict create rows $rows ratio [dict get $crossing size] found [dict get $crossing found]]
}

# CAPACITOR
# One core transient at the middle temperature gives C_eff, t_d, V_trip and
# Ic of a sized block. The unit width that puts the block on the target is
# then found from C_eff * V_trip / Ic + t_d = T_half, with C_eff and t_d
# linear in the unit width at the given slopes.
proc ::squirl::size::middle_point {design sizes_list {stop 600n}} {
    set code [dict get $design code]
    set middle [lindex [dict get $design temperatures] 1]
    set entries [lmap sizes $sizes_list {dict get $sizes comparator}]
    set trips [lmap row [trips $design [lindex $sizes_list 0] $entries] {lindex $row 1}]
    set jobs [lmap sizes $sizes_list vtrip $trips {
        ::squirl::sweep::core $sizes [list $middle] $code layout \
            [list $vtrip] {*}[conditions $design] -stop $stop
    }]
    return [list $trips [::squirl::spice::run_many $jobs]]
}

proc ::squirl::size::operating {currents code vtrip figures} {
    set current [charging_current $currents 1 $code [dict get $figures vcs_0] [dict get $currents levels]]
    return [dict create vtrip $vtrip current $current delay [dict get $figures delay_0] \
        cap [expr {$current * [dict get $figures ramp_0] / $vtrip}]]
}

proc ::squirl::size::unit_width {design width point cap_slope delay_slope} {
    set half [expr {1.0 / (4e6 * [dict get $design frequency_mhz])}]
    set vtrip [dict get $point vtrip]
    set current [dict get $point current]
    set ramp [expr {[dict get $point cap] * $vtrip / $current}]
    return [expr {$width + ($half - $ramp - [dict get $point delay]) \
        / ($cap_slope * $vtrip / $current + $delay_slope)}]
}

proc ::squirl::size::capacitor {design sizes currents} {
    variable capacitor_widths
    set code [dict get $design code]
    set length [dict get $design capacitor_l]
    set count [dict get $design capacitor_count]
    set width [dict get [dict get $sizes capacitor] w]
    set other [expr {2.0 * $width <= [lindex $capacitor_widths 1] ? 2.0 * $width : 0.5 * $width}]
    set entries [list [capacitor_entry $width $length $count] [capacitor_entry $other $length $count]]
    set sizes_list [lmap entry $entries {with_capacitor $sizes $entry}]
    lassign [middle_point $design $sizes_list 1000n] trips results
    set points [lmap vtrip $trips figures $results {operating $currents $code $vtrip $figures}]
    lassign $points p0 p1
    lassign [lmap entry $entries {dict get $entry w}] w0 w1
    set cap_slope [expr {([dict get $p1 cap] - [dict get $p0 cap]) / ($w1 - $w0)}]
    set delay_slope [expr {([dict get $p1 delay] - [dict get $p0 delay]) / ($w1 - $w0)}]
    set unit [unit_width $design $w0 $p0 $cap_slope $delay_slope]
    if {$unit < [lindex $capacitor_widths 0] || $unit > [lindex $capacitor_widths 1]} {
        error "squirl size: the block needs capacitor units of W = [format %.2f $unit] um,\
            outside the [join $capacitor_widths { to }] um that the osc_core generator draws"
    }
    return [dict create entry [capacitor_entry $unit $length $count] points $points \
        widths [list $w0 $w1] cap_slope $cap_slope delay_slope $delay_slope]
}

# The capacitor step again from the width that it gave, each time on the
# extraction of the layout drawn at that width, until the width stays on
# its 0.01 um grid. The slopes come from the last pass.
proc ::squirl::size::settle_capacitor {design sizes currents report} {
    variable settle_passes
    for {set pass 1} {$pass <= $settle_passes} {incr pass} {
        set capacitor [capacitor $design $sizes $currents]
        report_capacitor $report $sizes $capacitor
        set before [dict get $sizes capacitor w]
        set sizes [with_capacitor $sizes [dict get $capacitor entry]]
        set after [dict get $sizes capacitor w]
        puts $report "layout pass $pass: unit W $before -> $after um"
        if {abs($after - $before) < 0.005} {
            return [dict create sizes $sizes capacitor $capacitor passes $pass]
        }
    }
    error "squirl size: the capacitor width still moves after $settle_passes layout passes"
}

# ZERO-TC CHOICE
# The TC is taken along the target frequency: each W/L around the start
# gets its own unit width, from a core transient at the middle temperature
# and the capacitor slopes, and then core transients at every temperature.
# The W/L at which the end-to-end slope crosses zero is chosen, with the
# unit width interpolated between its neighbours.
proc ::squirl::size::contour {design sizes currents start factors cap_slope delay_slope} {
    variable comparator_widths
    variable capacitor_widths
    set length [dict get $design comparator_l]
    set code [dict get $design code]
    set count [dict get $design capacitor_count]
    set cap_length [dict get $design capacitor_l]
    set width [dict get [dict get $sizes capacitor] w]
    set entries {}
    set seen {}
    foreach factor $factors {
        set entry [aspect_entry [expr {$start * $factor}] $length]
        if {[dict get $entry w] < [lindex $comparator_widths 0] || [dict get $entry w] > [lindex $comparator_widths 1]} {
            continue
        }
        if {[list [dict get $entry w] [dict get $entry l]] in $seen} continue
        lappend seen [list [dict get $entry w] [dict get $entry l]]
        lappend entries $entry
    }

    set sizes_list [lmap entry $entries {with_comparator $sizes $entry}]
    lassign [middle_point $design $sizes_list] middle_trips results
    set units {}
    set sized {}
    set kept {}
    foreach entry $entries vtrip $middle_trips figures $results candidate $sizes_list {
        set point [operating $currents $code $vtrip $figures]
        set unit [capacitor_entry [unit_width $design $width $point $cap_slope $delay_slope] \
            $cap_length $count]
        if {[dict get $unit w] < [lindex $capacitor_widths 0] || [dict get $unit w] > [lindex $capacitor_widths 1]} {
            continue
        }
        lappend kept $entry
        lappend units [dict get $unit w]
        lappend sized [with_capacitor $candidate $unit]
    }
    set entries $kept

    set trips_list [trips $design $sizes $entries]
    set results [transients $design $sized $trips_list $code layout]
    set temps [dict get $design temperatures]
    set rows {}
    set ratios {}
    set slopes {}
    foreach entry $entries unit $units result $results trips $trips_list {
        set slope [slope_ppm $temps [dict get $result freqs]]
        lappend ratios [aspect $entry]
        lappend slopes $slope
        lappend rows [list [dict get $entry w] [dict get $entry l] $unit {*}[dict get $result freqs] \
            $slope [box_ppm $temps [dict get $result freqs]] [lindex [dict get $result delays] 1] \
            [lindex $trips 1]]
    }
    set crossing [least_box_crossing $ratios $slopes \
        [lmap result $results {box_ppm $temps [dict get $result freqs]}]]
    set chosen [aspect_entry [dict get $crossing size] $length]
    set pairs [lsort -real -index 0 [lmap ratio $ratios unit $units {list [expr {log($ratio)}] $unit}]]
    set unit [interpolate [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}] \
        [expr {log([aspect $chosen])}]]
    return [dict create rows $rows entry $chosen found [dict get $crossing found] \
        unit [capacitor_entry $unit $cap_length $count]]
}

# SIZING RUN
# The mirrors and the trim array are taken as they are in the sizes given.
proc ::squirl::size::run {design given {report stdout}} {
    set sizes [dict merge $given [dict create \
        comparator [comparator_entry [lindex [dict get $design comparator_grid] 0] [dict get $design comparator_l]] \
        capacitor [capacitor_entry [dict get $design capacitor_w] [dict get $design capacitor_l] \
            [dict get $design capacitor_count]]]]
    set temps [dict get $design temperatures]
    set code [dict get $design code]
    set currents [currents $design $sizes]

    puts $report "OPERATING-POINT ESTIMATE (ramp only, code $code)"
    puts $report [format "%8s %6s %9s %9s %9s %12s" W L "Vt [lindex $temps 0]" "Vt [lindex $temps 1]" \
        "Vt [lindex $temps 2]" "slope ppm/C"]
    set estimate [estimate $design $sizes $currents]
    foreach row [dict get $estimate rows] {
        lassign $row w l v0 v1 v2 slope
        puts $report [format "%8s %6s %9.4f %9.4f %9.4f %12.1f" $w $l $v0 $v1 $v2 $slope]
    }
    set start [dict get $estimate ratio]
    puts $report "zero slope at W/L = [format %.2f $start][expr {[dict get $estimate found] ? {} : { (no sign change, nearest size)}}]"
    set sizes [with_comparator $sizes [aspect_entry $start [dict get $design comparator_l]]]

    set capacitor [capacitor $design $sizes $currents]
    report_capacitor $report $sizes $capacitor
    set sizes [with_capacitor $sizes [dict get $capacitor entry]]

    puts $report "\nCORE TRANSIENTS ALONG THE TARGET (MHz at CLK, code $code, extracted osc_core)"
    puts $report [format "%6s %6s %6s %9s %9s %9s %9s %9s %8s %8s" W L "C W" "f [lindex $temps 0]" \
        "f [lindex $temps 1]" "f [lindex $temps 2]" "slope" "box" "t_d ns" "Vtrip"]
    set contour [contour $design $sizes $currents [aspect [dict get $sizes comparator]] \
        {0.35 0.5 0.71 1 1.41 2 2.83} [dict get $capacitor cap_slope] [dict get $capacitor delay_slope]]
    foreach row [dict get $contour rows] {
        lassign $row w l unit f0 f1 f2 slope box delay vtrip
        puts $report [format "%6s %6s %6s %9.4f %9.4f %9.4f %9.1f %9.1f %8.3f %8.4f" $w $l $unit $f0 $f1 $f2 \
            $slope $box [expr {$delay * 1e9}] $vtrip]
    }
    set sizes [with_comparator $sizes [dict get $contour entry]]
    set sizes [with_capacitor $sizes [dict get $contour unit]]
    puts $report "comparison device W = [dict get $contour entry w] um, L = [dict get $contour entry l] um, nf = [dict get $contour entry nf][expr {[dict get $contour found] ? {} : { (no sign change, nearest size)}}]"

    return [dict get [settle_capacitor $design $sizes $currents $report] sizes]
}

proc ::squirl::size::report_capacitor {report sizes capacitor} {
    lassign [dict get $capacitor widths] w0 w1
    lassign [dict get $capacitor points] p0 p1
    set comparator [dict get $sizes comparator]
    puts $report "\nTIMING CAPACITOR (comparison device W = [dict get $comparator w] L = [dict get $comparator l])"
    foreach width [list $w0 $w1] point [list $p0 $p1] {
        puts $report [format "unit W %5s: C_eff %7.2f fF, V_trip %.4f V, Ic %.4f uA, t_d %.3f ns" $width \
            [expr {1e15 * [dict get $point cap]}] [dict get $point vtrip] \
            [expr {1e6 * [dict get $point current]}] [expr {1e9 * [dict get $point delay]}]]
    }
    set entry [dict get $capacitor entry]
    puts $report "timing capacitor unit W = [dict get $entry w] um, L = [dict get $entry l] um, [dict get $entry count] per node"
}

# TC SIGN SWEEP
# Core transients at every temperature for each length of the design's list,
# at the sized width. Returns {W L f0 f1 f2 slope} rows.
proc ::squirl::size::tc_sweep {design sizes} {
    set width [dict get [dict get $sizes comparator] w]
    set entries [lmap length [dict get $design tc_lengths] {comparator_entry $width $length}]
    set trips_list [trips $design $sizes $entries]
    set sizes_list [lmap entry $entries {with_comparator $sizes $entry}]
    set results [transients $design $sizes_list $trips_list [dict get $design code] layout 1000n]
    set rows {}
    foreach entry $entries result $results {
        set freqs [dict get $result freqs]
        lappend rows [list [dict get $entry w] [dict get $entry l] {*}$freqs \
            [slope_ppm [dict get $design temperatures] $freqs]]
    }
    return $rows
}
