source [file join [file dirname [info script]] common.tcl]

# A design without reference range or mismatch, so that each case's codes
# come straight from the units it needs.
proc bare_design {} {
    return [dict create frequency_mhz 10.0 iref 2e-6 iref_range {2e-6 2e-6} mismatch_sigma 0 \
        spare_codes 1 step_coarse 0.016 step_fine 0.01 charging_ua 4.5 units {MNR 4 MN1 12 MPD 3 MPA 3 MPB 3}]
}

# A case whose ramp fills the whole 25 ns half period, with no delay, needs
# exactly its units and steps by 1/units.
proc bare_case {units} {
    return [dict create corner tt vdd 1.8 ramp 25e-9 delay 0 current 4.5e-6 units $units code 0]
}

proc bare_rows {args} {
    set rows [dict create]
    foreach {name units} $args {
        dict set rows $name [bare_case $units]
    }
    return $rows
}

proc failures {rows base} {
    return [lindex [squirl::trim::check $rows [bare_design] $base 1.0] 1]
}

# SWEEP FILE
test trim-1.1 {a sweep file is read by case} -body {
    set rows [squirl::trim::read_sweep [case_file trim_sweep.txt]]
    list [dict keys $rows] [dict get $rows ss_1v62 vdd] [dict get $rows ff units]
} -result {{tt ss ff sf fs ss_1v62} 1.62 122}

test trim-1.2 {a missing sweep file is an error} -body {
    squirl::trim::read_sweep [case_file no_such_sweep.txt]
} -returnCodes error -match glob -result {*cannot read sweep file*}

