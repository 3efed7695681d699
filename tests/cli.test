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

cleanupTests
