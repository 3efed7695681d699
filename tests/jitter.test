source [file join [file dirname [info script]] common.tcl]

proc bench_netlist {} {
    return [read_file [file join $::repository build netlist tb_jitter.spice]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# STATISTICS
test jitter-1.1 {mean, rms and cycle-to-cycle jitter of four periods against their closed-form values} -body {
    set stats [squirl::jitter::statistics {100 102 98 100}]
    list [dict get $stats mean] [format %.5f [dict get $stats rms]] [format %.5f [dict get $stats c2c]] \
        [dict get $stats shortest] [dict get $stats longest]
} -result {100.0 1.63299 2.82843 98 102}

test jitter-1.2 {the same periods in the other order give the same rms, extremes and a smaller c2c} -body {
    set stats [squirl::jitter::statistics {98 100 100 102}]
    list [format %.5f [dict get $stats rms]] [format %.5f [dict get $stats c2c]] \
        [dict get $stats shortest] [dict get $stats longest]
} -result {1.63299 1.63299 98 102}

test jitter-1.3 {two periods are too few} -body {
    squirl::jitter::statistics {100 101}
} -returnCodes error -match glob -result {*too few*}

# PERIODS OF A RUN
test jitter-2.1 {periods come back in their order} -body {
    squirl::jitter::periods {jitter_count 3 jitter_period_2 1.01e-7 jitter_period_1 1.0e-7 jitter_period_3 0.99e-7}
} -result {1.0e-7 1.01e-7 0.99e-7}

test jitter-2.2 {a missing period fails} -body {
    squirl::jitter::periods {jitter_count 3 jitter_period_1 1e-7 jitter_period_3 1e-7}
} -returnCodes error -match glob -result {*period 2 of 3 missing*}

test jitter-2.3 {a period past the count fails} -body {
    squirl::jitter::periods {jitter_count 3 jitter_period_1 1e-7 jitter_period_2 1e-7
        jitter_period_3 1e-7 jitter_period_4 1e-7}
} -returnCodes error -match glob -result {*jitter_period_4 lies outside*}

test jitter-2.4 {a garbled count fails} -body {
    squirl::jitter::periods {jitter_count 3.5 jitter_period_1 1e-7}
} -returnCodes error -match glob -result {*not a whole number*}

test jitter-2.5 {a missing count fails} -body {
    squirl::jitter::periods {jitter_period_1 1e-7}
} -returnCodes error -match glob -result {*no jitter_count*}

test jitter-2.6 {a garbled period fails} -body {
    squirl::jitter::periods {jitter_count 3 jitter_period_1 1e-7 jitter_period_2 fast jitter_period_3 1e-7}
} -returnCodes error -match glob -result {*period 2 is fast*}

# HAND CALCULATION
# 8e-25 A^2/Hz over a 25 ns ramp at 4 uA: sqrt(8e-25 * 25e-9 / 2) = 1e-16 C,
# 25 ps a ramp and 50 ps a period. A chain of 1e-24 A^2/Hz below a pole at
# 2/pi MHz carries 1e-18 A^2, 1 nA rms, and moves a 100 ns period by 25 ps.
test jitter-3.1 {the white floor gives twice the ramp's sigma} -body {
    set hand [squirl::jitter::hand 8e-25 0 0 4e-6 1e-7]
    list [format %.3e [dict get $hand ramp]] [format %.3e [dict get $hand floor]] \
        [format %.3e [dict get $hand total]]
} -result {2.500e-11 5.000e-11 5.000e-11}

test jitter-3.2 {the chain adds in quadrature} -body {
    set hand [squirl::jitter::hand 8e-25 1e-24 [expr {2e6 / acos(-1)}] 4e-6 1e-7]
    list [format %.3e [dict get $hand chain]] [format %.4e [dict get $hand total]]
} -result {2.500e-11 5.5902e-11}

test jitter-3.3 {a chain density with no corner fails} -body {
    squirl::jitter::hand 8e-25 1e-24 0 4e-6 1e-7
} -returnCodes error -match glob -result {*no corner*}

test jitter-3.4 {a negative density fails} -body {
    squirl::jitter::hand -8e-25 0 0 4e-6 1e-7
} -returnCodes error -match glob -result {*s_floor is -8e-25*}

test jitter-3.5 {no charging current fails} -body {
    squirl::jitter::hand 8e-25 0 0 0 1e-7
} -returnCodes error -match glob -result {*above zero*}

test jitter-4.1 {the gain on unit samples every 1 ns for 8e-25 A^2/Hz is 20 nA} -body {
    format %.4e [squirl::jitter::gain 8e-25 1e-9]
} -result {2.0000e-08}

test jitter-4.2 {a garbled density fails} -body {
    squirl::jitter::gain 8e-25x 1e-9
} -returnCodes error -match glob -result {*no gain*}

# WINDOW DENSITY
# Window means 1, -1, 1, -1 over 2 s: variance 4/3, density 2 * 2 * 4/3.
test jitter-5.1 {the density of four windows against its closed form} -body {
    format %.5f [squirl::jitter::window_density {window_0 1 window_1 -1 window_2 1 window_3 -1} 4 2.0]
} -result 5.33333

test jitter-5.2 {a missing window fails} -body {
    squirl::jitter::window_density {window_0 1 window_1 -1 window_3 -1} 4 2.0
} -returnCodes error -match glob -result {*window 2 of 4 missing*}

test jitter-5.3 {a garbled window fails} -body {
    squirl::jitter::window_density {window_0 1 window_1 x window_2 1} 3 2.0
} -returnCodes error -match glob -result {*window 1 is x*}

# SAMPLES
test jitter-6.1 {the same seed draws the same samples} -body {
    expr {srand(5)}
    set first [squirl::jitter::gaussians 7]
    expr {srand(5)}
    expr {$first eq [squirl::jitter::gaussians 7]}
} -result 1

test jitter-6.2 {20000 samples have mean 0 and variance 1 within 3%} -body {
    expr {srand(3)}
    set values [squirl::jitter::gaussians 20000]
    set mean [expr {[tcl::mathop::+ {*}$values] / 20000.0}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    list [expr {abs($mean) < 0.03}] [near [expr {$squares / 19999.0}] 1.0 0.03]
} -result {1 1}

# DECK
test jitter-7.1 {the deck places two current sources at CS, two gate sources and four sample files} -body {
    set deck [squirl::jitter::deck [bench_netlist] 5 9 2]
    set text [dict get $deck deck]
    list [regexp -line {^GJF CS VSS JUF VSS \{jit_g_floor\}$} $text] \
        [regexp -line {^GJC CS VSS JCL VSS \{jit_g_chain\}$} $text] \
        [regexp -line {^EJNM1 JNM1_GATE BN JUM1 VSS \{jit_g_gate\}$} $text] \
        [regexp -line {^XM1 A JNM1_GATE VSS VSS } $text] \
        [regexp -line {^EJNM4 JNM4_GATE AN JUM4 VSS \{jit_g_gate\}$} $text] \
        [regexp -line {^XJM4 JB JG 0 0 sky130_fd_pr__nfet_01v8 } $text] \
        [regexp -line {^let jitter_periods = 5$} $text] [regexp -line {^let jitter_code = 9$} $text] \
        [lsort [dict keys [dict get $deck files]]]
} -result {1 1 1 1 1 1 1 1 {juc.txt juf.txt jum1.txt jum4.txt}}

test jitter-7.2 {two periods are too few for a deck} -body {
    squirl::jitter::deck [bench_netlist] 2
} -returnCodes error -match glob -result {*at least 3 periods*}

test jitter-7.3 {code 32 fails} -body {
    squirl::jitter::deck [bench_netlist] 5 32
} -returnCodes error -match glob -result {*code must be*}

test jitter-7.4 {a netlist without latch_osc fails} -body {
    squirl::jitter::deck [regsub -all {latch_osc} [bench_netlist] other_osc] 5
} -returnCodes error -match glob -result {*not latch_osc and osc_core once each*}

test jitter-7.5 {a control vector that the bench does not set fails} -body {
    squirl::jitter::set_control "let a = 1\nlet b = 2" jitter_periods 5
} -returnCodes error -match glob -result {*sets jitter_periods 0 times*}

test jitter-7.6 {a run that stops past its last noise sample fails} -body {
    set run [dict create jit_stop 3e-6 jit_samples_end 2e-6]
    foreach name $::squirl::jitter::figures {
        if {![dict exists $run $name]} {dict set run $name 1}
    }
    squirl::jitter::result $run
} -returnCodes error -match glob -result {*past the last noise sample*}

# SHORT FORM OF THE BENCH
# 30 periods at tt with the code of the sizes file, against the hand figure
# from the densities of the same run. A factor of 1.5 either way catches a
# factor of 2 in the density, the gain or the ramp count.
proc short_form {} {
    if {![info exists ::short_form]} {
        set sizes [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
        set code [dict get $sizes trim code]
        set ::short_form [dict get [squirl::jitter::run [bench_netlist] tt 30 -code $code \
            -dir [scratch_dir]] tt]
        foreach line [lrange [squirl::jitter::report_lines $::short_form] 0 17] {
            puts "jitter short form, tt: $line"
        }
    }
    return $::short_form
}

test jitter-8.1 {the short form's rms period jitter lies within 1.5 times the hand figure} -body {
    set result [short_form]
    set ratio [expr {[dict get $result stats rms] / [dict get $result hand total]}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

test jitter-8.2 {the short form's mean period is that of its printed frequency} -body {
    set result [short_form]
    near [expr {1e-6 / [dict get $result stats mean]}] [dict get $result figures freq_mhz] 0.005
} -result 1

test jitter-8.3 {the floor source alone has the .noise density it was sized from, within 25%} -body {
    set result [short_form]
    set density [dict get $result figures s_floor]
    set estimate [squirl::jitter::source_density [squirl::jitter::gain $density 1e-9] 200 20 7 [scratch_dir]]
    puts "jitter source alone: [format %.3e $estimate] A^2/Hz against [format %.3e $density] from .noise"
    near $estimate $density 0.25
} -result 1

cleanupTests
