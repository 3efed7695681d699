namespace eval ::squirl::predict {
    variable tolerance 0.10
}

# PREDICTION
# The model of the sized block at every code, for the schematic and for the
# layout view (osc_core extracted from its layout at these sizes). Trip voltage,
# charging current and node charge come from their sweeps, the latch delay
# and the switching charge per core period from one core transient at the
# design code. Returns a dict with a view for each of schematic and layout.
proc ::squirl::predict::run {design sizes} {
    set temps [dict get $design temperatures]
    set code [dict get $design code]
    set conditions [::squirl::size::conditions $design]
    set views {schematic layout}

    set jobs [list [::squirl::sweep::trip $sizes [list [dict get $sizes comparator]] $temps {*}$conditions] \
        [::squirl::sweep::currents $sizes $temps {*}$conditions]]
    set figures [::squirl::spice::run_many $jobs]
    set trip_figures [lindex $figures 0]
    set currents [lindex $figures 1]
    dict set currents levels $::squirl::sweep::cs_levels
    set trips [lmap tindex [::squirl::sweep::range [llength $temps]] {dict get $trip_figures vtrip_${tindex}_0}]

    set jobs [lmap view $views {::squirl::sweep::core $sizes $temps $code $view $trips {*}$conditions}]
    set cores [::squirl::spice::run_many $jobs]

    set result [dict create code $code trips $trips temps $temps]
    foreach view $views core $cores {
        dict set result $view [model $design $currents $core $trips]
    }
    set best [best_code [dict get $result layout] [dict get $design frequency_mhz]]
    dict set result best $best
    foreach view {schematic layout} {
        set freqs [lmap tindex [::squirl::sweep::range [llength $temps]] {
            dict get $result $view freq_${tindex}_$best
        }]
        dict set result $view tc_ppm [::squirl::size::box_ppm $temps $freqs]
    }
    return $result
}

# Frequency and supply current at every code and temperature for one view.
# C_eff is the charge that the source delivers over the core's ramp to the
# trip voltage, at the design code, divided by the trip voltage.
proc ::squirl::predict::model {design currents core trips} {
    set temps [dict get $design temperatures]
    set code [dict get $design code]
    set levels [dict get $currents levels]
    set view [dict create]
    foreach tindex [::squirl::sweep::range [llength $temps]] {
        set vtrip [lindex $trips $tindex]
        set vcs [dict get $core vcs_$tindex]
        set current [::squirl::size::charging_current $currents $tindex $code $vcs $levels]
        set cap [expr {$current * [dict get $core ramp_$tindex] / $vtrip}]
        set delay [dict get $core delay_$tindex]
        set core_freq [expr {1.0 / (2.0 * [dict get $core thalf_$tindex])}]
        set dynamic [expr {[dict get $core idd_$tindex] - [dict get $currents iq_${tindex}_$code]}]
        set charge_per_period [expr {$dynamic / $core_freq}]
        dict set view cap_$tindex $cap
        dict set view delay_$tindex $delay
        dict set view switching_$tindex $charge_per_period
        for {set trim 0} {$trim < 32} {incr trim} {
            set current [::squirl::size::charging_current $currents $tindex $trim $vcs $levels]
            set half [::squirl::size::half_period $cap $vtrip $current $delay]
            set freq [::squirl::size::frequency_mhz $half]
            dict set view ic_${tindex}_$trim $current
            dict set view freq_${tindex}_$trim $freq
            dict set view idd_${tindex}_$trim [expr {[dict get $currents iq_${tindex}_$trim] \
                + $charge_per_period * 2e6 * $freq}]
        }
    }
    return $view
}

# The code nearest the target at the middle temperature; the lower code wins
# a tie.
proc ::squirl::predict::best_code {view target} {
    set best -1
    set error 0
    for {set trim 0} {$trim < 32} {incr trim} {
        if {![dict exists $view freq_1_$trim]} {
            error "squirl predict: no frequency at code $trim"
        }
        set distance [expr {abs([dict get $view freq_1_$trim] - $target)}]
        if {$best < 0 || $distance < $error} {
            set best $trim
            set error $distance
        }
    }
    return $best
}

# COMPARISON
# True when a prediction lies within the tolerance of the simulated value,
# as a fraction of the simulated value.
proc ::squirl::predict::agrees {predicted simulated {tolerance {}}} {
    if {$tolerance eq {}} {
        set tolerance $::squirl::predict::tolerance
    }
    foreach value [list $predicted $simulated $tolerance] {
        if {![string is double -strict $value]} {
            error "squirl predict: not a number: $value"
        }
    }
    if {$simulated <= 0} {
        error "squirl predict: no simulated value to compare with ($simulated)"
    }
    return [expr {abs($predicted / double($simulated) - 1.0) <= $tolerance}]
}

# True when the predicted best code lies within one code of the searched
# one. A search that found no running code (-1) never agrees.
proc ::squirl::predict::codes_agree {predicted searched} {
    foreach value [list $predicted $searched] {
        if {![string is integer -strict $value]} {
            error "squirl predict: not a code: $value"
        }
    }
    return [expr {$searched >= 0 && abs($predicted - $searched) <= 1}]
}

