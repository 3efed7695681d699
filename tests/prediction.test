source [file join [file dirname [info script]] common.tcl]

proc project_design {} {
    return [squirl::size::with_code [squirl::size::read_design \
        [file join $::repository design latch_osc.design.tcl]] [project_sizes]]
}

proc project_sizes {} {
    return [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
}

# PREDICTION AGAINST THE CLOCK BENCH
test prediction-1.1 {frequency and current agree with the schematic's clock bench at fixed codes} -body {
    set check [squirl::predict::check [project_design] [project_sizes] \
        [file join $::repository build netlist tb_clock.spice]]
    set codes {}
    set misses {}
    foreach row [dict get $check rows] {
        lassign $row code freq sim_freq current sim_current ok
        lappend codes $code
        puts [format "code %2d: %.3f MHz predicted, %.3f simulated; %.2f uA predicted, %.2f simulated" \
            $code $freq $sim_freq $current $sim_current]
        if {!$ok} {lappend misses $code}
    }
    list [expr {0 in $codes && 31 in $codes && [dict get $check best] in $codes}] $misses
} -result {1 {}}

# TC SIGN
test prediction-2.1 {the frequency TC changes sign across the comparison device's L} -body {
    set rows [squirl::size::tc_sweep [project_design] [project_sizes]]
    foreach row $rows {
        puts [format "W %s L %s: %.4f %.4f %.4f MHz, slope %.1f ppm/C" {*}$row]
    }
    list [expr {[lindex $rows 0 end] > 0}] [expr {[lindex $rows end end] < 0}]
} -result {1 1}

# SIZES FILE
test prediction-3.1 {squirl size gives the committed sizes file again} -body {
    file mkdir [scratch_dir]
    set path [file join [scratch_dir] sizes_rerun.tcl]
    exec tclsh [file join $::repository squirl squirl.tcl] size --sizes $path
    expr {[read_file $path] eq [read_file [file join $::repository design latch_osc.sizes.tcl]]}
} -result 1

cleanupTests
