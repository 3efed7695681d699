source [file join [file dirname [info script]] common.tcl]

proc cace_case {name} {
    return [case_file [file join cace $name]]
}

proc cace_template {bench part} {
    set out [file join [scratch_dir] cace [file rootname $bench].sch]
    file delete $out
    squirl::cace::template [cace_case $bench] [cace_case $part] $out
    return [read_file $out]
}

proc cace_record {runs log status} {
    set out [file join [scratch_dir] cace $runs.txt]
    set folder [expr {$runs eq "" ? "" : [cace_case $runs]}]
    set outcome [squirl::cace::record $folder "freq Hz / duty / idd A / code" 1 $status \
        [cace_case $log] "make cace-test" "2026-12-25 08:35 UTC" "CACE 2.13.0" $out]
    return "$outcome\n[read_file $out]"
}

# TEMPLATE
test cace-1.1 {the MODELS block takes the corner from CACE and includes its DUT} -body {
    set text [cace_template tb_small.sch part_good.spice]
    list [regexp {\nvalue="\.lib CACE\\\{PDK_ROOT\\\}/CACE\\\{PDK\\\}/libs\.tech/combined/sky130\.lib\.spice CACE\\\{corner\\\}\n\.include CACE\\\{DUT_path\\\}"\}\n} $text] \
        [string first "tt\"\}" $text] [string first tcleval $text]
} -result {1 -1 -1}

test cace-1.2 {CACE's lines are added in a block of their own, braces escaped} -body {
    set text [cace_template tb_small.sch part_good.spice]
    set start [string first "\{name=CACE " $text]
    string range $text $start end
} -result "\{name=CACE only_toplevel=true value=\"\n.param vdd=CACE\\\{vdd\\\}\n.control\nsetplot const\nwrdata CACE\\\{simpath\\\}/CACE\\\{filename\\\}_CACE\\\{N\\\}.data figure\n.endc\n\"\}\n"

test cace-1.3 {every other line of the bench is kept} -body {
    set bench [split [read_file [cace_case tb_small.sch]] \n]
    set text [split [cace_template tb_small.sch part_good.spice] \n]
    list [expr {[lrange $bench 0 8] eq [lrange $text 0 8]}] [expr {[lrange $bench 11 end-1] eq [lrange $text 11 17]}]
} -result {1 1}

test cace-1.4 {the project's clock bench gives a template} -body {
    set out [file join [scratch_dir] cace tb_clock.sch]
    squirl::cace::template [file join $::repository xschem tb_clock.sch] \
        [file join $::repository cace templates tb_clock.spice] $out
    set text [read_file $out]
    list [regexp -all {CACE\\\{corner\\\}} $text] [regexp -all {\{name=XDUT\}} $text] [regexp -all {name=BENCH } $text]
} -result {1 1 1}

