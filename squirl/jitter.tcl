namespace eval ::squirl::jitter {
    # Sample time of the noise sources. A white sequence sampled every NT and
    # linear in between is flat to well above 100 MHz, past the latch's pole
    # and the 25 ns ramps.
    variable sample 1e-9
    # copies of the comparison device and its pull-up for the .noise run
    variable copies {
        XJM4 {osc_core M4 {JB JG 0 0}}
        XJMPB {osc_core MPB {JB JPB VDD VDD}}
    }
    # the figures the bench prints besides its periods
    variable figures {
        code freq_mhz jitter_count jit_vcs jit_van jit_vtrip jit_ic
        jit_f_low jit_f_floor s_low s_floor s_chain s_gate jit_fc
        jit_nt g_floor g_chain g_gate jit_stop jit_samples_end
    }
}

# NOISE SAMPLES
# ngspice 45 draws trnoise samples from a generator that no seed reaches
# (setseed, rndseed in .spiceinit and option seed all leave two runs
# different), so Squirl draws the same kind of samples from Tcl's seeded
# generator: unit gaussians every NT, linear in between as trnoise is. An
# XSPICE filesource plays them. It sets no breakpoint at each sample: with a
# breakpoint every nanosecond (a PWL source) the noise-free clock showed
# 142 ps rms of period jitter of its own.
proc ::squirl::jitter::gaussians {count} {
    set values {}
    while {[llength $values] < $count} {
        set u1 [expr {rand()}]
        set u2 [expr {rand()}]
        if {$u1 <= 0.0} continue
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend values [expr {$radius * cos(2.0 * acos(-1) * $u2)}] \
            [expr {$radius * sin(2.0 * acos(-1) * $u2)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc ::squirl::jitter::sample_text {values sample} {
    set lines {}
    set k 0
    foreach value $values {
        lappend lines [format "%.9e %.6e" [expr {$k * $sample}] $value]
        incr k
    }
    return "[join $lines \n]\n"
}

# The source's lines, and its sample file as a name and text for the run
# folder.
proc ::squirl::jitter::sample_source {name node values sample} {
    set model [string tolower m$name]
    set file [string tolower $name].txt
    set lines [list "A$name %vd(\[$node VSS\]) $model" \
        ".model $model filesource (file=\"$file\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    return [list $lines [list $file [sample_text $values $sample]]]
}

# DECK
# The noise sources of the bench, in latch_osc at CS and in series with the
# gates of the comparison devices of osc_core. Each is a unit sample source
# scaled by a gain that the bench sets after its .noise runs; the chain's
# source passes its samples through one pole at the chain's corner first.
# Returns the netlist and the sample files.
proc ::squirl::jitter::insert_sources {text count sample} {
    set instances [dict get $::squirl::schematic::groups comparator osc_core]
    set wanted [dict create]
    foreach instance $instances {
        set unit JU[string toupper $instance]
        dict set wanted osc_core/$instance \
            [list EJN$instance JN${instance}_GATE "$unit VSS {jit_g_gate}"]
    }
    set text [::squirl::sweep::gate_sources $text $wanted "squirl jitter: comparison gates"]
    # one seeded sequence, drawn in a fixed order: floor, chain, gates
    set files {}
    lassign [sample_source JUF JUF [gaussians $count] $sample] floor file
    lappend files {*}$file
    lassign [sample_source JUC JUC [gaussians $count] $sample] chain file
    lappend files {*}$file
    set core_lines {}
    foreach instance $instances {
        set unit JU[string toupper $instance]
        lassign [sample_source $unit $unit [gaussians $count] $sample] lines file
        lappend core_lines {*}$lines
        lappend files {*}$file
    }
    set top_lines [concat $floor [list "GJF CS VSS JUF VSS {jit_g_floor}"] $chain \
        [list "GJCI VSS JCL JUC VSS 1" "RJC JCL VSS 1" "CJC JCL VSS {jit_c_chain}" \
            "GJC CS VSS JCL VSS {jit_g_chain}"]]

    set cell ""
    set has_cs 0
    set placed {}
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp {^\.ends} $line] && $cell in {latch_osc osc_core}} {
            if {$cell eq "latch_osc"} {
                if {!$has_cs} {
                    error "squirl jitter: latch_osc has no net CS"
                }
                lappend out {*}$top_lines
            } else {
                lappend out {*}$core_lines
            }
            lappend placed $cell
            set cell ""
        } elseif {$cell eq "latch_osc" && [regexp {^X\S+\s.*\mCS\M} $line]} {
            set has_cs 1
        }
        lappend out $line
    }
    if {[lsort $placed] ne {latch_osc osc_core}} {
        error "squirl jitter: the netlist holds the subcircuits {$placed}, not latch_osc and osc_core once each"
    }
    return [list [join $out \n] $files]
}

# Copies of the schematic's comparison device and pull-up, after the
# bench's own top-level title line.
proc ::squirl::jitter::add_copies {text} {
    variable copies
    set lines {}
    dict for {name copy} $copies {
        lassign $copy cell instance nodes
        lappend lines [::squirl::sweep::device_line $text $cell $instance $name $nodes]
    }
    set out [split $text \n]
    set top [lsearch -all -regexp $out {^\*\*\.subckt\s}]
    if {[llength $top] != 1} {
        error "squirl jitter: the bench netlist has [llength $top] top-level title lines, not one"
    }
    return [join [linsert $out [expr {[lindex $top 0] + 1}] {*}$lines] \n]
}

# Sets a control vector that the bench makes with `let NAME = VALUE`.
proc ::squirl::jitter::set_control {text name value} {
    set count [regsub -all -line "^let $name = \\S+\$" $text "let $name = $value" text]
    if {$count != 1} {
        error "squirl jitter: the bench sets $name $count times, not once"
    }
    return $text
}

# Samples enough for the run that the bench asks for: its stop time is 20
# ns past (periods + 3) periods of 1.1 times the trimmed period, which lies
# within 1% of 100 ns once trimmed; 130 ns leaves room. The run fails where
# its stop time passes the last sample.
proc ::squirl::jitter::sample_count {periods sample} {
    return [expr {int(ceil((20e-9 + ($periods + 3) * 1.1 * 130e-9) / $sample)) + 2}]
}

# The deck and its sample files. gain 0 keeps every source silent, for the
# bench's own numerical floor.
proc ::squirl::jitter::deck {text periods {code -1} {seed 1} {gain 1}} {
    variable sample
    foreach {name value} [list periods $periods seed $seed] {
        if {![string is integer -strict $value] || $value < 1} {
            error "squirl jitter: $name must be a whole number from 1, not $value"
        }
    }
    if {$periods < 3} {
        error "squirl jitter: at least 3 periods are needed for a cycle-to-cycle figure"
    }
    if {![string is integer -strict $code] || $code < -1 || $code > 31} {
        error "squirl jitter: code must be -1 (search) or 0 to 31, not $code"
    }
    if {$gain ni {0 1}} {
        error "squirl jitter: gain must be 0 or 1, not $gain"
    }
    expr {srand($seed)}
    set count [sample_count $periods $sample]
    lassign [insert_sources $text $count $sample] text files
    set text [add_copies $text]
    set text [set_control $text jitter_periods $periods]
    set text [set_control $text jitter_code $code]
    set text [set_control $text jitter_gain $gain]
    set text [set_control $text jit_nt $sample]
    set text [set_control $text jit_samples_end [expr {($count - 1) * $sample}]]
    return [dict create deck $text files $files]
}

# PERIODS
# jitter_period_1 to jitter_period_N of a run, N = jitter_count. A gap, a
# name past N or a count that is not a whole number fails.
proc ::squirl::jitter::periods {figures} {
    if {![dict exists $figures jitter_count]} {
        error "squirl jitter: no jitter_count in the run"
    }
    set count [dict get $figures jitter_count]
    if {![string is double -strict $count] || $count != int($count) || $count < 3} {
        error "squirl jitter: jitter_count $count is not a whole number of 3 or more"
    }
    set count [expr {int($count)}]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $figures jitter_period_$k]} {
            error "squirl jitter: period $k of $count missing"
        }
        set value [dict get $figures jitter_period_$k]
        if {![string is double -strict $value] || $value <= 0} {
            error "squirl jitter: period $k is $value"
        }
        lappend result $value
    }
    foreach name [dict keys $figures jitter_period_*] {
        if {![regexp {^jitter_period_([0-9]+)$} $name -> k] || $k < 1 || $k > $count} {
            error "squirl jitter: $name lies outside the $count periods"
        }
    }
    return $result
}

