source [file join [file dirname [info script]] common.tcl]

proc project_design {} {
    return [squirl::size::with_code [squirl::size::read_design \
        [file join $::repository design latch_osc.design.tcl]] [project_sizes]]
}

proc project_sizes {} {
    return [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
}

# PREDICTION AGAINST THE CLOCK BENCH
# No test here: the sign-off fault double_model_cap runs squirl check on a
# clean copy of the project, where it must pass (within 10% at codes 0, 31
# and the predicted code, and the predicted code within one of the searched
# one), and on the patched copy, where it must fail.

# TC SIGN
# Left to make test-long, not run by CI: CI must end within 60 minutes
# on 2 cores, and this check costs several CPU-minutes.
test prediction-2.1 {the frequency TC changes sign across the comparison device's L} -constraints longRun -body {
    set rows [squirl::size::tc_sweep [project_design] [project_sizes]]
    foreach row $rows {
        puts [format "W %s L %s: %.4f %.4f %.4f MHz, slope %.1f ppm/C" {*}$row]
    }
    list [expr {[lindex $rows 0 end] > 0}] [expr {[lindex $rows end end] < 0}]
} -result {1 1}

# SIZES FILE
# CI leaves this to make test-long: squirl size takes about 8 CPU-minutes,
# which alone is most of the own tests' budget of 10.
test prediction-3.1 {squirl size gives the committed sizes file again} -constraints longRun -body {
    file mkdir [scratch_dir]
    set path [file join [scratch_dir] sizes_rerun.tcl]
    exec tclsh [file join $::repository squirl squirl.tcl] size --sizes $path
    expr {[read_file $path] eq [read_file [file join $::repository design latch_osc.sizes.tcl]]}
} -result 1

cleanupTests
