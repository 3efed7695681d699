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

# ALLOCATION
test mismatch-3.1 {the larger share gets the larger area factor, in either order} -body {
    set one [squirl::mismatch::allocate {a 0.006 b 0.003} {a 100 b 100} {a 1 b 1} 0.001 0.005]
    set two [squirl::mismatch::allocate {b 0.003 a 0.006} {b 100 a 100} {b 1 a 1} 0.001 0.005]
    list [format %.3f [dict get $one a]] [format %.3f [dict get $one b]] \
        [format %.3f [dict get $two a]] [format %.3f [dict get $two b]]
} -result {2.250 1.125 2.250 1.125}

test mismatch-3.2 {the allocated areas meet the target} -body {
    set factors [squirl::mismatch::allocate {a 0.006 b 0.003} {a 100 b 100} {a 1 b 1} 0.001 0.005]
    format %.5f [expr {sqrt(0.006 ** 2 / [dict get $factors a] + 0.003 ** 2 / [dict get $factors b] + 0.001 ** 2)}]
} -result 0.00500

test mismatch-3.3 {a unit at the minimum width is held at its start} -body {
    squirl::mismatch::allocate {a 0.006 b 0.0005} {a 100 b 100} {a 1 b 0.42} 0.001 0.005
} -match glob -result {a 1.51* b 1.0}

test mismatch-3.4 {fixed groups past the target are an error} -body {
    squirl::mismatch::allocate {a 0.006} {a 100} {a 1} 0.006 0.005
} -returnCodes error -match glob -result {*more than the target*}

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
test mismatch-5.1 {the shares add in quadrature to the total, 8 samples} -constraints listedMiss -body {
    set result [squirl::mismatch::shares [project_design] [project_sizes] 8]
    set sum [squirl::mismatch::quadrature [dict values [dict get $result shares]]]
    set total [dict get $result total]
    puts [format "8 samples: %.3f%% with every group on, %.3f%% in quadrature" [expr {100 * $total}] [expr {100 * $sum}]]
    expr {abs($sum / $total - 1.0) < 0.25}
} -result 1

test mismatch-5.2 {the shares add in quadrature to the total, 24 samples} -body {
    set result [squirl::mismatch::shares [project_design] [project_sizes] 24]
    set sum [squirl::mismatch::quadrature [dict values [dict get $result shares]]]
    set total [dict get $result total]
    puts [format "24 samples: %.3f%% with every group on, %.3f%% in quadrature" [expr {100 * $total}] [expr {100 * $sum}]]
    expr {abs($sum / $total - 1.0) < 0.25}
} -result 1

cleanupTests