# Mean period, rms period jitter, rms cycle-to-cycle jitter and the
# shortest and longest period, in seconds.
proc ::squirl::jitter::statistics {periods} {
    set count [llength $periods]
    if {$count < 3} {
        error "squirl jitter: $count periods are too few"
    }
    set sum 0.0
    foreach value $periods {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $periods {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set steps 0.0
    foreach previous [lrange $periods 0 end-1] value [lrange $periods 1 end] {
        set steps [expr {$steps + ($value - $previous) ** 2}]
    }
    set sorted [lsort -real $periods]
    return [dict create count $count mean $mean \
        rms [expr {sqrt($squares / ($count - 1))}] \
        c2c [expr {sqrt($steps / ($count - 1))}] \
        shortest [lindex $sorted 0] longest [lindex $sorted end]]
}

# HAND CALCULATION
# White current noise of one-sided density S on a ramp of length T_half
# charged by Ic: sigma = sqrt(S T_half / 2) / Ic. A CLK period holds four
# independent ramps, so twice that, with T_half a quarter of the period.
# The chain's part, density S_chain below one pole at fc, changes little
# within a period and moves the whole period by T dI / Ic, with dI^2 =
# S_chain pi fc / 2, the pole's noise bandwidth.
proc ::squirl::jitter::hand {s_floor s_chain fc ic period} {
    foreach {name value} [list s_floor $s_floor s_chain $s_chain fc $fc ic $ic period $period] {
        if {![string is double -strict $value] || $value < 0} {
            error "squirl jitter: $name is $value"
        }
    }
    if {$ic <= 0 || $period <= 0} {
        error "squirl jitter: the charging current and the period must be above zero"
    }
    set half [expr {$period / 4.0}]
    set ramp [expr {sqrt($s_floor * $half / 2.0) / $ic}]
    set floor [expr {2.0 * $ramp}]
    set chain 0.0
    if {$s_chain > 0} {
        if {$fc <= 0} {
            error "squirl jitter: the chain has a density but no corner"
        }
        set chain [expr {$period * sqrt($s_chain * acos(-1) * $fc / 2.0) / $ic}]
    }
    return [dict create ramp $ramp floor $floor chain $chain \
        total [expr {sqrt($floor ** 2 + $chain ** 2)}]]
}

# The gain on unit samples every NT that gives a white one-sided density S:
# such samples have the density 2 NT, so the gain is sqrt(S / (2 NT)), as
# trnoise's amplitude NA.
proc ::squirl::jitter::gain {density sample} {
    if {![string is double -strict $density] || $density < 0
            || ![string is double -strict $sample] || $sample <= 0} {
        error "squirl jitter: no gain for density $density and sample time $sample"
    }
    return [expr {sqrt($density / (2.0 * $sample))}]
}

# SOURCE ALONE
# One sample source of gain g over windows of a whole number of samples.
# The variance of the window means of a white density S over windows T
# long is S / (2 T), so S = 2 T var.
proc ::squirl::jitter::source_deck {gain sample windows per_window {seed 1}} {
    expr {srand($seed)}
    set length [expr {$per_window * $sample}]
    set count [expr {$windows * $per_window + 2}]
    lassign [sample_source JU JU [gaussians $count] $sample] lines file
    set lines [list "noise samples alone" {*}$lines \
        "EJN N 0 JU VSS $gain" "RN N 0 1k" "VGND VSS 0 DC 0" .control \
        "tran [expr {$sample / 4.0}] [expr {$windows * $length}]"]
    for {set k 0} {$k < $windows} {incr k} {
        lappend lines [format "meas tran window_%d avg v(n) from=%.9e to=%.9e" \
            $k [expr {$k * $length}] [expr {($k + 1) * $length}]]
    }
    lappend lines .endc .end
    return [dict create deck [join $lines \n] files $file]
}

proc ::squirl::jitter::window_density {figures windows length} {
    if {$windows < 2 || $length <= 0} {
        error "squirl jitter: $windows windows of $length s give no variance"
    }
    set values {}
    for {set k 0} {$k < $windows} {incr k} {
        if {![dict exists $figures window_$k]} {
            error "squirl jitter: window $k of $windows missing"
        }
        set value [dict get $figures window_$k]
        if {![string is double -strict $value]} {
            error "squirl jitter: window $k is $value"
        }
        lappend values $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($windows)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {2.0 * $length * $squares / ($windows - 1)}]
}

proc ::squirl::jitter::source_density {gain windows per_window {seed 1} {dir ""}} {
    variable sample
    if {$dir eq ""} {
        set dir [file join $::squirl::root build squirl]
    }
    set expect [lmap k [::squirl::sweep::range $windows] {string cat window_ $k}]
    set deck [source_deck $gain $sample $windows $per_window $seed]
    set figures [::squirl::spice::run [dict get $deck deck] -files [dict get $deck files] \
        -dir $dir -expect $expect]
    return [window_density $figures $windows [expr {$per_window * $sample}]]
}

# RUNS
# Each corner's run gives its figures, periods, statistics and hand figure.
proc ::squirl::jitter::result {run} {
    variable figures
    foreach name $figures {
        if {![dict exists $run $name]} {
            error "squirl jitter: no $name in the run"
        }
    }
    if {[dict get $run jit_stop] > [dict get $run jit_samples_end]} {
        error "squirl jitter: the run stops at [dict get $run jit_stop] s, past the last noise sample at [dict get $run jit_samples_end] s"
    }
    set stats [statistics [periods $run]]
    set hand [hand [dict get $run s_floor] [dict get $run s_chain] [dict get $run jit_fc] \
        [dict get $run jit_ic] [dict get $stats mean]]
    return [dict create figures $run stats $stats hand $hand]
}

proc ::squirl::jitter::run {text corners periods args} {
    variable figures
    array set option [list -code -1 -seed 1 -gain 1 -dir [file join $::squirl::root build squirl]]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "squirl jitter: unknown option $key"
        }
        set option($key) $value
    }
    set deck [deck $text $periods $option(-code) $option(-seed) $option(-gain)]
    set expect [concat $figures [lmap k [::squirl::sweep::range $periods] {
        string cat jitter_period_ [expr {$k + 1}]}]]
    set may_fail [::squirl::spice::bench_may_fail [file join $::squirl::root signoff latch_osc.toml] clock]
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create deck [::squirl::characterise::corner_deck [dict get $deck deck] $corner] \
            files [dict get $deck files] expect $expect may_fail $may_fail strict 1]
    }
    set results [dict create]
    foreach corner $corners run [::squirl::spice::run_many $jobs -dir $option(-dir)] {
        dict set results $corner [result $run]
    }
    return $results
}

