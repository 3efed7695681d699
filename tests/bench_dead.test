source [file join [file dirname [info script]] common.tcl]

# DEAD CLOCK
# Every transient bench runs with EN held low, all in parallel, and must print
# its failing figures rather than void the run.
set config [file join $::repository signoff latch_osc.toml]
# The own sweeps have no bench of their own in the sign-off configuration
# and use the measures of the clock bench.
set dead_expect {
    clock {freq_mhz 0 duty_pct 0 code -1}
    fixed {freq_mhz 0 duty_pct 0 code -1}
    lowv {trimmed_ok 0 freq_mhz 0 code -1 error_1v8_pct -100}
    tempco {tc_ppm -1 code -1}
    cold {start_ok 0 clk_edges 0}
    supply {freq_1v62_mhz 0 freq_1v80_mhz 0 freq_1v98_mhz 0 code -1}
    iref {freq_i1u9_mhz 0 freq_i2u0_mhz 0 freq_i2u1_mhz 0 code -1}
    trimcode {freq_c00_mhz 0 freq_c16_mhz 0 freq_c31_mhz 0}
}
# The three sweeps are own characterisation decks that no row reads, so
# their dead runs go with the long tests.
if {![testConstraint longRun]} {
    dict unset dead_expect supply
    dict unset dead_expect iref
    dict unset dead_expect trimcode
}
set jobs {}
dict for {bench figures} $dead_expect {
    set deck [hold_enable_low [read_file [file join $::repository build netlist tb_$bench.spice]]]
    set listed [expr {$bench in {supply iref trimcode} ? "clock" : $bench}]
    lappend jobs [dict create deck $deck expect [dict keys $figures] \
        may_fail [squirl::spice::bench_may_fail $config $listed]]
}
set dead_results [squirl::spice::run_many $jobs -dir [scratch_dir]]

set index 0
dict for {bench figures} $dead_expect {
    test dead-1.$index "with EN held low the $bench bench prints failing figures" -body {
        set printed [lindex $dead_results $index]
        set wrong {}
        dict for {name value} $figures {
            if {[dict get $printed $name] != $value} {
                lappend wrong $name [dict get $printed $name]
            }
        }
        set wrong
    } -result {}
    incr index
}

test dead-2.1 {a deck without the enable source is refused} -body {
    hold_enable_low "* no enable\nV1 A 0 DC 1\n"
} -returnCodes error -match glob -result {*VEN*}

cleanupTests
