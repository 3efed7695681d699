source [file join [file dirname [info script]] common.tcl]

# BEST CODE
test yield-1.1 {the nearest code is taken, with the codes in rising order} -body {
    squirl::yield::best_code {3 9.6 4 9.95 5 10.3 6 10.7} 10.0
} -result 4

test yield-1.2 {the nearest code is taken, with the codes in falling order} -body {
    squirl::yield::best_code {6 10.7 5 10.3 4 9.95 3 9.6} 10.0
} -result 4

test yield-1.3 {a code just above the target wins over one further below} -body {
    list [squirl::yield::best_code {11 9.93 12 10.04} 10.0] [squirl::yield::best_code {12 10.04 11 9.93} 10.0]
} -result {12 12}

test yield-1.4 {the lower code wins a tie, in either order} -body {
    list [squirl::yield::best_code {7 9.75 8 10.25} 10.0] [squirl::yield::best_code {8 10.25 7 9.75} 10.0]
} -result {7 7}

test yield-1.5 {a code that does not run is passed over} -body {
    squirl::yield::best_code {9 0 10 9.5} 10.0
} -result 10

test yield-1.6 {no code running gives -1} -body {
    squirl::yield::best_code {0 0 1 0 31 0} 10.0
} -result -1

test yield-1.7 {an odd list is an error} -body {
    squirl::yield::best_code {4 9.95 5} 10.0
} -returnCodes error -match glob -result {*odd list*}

test yield-1.8 {a frequency in text is an error} -body {
    squirl::yield::best_code {4 9.95 5 ten} 10.0
} -returnCodes error -match glob -result {*frequency ten of code 5*}

test yield-1.9 {a negative frequency is an error} -body {
    squirl::yield::best_code {4 9.95 5 -10.3} 10.0
} -returnCodes error -match glob -result {*frequency -10.3 of code 5*}

test yield-1.10 {code 32 is an error} -body {
    squirl::yield::best_code {31 9.95 32 10.0} 10.0
} -returnCodes error -match glob -result {*code 32 is not in 0..31*}

test yield-1.11 {a code that is not an integer is an error} -body {
    squirl::yield::best_code {4.5 9.95} 10.0
} -returnCodes error -match glob -result {*code 4.5 is not in 0..31*}

test yield-1.12 {a code given twice is an error} -body {
    squirl::yield::best_code {4 9.95 5 10.3 4 10.0} 10.0
} -returnCodes error -match glob -result {*code 4 given twice*}

test yield-1.13 {an empty list is an error} -body {
    squirl::yield::best_code {} 10.0
} -returnCodes error -match glob -result {*no codes*}

# TOLERANCE
test yield-2.1 {just inside 1% on each side is trimmed} -body {
    list [squirl::yield::trimmed_ok [expr {9.9 + 0.0001}] 10.0 1] [squirl::yield::trimmed_ok [expr {10.1 - 0.0001}] 10.0 1]
} -result {1 1}

test yield-2.2 {just past 1% on each side is not trimmed} -body {
    list [squirl::yield::trimmed_ok [expr {9.9 - 0.0001}] 10.0 1] [squirl::yield::trimmed_ok [expr {10.1 + 0.0001}] 10.0 1]
} -result {0 0}

test yield-2.3 {a frequency in text is an error} -body {
    squirl::yield::trimmed_ok ten 10.0 1
} -returnCodes error -match glob -result {*ten is not a number*}

test yield-2.4 {a missing tolerance is an error} -body {
    squirl::yield::trimmed_ok 9.95 10.0 {}
} -returnCodes error -match glob -result {*is not a number*}

# TALLY
test yield-3.1 {the yield is the fraction of samples trimmed} -body {
    squirl::yield::tally {1 1 0 1}
} -result 0.75

test yield-3.2 {an empty tally is an error} -body {
    squirl::yield::tally {}
} -returnCodes error -match glob -result {*no samples*}

test yield-3.3 {a 2 in a tally is an error} -body {
    squirl::yield::tally {1 2 0}
} -returnCodes error -match glob -result {*outcome 2 is neither 0 nor 1*}

# CONFIDENCE
# 40 of 40 at z = 1.959964: z^2/n = 0.0960, centre (1 + 0.0480) / 1.0960 =
# 0.95623, half 1.959964 / 1.0960 * sqrt(0.0960 / 160) = 0.04380, so the
# interval is 0.9124 to 1.
test yield-4.1 {the Wilson interval of 40 good samples of 40} -body {
    lmap bound [squirl::yield::wilson 40 40] {format %.4f $bound}
} -result {0.9124 1.0000}

# 475 of 500 (p = 0.95): z^2/n = 0.0076829, centre 0.9538415 / 1.0076829 =
# 0.946569, half 1.945021 * sqrt(0.000095 + 0.0000038415) = 0.019337, so
# 0.9272 to 0.9659.
test yield-4.2 {the Wilson interval of 475 good samples of 500} -body {
    lmap bound [squirl::yield::wilson 475 500] {format %.4f $bound}
} -result {0.9272 0.9659}

test yield-4.3 {no good sample puts the lower bound at 0, one just above it} -body {
    set none [squirl::yield::wilson 0 500]
    set one [squirl::yield::wilson 1 500]
    list [expr {[lindex $none 0] == 0.0}] [expr {[lindex $one 0] > 0.0}] \
        [expr {[lindex $one 1] > [lindex $none 1]}]
} -result {1 1 1}

