source [file join [file dirname [info script]] common.tcl]

set config [file join $::repository signoff latch_osc.toml]
set figure_names {startup_us powerup_ok release_ok period_ns powerup_ns release_ns cs_low_v cs_high_v}

# STAND-IN CLOCKS
# Rising edge times from a first edge and a list of periods, in ns.
proc edge_times {first periods} {
    set times [list $first]
    set time $first
    foreach period $periods {
        set time [expr {$time + $period}]
        lappend times $time
    }
    return $times
}

# A source from NODE to BASE that rises in 0.2 ns at each edge time, so
# that it crosses mid-supply 0.1 ns later, and stays high for half the
# following period (50 ns after the last edge). It swings to high times the
# expression weight of the case parameters.
proc clock_source {name node base edges weight high} {
    if {[llength $edges] == 0} {
        return "$name $node $base DC 0"
    }
    set level "{$high*($weight)}"
    set points [list 0 0]
    foreach edge $edges next [lrange $edges 1 end] {
        set width [expr {$next eq "" ? 50.0 : ($next - $edge) / 2.0}]
        lappend points ${edge}n 0 [expr {$edge + 0.2}]n $level \
            [expr {$edge + $width}]n $level [expr {$edge + $width + 0.2}]n 0
    }
    set lines [list "$name $node $base pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# STAND-IN CS
# CS sits at half the supply inside a stand-in XDUT and steps by the
# running case's offset (V) from 1.2 to 1.3 us, after every ramp has ended.
# Offsets are {enable powerup release}.
proc cs_source {offsets} {
    if {$offsets eq "none"} {
        return "* no CS node"
    }
    lassign $offsets enable powerup release
    set step "{(1-enfrom)*($enable)+(1-vfrom)*($powerup)+force*($release)}"
    return [join [list \
        ".subckt standin VDD" \
        "EMID mid 0 VDD 0 0.5" \
        "VCS cs mid pwl(0 0 1.2u 0 1.21u $step 1.3u $step 1.31u 0)" \
        ".ends" \
        "XDUT VDD standin"] \n]
}

# The three clocks are in series, and only the running case's one swings.
proc standin_deck {enable powerup release {high 1.8} {offsets {0 0 0}}} {
    set clocks [join [list \
        [clock_source VCE clk_enable 0 $enable 1-enfrom $high] \
        [clock_source VCP clk_powerup clk_enable $powerup 1-vfrom $high] \
        [clock_source VCR CLK clk_powerup $release force $high]] \n]
    return [string map [list @CLOCKS@ $clocks @CS@ [cs_source $offsets]] \
        [read_file [case_file startup_standin.spice]]]
}

# Runs stand-in decks, two at a time, and returns the figures of each.
proc standin_figures {decks} {
    set jobs {}
    foreach deck $decks {
        lappend jobs [dict create deck $deck expect $::figure_names \
            may_fail [squirl::spice::bench_may_fail $::config startup]]
    }
    set results {}
    foreach figures [squirl::spice::run_many $jobs -dir [scratch_dir] -workers 2] {
        lappend results [list [format %.4f [dict get $figures startup_us]] \
            [expr {int([dict get $figures powerup_ok])}] [expr {int([dict get $figures release_ok])}]]
    }
    return $results
}

# CS figures of stand-in decks with steady clocks, to 0.01 V.
proc cs_figures {cases} {
    set jobs {}
    foreach offsets $cases {
        lappend jobs [dict create deck [standin_deck [settled_enable] [settled_powerup] \
            [settled_release] 1.8 $offsets] expect $::figure_names \
            may_fail [squirl::spice::bench_may_fail $::config startup]]
    }
    set results {}
    foreach figures [squirl::spice::run_many $jobs -dir [scratch_dir] -workers 2] {
        lappend results [list [format %.2f [dict get $figures cs_low_v]] \
            [format %.2f [dict get $figures cs_high_v]]]
    }
    return $results
}

# EN rises through mid-supply at 20.5 ns. The enable clock has 22 edges from
# 50 ns, the power-up clock 18 from 1.2 us, the release clock 15 from 50 ns.
proc settled_enable {} {return [edge_times 50 [lrepeat 21 100]]}
proc settled_powerup {} {return [edge_times 1200 [lrepeat 17 100]]}
proc settled_release {} {return [edge_times 50 [lrepeat 14 100]]}

# The last five periods at scale times 100 ns.
proc late_periods {first count scale} {
    return [edge_times $first [concat [lrepeat [expr {$count - 5}] 100] \
        [lrepeat 5 [expr {100 * $scale}]]]]
}

# STAND-IN MEASUREMENT
test startup-1.1 {steady stand-in clocks start at their first edge and pass} -body {
    standin_figures [list [standin_deck [settled_enable] [settled_powerup] [settled_release]]]
} -result {{0.0296 1 1}}

test startup-1.2 {the first period within 1% of the settled period is taken, in both orders} -body {
    set decks {}
    foreach head {{101.1 98.9} {98.9 101.1} {100.9} {99.1} {102 100 102}} {
        set periods [concat $head [lrepeat [expr {21 - [llength $head]}] 100]]
        lappend decks [standin_deck [edge_times 50 $periods] [settled_powerup] [settled_release]]
    }
    standin_figures $decks
} -result {{0.2296 1 1} {0.2296 1 1} {0.0296 1 1} {0.0296 1 1} {0.1316 1 1}}

test startup-1.3 {the last five periods pass within 1% of the settled period and fail just past it} -body {
    set decks {}
    foreach {powerup release} {1.011 0.989 0.991 1.009 0.989 1.011 1.009 0.991} {
        lappend decks [standin_deck [settled_enable] [late_periods 1200 17 $powerup] \
            [late_periods 50 14 $release]]
    }
    standin_figures $decks
} -result {{0.0296 0 0} {0.0296 1 1} {0.0296 0 0} {0.0296 1 1}}

test startup-1.4 {sixteen enable edges and six late edges are the least that are judged} -body {
    set sixteen [edge_times 50 [lrepeat 15 100]]
    set fifteen [edge_times 50 [lrepeat 14 100]]
    set six [edge_times 2400 [lrepeat 5 100]]
    set five [edge_times 2400 [lrepeat 4 100]]
    standin_figures [list \
        [standin_deck $sixteen $six [edge_times 50 [lrepeat 5 100]]] \
        [standin_deck $fifteen [settled_powerup] [settled_release]] \
        [standin_deck [settled_enable] $five [edge_times 50 [lrepeat 4 100]]]]
} -result {{0.0296 1 1} {-1.0000 0 0} {0.0296 0 0}}

test startup-1.5 {a dead clock or one below mid-supply gives the failing figures} -body {
    standin_figures [list [standin_deck {} {} {}] \
        [standin_deck [settled_enable] [settled_powerup] [settled_release] 0.8]]
} -result {{-1.0000 0 0} {-1.0000 0 0}}

# STAND-IN CS RANGE
# CS rests at 0.9 V, so an offset of -1.25 V takes it to -0.35 V and one
# of 1.25 V to 0.35 V above the supply. The power-up case starts from a
# supply of 0 V, where CS and the supply are both at 0 V.
test startup-3.1 {a CS that stays at half the supply gives 0 V for both figures} -body {
    cs_figures {{0 0 0}}
} -result {{0.00 0.00}}

test startup-3.2 {CS just past -0.3 V and just within it, in each case} -body {
    cs_figures {{-1.25 0 0} {0 -1.15 0} {0 0 -1.25}}
} -result {{-0.35 0.00} {-0.25 0.00} {-0.35 0.00}}

test startup-3.3 {CS just past 0.3 V above the supply and just within it} -body {
    cs_figures {{0 1.25 0} {1.15 0 0} {0 0 1.25}}
} -result {{0.00 0.35} {0.00 0.25} {0.00 0.35}}

test startup-3.4 {the lowest and highest over the cases are taken, in both orders} -body {
    cs_figures {{-1.1 0 -1.3} {-1.3 0 -1.1} {1.1 0 1.3} {1.3 0 1.1}}
} -result {{-0.40 0.00} {-0.40 0.00} {0.00 0.40} {0.00 0.40}}

test startup-3.5 {a deck with no CS node voids the run} -body {
    cs_figures {none}
} -returnCodes error -match glob -result {*ngspice error*}

# BENCH RUNS
# The schematic bench, a copy with the both-low detector tied inactive, the
# bench with EN held low and a copy with the CS hold tied off, two at a time.

proc subcircuit {netlist name} {
    set start [string first "\n.subckt $name " $netlist]
    set end [string first "\n.ends" $netlist $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $name in the netlist"
    }
    return [string range $netlist $start $end]
}

# Copies the schematics and the Makefile into a scratch folder, applies the
# fault there and netlists the bench with the Makefile's own xschem command.
proc faulty_netlist {fault bench} {
    set folder [file join [scratch_dir] $fault]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::repository xschem] [file join $::repository Makefile] \
        [file join $::repository cace] $folder
    exec patch -p1 -s -d $folder -i [file join $::repository tests faults $fault.patch]
    exec -ignorestderr make -s -C $folder build/netlist/$bench.spice
    return [read_file [file join $folder build netlist $bench.spice]]
}

proc bench_figures {} {
    if {[info exists ::bench_results]} {
        return $::bench_results
    }
    set plain [read_file [file join $::repository build netlist tb_startup.spice]]
    set patched [faulty_netlist detector_off tb_startup]
    if {[subcircuit $patched osc_core] eq [subcircuit $plain osc_core]} {
        error "the detector_off patch left osc_core unchanged"
    }
    set held [faulty_netlist cs_hold_off tb_startup]
    if {[subcircuit $held bias_trim] eq [subcircuit $plain bias_trim]} {
        error "the cs_hold_off patch left bias_trim unchanged"
    }
    set may_fail [squirl::spice::bench_may_fail $::config startup]
    set jobs {}
    foreach deck [list $plain $patched [hold_enable_low $plain] $held] {
        lappend jobs [dict create deck $deck expect $::figure_names may_fail $may_fail]
    }
    set names {plain detector_off enable_low cs_hold_off}
    set ::bench_results [dict create]
    foreach name $names figures [squirl::spice::run_many $jobs -dir [scratch_dir] -workers 2] {
        dict set ::bench_results $name $figures
    }
    return $::bench_results
}

test startup-2.1 {the schematic bench starts within 2 us, powers up and leaves the both-low state} -body {
    set figures [dict get [bench_figures] plain]
    list [expr {[dict get $figures startup_us] > 0 && [dict get $figures startup_us] < 2}] \
        [expr {int([dict get $figures powerup_ok])}] [expr {int([dict get $figures release_ok])}]
} -result {1 1 1}

test startup-2.2 {with the detector tied inactive the both-low state is not left} -body {
    set results [bench_figures]
    list [expr {int([dict get $results plain release_ok])}] \
        [expr {int([dict get $results detector_off release_ok])}] \
        [expr {int([dict get $results detector_off powerup_ok])}]
} -result {1 0 1}

test startup-2.3 {with EN held low the bench prints the failing figures} -body {
    set figures [dict get [bench_figures] enable_low]
    list [expr {[dict get $figures startup_us] == -1}] \
        [expr {[dict get $figures powerup_ok] == 0}] \
        [expr {[dict get $figures release_ok] == 0}]
} -result {1 1 1}

test startup-2.4 {CS stays within -0.3 V and the supply, and falls below -0.3 V without its hold} -body {
    set results [bench_figures]
    set plain [dict get $results plain]
    list [expr {[dict get $plain cs_low_v] >= -0.3}] [expr {[dict get $plain cs_high_v] <= 0.3}] \
        [expr {[dict get $results cs_hold_off cs_low_v] < -0.3}]
} -result {1 1 1}

cleanupTests
