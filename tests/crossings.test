source [file join [file dirname [file normalize [info script]]] common.tcl]

proc kit {name} {
    return [case_file [file join crossings kit r+c $name.spice]]
}

proc kit_values {name} {
    return [squirl::wiring::read_parameters [kit $name]]
}

proc rows {} {
    return [squirl::crossings::read_rows [list [file join $::repository signoff latch_osc.toml] \
        [file join $::repository signoff latch_osc.limits.toml]]]
}

# A point at ss, -40 C, 1.62 V that meets every row, with the fields given
proc point {args} {
    return [dict merge [dict create corner ss temp -40 vdd 1.62 process ss res typical cap typical \
        freq_mhz 10.0 duty_pct 50.0 idd_ua 31.0 code 18 startup_us 0.03 powerup_ok 1 release_ok 1 \
        cs_low_v -0.003 cs_high_v 0] $args]
}

proc misses {args} {
    set verdict [squirl::crossings::judge [point {*}$args] [rows]]
    return [list [dict get $verdict inside] [dict get $verdict missed] [dict get $verdict stretch_missed]]
}

proc run_copy {name} {
    set folder [file join [scratch_dir] crossings $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [case_file [file join crossings runs]] $folder
    return $folder
}

# KIT PARAMETERS
# rl1 rises by 1.2 and rm1 by 1.25 in the high file, and they fall to 0.9
# and 0.7 in the low one. The layer parameters include cp1f, which moves
# most but is poly, not a routing layer.
test crossings-1.1 {the high corner takes the largest ratio, in either order of the names} -body {
    set typical [kit_values typical]
    set high [kit_values high]
    list [squirl::wiring::worst_ratio $typical $high {rl1 rm1} high] \
        [squirl::wiring::worst_ratio $typical $high {rm1 rl1} high]
} -result {{1.25 rm1} {1.25 rm1}}

test crossings-1.2 {the low corner takes the least ratio, in either order of the names} -body {
    set typical [kit_values typical]
    set low [kit_values low]
    lassign [squirl::wiring::worst_ratio $typical $low {rl1 rm1} low] one one_name
    lassign [squirl::wiring::worst_ratio $typical $low {rm1 rl1} low] two two_name
    list [format %.4g $one] $one_name [format %.4g $two] $two_name
} -result {0.7 rm1 0.7 rm1}

test crossings-1.3 {only the layer capacitances of li1 and metal1 to metal4 are compared} -body {
    set typical [kit_values typical]
    set names [squirl::wiring::capacitance_names $typical]
    lassign [squirl::wiring::worst_ratio $typical [kit_values high] $names high] high high_name
    lassign [squirl::wiring::worst_ratio $typical [kit_values low] $names low] low low_name
    list $names [format %.4g $high] $high_name [format %.4g $low] $low_name
} -result {{cl1f cl1fsw cm2m1 cm2m1sw} 1.6 cm2m1 0.7 cm2m1}

test crossings-1.4 {a high corner just below typical and a low one just above are refused} -body {
    set typical [dict create rl1 10]
    list [catch {squirl::wiring::worst_ratio $typical [dict create rl1 9.99] {rl1} high} one] \
        [squirl::wiring::worst_ratio $typical [dict create rl1 10] {rl1} high] \
        [catch {squirl::wiring::worst_ratio $typical [dict create rl1 10.01] {rl1} low} two] \
        [string match {*high corner gives a worst ratio of 0.9990*} $one] \
        [string match {*low corner gives a worst ratio of 1.0010*} $two]
} -result {1 {1.0 rl1} 1 1 1}

test crossings-1.5 {a missing parameter, a garbled value or a missing file of layer parameters fails} -body {
    set typical [kit_values typical]
    list [catch {squirl::wiring::worst_ratio $typical [kit_values high] {rl1 rm5} high} one] \
        [catch {squirl::wiring::worst_ratio $typical [kit_values garbled] {rl1 rm1} high} two] \
        [catch {kit_values no_parameters} three] [catch {kit_values absent} four] \
        [string match {*no parameter rm5 in the typical file*} $one] \
        [string match {*rm1 of the corner file is not a positive number: 0.1.25*} $two] \
        [string match {*includes 0 files of layer parameters*} $three] [string match {*cannot read*} $four]
} -result {1 1 1 1 1 1 1 1}

# SCALED NETLIST
test crossings-2.1 {every wire resistor and capacitor is scaled, while devices and node names stay as written} -body {
    set result [squirl::wiring::scale [read_file [case_file crossings/wire.spice]] 1.25 0.7 "wiring low"]
    set text [dict get $result text]
    list [dict get $result resistors] [dict get $result capacitors] [lindex [split $text \n] 1] \
        [regexp -line {^Rw0 q__a_1_1t0 Q 1250$} $text] [regexp -line {^Rw1 q__a_1_1t1 Q 313.125$} $text] \
        [regexp -line {^Cw0 Q VSS 7e-15$} $text] [regexp -line {^Cw1 Q TRIM\[0\] 1.75e-16$} $text] \
        [regexp -line {^\+ w=0.84 l=0.15 nf=1$} $text] [regexp -all -line {^X} $text]
} -result {2 2 {* wiring low} 1 1 1 1 1 2}

test crossings-2.2 {a capacitance ratio just under one half is refused, one half is not} -body {
    set text [read_file [case_file crossings/wire.spice]]
    list [catch {squirl::wiring::scale $text 1 0.499 note} message] \
        [string match {*leaves less than half*} $message] \
        [dict get [squirl::wiring::scale $text 1 0.5 note] capacitors]
} -result {1 1 2}

test crossings-2.3 {a garbled value, an unknown element or a netlist without wiring fails} -body {
    set text [read_file [case_file crossings/wire.spice]]
    list [catch {squirl::wiring::scale [string map {{Q 1000} {Q 1k}} $text] 1 1 note} one] \
        [catch {squirl::wiring::scale [string map {{Cw1 Q TRIM} {V1 Q TRIM}} $text] 1 1 note} two] \
        [catch {squirl::wiring::scale [regsub -all -line {^R.*$} $text ""] 1 1 note} three] \
        [catch {squirl::wiring::scale [string map {.ends *} $text] 1 1 note} four] \
        [string match {*line 6 is not a wire element*} $one] [string match {*V1 Q TRIM*} $two] \
        [string match {*no wire resistors*} $three] [string match {*not one subcircuit*} $four]
} -result {1 1 1 1 1 1 1 1}

test crossings-2.4 {squirl wiring writes the scaled copy, and fails on a missing netlist} -body {
    set out [file join [scratch_dir] crossings wire_high.spice]
    file delete $out
    set kit [case_file crossings/kit/r+c]
    set said [exec tclsh [file join $::repository squirl squirl.tcl] wiring [case_file crossings/wire.spice] $out \
        --side high --resistances rl1,rm1 --typical $kit/typical.spice --corner $kit/high.spice]
    set failed [catch {exec tclsh [file join $::repository squirl squirl.tcl] wiring [case_file crossings/none.spice] \
        $out.none --side high --resistances rl1 --typical $kit/typical.spice --corner $kit/high.spice 2>@1}]
    list [string match {*resistors x1.2500 (rm1, the worst of rl1,rm1), capacitors x1.6000 (cm2m1 of 4 layer*} $said] \
        [regexp -line {^Rw0 q__a_1_1t0 Q 1250$} [read_file $out]] $failed [file exists $out.none]
} -result {1 1 1 0}

# JUDGEMENT
test crossings-3.1 {row b fails just past each limit, and 150 C is outside with only the stretch rows} -body {
    list [misses freq_mhz 10.3] [misses freq_mhz 10.3001] [misses freq_mhz 9.6999] \
        [misses temp 150 freq_mhz 10.2] [misses temp 150 freq_mhz 10.2001 duty_pct 40 powerup_ok 0]
} -result {{1 {} spread_150} {1 spread spread_150} {1 spread spread_150} {0 {} {}} {0 {} spread_150}}

test crossings-3.2 {the duty cycle, start-up gates and CS range fail just past their limits, and CS below the supply is no dead clock} -body {
    list [misses duty_pct 44.999] [misses duty_pct 45] [misses powerup_ok 0] [misses release_ok 0] \
        [misses cs_low_v -0.3001] [misses cs_low_v -0.3] [misses cs_high_v 0.3001] \
        [misses startup_us 2.001] [misses startup_us -1] [misses cs_high_v -2.9e-19]
} -result {{1 duty {}} {1 {} {}} {1 powerup {}} {1 release {}} {1 cs_low {}} {1 {} {}} {1 cs_high {}} {1 {} startup} {1 {} startup} {1 {} {}}}

test crossings-3.3 {rows a and c hold at tt and 1.8 V only} -body {
    list [misses process tt vdd 1.8 temp 27 freq_mhz 10.1001 idd_ua 50.01] \
        [misses process tt vdd 1.8 temp 125 freq_mhz 10.1001 idd_ua 50.01] \
        [misses process ss vdd 1.8 temp 27 freq_mhz 10.1001 idd_ua 50.01]
} -result {{1 {freq_tt idd_tt} {}} {1 idd_tt {}} {1 {} {}}}

test crossings-3.4 {only codes 0 and 31 are at the end of the trim} -body {
    lmap code {0 1 30 31} {squirl::crossings::at_end [point code $code]}
} -result {1 0 0 1}

test crossings-3.5 {a limits file without a row the study reads fails} -body {
    set path [file join [scratch_dir] crossings limits.toml]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [string map {{name = "cs_high"} {name = "cs_top"}} \
        [read_file [file join $::repository signoff latch_osc.toml]]]
    close $handle
    list [catch {squirl::crossings::read_rows [list $path [file join $::repository signoff latch_osc.limits.toml]]} message] \
        [string match {*no row cs_high*} $message]
} -result {1 1}

# RUN FOLDERS
test crossings-4.1 {a set's clock and start-up figures are read together, and saved and read back} -body {
    set folder [run_copy runs]
    set meta [squirl::crossings::read_meta $folder cold]
    dict set meta tool "signoff sim"
    set points [squirl::crossings::read_set [file join $folder cold]]
    set saved [file join [scratch_dir] crossings saved.txt]
    squirl::crossings::save $saved [list cold $meta $points] "signoff sim"
    set again [lindex [squirl::crossings::load $saved] 2 0]
    list [llength $points] [dict get $meta time] [dict get $meta netlist] \
        [dict get $again corner] [dict get $again temp] [dict get $again res] [dict get $again code] \
        [dict get $again cs_low_v]
} -result {1 {70 s real, 91 s user} build/reduced/latch_osc.spice ss -40.0 typical 1.5000000000e+01 -3.354015000e-03}

test crossings-4.2 {a figure printed twice or not at all, or a run at another condition, fails} -body {
    set folder [run_copy twice]
    set log [file join $folder cold spec clock ss_temp_-40.0_vdd_1.62 run.log]
    set handle [open $log a]
    puts $handle "freq_mhz = 9.0"
    close $handle
    set one [catch {squirl::crossings::read_set [file join $folder cold]} first]
    set folder [run_copy missing]
    set log [file join $folder cold spec startup ss_temp_-40.0_vdd_1.62 run.log]
    set handle [open $log w]
    puts $handle "startup_us = 2.9761250000e-02"
    close $handle
    set two [catch {squirl::crossings::read_set [file join $folder cold]} second]
    set folder [run_copy moved]
    set deck [file join $folder cold spec clock ss_temp_-40.0_vdd_1.62 run.sp]
    set handle [open $deck w]
    puts $handle "* run at ss, 1.8 V, -40 C"
    close $handle
    set three [catch {squirl::crossings::read_set [file join $folder cold]} third]
    list $one [string match {*freq_mhz printed 2 times*} $first] $two [string match {*powerup_ok printed 0 times*} $second] \
        $three [string match {*ran at 1.8 V, -40 C*} $third]
} -result {1 1 1 1 1 1}

test crossings-4.3 {a status above 1, an error in the log or a garbled saved line fails} -body {
    set folder [run_copy status]
    set handle [open [file join $folder cold.status] w]
    puts $handle 2
    close $handle
    set one [catch {squirl::crossings::read_meta $folder cold} first]
    set folder [run_copy error]
    set handle [open [file join $folder cold.log] a]
    puts $handle "clock ss temp=-40.0 vdd=1.62: run voided by an ngspice error"
    close $handle
    set two [catch {squirl::crossings::read_meta $folder cold} second]
    set saved [file join [scratch_dir] crossings garbled.txt]
    set handle [open $saved w]
    puts $handle "# set: cold\n# command: c\n# date: d\n# time: t\n# netlist: n\n# wiring: typical\n# tool: t"
    puts $handle "cold corner=ss temp=-40 vdd=1.62 process=ss res=typical cap=typical freq_mhz=ten"
    close $handle
    set three [catch {squirl::crossings::load $saved} third]
    list $one [string match {*exited with 2*} $first] $two [string match {*reports: *voided*} $second] \
        $three [string match {*has no duty_pct*} $third]
} -result {1 1 1 1 1 1}

# DOCUMENT
test crossings-5.1 {the document marks a binding miss and a code at the end of the trim, and compares each passive corner with its plain one} -body {
    set meta [dict create command c date d time t netlist n wiring typical tool "signoff sim"]
    set plain [point corner tt process tt temp 27 vdd 1.8 freq_mhz 10.31]
    set high [dict merge $plain [dict create corner tt_rc_high res high cap high]]
    set low [dict merge $plain [dict create corner tt_rc_low res low cap low idd_ua 31.5]]
    set hot [point corner fs process fs temp 150 freq_mhz 10.4 code 31]
    set text [squirl::crossings::document [list passive $meta [list $plain $high $low] skew $meta [list $hot]] [rows] source]
    list [regexp -line {^\| passive \| tt \| 27 \| 1.8 \| inside \| 10.3100 .* \| \*\*freq_tt\*\*, \*\*spread\*\*, spread_150 \(stretch\) \|$} $text] \
        [regexp -line {^- tt_rc_high \(res high, cap high\) against tt: every figure equal to every printed digit.$} $text] \
        [regexp -line {^- tt_rc_low \(res low, cap low\) against tt: idd_ua 31.0 to 31.5.$} $text] \
        [regexp {Even so, some figures move} $text] \
        [regexp -line {^\| skew \| fs \| 150 \| 1.62 \| outside \| .* \| spread_150 \(stretch\), code at the end of the trim \|$} $text] \
        [regexp -line {^Outside the specification's ranges.*: skew, fs, 150 C, 1.62 V.$} $text] \
        [regexp -line {^- skew, fs, 150 C, 1.62 V: code 31, 10.4000 MHz.$} $text] \
        [regexp -line {^- passive, tt, 27 C, 1.8 V: code} $text]
} -result {1 1 1 1 1 1 1 0}

test crossings-5.2 {a study without a passive corner is refused} -body {
    set meta [dict create command c date d time t netlist n wiring typical tool "signoff sim"]
    list [catch {squirl::crossings::document [list cold $meta [list [point]]] [rows] source} message] \
        [string match {*no set runs a passive corner*} $message]
} -result {1 1}

cleanupTests
