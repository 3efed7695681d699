source [file join [file dirname [info script]] common.tcl]

set config [file join $::repository signoff latch_osc.toml]
set cold_names {start_ok clk_edges hold_end_v r_end_v cs_low_v}

# STAND-IN CLOCK
# Rising edges at the given times in ns, each 0.2 ns long and high for
# half the next period, on CLK in the power-up run only (vfrom = 0).
proc cold_clock {edges} {
    if {[llength $edges] == 0} {
        return "VCLK CLK 0 DC 0"
    }
    set level "{1.62*(1-vfrom)}"
    set points [list 0 0]
    foreach edge $edges next [lrange $edges 1 end] {
        set width [expr {$next eq "" ? 50.0 : ($next - $edge) / 2.0}]
        lappend points ${edge}n 0 [expr {$edge + 0.2}]n $level \
            [expr {$edge + $width}]n $level [expr {$edge + $width + 0.2}]n 0
    }
    set lines [list "VCLK CLK 0 pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc cold_edges {first periods} {
    set times [list $first]
    set time $first
    foreach period $periods {
        set time [expr {$time + $period}]
        lappend times $time
    }
    return $times
}

proc cold_deck {edges {hold 0.1} {release 0.9}} {
    return [string map [list @CLOCK@ [cold_clock $edges] @HOLD@ $hold @RELEASE@ $release] \
        [read_file [case_file cold_standin.spice]]]
}

# Start flag and edge count of each stand-in deck, two runs at a time.
proc cold_figures {decks} {
    set jobs {}
    foreach deck $decks {
        lappend jobs [dict create deck $deck expect $::cold_names \
            may_fail [squirl::spice::bench_may_fail $::config cold]]
    }
    lmap figures [squirl::spice::run_many $jobs -dir [scratch_dir] -workers 2] {
        list [expr {int([dict get $figures start_ok])}] [expr {int([dict get $figures clk_edges])}]
    }
}

# STAND-IN MEASUREMENT
# The power-up clock has 18 edges from 1.2 us, 100 ns apart.
test cold-1.1 {a steady clock starts, and the hold nodes come back as shares of the supply} -body {
    set jobs [list [dict create deck [cold_deck [cold_edges 1200 [lrepeat 17 100]] 0.25 0.75] \
        expect $cold_names may_fail [squirl::spice::bench_may_fail $config cold]]]
    set figures [lindex [squirl::spice::run_many $jobs -dir [scratch_dir] -workers 1] 0]
    list [expr {int([dict get $figures start_ok])}] [expr {int([dict get $figures clk_edges])}] \
        [format %.3f [dict get $figures hold_end_v]] [format %.3f [dict get $figures r_end_v]] \
        [format %.3f [dict get $figures cs_low_v]]
} -result {1 18 0.250 0.750 0.000}

test cold-1.2 {a last period just past 1% of the mean of the last five fails, in both senses} -body {
    set decks {}
    foreach scale {1.0126 1.0124 0.9874 0.9876} {
        lappend decks [cold_deck [cold_edges 1200 [concat [lrepeat 16 100] [expr {100 * $scale}]]]]
    }
    cold_figures $decks
} -result {{0 18} {1 18} {0 18} {1 18}}

test cold-1.3 {six edges are the least that start, five or none do not} -body {
    cold_figures [list [cold_deck [cold_edges 2400 [lrepeat 5 100]]] \
        [cold_deck [cold_edges 2400 [lrepeat 4 100]]] [cold_deck {}]]
} -result {{1 6} {0 5} {0 0}}

# TALLY
proc cold_sample {start {r 0.96} {h 0.0} {edges 14} {cs -0.003}} {
    return [dict create start_ok $start r_end_v $r hold_end_v $h clk_edges $edges cs_low_v $cs]
}

test cold-2.1 {a sample without a clock is counted and named wherever it lies} -body {
    set first [squirl::yield::cold [list [cold_sample 0 0.1 1.0 0] [cold_sample 1] [cold_sample 1]]]
    set last [squirl::yield::cold [list [cold_sample 1] [cold_sample 1] [cold_sample 0 0.1 1.0 0]]]
    list [dict get $first started] [dict get $first stuck] [dict get $last started] [dict get $last stuck]
} -result {2 1 2 3}

test cold-2.2 {the worst of each figure is taken in either order of the samples} -body {
    set low [cold_sample 1 0.90 0.02 12 -0.010]
    set high [cold_sample 1 0.97 0.00 15 -0.002]
    set result {}
    foreach order [list [list $low $high] [list $high $low]] {
        set summary [squirl::yield::cold $order]
        lappend result [dict get $summary r_end_v] [dict get $summary hold_end_v] \
            [dict get $summary clk_edges] [dict get $summary cs_low_v]
    }
    set result
} -result {0.90 0.02 12 -0.010 0.90 0.02 12 -0.010}

test cold-2.3 {no samples, a start flag other than 0 or 1, or a garbled figure fails} -body {
    list [catch {squirl::yield::cold {}}] [catch {squirl::yield::cold [list [cold_sample 2]]}] \
        [catch {squirl::yield::cold [list [cold_sample 1 nan]]}] [catch {squirl::yield::cold [list [cold_sample 1 0.9 x]]}]
} -result {1 1 1 1}

# COMMAND
proc cold_runs {name outcomes} {
    set folder [file join [scratch_dir] $name]
    file delete -force $folder
    set sample 0
    foreach outcome $outcomes {
        incr sample
        set run [file join $folder sf_temp_-40_vdd_1.62_sample_$sample]
        file mkdir $run
        set handle [open [file join $run run.log] w]
        puts $handle "start_ok = $outcome\nclk_edges = [expr {$outcome ? 14 : 0}]\nhold_end_v = [expr {$outcome ? 0 : 1}]"
        puts $handle "r_end_v = [expr {$outcome ? 0.96 : 0.09}]\ncs_low_v = -0.003"
        close $handle
    }
    return $folder
}

proc squirl_cold {args} {
    exec tclsh [file join $::repository squirl squirl.tcl] cold {*}$args 2>@1
}

test cold-3.1 {squirl cold tallies every sample and exits 1 where one has no clock} -body {
    set good [squirl_cold [cold_runs cold_good {1 1 1}] --samples 3]
    set bad [catch {squirl_cold [cold_runs cold_bad {1 0 1}] --samples 3} message]
    list [regexp {started = 3} $good] [regexp {stuck_samples = 0} $good] $bad \
        [regexp {started = 2} $message] [regexp {stuck_1 = 2} $message] [regexp {a sample has no clock} $message]
} -result {1 1 1 1 1 1}

test cold-3.2 {a missing folder, a missing sample or a missing figure fails} -body {
    set missing [catch {squirl_cold [file join [scratch_dir] no_cold_runs] --samples 3}]
    set short [catch {squirl_cold [cold_runs cold_short {1 1}] --samples 3} one]
    set folder [cold_runs cold_cut {1 1}]
    set handle [open [file join $folder sf_temp_-40_vdd_1.62_sample_2 run.log] w]
    puts $handle "start_ok = 1"
    close $handle
    set cut [catch {squirl_cold $folder --samples 2} two]
    list $missing $short [regexp {2 sample folders} $one] $cut [regexp {missing figure} $two]
} -result {1 1 1 1 1}

cleanupTests
