source [file join [file dirname [info script]] common.tcl]

proc scratch_file {name text} {
    set path [file join [scratch_dir] $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set table_head "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# SIGN-OFF TABLE
test datasheet-1.1 {a row of the sign-off table reads as its eight cells} -body {
    squirl::datasheet::read_table [scratch_file table_good.md \
        "$table_head| a) frequency | at least 9.9 | 9.97 | MHz | tt | 9.97 | 9.97 | met |\n"]
} -result {{{a) frequency} {at least 9.9} 9.97 MHz tt 9.97 9.97 met}}

test datasheet-1.2 {another header fails} -body {
    squirl::datasheet::read_table [scratch_file table_header.md \
        "| Row | Limit | Figure |\n|---|---|---|\n| a | 1 | 2 |\n"]
} -returnCodes error -match glob -result {*has the header*}

test datasheet-1.3 {a row with a cell missing fails} -body {
    squirl::datasheet::read_table [scratch_file table_short.md \
        "$table_head| a) frequency | at least 9.9 | 9.97 | MHz | tt | 9.97 | met |\n"]
} -returnCodes error -match glob -result {*line 3 * has 7 cells*}

test datasheet-1.4 {a line that is not a table row fails} -body {
    squirl::datasheet::read_table [scratch_file table_text.md "${table_head}no rows today\n"]
} -returnCodes error -match glob -result {*unparsed line 3*}

test datasheet-1.5 {a missing table fails} -body {
    squirl::datasheet::read_table [file join [scratch_dir] no_table.md]
} -returnCodes error -match glob -result {*cannot read*}

# SIGN-OFF VALUES
set values_head "row,where,value,unit,netlist\n"

test datasheet-2.1 {a value is found by row and place} -body {
    squirl::datasheet::signoff_value [scratch_file values_good.csv \
        "${values_head}freq_tt,tt,9.9685869887,MHz,schematic\nspread,tt temp=-40 vdd=1.62,9.82,MHz,schematic\n"] \
        freq_tt tt
} -result 9.9685869887

test datasheet-2.6 {a quoted place with a comma reads whole} -body {
    squirl::datasheet::signoff_value [scratch_file values_quoted.csv \
        "${values_head}yield_ss_1v62,\"ss_1v62, mean of 40 samples\",1.0,,schematic\n"] \
        yield_ss_1v62 {ss_1v62, mean of 40 samples}
} -result 1.0

test datasheet-2.7 {a line with a field too many fails} -body {
    squirl::datasheet::signoff_value [scratch_file values_long.csv \
        "${values_head}freq_tt,tt,9.96,MHz,schematic,extra\n"] freq_tt tt
} -returnCodes error -match glob -result {*unparsed line*}

test datasheet-2.2 {a value given twice fails} -body {
    squirl::datasheet::signoff_value [scratch_file values_twice.csv \
        "${values_head}freq_tt,tt,9.96,MHz,schematic\nfreq_tt,tt,9.97,MHz,schematic\n"] freq_tt tt
} -returnCodes error -match glob -result {*2 values of freq_tt at tt*}

test datasheet-2.3 {a missing value fails} -body {
    squirl::datasheet::signoff_value [scratch_file values_none.csv \
        "${values_head}spread,tt,9.82,MHz,schematic\n"] freq_tt tt
} -returnCodes error -match glob -result {*0 values of freq_tt at tt*}

test datasheet-2.4 {a garbled value fails} -body {
    squirl::datasheet::signoff_value [scratch_file values_garbled.csv \
        "${values_head}freq_tt,tt,fast,MHz,schematic\n"] freq_tt tt
} -returnCodes error -match glob -result {*freq_tt at tt is fast*}

test datasheet-2.5 {a file without the header fails} -body {
    squirl::datasheet::signoff_value [scratch_file values_headless.csv \
        "freq_tt,tt,9.96,MHz,schematic\n"] freq_tt tt
} -returnCodes error -match glob -result {*does not start with its header*}

# AGREEMENT
# 0.1% of 10.0 MHz is 0.01 MHz.
test datasheet-3.1 {the driver's printed figure agrees with signoff's longer one} -body {
    squirl::datasheet::agree 9.968587 9.9685869887
} -result 1

test datasheet-3.2 {a figure just past 0.1% disagrees, in either order} -body {
    list [squirl::datasheet::agree 10.01001 10.0] [squirl::datasheet::agree 9.98999 10.0] \
        [squirl::datasheet::agree 10.0 10.0102] [squirl::datasheet::agree 10.0 9.9899]
} -result {0 0 0 0}

test datasheet-3.3 {a figure just inside 0.1% agrees, on either side} -body {
    list [squirl::datasheet::agree 10.00999 10.0] [squirl::datasheet::agree 9.99001 10.0]
} -result {1 1}

test datasheet-3.3b {two extractions of one layout 338 ppm apart agree} -body {
    squirl::datasheet::agree 10.3364 10.333
} -result 1

# A driver's table at tt with codes 14 and 15 as given, and 0.75% steps
# elsewhere.
proc tie_table {c14 c15} {
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        lappend table $code [expr {$code == 14 ? $c14 : ($code == 15 ? $c15 : 9.96 * (1 + 0.0075 * ($code - 14)))}]
    }
    return $table
}