# REPORT
proc ::squirl::predict::report {design sizes result {channel stdout}} {
    set temps [dict get $result temps]
    set best [dict get $result best]
    set comparator [dict get $sizes comparator]
    set capacitor [dict get $sizes capacitor]
    puts $channel [format "comparison device W = %s L = %s nf = %s, timing capacitor %s x W = %s L = %s" \
        [dict get $comparator w] [dict get $comparator l] [dict get $comparator nf] \
        [dict get $capacitor count] [dict get $capacitor w] [dict get $capacitor l]]
    puts $channel [format "%s, %s V, IREF %s uA, %s C; trip voltage %s V at %s C" \
        [dict get $design corner] [dict get $design vdd] [expr {[dict get $design iref] * 1e6}] \
        [lindex $temps 1] [join [lmap v [dict get $result trips] {format %.4f $v}] " / "] [join $temps " / "]]
    puts $channel ""
    puts $channel [format "| %-9s | %4s | %8s | %8s | %8s | %10s | %8s | %8s |" \
        view code freq_mhz idd_ua ic_ua tc_ppm C_eff_fF t_d_ns]
    puts $channel "|-----------|------|----------|----------|----------|------------|----------|----------|"
    foreach view {layout schematic} {
        foreach trim [lsort -unique -integer [list $best 0 31]] {
            puts $channel [format "| %-9s | %4d | %8.3f | %8.2f | %8.4f | %10s | %8.2f | %8.3f |" \
                $view $trim [dict get $result $view freq_1_$trim] \
                [expr {1e6 * [dict get $result $view idd_1_$trim]}] \
                [expr {1e6 * [dict get $result $view ic_1_$trim]}] \
                [expr {$trim == $best ? [format %.1f [dict get $result $view tc_ppm]] : "-"}] \
                [expr {1e15 * [dict get $result $view cap_1]}] \
                [expr {1e9 * [dict get $result $view delay_1]}]]
        }
    }
    puts $channel ""
    puts $channel "predicted best code = $best"
    foreach view {layout schematic} {
        puts $channel "${view}_freq_mhz = [format %.4f [dict get $result $view freq_1_$best]]"
        puts $channel "${view}_idd_ua = [format %.3f [expr {1e6 * [dict get $result $view idd_1_$best]}]]"
        puts $channel "${view}_tc_ppm = [format %.1f [dict get $result $view tc_ppm]]"
    }
}

# CHECK AGAINST THE CLOCK BENCH
# The clock bench at fixed codes (the predicted best, 0 and 31), never at a
# searched code, against the prediction of the same view: for the layout
# view the bench's osc_core is replaced by the extraction that the model
# was measured on. The bench's own control block, which searches the code,
# is swapped for one run of the shared clock measurement at the code, 27 C
# and 1.8 V. The searched bench runs once beside them for its code. Returns
# rows of {code predicted_mhz simulated_mhz predicted_ua simulated_ua ok},
# the predicted and the searched best code.
proc ::squirl::predict::bench_deck {text code} {
    set fixed [join [list .control \
        "let run_code = $code" "let run_vdd = 1.8" "let run_temp = 27" \
        {.include $ROOT/xschem/spice/clock_run.spice} \
        "setplot const" "let freq_mhz = run_freq" "let idd_ua = run_idd" \
        "let code = run_freq gt 0 ? run_code : -1" \
        "print freq_mhz idd_ua code" .endc] \n]
    if {[regsub {(?w)^\.control$.*?^\.endc$} $text $fixed deck] != 1} {
        error "squirl predict: the clock bench has no control block"
    }
    return $deck
}

proc ::squirl::predict::check {design sizes bench {view layout}} {
    if {![file readable $bench]} {
        error "squirl predict: cannot read $bench"
    }
    set handle [open $bench]
    set text [read $handle]
    close $handle
    set text [::squirl::layout::view_text $text $sizes $view]
    set result [run $design $sizes]
    set best [best_code [dict get $result $view] [dict get $design frequency_mhz]]
    set codes [lsort -unique -integer [list $best 0 31]]
    set may_fail {rise_first rise_before rise_last fall_first fall_before search_rise}
    set jobs [lmap code $codes {
        dict create deck [bench_deck $text $code] expect {freq_mhz idd_ua code} may_fail $may_fail
    }]
    lappend jobs [dict create deck $text expect {code} may_fail $may_fail]
    set results [::squirl::spice::run_many $jobs]
    set searched [dict get [lindex $results end] code]
    set rows {}
    foreach code $codes figures [lrange $results 0 end-1] {
        if {[dict get $figures code] != $code} {
            error "squirl predict: the clock bench ran at code [dict get $figures code], not $code"
        }
        set freq [dict get $result $view freq_1_$code]
        set current [expr {1e6 * [dict get $result $view idd_1_$code]}]
        set ok [expr {[agrees $freq [dict get $figures freq_mhz]] && [agrees $current [dict get $figures idd_ua]]}]
        lappend rows [list $code $freq [dict get $figures freq_mhz] $current [dict get $figures idd_ua] $ok]
    }
    return [dict create rows $rows best $best searched $searched view $view]
}