test yield-4.4 {every sample good puts the upper bound at 1, one bad just below it} -body {
    set all [squirl::yield::wilson 500 500]
    set less [squirl::yield::wilson 499 500]
    list [expr {[lindex $all 1] == 1.0}] [expr {[lindex $less 1] < 1.0}] \
        [expr {[lindex $less 0] < [lindex $all 0]}]
} -result {1 1 1}

test yield-4.5 {more good samples than samples is an error} -body {
    squirl::yield::wilson 41 40
} -returnCodes error -match glob -result {*41 good samples of 40*}

test yield-4.6 {a garbled count is an error} -body {
    squirl::yield::wilson 40 forty
} -returnCodes error -match glob -result {*not a count*}

# SAMPLE RUNS
proc sample_tree {name logs} {
    set root [file join [scratch_dir] yield $name]
    file delete -force $root
    set index 0
    foreach log $logs {
        incr index
        set folder [file join $root ss_1v62_sample_$index]
        file mkdir $folder
        set handle [open [file join $folder run.log] w]
        puts $handle $log
        close $handle
    }
    return $root
}

proc sample_log {ok freq} {
    return "trimmed_ok = $ok\nfreq_mhz = $freq\ncode = 12\nerror_1v8_pct = -1.2"
}

test yield-5.1 {every sample's figures are read in sample order} -body {
    set root [sample_tree good [list [sample_log 1 10.02] [sample_log 0 10.31] [sample_log 1 9.95]]]
    lmap figures [squirl::yield::samples $root 3 {}] {dict get $figures trimmed_ok}
} -result {1 0 1}

test yield-5.2 {a sample short of the count is an error} -body {
    set root [sample_tree short [list [sample_log 1 10.02] [sample_log 1 9.95]]]
    squirl::yield::samples $root 3 {}
} -returnCodes error -match glob -result {*2 sample folders*not 3*}

test yield-5.3 {a sample without its figure is an error} -body {
    set root [sample_tree missing [list [sample_log 1 10.02] "freq_mhz = 10.0\ncode = 3"]]
    squirl::yield::samples $root 2 {}
} -returnCodes error -match glob -result {*missing figure trimmed_ok*}

test yield-5.4 {a garbled figure is an error} -body {
    set root [sample_tree garbled [list [sample_log 1 10.02] [sample_log one 10.0]]]
    squirl::yield::samples $root 2 {}
} -returnCodes error -match glob -result {*unparsed value*}

test yield-5.5 {a missing folder is an error} -body {
    squirl::yield::samples [file join [scratch_dir] yield no_such] 40 {}
} -returnCodes error -match glob -result {*no run folder*}

# TRIM EXTREMES
# tests/cases/trim_runs holds two sample points and one plain run at ff and
# one sample point at ss, as a signoff sim of the trim bench leaves them.
test yield-6.1 {the points of a run folder are told apart} -body {
    squirl::yield::groups [case_file trim_runs]
} -result {{ff_iref_2.17e-06 plain} {ff_iref_2.1e-06 sample} {ss_1v62_iref_1.9e-06 sample}}

test yield-6.2 {each point is tallied on its own, with its lowest and highest frequency in either order} -body {
    set output [exec tclsh [file join $::repository squirl squirl.tcl] extremes [case_file trim_runs] --samples 2]
    list [regexp -line {^ff_iref_2.1e-06 trimmed_ok = 2$} $output] \
        [regexp -line {^ff_iref_2.1e-06 freq_low_mhz = 9.9633$} $output] \
        [regexp -line {^ff_iref_2.1e-06 freq_high_mhz = 10.0421$} $output] \
        [regexp -line {^ss_1v62_iref_1.9e-06 trimmed_ok = 1$} $output] \
        [regexp -line {^ss_1v62_iref_1.9e-06 freq_low_mhz = 9.8470$} $output] \
        [regexp -line {^ss_1v62_iref_1.9e-06 code_high = 31$} $output] \
        [regexp -line {^ff_iref_2.17e-06 trimmed_ok = 0$} $output]
} -result {1 1 1 1 1 1 1}

test yield-6.3 {a point short of the samples asked for is an error} -body {
    exec tclsh [file join $::repository squirl squirl.tcl] extremes [case_file trim_runs] --samples 3
} -returnCodes error -match glob -result {*2 sample folders*not 3*}

test yield-6.4 {a plain run without its figures is an error} -body {
    set root [sample_tree plain_garbled [list [sample_log 1 10.02] [sample_log 1 9.98]]]
    file mkdir [file join $root ff_iref_2.17e-06]
    set handle [open [file join $root ff_iref_2.17e-06 run.log] w]
    puts $handle "freq_mhz = 10.1"
    close $handle
    exec tclsh [file join $::repository squirl squirl.tcl] extremes $root --samples 2
} -returnCodes error -match glob -result {*missing figure trimmed_ok*}

test yield-6.5 {an empty run folder is an error} -body {
    file mkdir [file join [scratch_dir] yield empty]
    squirl::yield::groups [file join [scratch_dir] yield empty]
} -returnCodes error -match glob -result {*no runs*}

cleanupTests
