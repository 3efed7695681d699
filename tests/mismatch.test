source [file join [file dirname [info script]] common.tcl]

proc project_sizes {} {
    return [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
}

proc project_design {} {
    return [squirl::size::with_code [squirl::size::read_design \
        [file join $::repository design latch_osc.design.tcl]] [project_sizes]]
}

# DEVICES AND OFFSETS
test mismatch-1.1 {the groups' devices are found with their sizes} -body {
    set devices [squirl::mismatch::devices [read_file [case_file osc_core_part.spice]] {reference pmos_diode}]
    list [lmap device [dict get $devices reference] {dict get $device instance}] \
        [dict get [lindex [dict get $devices pmos_diode] 0] w] [dict get [lindex [dict get $devices pmos_diode] 0] type]
} -result {{MNR MN1 MN2} 12.5 pfet}

test mismatch-1.2 {a group whose device is missing is an error} -body {
    squirl::mismatch::devices [read_file [case_file osc_core_part.spice]] {switches}
} -returnCodes error -match glob -result {*instance MLA of osc_core not found*}

test mismatch-1.3 {the kit's threshold sigma, pfet without and nfet with its geometry factor} -body {
    list [format %.4e [squirl::mismatch::sigma_vt {type pfet w 4 l 4 mult 1}]] \
        [format %.4e [squirl::mismatch::sigma_vt {type nfet w 7 l 8 mult 1}]]
} -result {1.4640e-03 4.4846e-04}

test mismatch-1.4 {each offset is a source in series with its gate} -body {
    set text [read_file [case_file osc_core_part.spice]]
    set devices [squirl::mismatch::devices $text {pmos_diode}]
    set text [squirl::mismatch::insert_offsets $text $devices]
    list [regexp {\nVmm_bias_trim_mpc mm_bias_trim_mpc_gate PC DC \{-mm_bias_trim_mpc\}\nXMPC PC mm_bias_trim_mpc_gate VDD VDD } $text]
} -result 1

test mismatch-1.5 {the draws repeat with the seed} -body {
    set devices [squirl::mismatch::devices [read_file [case_file osc_core_part.spice]] {reference}]
    expr {[squirl::mismatch::draws $devices 3 130] eq [squirl::mismatch::draws $devices 3 130]
        && [squirl::mismatch::draws $devices 3 130] ne [squirl::mismatch::draws $devices 3 131]}
} -result 1

# STATISTICS
test mismatch-2.1 {sigma over the mean} -body {
    format %.4f [squirl::mismatch::relative_sigma {9.9 10.0 10.1}]
} -result 0.0100

test mismatch-2.2 {one sample is an error} -body {
    squirl::mismatch::relative_sigma {10.0}
} -returnCodes error -match glob -result {*two or more samples*}

test mismatch-2.3 {a garbled frequency is an error} -body {
    squirl::mismatch::relative_sigma {10.0 ten}
} -returnCodes error -match glob -result {*not a frequency: ten*}

# MIRROR SEARCH
proc start_units {} {
    return [dict create \
        nmirror {w 1 l 12.5 units {MNR 4 MN1 12 MN2 9}} \
        pmirror {w 0.42 l 10.5 units {MPC 118 MC0 104 ML0 1 ML1 2 ML2 4 ML3 8 ML4 16}} \
        pullup {w 4.2 l 2.1 units {MPD 3 MPA 3 MPB 3}}]
}

proc ranges {} {
    return {nmirror {2 20} pmirror {4 20} pullup {0.5 4}}
}

proc finger_table {} {
    return [squirl::area::table]
}

# Every combination of two groups' candidates, for the least area at the
# target and the least sigma within the bound.
proc brute_force {shares ranges fixed target bound} {
    lassign [dict keys $shares] one two
    set first [squirl::mismatch::candidates [finger_table] $one [dict get [start_units] $one] \
        [dict get $shares $one] [dict get $ranges $one]]
    set second [squirl::mismatch::candidates [finger_table] $two [dict get [start_units] $two] \
        [dict get $shares $two] [dict get $ranges $two]]
    set least_area {}
    set least_sigma {}
    foreach a $first {
        foreach b $second {
            set area [expr {[lindex $a 0] + [lindex $b 0]}]
            set sigma [expr {sqrt([lindex $a 1] + [lindex $b 1] + $fixed * $fixed)}]
            if {$sigma <= $target && ($least_area eq {} || $area < $least_area)} {
                set least_area $area
            }
            if {$area <= $bound && ($least_sigma eq {} || $sigma < $least_sigma)} {
                set least_sigma $sigma
            }
        }
    }
    return [list [format %.3f $least_area] [format %.6f $least_sigma]]
}

proc found {result} {
    return [list [format %.3f [lindex [dict get $result at_target] 0]] \
        [format %.6f [lindex [dict get $result within_bound] 1]]]
}

test mismatch-3.1 {a group at the least width keeps it, another keeps its W/L} -body {
    set table [finger_table]
    set narrow [squirl::mismatch::candidates $table pmirror [dict get [start_units] pmirror] 0.003 {4 20}]
    set wide [squirl::mismatch::candidates $table nmirror [dict get [start_units] nmirror] 0.003 {2 20}]
    list [llength $narrow] [lsort -unique [lmap point $narrow {lindex [dict get [lindex $point 2] pmirror] 0}]] \
        [lmap point $wide {dict get [lindex $point 2] nmirror}]
} -result {321 0.42 {{0.42 5.25} {0.5 6.25} {0.6 7.5} {0.73 9.15} {0.84 10.5} {1 12.5} {1.2 15} {1.4 17.5}}}

test mismatch-3.2 {a share scales as 1/L from its start unit} -body {
    set points [squirl::mismatch::candidates [finger_table] pmirror [dict get [start_units] pmirror] 0.003 {5.25 5.25}]
    format %.4f [expr {100 * sqrt([lindex $points 0 1])}]
} -result 0.6000

test mismatch-3.3 {the search finds what every combination gives} -body {
    set shares {nmirror 0.004 pmirror 0.003}
    set ranges {nmirror {2 20} pmirror {4 6}}
    set result [squirl::mismatch::search [finger_table] [start_units] $shares $ranges 0.002 0.0065 1800]
    expr {[found $result] eq [brute_force $shares $ranges 0.002 0.0065 1800]}
} -result 1

test mismatch-3.4 {unequal shares give the same units in either order} -body {
    set one [squirl::mismatch::search [finger_table] [start_units] {nmirror 0.006 pmirror 0.002} [ranges] 0.002 0.006 1500]
    set two [squirl::mismatch::search [finger_table] [start_units] {pmirror 0.002 nmirror 0.006} [ranges] 0.002 0.006 1500]
    set three [squirl::mismatch::search [finger_table] [start_units] {pmirror 0.006 nmirror 0.002} [ranges] 0.002 0.006 1500]
    list [expr {[found $one] eq [found $two]}] \
        [expr {[dict get [lindex [dict get $one at_target] 2] nmirror] eq [dict get [lindex [dict get $two at_target] 2] nmirror]}] \
        [expr {[lindex [dict get [lindex [dict get $one at_target] 2] nmirror] 1] > [lindex [dict get [lindex [dict get $three at_target] 2] nmirror] 1]}]
} -result {1 1 1}

test mismatch-3.5 {a bound at the least area meets the target, one just under it does not} -body {
    set shares {nmirror 0.004 pmirror 0.003 pullup 0.002}
    set free [squirl::mismatch::search [finger_table] [start_units] $shares [ranges] 0.002 0.006 1e6]
    set least [lindex [dict get $free at_target] 0]
    set at [squirl::mismatch::search [finger_table] [start_units] $shares [ranges] 0.002 0.006 $least]
    set under [squirl::mismatch::search [finger_table] [start_units] $shares [ranges] 0.002 0.006 [expr {$least - 0.1}]]
    list [dict get $free met] [dict get $at met] [dict get $under met] \
        [expr {[lindex [dict get $under within_bound] 1] > 0.006}] [expr {[lindex [dict get $under at_target] 0] == $least}]
} -result {1 1 0 1 1}

test mismatch-3.6 {a target at the least sigma is met, one just under it is not} -body {
    set shares {nmirror 0.004 pmirror 0.003}
    set free [squirl::mismatch::search [finger_table] [start_units] $shares [ranges] 0.002 0.0 1e6]
    set floor [lindex [dict get $free within_bound] 1]
    set at [squirl::mismatch::search [finger_table] [start_units] $shares [ranges] 0.002 $floor 1e6]
    set under [squirl::mismatch::search [finger_table] [start_units] $shares [ranges] 0.002 [expr {$floor * 0.999}] 1e6]
    list [dict get $free met] [dict get $at met] [dict get $under met] [dict get $under at_target]
} -result {0 1 0 {}}

test mismatch-3.7 {fixed groups past the target leave no sizing} -body {
    set result [squirl::mismatch::search [finger_table] [start_units] {nmirror 0.001} [ranges] 0.007 0.006 1e6]
    list [dict get $result met] [dict get $result at_target]
} -result {0 {}}

test mismatch-3.8 {a range of L with no unit at the start's W/L is an error} -body {
    squirl::mismatch::candidates [finger_table] nmirror [dict get [start_units] nmirror] 0.003 {2 3}
} -returnCodes error -match glob -result {*no nmirror unit at the W/L of W 1 L 12.5 has L within 2 to 3 um*}

# The plan from given shares, with no simulation.
proc given_before {} {
    return {shares {reference 0.0046 pmos_diode 0.0023 charging 0.0023 pullups 0.0023
        comparators 0.0019 capacitors 0.0007 switches 0.0006}}
}

test mismatch-3.9 {no sizing within the bound is said plainly, with both figures} -body {
    set design [project_design]
    dict set design mirror_area_max 750
    set sizes [project_sizes]
    dict for {group unit} [dict get $design mirror_start] {
        dict set sizes $group w [dict get $unit w]
        dict set sizes $group l [dict get $unit l]
    }
    set channel [file tempfile path]
    set result [squirl::mismatch::plan_mirrors $design $sizes [given_before] $channel]
    seek $channel 0
    set text [read $channel]
    close $channel
    file delete $path
    list [dict get $result met] [dict exists $result sizes] \
        [regexp {least drawn area at the target: \d+\.\d um2 at 0\.\d+%} $text] \
        [regexp {least sigma within the bound: none\nleast drawn area of any sizing: \d+\.\d um2 at \d\.\d+%} $text] \
        [regexp {no mirror sizing meets both the sigma target of 0\.600% and the area bound of 750 um2} $text]
} -result {0 0 1 1 1}

test mismatch-3.10 {a bound that holds the least area gives the sizes of that point} -body {
    set design [project_design]
    dict set design mirror_area_max 1e6
    set sizes [project_sizes]
    dict for {group unit} [dict get $design mirror_start] {
        dict set sizes $group w [dict get $unit w]
        dict set sizes $group l [dict get $unit l]
    }
    set channel [open /dev/null w]
    set result [squirl::mismatch::plan_mirrors $design $sizes [given_before] $channel]
    close $channel
    set chosen [lindex [dict get $result at_target] 2]
    list [dict get $result met] \
        [expr {[dict get $result sizes pmirror w] == [lindex [dict get $chosen pmirror] 0]
            && [dict get $result sizes pmirror l] == [lindex [dict get $chosen pmirror] 1]}] \
        [format %.1f [squirl::area::mirror_area [finger_table] [dict get $result sizes]]] \
        [format %.1f [lindex [dict get $result at_target] 0]]
} -match regexp -result {1 1 (\d+\.\d) \1}

# AGAINST A HAND CALCULATION
# The PMOS diode MPC alone: its threshold offset moves every charging
# unit's current by gm/Id times the offset, and the frequency by the ramp's
# share of the half period (about 0.86, with t_d near 3.4 ns of 25 ns).
# Pelgrom with the kit's constant for pfet_01v8, 5.856 mV um.
test mismatch-4.1 {the PMOS diode's share agrees with Pelgrom within 35%} -body {
    set sizes [project_sizes]
    set entry [dict get $sizes pmirror]
    set area [expr {[dict get $entry w] * [dict get $entry l] * [dict get $entry units MPC]}]
    set sigma_vt [expr {5.856e-3 / sqrt($area)}]
    set text [squirl::schematic::resize_netlist [squirl::sweep::netlist_text] $sizes]
    set deck [join [list "gm over Id of the PMOS diode" [squirl::sweep::models tt] $text \
        "XB VDD 0 IREF PBIAS CS T4 T3 T2 T1 T0 bias_trim" "VSUPPLY VDD 0 DC 1.8" "IREF VDD IREF DC 2e-6" \
        "VCS CS 0 DC 0.9" {*}[squirl::sweep::trim_sources [dict get $sizes trim code] 1.8] .control op \
        "let gm = @m.xb.xmpc.msky130_fd_pr__pfet_01v8\[gm\]" "let id = @m.xb.xmpc.msky130_fd_pr__pfet_01v8\[id\]" \
        "print gm id" .endc .end] \n]
    set op [squirl::spice::run $deck -dir [scratch_dir] -expect {gm id}]
    set hand [expr {0.86 * abs([dict get $op gm] / [dict get $op id]) * $sigma_vt}]
    set result [squirl::mismatch::shares [project_design] $sizes 16 -groups pmos_diode]
    set share [dict get $result shares pmos_diode]
    puts [format "PMOS diode: %.3f%% from Pelgrom, %.3f%% from 16 samples" [expr {100 * $hand}] [expr {100 * $share}]]
    expr {$share > 0.65 * $hand && $share < 1.35 * $hand}
} -result 1

# QUADRATURE
# The same draws serve every run, so the shares differ from the sigma with
# every group on only by the samples' cross terms, which shrink as one over
# the square root of the count. The 8-sample case misses (0.32% against
# 0.51% in quadrature) and is listed in tests/misses.txt.
# Left to make test-long, not run by CI: CI must end within 60 minutes
# on 2 cores, and this check costs several CPU-minutes.
test mismatch-5.1 {the shares add in quadrature to the total, 8 samples} -constraints {listedMiss longRun} -body {
    set result [squirl::mismatch::shares [project_design] [project_sizes] 8]
    set sum [squirl::mismatch::quadrature [dict values [dict get $result shares]]]
    set total [dict get $result total]
    puts [format "8 samples: %.3f%% with every group on, %.3f%% in quadrature" [expr {100 * $total}] [expr {100 * $sum}]]
    expr {abs($sum / $total - 1.0) < 0.25}
} -result 1

# Left to make test-long, not run by CI: CI must end within 60 minutes
# on 2 cores, and this check costs several CPU-minutes.
test mismatch-5.2 {the shares add in quadrature to the total, 24 samples} -constraints longRun -body {
    set result [squirl::mismatch::shares [project_design] [project_sizes] 24]
    set sum [squirl::mismatch::quadrature [dict values [dict get $result shares]]]
    set total [dict get $result total]
    puts [format "24 samples: %.3f%% with every group on, %.3f%% in quadrature" [expr {100 * $total}] [expr {100 * $sum}]]
    expr {abs($sum / $total - 1.0) < 0.25}
} -result 1

cleanupTests
