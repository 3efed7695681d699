namespace eval ::squirl::trim {
    # the conditions at which a tester trims: the clock bench's five
    # corners at 1.8 V, and the low-voltage bench's ss at 1.62 V
    variable cases {tt {tt 1.8} ss {ss 1.8} ff {ff 1.8} sf {sf 1.8} fs {fs 1.8} ss_1v62 {ss 1.62}}
    variable fine_cases {tt ss_1v62}
    variable columns {case corner vdd ramp_ns delay_ns current_ua units code}
    variable probe_codes {0 31}
}

# SWEEP
# Core transients of the sized block in the layout view at each case,
# 27 C, at two codes. The half periods at the two charging currents give
# the ramp term and the delay of T_half = a / Ic + t_d, so the frequency
# against the current is measured, not assumed. The row keeps the ramp at
# the present code and the fitted delay.
proc ::squirl::trim::sweep {design sizes} {
    variable cases
    variable probe_codes
    set code [dict get $sizes trim code]
    set units [expr {[dict get $sizes trim base] + $code}]
    set middle [lindex [dict get $design temperatures] 1]
    set conditions [list -iref [dict get $design iref]]
    set jobs {}
    dict for {name condition} $cases {
        lassign $condition corner vdd
        lappend jobs [::squirl::sweep::trip $sizes [list [dict get $sizes comparator]] [list $middle] \
            -corner $corner -vdd $vdd {*}$conditions]
        lappend jobs [::squirl::sweep::currents $sizes [list $middle] -corner $corner -vdd $vdd \
            {*}$conditions]
    }
    set first [::squirl::spice::run_many $jobs]
    set jobs {}
    set index 0
    dict for {name condition} $cases {
        lassign $condition corner vdd
        set vtrip [dict get [lindex $first [expr {2 * $index}]] vtrip_0_0]
        foreach probe $probe_codes {
            lappend jobs [::squirl::sweep::core $sizes [list $middle] $probe layout [list $vtrip] \
                -corner $corner -vdd $vdd -stop 700n {*}$conditions]
        }
        incr index
    }
    set cores [::squirl::spice::run_many $jobs]
    set rows {}
    set index 0
    dict for {name condition} $cases {
        lassign $condition corner vdd
        set currents [lindex $first [expr {2 * $index + 1}]]
        dict set currents levels $::squirl::sweep::cs_levels
        set points {}
        set levels {}
        foreach probe $probe_codes core [lrange $cores [expr {2 * $index}] [expr {2 * $index + 1}]] {
            set current [::squirl::size::charging_current $currents 0 $probe [dict get $core vcs_0] \
                [dict get $currents levels]]
            lappend points [list $current [dict get $core thalf_0]]
            lappend levels [dict get $core vcs_0]
        }
        lassign [fit $points] ramp_charge delay
        set level [expr {([lindex $levels 0] + [lindex $levels 1]) / 2.0}]
        set current [::squirl::size::charging_current $currents 0 $code $level [dict get $currents levels]]
        lappend rows [list $name $corner $vdd [expr {1e9 * $ramp_charge / $current}] [expr {1e9 * $delay}] \
            [expr {1e6 * $current}] $units $code]
        incr index
    }
    return $rows
}

# The ramp term a and the delay d of T_half = a / I + d through two points
# {I T_half}, in either order.
proc ::squirl::trim::fit {points} {
    if {[llength $points] != 2} {
        error "squirl trim: a fit takes two points"
    }
    lassign $points p0 p1
    lassign $p0 i0 t0
    lassign $p1 i1 t1
    foreach value [list $i0 $t0 $i1 $t1] {
        if {![string is double -strict $value] || $value <= 0} {
            error "squirl trim: unusable point $p0 or $p1"
        }
    }
    if {abs($i1 / $i0 - 1.0) < 0.01} {
        error "squirl trim: the two codes give the same current"
    }
    set ramp [expr {($t0 - $t1) / (1.0 / $i0 - 1.0 / $i1)}]
    if {$ramp <= 0} {
        error "squirl trim: the half period does not fall as the current rises"
    }
    return [list $ramp [expr {$t0 - $ramp / $i0}]]
}

