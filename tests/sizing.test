source [file join [file dirname [info script]] common.tcl]

proc good_sizes {} {
    return [squirl::schematic::read_sizes [case_file sizes_good.tcl]]
}

# SIZES FILE
test sizing-1.1 {a sizes file is read into its groups} -body {
    set sizes [good_sizes]
    list [dict get $sizes comparator w] [dict get $sizes capacitor l]
} -result {1.15 1.4}

test sizing-1.2 {a missing sizes file is an error} -body {
    squirl::schematic::read_sizes [case_file no_such_sizes.tcl]
} -returnCodes error -match glob -result {*cannot read*}

test sizing-1.3 {a garbled sizes file is an error} -body {
    squirl::schematic::read_sizes [case_file sizes_garbled.tcl]
} -returnCodes error -match glob -result {*does not parse*}

test sizing-1.4 {a group without L is an error} -body {
    squirl::schematic::read_sizes [case_file sizes_no_length.tcl]
} -returnCodes error -match glob -result {*sizes(comparator)*has no l*}

test sizing-1.5 {a width that is not a number is an error} -body {
    squirl::schematic::read_sizes [case_file sizes_text_width.tcl]
} -returnCodes error -match glob -result {*not a positive number: wide*}

test sizing-1.6 {a missing group is an error} -body {
    squirl::schematic::read_sizes [case_file sizes_no_capacitor.tcl]
} -returnCodes error -match glob -result {*no sizes(capacitor)*}

test sizing-1.7 {written sizes read back the same} -body {
    file mkdir [scratch_dir]
    set path [file join [scratch_dir] sizes_written.tcl]
    squirl::schematic::write_sizes $path [good_sizes]
    expr {[squirl::schematic::read_sizes $path] eq [good_sizes]}
} -result 1

