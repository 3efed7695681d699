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

cleanupTests