test datasheet-3.3d {at a tie of codes 14 and 15 signoff may take either, in both orders} -body {
    set table [tie_table 9.9620 10.0376]
    list [squirl::datasheet::agree_code 15 10.0376 9.9622 $table 10.0] \
        [squirl::datasheet::agree_code 14 9.9620 10.0378 $table 10.0] \
        [squirl::datasheet::agree_code 15 10.0376 10.0380 $table 10.0]
} -result {14 15 15}

test datasheet-3.3e {neighbours just past a tie, or a neighbour's figure just past 0.1%, disagree} -body {
    list [squirl::datasheet::agree_code 15 10.0376 9.9622 [tie_table 9.9522 10.0376] 10.0] \
        [squirl::datasheet::agree_code 15 10.0376 9.9622 [tie_table 9.9524 10.0376] 10.0] \
        [squirl::datasheet::agree_code 15 10.0376 9.9722 [tie_table 9.9620 10.0376] 10.0] \
        [squirl::datasheet::agree_code 14 9.9620 9.8870 [tie_table 9.9620 10.0376] 10.0]
} -result {-1 14 -1 -1}

test datasheet-3.3f {a code that the table lacks, or a garbled table figure, fails} -body {
    list [catch {squirl::datasheet::agree_code 32 10.0 10.0 [tie_table 9.962 10.037] 10.0}] \
        [catch {squirl::datasheet::agree_code 15 10.037 9.962 [dict replace [tie_table 9.962 10.037] 14 9.96x] 10.0}]
} -result {1 1}

test datasheet-3.3c {a figure one trim step off disagrees} -body {
    squirl::datasheet::agree 10.105 10.035
} -result 0

test datasheet-3.4 {a garbled figure fails} -body {
    squirl::datasheet::agree 9.97x 9.968587
} -returnCodes error -match glob -result {*cannot be compared*}

# CACE AGAINST SIGN-OFF
set cace_line "ss -40 C 1.62 V: freq Hz / duty / idd A / code = 9.8393954833e+06 4.99e-01 3.09e-05 1.8e+01"

test datasheet-4.5 {a CACE result line reads as its point and figures} -body {
    set point [squirl::datasheet::cace_point $cace_line]
    list [dict get $point corner] [dict get $point temp] [dict get $point vdd] \
        [dict get $point {freq Hz}] [dict get $point code]
} -result {ss -40 1.62 9.8393954833e+06 1.8e+01}

test datasheet-4.6 {a result with a value short, a garbled value or no point fails} -body {
    list [catch {squirl::datasheet::cace_point "tt 27 C 1.8 V: freq Hz / code = 1e7"}] \
        [catch {squirl::datasheet::cace_point "tt 27 C 1.8 V: freq Hz / code = 1e7x 15"}] \
        [catch {squirl::datasheet::cace_point "freq Hz / code = 1e7 15"}]
} -result {1 1 1}

test datasheet-4.7 {CACE's clock reads against signoff's point of row b, in ppm} -body {
    set values [scratch_file cace_values.csv "row,where,value,unit,netlist\nspread,ss temp=-40 vdd=1.62,9.8393954833,MHz,layout\nspread,tt temp=27 vdd=1.8,10.0,MHz,layout\n"]
    set trial [dict create result [list $cace_line \
        "tt 27 C 1.8 V: freq Hz / duty / idd A / code = 1.001e+07 0.5 3.3e-05 15"]]
    lmap point [squirl::datasheet::cace_against_signoff $trial $values] {
        list [lindex $point 0] [format %.1f [lindex $point 5]] [lindex $point 6]}
} -result {{ss 0.0 18} {tt 1000.0 15}}

