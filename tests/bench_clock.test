source [file join [file dirname [info script]] common.tcl]

proc hold_enable_low {deck} {
    set count [regsub -line {^VEN EN 0 .*$} $deck {VEN EN 0 DC 0} deck]
    if {$count != 1} {
        error "the enable source VEN was not found in the deck"
    }
    return $deck
}

# DEAD CLOCK
test clock-1.1 {with EN held low the clock bench prints failing figures} -body {
    set deck [hold_enable_low [read_file [file join $::repository build netlist tb_clock.spice]]]
    set figures [squirl::spice::run $deck -dir [scratch_dir] \
        -expect {freq_mhz duty_pct idd_ua code} -may_fail [squirl::spice::bench_may_fail \
        [file join $::repository signoff latch_osc.toml] clock]]
    list [expr {[dict get $figures freq_mhz] == 0}] \
        [expr {[dict get $figures duty_pct] == 0}] \
        [expr {[dict get $figures code] == -1}]
} -result {1 1 1}

cleanupTests