test cace-1.5 {a bench with other models fails} -body {
    cace_template tb_ss.sch part_good.spice
} -returnCodes error -match glob -result {*is not the tt line of the kit's library}

test cace-1.6 {a bench without a MODELS block fails} -body {
    cace_template tb_no_models.sch part_good.spice
} -returnCodes error -match glob -result {*has 0 MODELS blocks, not one}

test cace-1.7 {a bench with two MODELS blocks fails} -body {
    cace_template tb_two_models.sch part_good.spice
} -returnCodes error -match glob -result {*has 2 MODELS blocks, not one}

test cace-1.8 {a file that is not an xschem schematic fails} -body {
    cace_template tb_garbled.sch part_good.spice
} -returnCodes error -match glob -result {*is not an xschem schematic}

test cace-1.9 {a missing bench fails} -body {
    cace_template tb_missing.sch part_good.spice
} -returnCodes error -match glob -result {*cannot read*tb_missing.sch}

test cace-1.10 {a part that writes no CACE data file fails} -body {
    cace_template tb_small.sch part_no_data.spice
} -returnCodes error -match glob -result {*writes no CACE data file}

test cace-1.11 {a part with a quote fails, as it would end the block} -body {
    cace_template tb_small.sch part_quote.spice
} -returnCodes error -match glob -result {*holds a quote or a backslash}

test cace-1.12 {a bench that already holds a CACE substitution fails} -body {
    cace_template tb_substituted.sch part_good.spice
} -returnCodes error -match glob -result {*already holds a CACE substitution}

test cace-1.13 {an empty part fails} -body {
    cace_template tb_small.sch part_empty.spice
} -returnCodes error -match glob -result {*part_empty.spice is empty}

test cace-1.14 {a failed template leaves no file} -body {
    catch {cace_template tb_ss.sch part_good.spice}
    file exists [file join [scratch_dir] cace tb_ss.sch]
} -result 0

# RUN RECORD
test cace-2.1 {one result line a run, in the order of the runs, the scale dropped} -body {
    cace_record runs_good cace_clean.txt 0
} -result "ran
# command: make cace-test
# date: 2026-12-25 08:35 UTC
# tool: CACE 2.13.0
outcome: ran
result: tt 27 C 1.8 V: freq Hz / duty / idd A / code = 1.0035475406e+07 4.9926289433e-01 3.2992240000e-05 1.5000000000e+01
result: ss 27 C 1.8 V: freq Hz / duty / idd A / code = 9.9792763694e+06 4.9949970561e-01 3.2407390000e-05 1.8000000000e+01
result: fs -40 C 1.62 V: freq Hz / duty / idd A / code = 9.9000000000e+06 5.0000000000e-01 3.0000000000e-05 1.6000000000e+01
"

test cace-2.2 {the datasheet reads the run file} -body {
    cace_record runs_good cace_clean.txt 0
    set record [squirl::datasheet::read_cace [file join [scratch_dir] cace runs_good.txt]]
    list [dict get $record outcome] [llength [dict get $record result]] [dict get $record error]
} -result {ran 3 {}}

test cace-2.3 {a run without data fails the parameter} -body {
    cace_record runs_no_data cace_clean.txt 0
} -match glob -result {failed
*outcome: failed
error: run_0 (ss 27 C 1.8 V) wrote 0 data files, not one
}

test cace-2.4 {a figure that is not a number fails the parameter} -body {
    cace_record runs_garbled cace_clean.txt 0
} -match glob -result {failed
*outcome: failed
error: run_0 (ff 27 C 1.8 V) wrote nan for a figure
}

test cace-2.5 {a run without its corner fails the parameter} -body {
    cace_record runs_no_corner cace_clean.txt 0
} -match glob -result {*outcome: failed
error: squirl cace-record: no corner in *conditions.yaml
}

test cace-2.6 {no run folder fails the parameter} -body {
    cace_record "" cace_clean.txt 0
} -match glob -result {*outcome: failed
error: squirl cace-record: no run folder in *}

test cace-2.7 {CACE's errors are kept once each, and fail the parameter} -body {
    cace_record runs_good cace_error.txt 1
} -match glob -result {failed
*result: fs -40 C 1.62 V:*
error: ERROR, library file /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice, section definition xx not found
error: Subprocess exited with error code 1
}

test cace-2.8 {a non-zero exit without an error line still fails} -body {
    cace_record runs_good cace_clean.txt 2
} -match glob -result {failed
*
error: CACE exited with status 2
}

test cace-2.9 {a missing log fails} -body {
    cace_record runs_good missing.txt 0
} -match glob -result {*outcome: failed*error: no CACE log *missing.txt
}

test cace-2.10 {skip up to one column short of the row passes, the whole row fails} -body {
    set data [file join $::repository tests cases cace runs_good]
    lassign [squirl::cace::results $data figures 4] short
    lassign [squirl::cace::results $data figures 5] whole errors
    list [lindex $short 0] [llength $whole] [lindex $errors 0]
} -result {{tt 27 C 1.8 V: figures = 1.5000000000e+01} 0 {run_0 (tt 27 C 1.8 V) wrote 5 columns}}

# ROWS
proc cace_rows {runs rows} {
    set out [file join [scratch_dir] cace $runs.txt]
    set outcome [squirl::cace::record [cace_case $runs] "code / freq Hz" 1 0 [cace_case cace_clean.txt] \
        "make cace-test" "2026-12-25 08:35 UTC" "CACE 2.13.0" $out $rows]
    return "$outcome\n[read_file $out]"
}

test cace-3.1 {one result line a row, run by run} -body {
    cace_rows rows_good 3
} -result "ran
# command: make cace-test
# date: 2026-12-25 08:35 UTC
# tool: CACE 2.13.0
outcome: ran
result: tt 27 C 1.8 V: code / freq Hz = 0.0000000000e+00 8.9170300000e+06
result: tt 27 C 1.8 V: code / freq Hz = 1.0000000000e+00 8.9932230000e+06
result: tt 27 C 1.8 V: code / freq Hz = 2.0000000000e+00 9.0684980000e+06
result: ss 27 C 1.8 V: code / freq Hz = 0.0000000000e+00 8.6865550000e+06
result: ss 27 C 1.8 V: code / freq Hz = 1.0000000000e+00 8.7572470000e+06
result: ss 27 C 1.8 V: code / freq Hz = 2.0000000000e+00 8.8262900000e+06
"

test cace-3.2 {a run one row short fails the parameter} -body {
    cace_rows rows_short 3
} -match glob -result {failed
*outcome: failed
result: tt 27 C 1.8 V:*
result: tt 27 C 1.8 V: code / freq Hz = 2.0000000000e+00 9.0684980000e+06
error: run_1 (ss 27 C 1.8 V) wrote 2 rows of figures, not 3
}

test cace-3.3 {a run one row over fails the parameter} -body {
    cace_rows rows_long 3
} -match glob -result {failed
*outcome: failed
result: ss 27 C 1.8 V:*
error: run_0 (tt 27 C 1.8 V) wrote 4 rows of figures, not 3
}

test cace-3.4 {a short row keeps none of its run's rows} -body {
    lassign [squirl::cace::results [cace_case rows_ragged] figures 1 3] results errors
    list [llength $results] [lsearch -all -inline $results tt*] $errors
} -result {3 {} {{run_0 (tt 27 C 1.8 V) wrote rows of 3 and 2 columns}}}

test cace-3.5 {a garbled figure in a middle row fails} -body {
    lassign [squirl::cace::results [cace_case rows_garbled] figures 1 3] results errors
    list [llength $results] $errors
} -result {3 {{run_1 (ss 27 C 1.8 V) wrote 8.75724x0000e+06 for a figure}}}

test cace-3.6 {one row a run stays the default, so a many-row run fails it} -body {
    lassign [squirl::cace::results [cace_case rows_good] figures 1] results errors
    list [llength $results] [lindex $errors 0]
} -result {0 {run_0 (tt 27 C 1.8 V) wrote 3 rows of figures, not 1}}

test cace-3.7 {no rows or a count that is not a number fails} -body {
    list [catch {squirl::cace::results [cace_case rows_good] figures 1 0} zero] $zero \
        [catch {squirl::cace::results [cace_case rows_good] figures 1 three} word] $word
} -result {1 {squirl cace-record: 0 rows a run} 1 {squirl cace-record: three rows a run}}

# CONDITIONS
test cace-4.1 {a bench with its own temperatures is named by corner and supply} -body {
    lassign [squirl::cace::results [cace_case own_temperature] figures 1 1 {corner vdd}] results errors
    list [lindex $results 0] $errors
} -result {{tt 1.8 V: figures = 4.1391482230e-05 1.5000000000e+01 1.0039952989e+07} {}}

test cace-4.2 {a run without a condition that is named fails the parameter} -body {
    squirl::cace::results [cace_case own_no_vdd] figures 1 1 {corner vdd}
} -returnCodes error -match glob -result {squirl cace-record: no vdd in *run_1/conditions.yaml}

test cace-4.3 {the temperature stays required unless it is left out} -body {
    squirl::cace::results [cace_case own_temperature] figures 1
} -returnCodes error -match glob -result {squirl cace-record: no temperature in *run_0/conditions.yaml}

test cace-4.4 {a condition that is not named is left out of the result line} -body {
    lassign [squirl::cace::results [cace_case runs_good] figures 4 1 {corner temperature}] results
    lindex $results 0
} -result {tt 27 C: figures = 1.5000000000e+01}

cleanupTests