proc ::squirl::trim::write_sweep {path rows} {
    variable columns
    set handle [open $path w]
    puts $handle "# [join $columns { }]"
    foreach row $rows {
        lassign $row name corner vdd ramp delay current units code
        puts $handle [format "%s %s %s %.4f %.4f %.5f %d %d" $name $corner $vdd $ramp $delay $current \
            $units $code]
    }
    close $handle
}

# Reads a sweep file back. Every case of the list must be there once, and
# every line must parse.
proc ::squirl::trim::read_sweep {path} {
    variable cases
    variable columns
    if {![file readable $path]} {
        error "squirl trim: cannot read sweep file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            error "squirl trim: unparsed line $number of $path: $line"
        }
        lassign $words name corner vdd ramp delay current units code
        foreach value [list $vdd $ramp $delay $current $units] {
            if {![string is double -strict $value] || $value <= 0} {
                error "squirl trim: unparsed line $number of $path: $line"
            }
        }
        if {![string is integer -strict $code] || ![string is integer -strict $units]} {
            error "squirl trim: unparsed line $number of $path: $line"
        }
        if {[dict exists $rows $name]} {
            error "squirl trim: case $name twice in $path"
        }
        dict set rows $name [dict create corner $corner vdd $vdd ramp [expr {$ramp * 1e-9}] \
            delay [expr {$delay * 1e-9}] current [expr {$current * 1e-6}] units $units code $code]
    }
    foreach name [dict keys $cases] {
        if {![dict exists $rows $name]} {
            error "squirl trim: case $name missing from $path"
        }
    }
    return $rows
}

# MODEL
# Half period at a charging current I: the ramp scales as 1/I, the delay
# stays. Currents are counted in units of the case's own unit current,
# because the mirror moves with the corner as well.
proc ::squirl::trim::frequency {row units} {
    set half [expr {[dict get $row ramp] * [dict get $row units] / double($units) + [dict get $row delay]}]
    return [expr {1e-6 / (4.0 * $half)}]
}

# Units of the case's present unit current that reach the target.
proc ::squirl::trim::required {row target_mhz} {
    set half [expr {1.0 / (4e6 * $target_mhz)}]
    set ramp [expr {$half - [dict get $row delay]}]
    if {$ramp <= 0} {
        error "squirl trim: the delay alone exceeds the target half period"
    }
    return [expr {[dict get $row ramp] * [dict get $row units] / $ramp}]
}

# Charging current per frequency, as relative changes, at the target. The
# trim moves only the ramp, so a frequency error takes T_half / ramp times
# as much current to trim out.
proc ::squirl::trim::current_gain {row target_mhz} {
    set half [expr {1.0 / (4e6 * $target_mhz)}]
    set ramp [expr {$half - [dict get $row delay]}]
    if {$ramp <= 0} {
        error "squirl trim: the delay alone exceeds the target half period"
    }
    return [expr {$half / $ramp}]
}

# Units a case needs with IREF at the high end and fast mismatch, and with
# IREF at the low end and slow mismatch. The mismatch is a frequency sigma
# at a fixed code, counted here in current.
proc ::squirl::trim::extremes {row design} {
    set target [dict get $design frequency_mhz]
    set needed [required $row $target]
    set spread [expr {3.0 * [dict get $design mismatch_sigma] * [current_gain $row $target]}]
    lassign [dict get $design iref_range] low high
    set nominal [dict get $design iref]
    return [list [expr {$needed * $nominal / $high / (1.0 + $spread)}] \
        [expr {$needed * $nominal / $low / (1.0 - $spread)}]]
}

