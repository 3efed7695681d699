source [file join [file dirname [info script]] common.tcl]

# FIGURES
test spice-1.1 {printed figures are returned by name} -body {
    set figures [squirl::spice::run [read_file [case_file figures.spice]] \
        -dir [scratch_dir] -expect {gain offset_mv}]
    list [expr {[dict get $figures gain] == 2.5}] [expr {[dict get $figures offset_mv] == -3}]
} -result {1 1}

test spice-1.2 {a figure that was not printed is an error} -body {
    squirl::spice::run [read_file [case_file figures.spice]] \
        -dir [scratch_dir] -expect {gain freq_mhz}
} -returnCodes error -match glob -result {*missing figure freq_mhz*}

# FAILURES
test spice-2.1 {a garbled value is an error} -body {
    squirl::spice::run [read_file [case_file garbled.spice]] -dir [scratch_dir]
} -returnCodes error -match glob -result {*unparsed value*freq_mhz = ten*}

test spice-2.2 {an ngspice error is an error} -body {
    squirl::spice::run [read_file [case_file bad_element.spice]] \
        -dir [scratch_dir] -expect {v(in)}
} -returnCodes error -match glob -result {*ngspice*}

test spice-2.3 {a missing ngspice is an error} -body {
    squirl::spice::run [read_file [case_file figures.spice]] \
        -dir [scratch_dir] -ngspice /nonexistent/ngspice
} -returnCodes error -match glob -result {*ngspice not found*}

test spice-2.4 {a failed measure is an error unless it may fail} -body {
    squirl::spice::run [read_file [case_file failed_measure.spice]] -dir [scratch_dir]
} -returnCodes error -match glob -result {*measure edge failed*}

test spice-2.5 {a failed measure that may fail keeps its default} -body {
    set figures [squirl::spice::run [read_file [case_file failed_measure.spice]] \
        -dir [scratch_dir] -may_fail {edge} -expect {edge}]
    expr {[dict get $figures edge] == 0}
} -result 1

test spice-2.6 {a let line skipped as a redirection is an error} -body {
    squirl::spice::run [read_file [case_file redirected_let.spice]] -dir [scratch_dir] -expect {sign}
} -returnCodes error -match glob -result {*No such file or directory*}

# PARSER ALONE
test spice-3.1 {an empty output has no figures} -body {
    squirl::spice::parse "" {freq_mhz} {}
} -returnCodes error -match glob -result {*missing figure freq_mhz*}

test spice-3.2 {a prefixed vector name is not taken as a figure} -body {
    squirl::spice::parse "const.freq_mhz = 1.0e+01\n" {freq_mhz} {}
} -returnCodes error -match glob -result {*missing figure freq_mhz*}

# BENCH CONFIGURATION
test spice-4.1 {a bench's may_fail list is read from its own table} -body {
    squirl::spice::bench_may_fail [case_file benches.toml] clock
} -result {rise2 fall6}

test spice-4.2 {a bench without a may_fail list may fail nothing} -body {
    squirl::spice::bench_may_fail [case_file benches.toml] quiet
} -result {}

test spice-4.3 {a bench that is not configured is an error} -body {
    squirl::spice::bench_may_fail [case_file benches.toml] lowv
} -returnCodes error -match glob -result {*no bench lowv*}

test spice-4.4 {a garbled may_fail entry is an error} -body {
    squirl::spice::bench_may_fail [case_file benches.toml] garbled
} -returnCodes error -match glob -result {*unparsed may_fail entry rise2*}

test spice-4.5 {a missing configuration is an error} -body {
    squirl::spice::bench_may_fail [case_file no_such.toml] clock
} -returnCodes error -match glob -result {*cannot read*}

test spice-4.6 {the project's clock bench lists its period measures} -body {
    squirl::spice::bench_may_fail [file join $::repository signoff latch_osc.toml] clock
} -result {rise_first rise_before rise_last fall_first fall_before search_rise}

# FILES BESIDE A DECK
test spice-5.1 {a file given with the deck lies beside it in the run folder} -body {
    set folder [squirl::spice::prepare "t\n.end" [scratch_dir] ngspice {data.txt "0 1\n"}]
    read_file [file join $folder data.txt]
} -result "0 1\n"

test spice-5.2 {a file name with a folder fails} -body {
    squirl::spice::prepare "t\n.end" [scratch_dir] ngspice {../data.txt "0 1\n"}
} -returnCodes error -match glob -result {*not a plain name*}

test spice-5.3 {a file named as the deck fails} -body {
    squirl::spice::prepare "t\n.end" [scratch_dir] ngspice {deck.spice "t\n.end\n"}
} -returnCodes error -match glob -result {*not a plain name*}

# STRICT FIGURES
test spice-6.1 {an expected figure printed twice fails a strict run} -body {
    squirl::spice::parse "freq_mhz = 9.97\nfreq_mhz = 9.98\n" freq_mhz {} output 1
} -returnCodes error -match glob -result {*freq_mhz printed twice*}

test spice-6.2 {a measure repeated by a loop, and not expected, is kept as its last value} -body {
    squirl::spice::parse "rise2 = 1e-7\nrise2 = 2e-7\nfreq_mhz = 9.97\n" freq_mhz {} output 1
} -result {rise2 2e-7 freq_mhz 9.97}

test spice-6.3 {a sizing deck may print a measure again after its default} -body {
    squirl::spice::parse "reach_0 = 1e-8\nreach_0 = 1e-8\n" reach_0 {}
} -result {reach_0 1e-8}

test spice-6.4 {a strict run fails on a missing figure and on a garbled one} -body {
    list [catch {squirl::spice::parse "code = 5\n" {freq_mhz code} {} output 1}] \
        [catch {squirl::spice::parse "freq_mhz = 9.9x\n" freq_mhz {} output 1}]
} -result {1 1}

cleanupTests
