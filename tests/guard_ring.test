source [file join [file dirname [info script]] common.tcl]

proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# The case layouts are written once per run, into a folder of their own.
proc case_folder {} {
    set folder [file join [scratch_dir] guard_ring]
    if {![info exists ::guard_ring_cases]} {
        file delete -force $folder
        file mkdir $folder
        exec [python] [case_file guard_ring/cases.py] $folder
        set ::guard_ring_cases 1
    }
    return $folder
}

# Runs the check and returns its exit status and output.
proc guard_ring {args} {
    set script [file join $::repository layout check_guard_ring.py]
    if {![catch {exec [python] $script {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "the check did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc check_case {name args} {
    return [guard_ring [file join [case_folder] $name.gds] {*}$args]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in:\n$output"
    }
    return $value
}

proc verdict {output} {
    return [lindex [split [string trim $output] \n] end]
}

proc figures {name args} {
    lassign [check_case $name] status output
    return [list $status {*}[lmap figure $args {figure $output $figure}]]
}

# GOOD LAYOUT
test guard-1.1 {the good layout passes with both rings closed and every gate inside} -body {
    lassign [check_case good] status output
    list $status [verdict $output] [figure $output gates_total] [figure $output pmos_gates_total] \
        [figure $output ptap_ring_closed] [figure $output ptap_gates_inside] [figure $output ptap_met1_closed] \
        [figure $output nwell_ring_closed] [figure $output nwell_gates_inside] [figure $output nwell_met1_closed]
} -result {0 {guard ring check: pass} 5 2 1 5 1 1 2 1}

# Hand count from the drawing in cases.py. The p-tap ring is 0.5 um wide
# with its outer edge on a 40 x 30 um box, so its centre line is a
# 39.5 x 29.5 um rectangle, 2 x (39.5 + 29.5) = 138.0 um long. Its contacts
# sit on the centre line every 1.5 um, 138.0 / 1.5 = 92 licon1 and 92 mcon,
# 1.5 - 0.17 = 1.33 um apart edge to edge. The n-well ring's outer edge is
# 8 x 6 um, its centre line 2 x (7.5 + 5.5) = 26.0 um, with contacts every
# 1.3 um: 26.0 / 1.3 = 20 of each, 1.3 - 0.17 = 1.13 um apart.
test guard-1.2 {ring length and contacts match the hand count} -body {
    figures good ptap_ring_length_um ptap_licon_count ptap_mcon_count ptap_longest_gap_um \
        nwell_ring_length_um nwell_licon_count nwell_mcon_count nwell_longest_gap_um
} -result {0 138.000 92 92 1.330 26.000 20 20 1.130}

test guard-1.3 {a small p-tap loop inside the ring does not take its place} -body {
    figures inner_loop gates_total ptap_gates_inside ptap_ring_length_um ptap_licon_count
} -result {0 6 6 138.000 92}

test guard-1.4 {contacts off the centre line but on the tap count as on the ring} -body {
    figures contacts_off_centre ptap_licon_count ptap_mcon_count ptap_licon_gap_um ptap_mcon_gap_um
} -result {0 92 92 1.330 1.330}

# MISSING OR BROKEN RINGS
test guard-2.1 {a missing p-tap ring fails} -body {
    lassign [check_case no_ptap_ring] status output
    list $status [verdict $output]
} -result {1 {guard ring check: FAIL: no p-tap ring: no tap of that kind in the layout}}

test guard-2.2 {a missing n-well ring fails} -body {
    lassign [check_case no_nwell_ring] status output
    list $status [verdict $output]
} -result {1 {guard ring check: FAIL: no n-well ring: no tap of that kind in the layout}}

test guard-2.3 {a 0.3 um cut in the p-tap ring's tap fails} -body {
    lassign [check_case ptap_tap_gap] status output
    list $status [figure $output ptap_ring_closed] [verdict $output]
} -result {1 0 {guard ring check: FAIL: p-tap ring is not closed: no loop of its tap has a gate in its hole}}

test guard-2.4 {a 0.3 um cut in the n-well ring's tap fails} -body {
    lassign [check_case nwell_tap_gap] status output
    list $status [figure $output nwell_ring_closed] [verdict $output]
} -result {1 0 {guard ring check: FAIL: n-well ring is not closed: no loop of its tap has a gate in its hole}}

test guard-2.5 {a cut in the p-tap ring's met1 between two contacts fails} -body {
    lassign [check_case ptap_met1_gap] status output
    list $status [figure $output ptap_ring_closed] [figure $output ptap_met1_closed] \
        [figure $output ptap_mcon_count] [verdict $output]
} -result {1 1 0 92 {guard ring check: FAIL: p-tap met1 is not a closed loop over the ring around its gates}}

test guard-2.6 {a cut in the n-well ring's met1 fails} -body {
    lassign [check_case nwell_met1_gap] status output
    list $status [figure $output nwell_met1_closed] [verdict $output]
} -result {1 0 {guard ring check: FAIL: n-well met1 is not a closed loop over the ring around its gates}}

# Without li1 from 10 to 15 um along the line, the three contacts at
# 11.25, 12.75 and 14.25 um connect to nothing, and the stretch runs from
# the edge of the one at 9.75 um to the one at 15.75 um: 15.665 - 9.835.
test guard-2.7 {contacts under a cut in li1 do not count} -body {
    lassign [check_case ptap_li_gap] status output
    list $status [figure $output ptap_licon_count] [figure $output ptap_mcon_count] \
        [figure $output ptap_licon_gap_um] [figure $output ptap_mcon_gap_um]
} -result {1 89 89 5.830 5.830}

# CONTACTS ALONG THE RING
test guard-3.1 {2.01 um without a licon1 fails} -body {
    lassign [check_case licon_gap_over] status output
    list $status [figure $output ptap_licon_gap_um] [figure $output ptap_longest_gap_um] [verdict $output]
} -result {1 2.010 2.010 {guard ring check: FAIL: p-tap ring has 2.010 um without a licon1 (at most 2.000 um)}}

test guard-3.2 {1.99 um without a licon1 passes} -body {
    figures licon_gap_under ptap_licon_gap_um ptap_mcon_gap_um ptap_licon_count
} -result {0 1.990 1.330 92}

test guard-3.3 {2.01 um without an mcon fails} -body {
    lassign [check_case mcon_gap_over] status output
    list $status [figure $output ptap_mcon_gap_um] [figure $output ptap_licon_gap_um] [verdict $output]
} -result {1 2.010 1.330 {guard ring check: FAIL: p-tap ring has 2.010 um without an mcon (at most 2.000 um)}}

test guard-3.4 {1.99 um without an mcon passes} -body {
    figures mcon_gap_under ptap_mcon_gap_um ptap_longest_gap_um
} -result {0 1.990 1.990}

test guard-3.5 {2.01 um without a licon1 on the n-well ring fails} -body {
    lassign [check_case nwell_licon_gap_over] status output
    list $status [figure $output nwell_licon_gap_um] [figure $output nwell_licon_count] [verdict $output]
} -result {1 2.010 19 {guard ring check: FAIL: n-well ring has 2.010 um without a licon1 (at most 2.000 um)}}

# One of the two lower corners is where the centre line starts, so one of
# these stretches runs through the line's own end.
test guard-3.6 {2.03 um without a licon1 across either lower corner fails} -body {
    lmap name {corner_gap_left corner_gap_right} {
        lassign [check_case $name] status output
        list $status [figure $output ptap_licon_gap_um]
    }
} -result {{1 2.030} {1 2.030}}

test guard-3.7 {the longest stretch is found whether it comes first or second} -body {
    list [figures gaps_long_first ptap_licon_gap_um ptap_longest_gap_um] \
        [figures gaps_long_second ptap_licon_gap_um ptap_longest_gap_um]
} -result {{0 1.950 1.950} {0 1.950 1.950}}

# GATES
test guard-4.1 {a gate outside the p-tap ring fails} -body {
    lassign [check_case gate_outside] status output
    list $status [figure $output gates_total] [figure $output ptap_gates_inside] [verdict $output]
} -result {1 5 4 {guard ring check: FAIL: p-tap ring leaves 1 of 5 gates outside its hole}}

test guard-4.2 {a gate touching the ring's inner edge counts as outside} -body {
    lassign [check_case gate_on_edge] status output
    list $status [figure $output gates_total] [figure $output ptap_gates_inside] [verdict $output]
} -result {1 6 5 {guard ring check: FAIL: p-tap ring leaves 1 of 6 gates outside its hole}}

test guard-4.3 {a PMOS gate of bias_trim outside the n-well ring fails} -body {
    lassign [check_case pmos_outside] status output
    list $status [figure $output pmos_gates_total] [figure $output nwell_gates_inside] [verdict $output]
} -result {1 3 2 {guard ring check: FAIL: n-well ring leaves 1 of 3 gates outside its hole}}

test guard-4.4 {of two p-tap loops the one holding more gates is the ring, in either order} -body {
    lmap name {extra_loop_before extra_loop_after} {
        lassign [check_case $name] status output
        list $status [figure $output ptap_gates_inside] [figure $output ptap_ring_length_um]
    }
} -result {{1 5 138.000} {1 5 138.000}}

# INPUTS
test guard-5.1 {a missing file fails} -body {
    lassign [guard_ring [file join [case_folder] no_such_layout.gds]] status output
    list $status [string match {guard ring check: FAIL: cannot read *no_such_layout.gds: no such file} [verdict $output]]
} -result {1 1}

test guard-5.2 {a file that is not GDS fails} -body {
    lassign [check_case garbled] status output
    list $status [string match {guard ring check: FAIL: cannot read *garbled.gds as a layout: *} [verdict $output]]
} -result {1 1}

test guard-5.3 {no cell of the PMOS cell's name fails} -body {
    lassign [check_case good --pmos-cell pmos_array] status output
    list $status [string match {guard ring check: FAIL: no cell pmos_array in *} [verdict $output]]
} -result {1 1}

test guard-5.4 {a missing top cell fails} -body {
    lassign [check_case good --top latch_osc_top] status output
    list $status [string match {guard ring check: FAIL: no top cell latch_osc_top in *} [verdict $output]]
} -result {1 1}

test guard-5.5 {a PMOS cell that is not placed under the top cell fails} -body {
    lassign [check_case bias_trim_unplaced] status output
    list $status [verdict $output]
} -result {1 {guard ring check: FAIL: cell bias_trim is not placed under latch_osc}}

test guard-5.6 {a layout without gates fails} -body {
    lassign [check_case no_gates] status output
    list $status [figure $output gates_total] [verdict $output]
} -result {1 0 {guard ring check: FAIL: latch_osc holds no transistor gate (poly AND diff)}}

test guard-5.7 {a PMOS cell without PMOS gates fails} -body {
    lassign [check_case no_pmos] status output
    list $status [figure $output pmos_gates_total] [verdict $output]
} -result {1 0 {guard ring check: FAIL: bias_trim holds no PMOS gate (poly AND diff AND nwell)}}

# KNOWN MISSES
# A tap strip wider than the ring that joins it from inside is taken as
# part of the ring, so the centre line runs round the strip and finds no
# contacts there. Listed in tests/misses.txt.
test guard-6.1 {a wide tap strip joined to the ring from inside is not part of the ring} -constraints listedMiss -body {
    figures tap_spur ptap_ring_length_um ptap_longest_gap_um
} -result {0 138.000 1.330}

cleanupTests