# PLAN
# Range first: every case, with its 3-sigma mismatch and the reference at
# each end of its range, must trim with one code to spare at each end. The
# base N0 is the largest that fits, which gives the finest step, and the
# unit current centres the spread in the codes.
proc ::squirl::trim::plan {rows design} {
    set target [dict get $design frequency_mhz]
    if {![dict exists $rows tt]} {
        error "squirl trim: no tt case"
    }
    set spare [dict get $design spare_codes]
    set lows {}
    set highs {}
    dict for {name row} $rows {
        lassign [extremes $row $design] least greatest
        lappend lows $least
        lappend highs $greatest
    }
    set least [tcl::mathfunc::min {*}$lows]
    set greatest [tcl::mathfunc::max {*}$highs]
    set ratio [expr {$greatest / $least}]
    set top [expr {31 - $spare}]
    set base [expr {int(floor(($top - $spare * $ratio) / ($ratio - 1.0)))}]
    if {$base < 1} {
        error "squirl trim: a spread of [format %.3f $ratio] cannot be trimmed by five bits"
    }
    set slack [expr {($base + $top - $ratio * ($base + $spare)) / (1.0 + $ratio)}]
    set scale [expr {$least / ($base + $spare + $slack)}]
    return [dict create base $base scale $scale ratio $ratio least $least greatest $greatest]
}

# CHECK
# Each case's best code, frequency step at that code, and the codes to
# spare below and above its extreme cases, against the rules, for a unit
# of scale times the swept one. Returns {rows failures}.
proc ::squirl::trim::check {rows design base scale} {
    variable fine_cases
    set target [dict get $design frequency_mhz]
    set spare [dict get $design spare_codes]
    set coarse [dict get $design step_coarse]
    set fine [dict get $design step_fine]
    set result {}
    set failures {}
    dict for {name row} $rows {
        set needed [required $row $target]
        set best [expr {int(round($needed / $scale - $base))}]
        set code [expr {min(31, max(0, $best))}]
        set step [step $row $base $scale $code]
        lassign [extremes $row $design] least greatest
        set lowest [expr {$least / $scale - $base}]
        set highest [expr {$greatest / $scale - $base}]
        set below [expr {int(floor($lowest + 1e-9))}]
        set above [expr {31 - int(ceil($highest - 1e-9))}]
        set worst 0.0
        for {set k 0} {$k < 31} {incr k} {
            set worst [expr {max($worst, [step $row $base $scale $k])}]
        }
        lappend result [list $name $best $step $below $above $worst]
        if {$below < $spare} {
            lappend failures "$name needs code [format %.1f $lowest], [expr {$spare - $below}] short at the low end"
        }
        if {$above < $spare} {
            lappend failures "$name needs code [format %.1f $highest], [expr {$spare - $above}] short at the high end"
        }
        if {$worst > $coarse + 1e-9} {
            lappend failures "$name has a step of [format %.2f [expr {100 * $worst}]]% (limit [format %.1f [expr {100 * $coarse}]]%)"
        }
        if {$name in $fine_cases && $step > $fine + 1e-9} {
            lappend failures "$name has a step of [format %.2f [expr {100 * $step}]]% at its code $best (limit [format %.1f [expr {100 * $fine}]]%)"
        }
    }
    return [list $result $failures]
}

# Relative frequency step from a code to the next one.
proc ::squirl::trim::step {row base scale code} {
    set f0 [frequency $row [expr {$scale * ($base + $code)}]]
    set f1 [frequency $row [expr {$scale * ($base + $code + 1)}]]
    return [expr {abs($f1 / $f0 - 1.0)}]
}

# REALISATION
# The unit current is IREF * MN2 / (MNR * MPC) in units of the NMOS and
# PMOS mirrors. The diode MPC is given about as many units as the typical
# case draws, for matching, and the pair of counts nearest the planned unit
# current is taken.
proc ::squirl::trim::realise {plan design tt_code} {
    set unit [dict get $plan unit]
    set base [dict get $plan base]
    set reference [dict get $design iref]
    set units [dict get $design units]
    set diode_units [dict get $units MNR]
    set typical [expr {$base + $tt_code}]
    set best {}
    for {set diode [expr {int(0.8 * $typical)}]} {$diode <= int(1.25 * $typical)} {incr diode} {
        set mirror [expr {int(round($unit * $diode_units * $diode / $reference))}]
        if {$mirror < 1} continue
        set real [expr {$reference * $mirror / double($diode_units * $diode)}]
        set error [expr {abs($real / $unit - 1.0)}]
        if {$best eq {} || $error < [lindex $best 0] - 1e-12} {
            set best [list $error $mirror $diode $real]
        }
    }
    lassign $best error mirror diode real
    return [dict create MN2 $mirror MPC $diode unit $real error $error]
}