# The lines of one corner's result in a saved run: name = value, times in
# ns and ps, densities in A^2/Hz and V^2/Hz, then every period in ns.
proc ::squirl::jitter::report_lines {result} {
    set figures [dict get $result figures]
    set stats [dict get $result stats]
    set hand [dict get $result hand]
    set lines {}
    foreach {name value} [list \
            code [expr {int([dict get $figures code])}] \
            freq_mhz [format %.4f [dict get $figures freq_mhz]] \
            periods [dict get $stats count] \
            mean_ns [format %.4f [expr {[dict get $stats mean] * 1e9}]] \
            rms_ps [format %.2f [expr {[dict get $stats rms] * 1e12}]] \
            c2c_ps [format %.2f [expr {[dict get $stats c2c] * 1e12}]] \
            shortest_ns [format %.4f [expr {[dict get $stats shortest] * 1e9}]] \
            longest_ns [format %.4f [expr {[dict get $stats longest] * 1e9}]] \
            hand_ps [format %.2f [expr {[dict get $hand total] * 1e12}]] \
            hand_floor_ps [format %.2f [expr {[dict get $hand floor] * 1e12}]] \
            hand_chain_ps [format %.2f [expr {[dict get $hand chain] * 1e12}]] \
            ic_ua [format %.4f [expr {[dict get $figures jit_ic] * 1e6}]] \
            vtrip_v [format %.4f [dict get $figures jit_vtrip]] \
            vcs_v [format %.4f [dict get $figures jit_vcs]] \
            s_floor [format %.4e [dict get $figures s_floor]] \
            s_chain [format %.4e [dict get $figures s_chain]] \
            fc_mhz [format %.4f [expr {[dict get $figures jit_fc] * 1e-6}]] \
            s_gate [format %.4e [dict get $figures s_gate]]] {
        lappend lines "$name = $value"
    }
    set k 0
    foreach value [periods $figures] {
        incr k
        lappend lines [format "period_%d = %.4f" $k [expr {$value * 1e9}]]
    }
    return $lines
}