test datasheet-4.8 {a CACE point that signoff did not run fails} -body {
    set values [scratch_file cace_values_short.csv "row,where,value,unit,netlist\nspread,tt temp=27 vdd=1.8,10.0,MHz,layout\n"]
    squirl::datasheet::cace_against_signoff [dict create result [list $cace_line]] $values
} -returnCodes error -match glob -result {*0 values of spread at ss temp=-40 vdd=1.62*}

test datasheet-4.9 {names before an at-list stand once when the count says so} -body {
    set point [squirl::datasheet::cace_point "tt 1.8 V: tc / code / freq Hz at -40, 27 C = 4e-05 15 1.004e+07 1.0035e+07"]
    list [dict get $point temp] [dict get $point vdd] [dict get $point code] [dict get $point {freq Hz at -40 C}]
} -result {{} 1.8 15 1.004e+07}

test datasheet-4.10 {names before an at-list share its points when the count says so} -body {
    set point [squirl::datasheet::cace_point "tt 27 C: freq Hz / idd A at 1.62, 1.98 V / code = 9.9e+06 3.1e-05 1.01e+07 3.5e-05 15"]
    list [dict get $point {freq Hz at 1.98 V}] [dict get $point {idd A at 1.62 V}] [dict get $point code]
} -result {1.01e+07 3.1e-05 15}

test datasheet-4.11 {a count that neither reading fits fails} -body {
    squirl::datasheet::cace_point "tt 27 C: freq Hz / idd A at 1.62, 1.98 V / code = 9.9e+06 3.1e-05 1.01e+07 3.5e-05 15 16"
} -returnCodes error -match glob -result {*6 values fit 0 readings*}

test datasheet-4.12 {a sweep of CACE reads against the driver's table at each point} -body {
    set runs [dict create \
        trimcodes [dict create figures [dict create tt [dict create freq_c17_mhz 10.0]]] \
        supply [dict create figures [dict create tt [dict create freq_1v62_mhz 9.0 freq_1v98_mhz 10.0]]]]
    set trial [dict create result [list \
        "tt 27 C 1.8 V: code / freq Hz = 17 1.0001e+07" \
        "tt 27 C: freq Hz / idd A at 1.62, 1.98 V / code = 9.0009e+06 3.1e-05 1.0e+07 3.5e-05 15"]]
    lmap {where ppm} [squirl::datasheet::cace_against_driver $trial $runs] {
        list $where [format %.1f $ppm]}
} -result {{{tt, code 17} 100.0} {{tt, 1.62 V} 100.0} {{tt, 1.98 V} 0.0}}

test datasheet-4.13 {a CACE sweep at a point that the driver has no name for fails} -body {
    set trial [dict create result [list "tt 27 C: freq Hz at 1.5 V / code = 9.0e+06 15"]]
    squirl::datasheet::cace_against_driver $trial [dict create]
} -returnCodes error -match glob -result {*no driver figure at 1.5 V*}

test datasheet-4.14 {CACE's start-up time reads against signoff's start-up row} -body {
    set values [scratch_file startup_values.csv "row,where,value,unit,netlist\nstartup,tt,0.02875789,us,layout\nstartup,ss,0.03,us,layout\n"]
    set trial [dict create result [list \
        "tt 27 C 1.8 V: startup s / powerup_ok / release_ok = 2.875789e-08 1 1" \
        "ss 27 C 1.8 V: startup s / powerup_ok / release_ok = 3.003e-08 1 1"]]
    lmap {where ppm} [squirl::datasheet::cace_startup_against_signoff $trial $values] {
        list $where [format %.1f $ppm]}
} -result {{tt 0.0} {ss 1000.0}}

# CRYSTAL TRIM
# A straight code curve, 9.0 MHz at code 0 and 0.1 MHz a step.
proc straight {} {
    set freqs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend freqs [expr {9.0 + 0.1 * $code}]
    }
    return $freqs
}