test sizing-1.8 {the project's sizes file reads} -body {
    dict keys [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
} -result {trim comparator capacitor nmirror pmirror pullup}

# DESIGN FILE
test sizing-2.1 {the project's design file reads} -body {
    dict get [squirl::size::read_design [file join $::repository design latch_osc.design.tcl]] frequency_mhz
} -result 10.0

test sizing-2.2 {a design file without the mirror units is an error} -body {
    regsub -line {^set design\(units\) .*$} [read_file [file join $::repository design latch_osc.design.tcl]] {} text
    file mkdir [scratch_dir]
    set path [file join [scratch_dir] design_no_units.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    squirl::size::read_design $path
} -returnCodes error -match glob -result {*no design(units)*}

# NETLIST AND SCHEMATIC
test sizing-3.1 {sizes are written into the named netlist instances} -body {
    set text [squirl::schematic::resize_netlist [read_file [case_file osc_core_part.spice]] [good_sizes]]
    list [regexp {XM4 B AN VSS VSS \S+ L=1 W=1.15 nf=2 } $text] \
        [regexp {XCB3 \S+ \S+ \S+ \S+ \S+ L=1.4 W=1.71 nf=1 } $text] \
        [regexp {XMLB \S+ \S+ \S+ \S+ \S+ L=0.15 W=0.42 nf=1 } $text]
} -result {1 1 1}

test sizing-3.1b {a unit group gives each instance its count of unit fingers} -body {
    set sizes [good_sizes]
    dict set sizes pmirror {w 0.42 l 8 units {MPC 78 MC0 66 ML0 1 ML1 2 ML2 4 ML3 8 ML4 16}}
    set text [squirl::schematic::resize_netlist [read_file [case_file osc_core_part.spice]] $sizes]
    list [regexp {XMC0 CS PC VDD VDD \S+ L=8 W=27.72 nf=66 } $text] [regexp {XML4 CS PC S4 VDD \S+ L=8 W=6.72 nf=16 } $text]
} -result {1 1}

test sizing-1.9 {a unit group without a count for one instance is an error} -body {
    squirl::schematic::check_group pmirror {w 0.42 l 8 units {MPC 78 MC0 66 ML0 1 ML1 2 ML2 4 ML3 8}} here
} -returnCodes error -match glob -result {*no units for ML4*}

test sizing-1.10 {a unit count that is not whole is an error} -body {
    squirl::schematic::check_group nmirror {w 1 l 4 units {MNR 4 MN1 4 MN2 1.5}} here
} -returnCodes error -match glob -result {*units of MN2*not a whole number: 1.5*}

test sizing-3.2 {the typical code is written into the fixed-code bench} -body {
    set text "C {x}\nlet run_code = 14\nprint freq_mhz"
    set new [squirl::schematic::apply_code $text 9 here]
    list [regexp -line {^let run_code = 9$} $new] [expr {[squirl::schematic::apply_code $new 9 here] eq $new}]
} -result {1 1}

test sizing-3.2b {a bench without its code line, or with two, is an error} -body {
    list [catch {squirl::schematic::apply_code "print freq_mhz" 9 here} one] \
        [catch {squirl::schematic::apply_code "let run_code = 1\nlet run_code = 2" 9 here} two] \
        [string match {*no single line*} $one] [string match {*no single line*} $two]
} -result {1 1 1 1}

test sizing-3.2c {the committed fixed-code bench carries the committed code} -body {
    set text [read_file [file join $::repository xschem tb_fixed.sch]]
    set sizes [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
    expr {[squirl::schematic::apply_code $text [dict get $sizes trim code] tb_fixed] eq $text}
} -result 1

test sizing-3.3 {a netlist without one of the instances is an error} -body {
    regsub -line {^XM4 .*$} [read_file [case_file osc_core_part.spice]] {} text
    squirl::schematic::resize_netlist $text [good_sizes]
} -returnCodes error -match glob -result {*instance M4 of osc_core not found*}

test sizing-3.4 {sizes are written into the schematic instances} -body {
    set text [squirl::schematic::apply_text [read_file [case_file osc_core_part.sch]] osc_core [good_sizes]]
    list [regexp {name=M1 W=1.15 L=1 nf=2 } $text] [regexp {name=CA4 W=1.71 L=1.4 nf=1 } $text] \
        [regexp {name=MLB W=0.42 L=0.15 nf=1 } $text]
} -result {1 1 1}

test sizing-3.5 {a schematic without one of the instances is an error} -body {
    regsub -line {^.*name=CB2 .*$} [read_file [case_file osc_core_part.sch]] {} text
    squirl::schematic::apply_text $text osc_core [good_sizes]
} -returnCodes error -match glob -result {*instance CB2 not found*}

test sizing-3.6 {an instance drawn twice is an error} -body {
    set text [read_file [case_file osc_core_part.sch]]
    regexp -line {^.*name=M1 .*$} $text line
    squirl::schematic::apply_text "$text\n$line" osc_core [good_sizes]
} -returnCodes error -match glob -result {*M1 appears twice*}

test sizing-3.7 {the committed schematic carries the committed sizes} -body {
    set text [read_file [file join $::repository xschem osc_core.sch]]
    set sizes [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
    expr {[squirl::schematic::apply_text $text osc_core $sizes] eq $text}
} -result 1

# DUMMIES
proc attributes {text name} {
    if {![regexp "name=$name W=(\\S+) L=(\\S+) nf=(\\S+) " $text -> width length fingers]} {
        error "no $name in the text"
    }
    return [list $width $length $fingers]
}

proc bias_trim_text {} {
    return [read_file [file join $::repository xschem bias_trim.sch]]
}

test sizing-3.8 {the dummies take their group's unit and as many fingers as the array plan, at two units} -body {
    set result {}
    foreach {pwidth nlength} {0.5 4 0.61 5.5} {
        set sizes [good_sizes]
        dict set sizes pmirror w $pwidth
        dict set sizes nmirror l $nlength
        set counts [squirl::schematic::dummy_counts $sizes]
        set text [squirl::schematic::apply_text [bias_trim_text] bias_trim $sizes]
        lassign [attributes $text MDP] width length fingers
        lassign [attributes $text MDN] nwidth nlength_written nfingers
        lappend result [expr {$fingers == [dict get $counts MDP] && $fingers % 2 == 0}] \
            [expr {abs($width - $pwidth * $fingers) < 1e-9}] $length \
            [expr {$nfingers == [dict get $counts MDN] && abs($nwidth - $nfingers) < 1e-9}] $nlength_written
    }
    set result
} -result {1 1 4 1 4 1 1 4 1 5.5}

test sizing-3.1c {the dummies of the netlist are resized with their group} -body {
    set sizes [good_sizes]
    set counts [squirl::schematic::dummy_counts $sizes]
    set text [squirl::schematic::resize_netlist [read_file [case_file osc_core_part.spice]] $sizes]
    list [regexp "XMDP VDD VDD VDD VDD \\S+ L=4 W=[squirl::schematic::width_of [dict get $counts MDP] 0.5] nf=[dict get $counts MDP] " $text] \
        [regexp "XMDN VSS VSS VSS VSS \\S+ L=4 W=[dict get $counts MDN] nf=[dict get $counts MDN] " $text]
} -result {1 1}

test sizing-3.9 {a bias_trim schematic without a dummy, or with a dummy twice, is an error} -body {
    regsub -line {^.*name=MDP .*$} [bias_trim_text] {} without
    regexp -line {^.*name=MDN .*$} [bias_trim_text] line
    list [catch {squirl::schematic::apply_text $without bias_trim [good_sizes]} one] \
        [string match {*instance MDP not found*} $one] \
        [catch {squirl::schematic::apply_text "[bias_trim_text]\n$line" bias_trim [good_sizes]} two] \
        [string match {*MDN appears twice*} $two]
} -result {1 1 1 1}

test sizing-3.10 {a dummy without its finger count is an error} -body {
    regsub {(name=MDP W=\S+ L=\S+) nf=\S+ } [bias_trim_text] {\1 } text
    squirl::schematic::apply_text $text bias_trim [good_sizes]
} -returnCodes error -match glob -result {*MDP of bias_trim has no nf*}

test sizing-3.11 {the committed bias_trim schematic carries the committed sizes and dummies} -body {
    set sizes [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
    expr {[squirl::schematic::apply_text [bias_trim_text] bias_trim $sizes] eq [bias_trim_text]}
} -result 1

test sizing-3.12 {the legs may take as many units as the base device, not one more} -body {
    set sizes [good_sizes]
    dict set sizes pmirror units MC0 31
    set fits [dict size [squirl::schematic::dummy_counts $sizes]]
    dict set sizes pmirror units MC0 30
    list $fits [catch {squirl::schematic::dummy_counts $sizes} message] \
        [string match {*no array plan*MC0 has fewer units than the legs*} $message]
} -result {2 1 1}

test sizing-3.13 {units without a leg have no array plan} -body {
    set sizes [good_sizes]
    dict set sizes pmirror units [dict remove [dict get $sizes pmirror units] ML3]
    squirl::schematic::dummy_counts $sizes
} -returnCodes error -match glob -result {*no array plan*}

# Every unit of every device once, a row per dummy pair, for the committed
# sizes and for a sizing with fewer and odd units.
test sizing-3.14 {the array plan places every unit finger once} -body {
    set committed [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
    set other [good_sizes]
    dict set other pmirror units {MPC 41 MC0 97 ML0 1 ML1 2 ML2 4 ML3 8 ML4 16}
    dict set other nmirror units {MNR 3 MN1 9 MN2 5}
    set result {}
    foreach sizes [list $committed $other] {
        set plan [::bias_plan::plan $sizes]
        set counts [dict create]
        foreach array {pmos nmos} {
            foreach row [dict get $plan $array positions] {
                foreach finger $row {
                    if {$finger ne {}} {dict incr counts [lindex $finger 0]}
                }
            }
        }
        set wanted [dict merge [dict get $sizes pmirror units] [dict get $sizes nmirror units]]
        set same 1
        dict for {device count} $wanted {
            if {![dict exists $counts $device] || [dict get $counts $device] != $count} {set same 0}
        }
        lappend result $same [expr {[dict size $counts] == [dict size $wanted]}] \
            [expr {[dict get [::bias_plan::dummies $sizes] MDP] == 2 * [dict get $plan pmos rows]}]
    }
    set result
} -result {1 1 1 1 1 1}

test sizing-3.2d {the committed search start carries the committed code and step} -body {
    set sizes [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
    expr {[read_file [file join $::repository xschem spice search_start.spice]] eq \
        "[squirl::schematic::search_start_text $sizes]\n"}
} -result 1

test sizing-3.2e {a trim plan without a step, or with a step that is not positive, is an error} -body {
    list [catch {squirl::schematic::check_trim {base 100 unit_na 20 code 10} here} one] \
        [string match {*no number slope_mhz*} $one] \
        [catch {squirl::schematic::check_trim {base 100 unit_na 20 code 10 slope_mhz -0.07} here} two] \
        [string match {*not a positive step*} $two]
} -result {1 1 1 1}

# ZERO CROSSING
# Slopes of -20 to +30 between 2 and 4 (box 40 and 30) and +30 to -10
# between 4 and 8 (box 30 and 90), at 2.639 and 6.727 on a log scale: the
# first crossing has the smaller box.
test sizing-4.6 {of two crossings the one with the least box is taken, in either order} -body {
    set one [squirl::size::least_box_crossing {2 4 8} {-20 30 -10} {40 30 90}]
    set two [squirl::size::least_box_crossing {8 4 2} {-10 30 -20} {90 30 40}]
    list [format %.3f [dict get $one size]] [format %.3f [dict get $two size]] [format %.1f [dict get $one box]]
} -result {2.639 2.639 36.0}

test sizing-4.7 {the crossing with the least box is taken when it comes second} -body {
    set one [squirl::size::least_box_crossing {2 4 8} {-20 30 -10} {90 30 40}]
    set two [squirl::size::least_box_crossing {8 4 2} {-10 30 -20} {40 30 90}]
    list [format %.3f [dict get $one size]] [format %.3f [dict get $two size]]
} -result {6.727 6.727}

test sizing-4.8 {without a sign change the least slope is taken, and a missing box is an error} -body {
    list [squirl::size::least_box_crossing {2 4 8} {20 10 30} {40 30 90}] \
        [catch {squirl::size::least_box_crossing {2 4 8} {20 10 30} {40 30}}]
} -result {{size 4 found 0} 1}

test sizing-4.1 {a sign change is found on a log scale} -body {
    format %.4f [dict get [squirl::size::zero_crossing {1 4} {10 -10}] size]
} -result 2.0000

test sizing-4.2 {the points may come in either order} -body {
    list [format %.3f [dict get [squirl::size::zero_crossing {1 2 4} {30 10 -30}] size]] \
        [format %.3f [dict get [squirl::size::zero_crossing {4 2 1} {-30 10 30}] size]]
} -result {2.378 2.378}

test sizing-4.3 {without a sign change the least magnitude is taken, in either order} -body {
    list [squirl::size::zero_crossing {1 2 4} {60 20 90}] [squirl::size::zero_crossing {4 2 1} {90 20 60}] \
        [squirl::size::zero_crossing {1 2 4} {-60 -90 -20}]
} -result {{size 2 found 0} {size 2 found 0} {size 4 found 0}}

test sizing-4.4 {a garbled point is an error} -body {
    squirl::size::zero_crossing {1 two} {10 -10}
} -returnCodes error -match glob -result {*unusable point*}

test sizing-4.5 {one point is an error} -body {
    squirl::size::zero_crossing {1} {10}
} -returnCodes error -match glob -result {*two or more points*}

# TEMPERATURE COEFFICIENT
test sizing-5.1 {the box takes the widest pair, in any order} -body {
    list [format %.1f [squirl::size::box_ppm {-40 27 125} {10.1 10.0 9.9}]] \
        [format %.1f [squirl::size::box_ppm {-40 27 125} {9.9 10.0 10.1}]] \
        [format %.1f [squirl::size::box_ppm {-40 27 125} {10.0 9.9 10.1}]]
} -result {121.2 121.2 122.4}

test sizing-5.2 {the slope keeps its sign} -body {
    list [format %.1f [squirl::size::slope_ppm {-40 27 125} {10.1 10.0 9.9}]] \
        [format %.1f [squirl::size::slope_ppm {-40 27 125} {9.9 10.0 10.1}]]
} -result {-121.2 121.2}

# MODEL
test sizing-6.1 {the half period is C V / I plus the delay} -body {
    format %.4e [squirl::size::half_period 60e-15 0.8 2e-6 3e-9]
} -result 2.7000e-08

test sizing-6.2 {the output runs at a quarter of the half period's rate} -body {
    format %.3f [squirl::size::frequency_mhz 25e-9]
} -result 10.000

test sizing-6.3 {interpolation inside and past the ends} -body {
    list [format %.3f [squirl::size::interpolate {0.8 0.9 1.0} {2.0 1.9 1.7} 0.95]] \
        [format %.3f [squirl::size::interpolate {0.8 0.9 1.0} {2.0 1.9 1.7} 0.7]]
} -result {1.800 2.100}

test sizing-6.4 {a comparison device below the minimum width grows L} -body {
    list [squirl::size::aspect_entry 2 1] [squirl::size::aspect_entry 0.5 1]
} -result {{w 2 l 1 nf 2} {w 1 l 2 nf 2}}

# BEST CODE
proc falling_view {} {
    set view [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set view freq_1_$code [expr {10.5 - 0.05 * $code}]
    }
    return $view
}

test sizing-7.1 {the best code is the one nearest the target} -body {
    squirl::predict::best_code [falling_view] 10.0
} -result 10

test sizing-7.2 {the best code is found whichever way the frequency runs} -body {
    set view [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set view freq_1_$code [expr {9.5 + 0.05 * $code}]
    }
    squirl::predict::best_code $view 10.0
} -result 10

test sizing-7.3 {a code without a frequency is an error} -body {
    squirl::predict::best_code [dict remove [falling_view] freq_1_17] 10.0
} -returnCodes error -match glob -result {*no frequency at code 17*}

# PREDICTION AGAINST SIMULATION
test sizing-8.1 {a prediction within 10% agrees, just inside each side} -body {
    list [squirl::predict::agrees 10.999 10.0] [squirl::predict::agrees 9.001 10.0]
} -result {1 1}

test sizing-8.2 {a prediction just past 10% on either side does not agree} -body {
    list [squirl::predict::agrees 11.001 10.0] [squirl::predict::agrees 8.999 10.0]
} -result {0 0}

test sizing-8.3 {a missing simulated value is an error} -body {
    squirl::predict::agrees 10.0 0
} -returnCodes error -match glob -result {*no simulated value*}

test sizing-8.4 {a garbled value is an error} -body {
    squirl::predict::agrees 10.0 ten
} -returnCodes error -match glob -result {*not a number: ten*}

test sizing-8.4b {the predicted code agrees one code either side of the searched one, not two} -body {
    list [squirl::predict::codes_agree 14 13] [squirl::predict::codes_agree 13 14] \
        [squirl::predict::codes_agree 14 12] [squirl::predict::codes_agree 12 14] \
        [squirl::predict::codes_agree 0 -1]
} -result {1 1 0 0 0}

test sizing-8.4c {a garbled code is an error} -body {
    squirl::predict::codes_agree 14 13.5
} -returnCodes error -match glob -result {*not a code: 13.5*}

test sizing-8.5 {the bench deck runs one fixed code in place of its search} -body {
    set deck [squirl::predict::bench_deck "title\n.param code=16\n.control\nop\nlet search = 1\n.endc\n.end\n" 31]
    list [regexp {let run_code = 31\n} $deck] [regexp {search} $deck] [regexp {clock_run\.spice} $deck] \
        [regexp {^title\n\.param code=16\n\.control\n} $deck] [regexp {\.endc\n\.end\n$} $deck]
} -result {1 0 1 1 1}

test sizing-8.6 {a bench without a control block is an error} -body {
    squirl::predict::bench_deck "title\n.param vdd=1.8\n" 31
} -returnCodes error -match glob -result {*no control block*}

# PARALLEL RUNS
test sizing-9.1 {parallel runs keep the order of the jobs} -body {
    set deck [read_file [case_file figures.spice]]
    regsub {gain = 2.5} $deck {gain = 4} other
    set results [squirl::spice::run_many [list [dict create deck $other expect gain] \
        [dict create deck $deck expect gain]] -dir [scratch_dir] -workers 2]
    lmap figures $results {expr {[dict get $figures gain]}}
} -result {4.0 2.5}

test sizing-9.2 {a failing run among parallel runs is an error} -body {
    squirl::spice::run_many [list [dict create deck [read_file [case_file figures.spice]]] \
        [dict create deck [read_file [case_file garbled.spice]]]] -dir [scratch_dir] -workers 2
} -returnCodes error -match glob -result {*unparsed value*}

test sizing-9.3 {a missing ngspice is an error for parallel runs} -body {
    squirl::spice::run_many [list [dict create deck [read_file [case_file figures.spice]]]] \
        -dir [scratch_dir] -ngspice /nonexistent/ngspice
} -returnCodes error -match glob -result {*ngspice not found*}

test sizing-9.4 {a figure missing from one parallel run is an error} -body {
    squirl::spice::run_many [list [dict create deck [read_file [case_file figures.spice]] expect freq_mhz]] \
        -dir [scratch_dir]
} -returnCodes error -match glob -result {*missing figure freq_mhz*}

cleanupTests
