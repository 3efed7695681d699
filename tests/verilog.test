source [file join [file dirname [info script]] common.tcl]
source [file join $::repository views latch_osc_model.tcl]
source [file join $::repository views latch_osc_check.tcl]
source [file join $::repository tests verilog bench.tcl]

set verilog_model [file join $::repository views latch_osc.v]
set verilog_codes [case_file verilog/trimcodes.txt]
set verilog_clock [case_file verilog/clock.txt]
set verilog_values [case_file verilog/values.csv]

proc verilog_file {name text} {
    set path [file join [scratch_dir] verilog $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The trim code case with one edit, as a scratch file.
proc verilog_codes_edited {name pattern replacement} {
    set text [read_file $::verilog_codes]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "verilog_codes_edited: $pattern not found once"
    }
    return [verilog_file $name $text]
}

proc verilog_generate {codes {values {}}} {
    if {$values eq {}} {
        set values $::verilog_values
    }
    set out [file join [scratch_dir] verilog model_[file rootname [file tail $codes]].v]
    ::latch_osc_model::write $codes $::verilog_clock $values $out
    return $out
}

# The model of the case runs with one planted patch, as a scratch file.
proc verilog_patched {name} {
    set base [verilog_generate $::verilog_codes]
    set out [file join [scratch_dir] verilog patched_$name.v]
    exec patch -s -o $out $base [case_file verilog/$name.patch]
    return $out
}

proc verilog_bench_on {model} {
    ::verilog_bench::run $model [file join [scratch_dir] verilog bench] \
        $::verilog_codes $::verilog_values
}

# GENERATOR
test verilog-1.1 {the committed model is the generator's output from the saved runs} -body {
    set out [file join [scratch_dir] verilog model_saved.v]
    file mkdir [file dirname $out]
    ::latch_osc_model::write [file join $::repository doc runs trimcodes.txt] \
        [file join $::repository doc runs clock.txt] \
        [file join $::repository tests fixtures signoff_run spec values.csv] $out
    expr {[read_file $out] eq [read_file $verilog_model]}
} -result 1

test verilog-1.2 {every code's period is the reciprocal of its frequency} -body {
    set text [read_file [verilog_generate $verilog_codes]]
    list [llength [regexp -all -inline -line {^\s*5'd\d+: period_ns = } $text]] \
        [regexp -inline -line {^\s*5'd15: .*$} $text] [regexp -inline -line {STARTUP_NS = \S+} $text]
} -result {32 {{            5'd15: period_ns = 99.639901;}} {{STARTUP_NS = 28.757890;}}}

test verilog-1.3 {a missing run file fails} -body {
    verilog_generate [file join [scratch_dir] verilog no_such_run.txt]
} -returnCodes error -match glob -result {*cannot read*no_such_run.txt*}

test verilog-1.4 {a missing code fails} -body {
    verilog_generate [verilog_codes_edited codes_missing.txt {^tt freq_c07_mhz .*\n} {}]
} -returnCodes error -match glob -result {*no freq_c07_mhz at tt*}

test verilog-1.5 {a code given twice fails} -body {
    verilog_generate [verilog_codes_edited codes_twice.txt {^tt freq_c07_mhz .*$} "&\n&"]
} -returnCodes error -match glob -result {*freq_c07_mhz at tt twice*}

test verilog-1.6 {an unparsed line fails} -body {
    verilog_generate [verilog_codes_edited codes_garbled.txt {^tt freq_c07_mhz = .*$} {tt freq_c07_mhz = 9.44 MHz}]
} -returnCodes error -match glob -result {*unparsed line*freq_c07_mhz*}

test verilog-1.7 {a code beyond the five bits fails} -body {
    verilog_generate [verilog_codes_edited codes_extra.txt {^tt freq_c31_mhz .*$} "&\ntt freq_c32_mhz = 1.13e+01"]
} -returnCodes error -match glob -result {*unexpected figures at tt*freq_c32_mhz*}

test verilog-1.8 {a stopped clock at one code fails} -body {
    verilog_generate [verilog_codes_edited codes_dead.txt {^tt freq_c07_mhz = .*$} {tt freq_c07_mhz = 0}]
} -returnCodes error -match glob -result {*freq_c07_mhz at tt is 0*}

test verilog-1.9 {a missing start-up row fails} -body {
    verilog_generate $verilog_codes [verilog_file values_no_startup.csv \
        "row,where,value,unit,netlist\nstartup,ss,0.02931247,us,layout\n"]
} -returnCodes error -match glob -result {*0 values of startup at tt*}

test verilog-1.10 {the command leaves no model behind when it fails} -body {
    set out [file join [scratch_dir] verilog model_failed.v]
    file mkdir [file dirname $out]
    file delete $out
    set status [catch {exec [info nameofexecutable] [file join $::repository views latch_osc_model.tcl] \
        --codes [file join [scratch_dir] verilog no_such_run.txt] $out 2>@1}]
    list $status [file exists $out]
} -result {1 0}

# BENCH
test verilog-2.1 {the committed model passes every check with and without supply pins} -body {
    set output [verilog_bench_on $verilog_model]
    list [llength [regexp -all -line -inline {^PASS } $output]] \
        [llength [regexp -all -line -inline {^FAIL } $output]]
} -result {16 0}

test verilog-2.2 {a period 0.6% slow at code 15 fails} -body {
    verilog_bench_on [verilog_patched period_slow_c15]
} -returnCodes error -match glob -result {*FAIL period at code 15: *(+0.600%)*}

test verilog-2.3 {a period 0.6% fast at code 0 fails} -body {
    verilog_bench_on [verilog_patched period_fast_c00]
} -returnCodes error -match glob -result {*FAIL period at code 0: *(-0.600%)*}

test verilog-2.4 {a period 0.4% slow at code 31 passes} -body {
    regexp -line {^PASS period at code 31: .*$} [verilog_bench_on [verilog_patched period_near_c31]] line
    set line
} -result {PASS period at code 31: 89.5913 ns against 89.2344 ns from the table (+0.400%)}

test verilog-2.5 {a clock that runs while EN is low fails} -body {
    verilog_bench_on [verilog_patched runs_with_en_low]
} -returnCodes error -match glob -result {*FAIL CLK low while EN is low*}

test verilog-2.6 {a TRIM change that is ignored fails} -body {
    verilog_bench_on [verilog_patched trim_ignored]
} -returnCodes error -match glob -result {*FAIL TRIM change from 0 to 31 takes effect*}

test verilog-2.7 {a first edge 0.6% later than the start-up time fails} -body {
    verilog_bench_on [verilog_patched late_start]
} -returnCodes error -match glob -result {*FAIL first CLK period within the start-up time*}

test verilog-2.8 {a missing model fails} -body {
    verilog_bench_on [file join [scratch_dir] verilog no_such_model.v]
} -returnCodes error -match glob -result {*iverilog on*no_such_model.v*}

test verilog-2.9 {the bench without its figures fails} -body {
    set compiled [file join [scratch_dir] verilog bench tb_latch_osc_power.vvp]
    verilog_bench_on $verilog_model
    catch {exec vvp -n $compiled 2>@1} output
    set output
} -match glob -result {FAIL figures: *tb_latch_osc: figures missing*}

test verilog-2.10 {the bench fails where iverilog is not on the path} -body {
    set status [catch {exec /usr/bin/env PATH=[file join [scratch_dir] verilog] \
        [info nameofexecutable] [file join $::repository tests verilog bench.tcl] $verilog_model 2>@1} output]
    list $status $output
} -match glob -result {1 {*couldn't execute "iverilog"*verilog bench: FAIL*}}

# MODEL AGAINST THE FIXED BENCH
set verilog_freq [::latch_osc_check::model_freq $verilog_model 8]

proc verilog_comparison {name bench {saved {}}} {
    if {$saved eq {}} {
        set saved $::verilog_freq
    }
    verilog_file $name [join [list "# command: make model-check" "# date: 2000-01-01 00:00 UTC" \
        "# tool: signoff" "tt code = 8" "tt bench_freq_mhz = $bench" "tt model_freq_mhz = $saved" \
        "tt difference_pct = 0"] \n]\n
}

test verilog-3.1 {the saved verilog_comparison holds for the committed model} -body {
    set difference [::latch_osc_check::check [file join $::repository doc runs model_check.txt] $verilog_model]
    expr {abs($difference) <= 0.5}
} -result 1

test verilog-3.2 {a model 0.51% above or below the bench fails} -body {
    list [catch {::latch_osc_check::check [verilog_comparison past_high.txt [expr {$verilog_freq / 1.0051}]] $verilog_model}] \
        [catch {::latch_osc_check::check [verilog_comparison past_low.txt [expr {$verilog_freq / 0.9949}]] $verilog_model}]
} -result {1 1}

test verilog-3.3 {a model 0.49% above or below the bench passes} -body {
    list [format %.2f [::latch_osc_check::check [verilog_comparison inside_high.txt [expr {$verilog_freq / 1.0049}]] $verilog_model]] \
        [format %.2f [::latch_osc_check::check [verilog_comparison inside_low.txt [expr {$verilog_freq / 0.9951}]] $verilog_model]]
} -result {0.49 -0.49}

test verilog-3.4 {a verilog_comparison saved for another model fails} -body {
    ::latch_osc_check::check [verilog_comparison other_model.txt $verilog_freq [expr {$verilog_freq * 1.001}]] $verilog_model
} -returnCodes error -match glob -result {*gives * MHz at code 8}

test verilog-3.5 {a missing verilog_comparison fails} -body {
    ::latch_osc_check::check [file join [scratch_dir] verilog no_such_check.txt] $verilog_model
} -returnCodes error -match glob -result {*cannot read*}

test verilog-3.6 {a garbled verilog_comparison fails} -body {
    ::latch_osc_check::check [verilog_file garbled_check.txt \
        "# command: make model-check\n# date: 2000-01-01 00:00 UTC\ntt code = 8\ntt bench_freq_mhz = fast\n"] $verilog_model
} -returnCodes error -match glob -result {*unparsed line 4*}

test verilog-3.7 {the bench log reads as its frequency and code} -body {
    ::latch_osc_check::bench_figures [verilog_file run.log \
        "freq_mhz = 9.5197586398e+00\nduty_pct = 4.9971593040e+01\ncode = 8.0000000000e+00\n"]
} -result {freq_mhz 9.5197586398e+00 duty_pct 4.9971593040e+01 code 8}

test verilog-3.8 {a bench log with a stopped clock fails} -body {
    ::latch_osc_check::bench_figures [verilog_file run_dead.log "freq_mhz = 0\nduty_pct = 0\ncode = -1\n"]
} -returnCodes error -match glob -result {*clock stopped*}

test verilog-3.9 {a bench log without its code fails} -body {
    ::latch_osc_check::bench_figures [verilog_file run_short.log "freq_mhz = 9.52\nduty_pct = 49.97\n"]
} -returnCodes error -match glob -result {*no single code*}

cleanupTests