test datasheet-5.1 {a walk up from a slow code keeps the nearer of the bracketing pair} -body {
    squirl::datasheet::walk [straight] 5 10.04
} -result {10 7}

test datasheet-5.2 {a walk down from a fast code keeps the nearer of the bracketing pair} -body {
    squirl::datasheet::walk [straight] 20 10.04
} -result {10 11}

test datasheet-5.3 {the nearer code wins whichever side it lies on} -body {
    list [squirl::datasheet::walk [straight] 5 10.06] [squirl::datasheet::walk [straight] 20 10.06]
} -result {{11 7} {11 11}}

test datasheet-5.4 {a code that hits the target ends the walk at once} -body {
    squirl::datasheet::walk [straight] 10 [lindex [straight] 10]
} -result {10 1}

test datasheet-5.5 {a walk over a falling step stops at the first bracket} -body {
    set freqs [straight]
    lset freqs 16 10.45
    squirl::datasheet::walk $freqs 15 10.48
} -result {15 2}

test datasheet-5.6 {a target past the range ends the walk at the edge code} -body {
    list [squirl::datasheet::walk [straight] 29 13.0] [squirl::datasheet::walk [straight] 2 8.0]
} -result {{31 3} {0 3}}

test datasheet-5.7 {a walk that reaches a dead code fails} -body {
    set freqs [straight]
    lset freqs 7 0
    squirl::datasheet::walk $freqs 5 10.04
} -returnCodes error -match glob -result {*code 7, which does not run*}

test datasheet-5.8 {a garbled frequency, a start out of range or a short table fails} -body {
    set freqs [straight]
    lset freqs 3 9.3x
    list [catch {squirl::datasheet::walk $freqs 5 10.0}] \
        [catch {squirl::datasheet::walk [straight] 32 10.0}] \
        [catch {squirl::datasheet::walk [lrange [straight] 0 30] 5 10.0}]
} -result {1 1 1}

# 1/1024 resolves 0.1 of a step of 0.009765625 exactly.
test datasheet-5.9 {a window just long enough is kept, one just too short doubles} -body {
    list [squirl::datasheet::count_window 0.009765625 0.1] \
        [squirl::datasheet::count_window 0.0097 0.1] \
        [squirl::datasheet::count_window 0.00739 0.1]
} -result {1024 2048 2048}

test datasheet-5.10 {a share of zero, one or a garbled one fails} -body {
    list [catch {squirl::datasheet::count_window 0 0.1}] \
        [catch {squirl::datasheet::count_window 0.007 1}] \
        [catch {squirl::datasheet::count_window 0.007x 0.1}]
} -result {1 1 1}

# CACE OUTCOME
test datasheet-4.1 {a failed trial reads with its error lines} -body {
    set cace [squirl::datasheet::read_cace [scratch_file cace_failed.txt \
        "# command: make cace-clock\n# date: 2000-01-01 00:00 UTC\n# tool: CACE 2.13.0\noutcome: failed\nerror: no such file\nerror: second line\n"]]
    list [dict get $cace outcome] [dict get $cace error]
} -result {failed {{no such file} {second line}}}

test datasheet-4.2 {a failed trial with no error fails} -body {
    squirl::datasheet::read_cace [scratch_file cace_silent.txt \
        "# command: make cace-clock\n# date: 2000-01-01 00:00 UTC\n# tool: CACE 2.13.0\noutcome: failed\n"]
} -returnCodes error -match glob -result {*gives no error*}

test datasheet-4.4 {a trial that ran reads with its results} -body {
    set cace [squirl::datasheet::read_cace [scratch_file cace_ran.txt \
        "# command: make cace-clock\n# date: 2000-01-01 00:00 UTC\n# tool: CACE 2.13.0\noutcome: ran\nresult: freq = 9.97E+06\n"]]
    list [dict get $cace outcome] [dict get $cace result]
} -result {ran {{freq = 9.97E+06}}}

test datasheet-4.5 {a trial that ran with no result fails} -body {
    squirl::datasheet::read_cace [scratch_file cace_empty.txt \
        "# command: make cace-clock\n# date: 2000-01-01 00:00 UTC\n# tool: CACE 2.13.0\noutcome: ran\n"]
} -returnCodes error -match glob -result {*gives no result*}