test trim-1.3 {a garbled line is an error} -body {
    squirl::trim::read_sweep [case_file trim_sweep_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line 4*fast*}

test trim-1.4 {a missing case is an error} -body {
    squirl::trim::read_sweep [case_file trim_sweep_no_fs.txt]
} -returnCodes error -match glob -result {*case fs missing*}

test trim-1.5 {a case given twice is an error} -body {
    squirl::trim::read_sweep [case_file trim_sweep_twice.txt]
} -returnCodes error -match glob -result {*case tt twice*}

test trim-1.6 {a written sweep reads back} -body {
    file mkdir [scratch_dir]
    set path [file join [scratch_dir] sweep_written.txt]
    squirl::trim::write_sweep $path {{tt tt 1.8 21.2 3.7 4.5 122 14} {ss ss 1.8 21.8 3.9 4.5 122 14}}
    set handle [open $path]
    set text [read $handle]
    close $handle
    lindex [split $text \n] 2
} -result {ss ss 1.8 21.8000 3.9000 4.50000 122 14}

# MODEL
test trim-2.1 {a full ramp needs exactly its units} -body {
    squirl::trim::required [bare_case 100] 10.0
} -result 100.0

test trim-2.2 {the step of a full ramp is one unit over the units} -body {
    format %.5f [squirl::trim::step [bare_case 100] 70 1.0 30]
} -result 0.01000

test trim-2.3 {the delay shortens the step} -body {
    set case [dict create ramp 21.25e-9 delay 3.75e-9 current 4.5e-6 units 122]
    expr {[squirl::trim::step $case 108 1.0 14] < 1.0 / 122}
} -result 1

test trim-2.4 {a delay longer than the half period is an error} -body {
    squirl::trim::required [dict create ramp 20e-9 delay 26e-9 units 100] 10.0
} -returnCodes error -match glob -result {*delay alone*}

# FIT OF THE RAMP AND DELAY
# T_half = 1e-13 / I + 4 ns: 4.5 uA gives 26.2222 ns, 3.5 uA gives 32.5714 ns.
test trim-2.5 {two half periods give the ramp term and the delay, in either order} -body {
    set points {{4.5e-6 26.2222222e-9} {3.5e-6 32.5714286e-9}}
    lassign [squirl::trim::fit $points] ramp delay
    lassign [squirl::trim::fit [lreverse $points]] ramp2 delay2
    list [format %.4e $ramp] [format %.4e $delay] [format %.4e $ramp2] [format %.4e $delay2]
} -result {1.0000e-13 4.0000e-09 1.0000e-13 4.0000e-09}

test trim-2.6 {two codes of the same current give no fit} -body {
    squirl::trim::fit {{4.5e-6 26e-9} {4.51e-6 25.9e-9}}
} -returnCodes error -match glob -result {*same current*}

test trim-2.7 {a half period that rises with the current is an error} -body {
    squirl::trim::fit {{4.5e-6 26e-9} {3.5e-6 25e-9}}
} -returnCodes error -match glob -result {*does not fall*}

test trim-2.8 {a garbled point is an error} -body {
    squirl::trim::fit {{4.5e-6 fast} {3.5e-6 25e-9}}
} -returnCodes error -match glob -result {*unusable point*}

# MISMATCH IN CURRENT
# Target 10 MHz: T_half 25 ns. With a 5 ns delay the ramp is 20 ns, so a
# frequency error needs 25 / 20 = 1.25 times as much current, and 3 sigma
# of 1% becomes 3.75% in current.
test trim-2.9 {the mismatch is counted in current through the share of the ramp} -body {
    set row [dict create ramp 20e-9 delay 5e-9 units 100]
    set design [dict merge [bare_design] {mismatch_sigma 0.01}]
    lassign [squirl::trim::extremes $row $design] least greatest
    list [format %.4f [squirl::trim::current_gain $row 10.0]] [format %.3f $least] [format %.3f $greatest]
} -result {1.2500 96.386 103.896}

# RANGE
test trim-3.1 {a case that needs code 1 keeps one code to spare} -body {
    failures [bare_rows sf 90 ff 71 ss 95] 70
} -result {}

test trim-3.2 {a case one code short at the low end fails} -body {
    failures [bare_rows sf 90 ff 70.6 ss 95] 70
} -result {{ff needs code 0.6, 1 short at the low end}}

test trim-3.3 {a case that needs code 30 keeps one code to spare} -body {
    failures [bare_rows sf 90 ff 75 ss 100] 70
} -result {}

test trim-3.4 {a case one code short at the high end fails} -body {
    failures [bare_rows sf 90 ff 75 ss 100.4] 70
} -result {{ss needs code 30.4, 1 short at the high end}}

# STEP
test trim-4.1 {a base whose largest step is just inside 1.6% passes} -body {
    failures [bare_rows sf 80 ff 70 ss 90] 63
} -result {}

test trim-4.2 {a base whose largest step is just past 1.6% fails every case} -body {
    llength [failures [bare_rows sf 80 ff 70 ss 90] 62]
} -result 3

test trim-4.3 {a step of 1% at the typical code passes} -body {
    failures [bare_rows tt 100 ff 80 ss 95] 70
} -result {}

test trim-4.4 {a step just past 1% at the typical code fails} -body {
    failures [bare_rows tt 99 ff 80 ss 95] 70
} -result {{tt has a step of 1.01% at its code 29 (limit 1.0%)}}

test trim-4.5 {the fine step binds at ss at 1.62 V too, and not at other cases} -body {
    failures [bare_rows tt 100 ss_1v62 99 ff 99] 70
} -result {{ss_1v62 has a step of 1.01% at its code 29 (limit 1.0%)}}

# PLAN
test trim-5.1 {the plan takes the least and the greatest need, in either order} -body {
    set one [squirl::trim::plan [bare_rows tt 90 ff 80 ss 100] [bare_design]]
    set two [squirl::trim::plan [bare_rows ss 100 tt 90 ff 80] [bare_design]]
    list [dict get $one ratio] [dict get $two ratio] [expr {[dict get $one base] == [dict get $two base]}]
} -result {1.25 1.25 1}

test trim-5.2 {the planned base is the largest that keeps one code to spare at each end} -body {
    set plan [squirl::trim::plan [bare_rows tt 90 ff 80 ss 100] [bare_design]]
    set base [dict get $plan base]
    list $base [lindex [squirl::trim::check [bare_rows tt 90 ff 80 ss 100] [bare_design] $base \
        [dict get $plan scale]] 1] [expr {1.25 * ($base + 2) > $base + 31}]
} -result {115 {} 1}

test trim-5.3 {the plan of the swept cases reads the same in either order} -body {
    set one [squirl::trim::plan [squirl::trim::read_sweep [case_file trim_sweep.txt]] \
        [squirl::size::read_design [file join $::repository design latch_osc.design.tcl]]]
    set two [squirl::trim::plan [squirl::trim::read_sweep [case_file trim_sweep_reversed.txt]] \
        [squirl::size::read_design [file join $::repository design latch_osc.design.tcl]]]
    expr {$one eq $two}
} -result 1

test trim-5.4 {a spread past what five bits can trim is an error} -body {
    squirl::trim::plan [bare_rows tt 90 ff 5 ss 100] [bare_design]
} -returnCodes error -match glob -result {*cannot be trimmed by five bits*}

# REALISATION
test trim-6.1 {the mirror counts give the planned unit current} -body {
    set realised [squirl::trim::realise [dict create unit 36.885e-9 base 108] [bare_design] 14]
    list [dict get $realised MN2] [dict get $realised MPC] [format %.3f [expr {1e9 * [dict get $realised unit]}]]
} -result {9 122 36.885}

cleanupTests
