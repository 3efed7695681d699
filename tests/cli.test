source [file join [file dirname [info script]] common.tcl]

proc squirl_cli {args} {
    exec tclsh [file join $::repository squirl squirl.tcl] {*}$args 2>@1
}

# RUN COMMAND
test cli-1.1 {run prints the figures of a deck} -body {
    squirl_cli run [case_file figures.spice] --expect gain,offset_mv
} -match regexp -result {gain = 2\.50*e\+00\s+offset_mv = -3\.0*e\+00}

test cli-1.2 {an include that cannot be read fails} -body {
    squirl_cli run [case_file figures.spice] --include [case_file no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test cli-1.3 {an unknown command fails} -body {
    squirl_cli nosuchcommand
} -returnCodes error -match glob -result {*usage*}

# YIELD COMMAND
test cli-2.1 {yield tallies the samples of a run folder with its bounds} -body {
    set root [file join [scratch_dir] cli_yield spec lowv]
    file delete -force [file dirname $root]
    foreach {sample ok} {1 1 2 0 3 1} {
        set folder [file join $root ss_1v62_sample_$sample]
        file mkdir $folder
        set handle [open [file join $folder run.log] w]
        puts $handle "trimmed_ok = $ok\nfreq_mhz = 10.0\ncode = 12\nerror_1v8_pct = -0.5"
        close $handle
        close [open [file join $folder run.log.cmd] w]
    }
    set output [squirl_cli yield $root --samples 3]
    list [regexp {trimmed_ok = 2\n} $output] [regexp {yield = 0\.6667\n} $output] \
        [regexp {kept_with_1v8_code = 1\.0000\n} $output]
} -result {1 1 1}

# CACE RECORD COMMAND
proc cace_record_cli {args} {
    set out [file join [scratch_dir] cli_cace rows_good.txt]
    file delete $out
    catch {squirl_cli cace-record [file join $::repository tests cases cace rows_good] \
        --label "code / freq Hz" --skip 1 --status 0 --log [case_file [file join cace cace_clean.txt]] \
        --command "make cace-test" --date "2026-12-25 08:35 UTC" --tool "CACE 2.13.0" \
        --out $out {*}$args} output
    return $output
}

test cli-3.1 {cace-record takes the rows and conditions of a run} -body {
    cace_record_cli --rows 3 --conditions corner,vdd
    read_file [file join [scratch_dir] cli_cace rows_good.txt]
} -match glob -result {*outcome: ran
result: tt 1.8 V: code / freq Hz = 0.0000000000e+00 8.9170300000e+06
*result: ss 1.8 V: code / freq Hz = 2.0000000000e+00 8.8262900000e+06
}

test cli-3.2 {a row count that is not a number is a usage error} -body {
    cace_record_cli --rows three
} -match glob -result {*usage*}

cleanupTests