test datasheet-4.3 {a garbled line fails} -body {
    squirl::datasheet::read_cace [scratch_file cace_garbled.txt \
        "# command: make cace-clock\n# date: 2000-01-01 00:00 UTC\n# tool: CACE 2.13.0\noutcome: maybe\n"]
} -returnCodes error -match glob -result {*unparsed line 4*}

# WORST OF A TABLE
test datasheet-5.1 {the least and greatest of unequal values, in both orders} -body {
    list [squirl::characterise::extreme {tt 9.97 ss 9.82 ff 10.16} least] \
        [squirl::characterise::extreme {ff 10.16 ss 9.82 tt 9.97} least] \
        [squirl::characterise::extreme {tt 9.97 ss 9.82 ff 10.16} greatest] \
        [squirl::characterise::extreme {ff 10.16 ss 9.82 tt 9.97} greatest]
} -result {{ss 9.82} {ss 9.82} {ff 10.16} {ff 10.16}}

test datasheet-5.2 {the first of equal values is kept} -body {
    squirl::characterise::extreme {tt 9.9 ss 9.9} least
} -result {tt 9.9}

test datasheet-5.3 {a garbled value fails} -body {
    squirl::characterise::extreme {tt 9.97 ss slow} least
} -returnCodes error -match glob -result {*value slow at ss*}

test datasheet-5.4 {no values fail} -body {
    squirl::characterise::extreme {} greatest
} -returnCodes error -match glob -result {*no pairs*}

# DRIVER
test datasheet-6.1 {an unknown bench fails} -body {
    squirl::characterise::drive [file join $::repository build netlist] {clock nokit}
} -returnCodes error -match glob -result {*unknown bench nokit*}

test datasheet-6.2 {a bench given twice fails} -body {
    squirl::characterise::drive [file join $::repository build netlist] {clock clock}
} -returnCodes error -match glob -result {*once each*}

test datasheet-6.3 {a saved run reads only the corners asked for} -body {
    set path [scratch_file corners_ss.txt "# command: squirl yield\n# date: 2000-01-01 00:00 UTC\n# tool: signoff\nss samples = 500\n"]
    dict get [squirl::characterise::read_output $path ss] figures
} -result {ss {samples 500}}

# DATASHEET FROM THE SAVED RUNS
# The committed runs of doc/runs with the spec table and values of a
# sign-off run (tests/fixtures/signoff_run) and a report naming its verdict.
proc datasheet_case {} {
    set folder [file join [scratch_dir] datasheet_case]
    file delete -force $folder
    file mkdir [file join $folder signoff]
    file copy [file join $::repository tests fixtures signoff_run spec] [file join $folder signoff spec]
    file copy [case_file signoff_report.json] [file join $folder signoff report.json]
    return $folder
}

test datasheet-7.1 {the datasheet holds every section and its five plots} -body {
    set folder [datasheet_case]
    squirl::datasheet::build [file join $::repository doc runs] [file join $folder signoff] \
        [file join $folder datasheet.md] [file join $folder plots] [file join $folder scratch] 10 test
    set text [read_file [file join $folder datasheet.md]]
    set found {}
    foreach heading {Pins Views Specification Tools Temperature Supply {Reference current} {Trim code}
            {Period jitter} {Trimming against the crystal clock} {Low-voltage yield} Runs} {
        lappend found [regexp -line "^## $heading\$" $text]
    }
    foreach name $::squirl::datasheet::plots {
        lappend found [expr {[file size [file join $folder plots $name.png]] > 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test datasheet-7.2 {a driver clock that differs from row a stops the datasheet} -body {
    set folder [datasheet_case]
    set values [file join $folder signoff spec values.csv]
    set text [read_file $values]
    regexp -line {^tt freq_mhz = (\S+)$} [read_file [file join $::repository doc runs clock.txt]] -> driver
    regsub -line {^freq_tt,tt,[^,]+,} $text "freq_tt,tt,[format %.10f [expr {$driver * 1.0015}]]," text
    scratch_file datasheet_case/signoff/spec/values.csv $text
    squirl::datasheet::build [file join $::repository doc runs] [file join $folder signoff] \
        [file join $folder datasheet.md] [file join $folder plots] [file join $folder scratch] 10 test
} -returnCodes error -match glob -result {*differ; rerun make characterise*}

cleanupTests
