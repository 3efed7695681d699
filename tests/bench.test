source [file join [file dirname [info script]] common.tcl]

proc squirl_cli {args} {
    exec tclsh [file join $::repository squirl squirl.tcl] {*}$args 2>@1
}

proc models_line {} {
    return ".lib [squirl::spice::pdk_root]/sky130A/libs.tech/combined/sky130.lib.spice tt"
}

# A case deck with the kit's models line after its title, written to the
# scratch folder for the command line.
proc with_models {name} {
    set lines [split [read_file [case_file $name]] \n]
    return [join [linsert $lines 1 [models_line]] \n]
}

proc scratch_deck {name text} {
    file mkdir [scratch_dir]
    set path [file join [scratch_dir] $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# The control block of a bench netlist around the stand-in clock, with some
# of its parameters changed.
proc standin_bench {bench {changes {}}} {
    set circuit [read_file [case_file clock_standin.spice]]
    foreach {name value} $changes {
        if {![regsub "\\m$name=\\S+" $circuit "$name=$value" circuit]} {
            error "no parameter $name in the stand-in clock"
        }
    }
    set netlist [read_file [file join $::repository build netlist $bench.spice]]
    if {![regexp {\n(\.control\n.*\n\.endc)\n} $netlist -> control]} {
        error "no control block in $bench.spice"
    }
    return "$circuit$control\n.end\n"
}

proc run_standin {bench expect {changes {}}} {
    set figures [squirl::spice::run [standin_bench $bench $changes] -dir [scratch_dir] \
        -expect $expect -may_fail [squirl::spice::bench_may_fail \
        [file join $::repository signoff latch_osc.toml] clock]]
    set values {}
    foreach name $expect {
        lappend values [format %.3f [dict get $figures $name]]
    }
    return $values
}

set corner_case "a bench\n.lib /kit/sky130.lib.spice tt\nV1 a 0 {vdd}\n.param vdd=1.8\n+ code=16\n.control\nop\n.endc\n.end"

# CORNER DECKS
test bench-1.1 {the models line takes the corner and the conditions follow the .param line} -body {
    lrange [split [squirl::characterise::corner_deck $corner_case ss 85 1.62] \n] 1 6
} -result {{.lib /kit/sky130.lib.spice ss} {V1 a 0 {vdd}} {.param vdd=1.8} {+ code=16} {.temp 85} {.param vdd=1.62}}

test bench-1.2 {without a temperature or supply no line is added} -body {
    llength [split [squirl::characterise::corner_deck $corner_case fs] \n]
} -result 9

test bench-1.3 {an unknown corner fails} -body {
    squirl::characterise::corner_deck $corner_case tf 27 1.8
} -returnCodes error -match glob -result {*unknown corner tf*}

test bench-1.4 {a deck with two models lines fails} -body {
    squirl::characterise::corner_deck [string map {".param" ".lib /kit/sky130.lib.spice tt\n.param"} \
        $corner_case] ss
} -returnCodes error -match glob -result {*has 2 lines .lib*}

test bench-1.5 {a supply for a deck without a .param line fails} -body {
    squirl::characterise::corner_deck [string map {.param *} $corner_case] ss "" 1.8
} -returnCodes error -match glob -result {*no .param line*}

# COMMAND LINE
test bench-2.1 {a missing deck fails} -body {
    squirl_cli bench [case_file no_such_bench.spice]
} -returnCodes error -match glob -result {*cannot read*no_such_bench.spice*}

test bench-2.2 {a deck without the models line fails} -body {
    squirl_cli bench [case_file figures.spice] --corners tt --expect gain
} -returnCodes error -match glob -result {*has 0 lines .lib*}

test bench-2.3 {an unknown corner fails before any run} -body {
    squirl_cli bench [scratch_deck corner_conditions.spice [with_models corner_conditions.spice]] \
        --corners tt,sx
} -returnCodes error -match glob -result {*unknown corner sx*}

test bench-2.4 {a corner given twice fails} -body {
    squirl_cli bench [scratch_deck corner_conditions.spice [with_models corner_conditions.spice]] \
        --corners ss,ff,ss
} -returnCodes error -match glob -result {*given once each*}

test bench-2.5 {a temperature that is not a number fails} -body {
    squirl_cli bench [scratch_deck corner_conditions.spice [with_models corner_conditions.spice]] \
        --corners tt --temp warm
} -returnCodes error -match glob -result {*temp warm is not a number*}

test bench-2.6 {the trim search runs at each corner and prints its figures by corner} -body {
    squirl_cli bench [scratch_deck search_standin.spice [with_models search_standin.spice]] \
        --corners sf,tt --expect best_code
} -match regexp -result {^# command: squirl bench \S+search_standin.spice --corners sf,tt --expect best_code
# date: \d{4}-\d\d-\d\d \d\d:\d\d UTC
sf best_code = 8\.0+e\+00
tt best_code = 8\.0+e\+00$}

# RUNS AT CORNERS
test bench-3.1 {each corner runs its own models at the given supply and temperature} -body {
    set results [squirl::characterise::run [with_models corner_conditions.spice] {ff ss} \
        -temp 85 -vdd 1.7 -expect {supply_v temp_c diode_v} -dir [scratch_dir]]
    list [dict keys $results] [dict get $results ss supply_v] [dict get $results ff temp_c] \
        [expr {[dict get $results ss diode_v] > [dict get $results ff diode_v] + 0.02}]
} -result {{ff ss} 1.700000e+00 8.500000e+01 1}

# BENCH CONTROL BLOCKS ON THE STAND-IN CLOCK
# The stand-in runs at 9.4 MHz + 0.075 MHz a code, + 2 MHz/V from 1.8 V and
# + 1 MHz/uA from 2 uA, so code 8 is 10 MHz at 1.8 V and 2 uA.
set supply_figures {freq_1v62_mhz freq_1v80_mhz freq_1v98_mhz idd_1v62_ua idd_1v98_ua code}

test bench-4.1 {the supply bench runs the code trimmed at 1.8 V at each supply} -body {
    run_standin tb_supply $supply_figures
} -result {9.640 10.000 10.360 1.620 1.980 8.000}

test bench-4.2 {a dead clock on the supply bench gives no frequency and code -1} -body {
    run_standin tb_supply $supply_figures {alive 0}
} -result {0.000 0.000 0.000 1.620 1.980 -1.000}

# With this bend the probes predict code 14 (10.054 MHz), and code 13
# (10.006 MHz) is the nearest.
test bench-4.3 {the supply bench trims to the nearest code below a predicted code that is high} -body {
    run_standin tb_supply {freq_1v80_mhz code} {f0 9.2 curve -0.001}
} -result {10.006 13.000}

test bench-4.4 {the reference current bench runs the code trimmed at 2 uA at each current} -body {
    run_standin tb_iref {freq_i1u9_mhz freq_i2u0_mhz freq_i2u1_mhz code}
} -result {9.900 10.000 10.100 8.000}

test bench-4.5 {the trim is at 2 uA whatever current the deck starts with} -body {
    run_standin tb_iref {freq_i2u0_mhz code} {iref 2.3u}
} -result {10.000 8.000}

test bench-4.6 {a dead clock on the reference current bench gives no frequency and code -1} -body {
    run_standin tb_iref {freq_i1u9_mhz freq_i2u0_mhz freq_i2u1_mhz code} {alive 0}
} -result {0.000 0.000 0.000 -1.000}

test bench-4.7 {the trim code bench runs every code at the deck's own supply} -body {
    run_standin tb_trimcode {freq_c00_mhz freq_c08_mhz freq_c31_mhz} {vdd 1.9}
} -result {9.600 10.200 11.925}

test bench-4.8 {a dead clock on the trim code bench gives no frequency} -body {
    run_standin tb_trimcode {freq_c00_mhz freq_c31_mhz} {alive 0}
} -result {0.000 0.000}

# SAVED RUNS
proc saved_run {name {lines {}} {corners {tt ss ff sf fs}}} {
    set text "# command: squirl bench $name.spice\n# date: 2000-01-01 00:00 UTC\n"
    foreach corner $corners {
        append text "$corner freq_mhz = 1.0e+01\n"
    }
    foreach line $lines {
        append text $line\n
    }
    return [scratch_deck $name.txt $text]
}

test bench-5.1 {a saved run reads back by corner} -body {
    set output [squirl::characterise::read_output [saved_run saved {{ss code = 8}}]]
    list [dict get $output date] [dict get $output figures ss]
} -result {{2000-01-01 00:00 UTC} {freq_mhz 1.0e+01 code 8}}

test bench-5.2 {a missing saved run fails} -body {
    squirl::characterise::read_output [file join [scratch_dir] no_such_run.txt]
} -returnCodes error -match glob -result {*cannot read*}

test bench-5.3 {a garbled line fails} -body {
    squirl::characterise::read_output [saved_run garbled {{tt code = eight}}]
} -returnCodes error -match glob -result {*unparsed line 8*}

test bench-5.4 {an unknown corner fails} -body {
    squirl::characterise::read_output [saved_run unknown {{tf code = 8}}]
} -returnCodes error -match glob -result {*unparsed line 8*}

test bench-5.5 {a missing corner fails} -body {
    squirl::characterise::read_output [saved_run short {} {tt ss ff sf}]
} -returnCodes error -match glob -result {*corner fs missing*}

test bench-5.6 {a run without its date fails} -body {
    set path [saved_run undated]
    scratch_deck undated.txt [string map {"# date: 2000-01-01 00:00 UTC\n" ""} [read_file $path]]
    squirl::characterise::read_output $path
} -returnCodes error -match glob -result {*no date line*}

test bench-5.7 {a figure given twice fails} -body {
    squirl::characterise::read_output [saved_run twice {{ss code = 8} {ss code = 9}}]
} -returnCodes error -match glob -result {*code at ss twice*}

# FIGURES OF MERIT
test bench-6.1 {the largest step is found first or last, and so is the smallest} -body {
    list [squirl::characterise::steps {10 12 13 13.5}] [squirl::characterise::steps {10 10.5 11.5 13.5}]
} -result {{{2 0} {0.5 2}} {{2.0 2} {0.5 0}}}

test bench-6.2 {a step with a dead code is left out} -body {
    squirl::characterise::steps {10 0 12 12.25}
} -result {{0.25 2} {0.25 2}}

test bench-6.3 {a falling step is the smallest} -body {
    lassign [lindex [squirl::characterise::steps {10 10.1 10.05 10.2}] 1] step code
    list [format %.2f $step] $code
} -result {-0.05 1}

test bench-6.4 {no running pair gives no step} -body {
    squirl::characterise::steps {0 10 0 0}
} -result {{} {}}

test bench-6.5 {the sensitivity is scaled to a 10% change} -body {
    format %.3f [squirl::characterise::sensitivity 9.8 10.0 10.2 20.0]
} -result 2.000

test bench-6.6 {a dead point gives no sensitivity} -body {
    list [squirl::characterise::sensitivity 0 10.0 10.2 20.0] \
        [squirl::characterise::sensitivity 9.8 10.0 0 20.0]
} -result {{} {}}

# REPORT
proc saved_benches {} {
    set supply {}
    set iref {}
    set trimcodes {}
    foreach corner {tt ss ff sf fs} {
        foreach {name freq} {1v62 9.8 1v71 9.9 1v80 10.0 1v89 10.1 1v98 10.2} {
            lappend supply "$corner freq_${name}_mhz = $freq" "$corner idd_${name}_ua = 30"
        }
        lappend supply "$corner code = 10"
        foreach {name freq} {i1u9 9.5 i2u0 10.0 i2u1 10.5} {
            lappend iref "$corner freq_${name}_mhz = $freq"
        }
        lappend iref "$corner code = 10"
        for {set code 0} {$code < 32} {incr code} {
            set freq [expr {$corner eq "ss" ? 0 : 9.0 + 0.1 * $code + ($code == 16 ? 0.05 : 0)}]
            lappend trimcodes [format "%s freq_c%02d_mhz = %g" $corner $code $freq]
        }
    }
    set outputs {}
    foreach bench {supply iref trimcodes} {
        set path [scratch_deck $bench.txt "# command: squirl bench tb_$bench.spice\n# date: 2000-01-01 00:00 UTC\n[join [set $bench] \n]"]
        lappend outputs [squirl::characterise::read_output $path]
    }
    return $outputs
}

test bench-7.1 {the sweep tables give each corner's sensitivities, best code and steps} -body {
    set text [join [squirl::characterise::sweep_sections {*}[saved_benches] 10.0] \n]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\| (tt|ss) \|} $line]} {
            lappend rows $line
        }
    }
    set rows
} -result {{| tt | 10 | 9.800 | 9.900 | 10.000 | 10.100 | 10.200 | +2.00 |} {| ss | 10 | 9.800 | 9.900 | 10.000 | 10.100 | 10.200 | +2.00 |} {| tt | 30.00 | 30.00 | 30.00 | 30.00 | 30.00 |} {| ss | 30.00 | 30.00 | 30.00 | 30.00 | 30.00 |} {| tt | 10 | 9.500 | 10.000 | 10.500 | +10.00 |} {| ss | 10 | 9.500 | 10.000 | 10.500 | +10.00 |} {| tt | 10 | 10 | 10.000 | 0.1000 | +0.1500 (15 to 16) | +0.0500 (16 to 17) |} {| ss | none | 10 | dead | dead | dead | dead |}}

test bench-7.2 {the datasheet command fails on a missing saved run} -body {
    file delete -force [file join [scratch_dir] report]
    file mkdir [file join [scratch_dir] report]
    squirl_cli datasheet --runs [file join [scratch_dir] report] --out [file join [scratch_dir] report datasheet.md]
} -returnCodes error -match glob -result {*cannot read*clock.txt*}

cleanupTests