proc ::squirl::trim::apply_plan {sizes design plan realised tt_code slope} {
    set units [dict get $design units]
    dict set sizes nmirror units [dict create MNR [dict get $units MNR] MN1 [dict get $units MN1] \
        MN2 [dict get $realised MN2]]
    dict set sizes pmirror units [dict create MPC [dict get $realised MPC] MC0 [dict get $plan base] \
        ML0 1 ML1 2 ML2 4 ML3 8 ML4 16]
    dict set sizes pullup units [dict create MPD [dict get $units MPD] MPA [dict get $units MPA] \
        MPB [dict get $units MPB]]
    dict set sizes trim [dict create base [dict get $plan base] \
        unit_na [format %.3f [expr {1e9 * [dict get $realised unit]}]] code $tt_code \
        slope_mhz [format %.4f $slope]]
    return $sizes
}

# TRIM RUN
# Sweep, plan and check. The unit current of the plan is then scaled so
# that the typical case draws the design's charging current at its code,
# which the capacitor sizing matches afterwards.
proc ::squirl::trim::run {design sizes sweep_file {report stdout}} {
    write_sweep $sweep_file [sweep $design $sizes]
    set rows [read_sweep $sweep_file]
    set plan [plan $rows $design]
    set base [dict get $plan base]
    set typical [dict get $rows tt]
    set tt_code [expr {int(round([required $typical [dict get $design frequency_mhz]] / [dict get $plan scale] - $base))}]
    set unit [expr {[dict get $design charging_ua] * 1e-6 / ($base + $tt_code)}]
    dict set plan unit $unit
    set realised [realise $plan $design $tt_code]
    set scale [expr {[dict get $plan scale] * [dict get $realised unit] / $unit}]
    lassign [check $rows $design $base $scale] table failures
    set slope [expr {[frequency $typical [expr {$scale * ($base + $tt_code + 1)}]] \
        - [frequency $typical [expr {$scale * ($base + $tt_code)}]]}]

    puts $report "TRIM PLAN"
    puts $report [format "spread of required current %.4f with 3-sigma mismatch of %.1f%% and IREF %s to %s uA" \
        [dict get $plan ratio] [expr {100 * [dict get $design mismatch_sigma]}] \
        {*}[lmap value [dict get $design iref_range] {format %.2f [expr {1e6 * $value}]}]]
    puts $report [format "N0 = %d, unit current %.3f nA (MN2 %d of MNR %d, MPC %d units, %.2f%% from the plan)" \
        $base [expr {1e9 * [dict get $realised unit]}] [dict get $realised MN2] \
        [dict get [dict get $design units] MNR] [dict get $realised MPC] [expr {100 * [dict get $realised error]}]]
    puts $report [format "typical code %d, step there %.4f MHz" $tt_code $slope]
    puts $report ""
    puts $report "| case | best code | step at code | codes to spare below | codes to spare above | largest step |"
    puts $report "|------|-----------|--------------|----------------------|----------------------|--------------|"
    foreach row $table {
        lassign $row name best step below above worst
        puts $report [format "| %-7s | %9d | %11.2f%% | %20d | %20d | %11.2f%% |" $name $best [expr {100 * $step}] \
            $below $above [expr {100 * $worst}]]
    }
    if {$failures eq {}} {
        puts $report "\nrange and step rules met"
    } else {
        puts $report "\nnot met:"
        foreach failure $failures {
            puts $report "  $failure"
        }
    }
    return [dict create sizes [apply_plan $sizes $design $plan $realised $tt_code $slope] failures $failures \
        table $table plan $plan]
}
