#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require squirl

proc usage {} {
    puts stderr "usage: tclsh squirl/squirl.tcl COMMAND ?options?
  run DECK ?--include NETLIST? ?--expect NAMES? ?--may-fail NAMES? ?--bench NAME?
  bench DECK ?--corners tt,ss,ff,sf,fs? ?--temp T? ?--vdd V? ?--expect NAMES? ?--bench NAME?
                                            run a bench at each corner in parallel
  characterise ?--benches B1,B2? ?--periods N? ?--netlists DIR? ?--core EXTRACTED? ?--out DIR?
                                            the Tcl driver: characterisation benches, saved runs in doc/runs
  datasheet ?--runs DIR? ?--signoff DIR? ?--out FILE? ?--plots DIR?
                                            write doc/datasheet.md and its plots from the saved runs
  size ?--design FILE? ?--sizes FILE? ?--from FILE?
                                            size comparison devices and capacitors, write the sizes file
  apply ?--sizes FILE?                      write the sizes into the xschem schematics
  predict ?--design FILE? ?--sizes FILE?    predicted frequency, TC, current and code
  tcsweep ?--design FILE? ?--sizes FILE?    frequency TC of the core against the comparison L
  check ?--design FILE? ?--sizes FILE? ?--view layout|schematic?
                                            prediction against the clock bench at fixed codes
  trim ?--design FILE? ?--sizes FILE?       size the five-bit trim from the spread of the cases
  mismatch ?--samples N?                    frequency sigma and each device group's share
  mirrors ?--design FILE? ?--sizes FILE?    size the mirror units for the mismatch target within the area bound
  area ?--design FILE? ?--sizes FILE?       drawn area of the mirror rows from the finger table
  jitter DECK ?--corners tt,ss,ff? ?--periods N? ?--code C? ?--seed S? ?--gain 0|1?
                                            period jitter from .noise-sized sources, with the hand figure
  splice ?--merge CELL? NETLIST EXTRACTED... OUT
                                            the netlist with each extracted cell in place of its schematic,
                                            the parallel fingers of a merged cell as one device each
  reduce ?--budget SECONDS? ?--ratio R? ?--array FINGERS? ?--no-merge? EXTRACTED OUT
                                            an RC extraction with the nets of least Elmore bound collapsed
                                            within the budget, mesh resistors dropped, fingers merged
  reduce-check MAGIC REDUCED ?--corners tt,fs?
                                            supply currents of both netlists at DC with EN low, within their limits
  times ?FOLDER?                            wall time of every bench point of a sign-off run
  yield FOLDER --samples N ?--save FILE?    yield of the lowv samples of a signoff sim, with its 95% bounds
  extremes FOLDER --samples N ?--save FILE? every point of a signoff sim of the trim bench, samples tallied
  cold FOLDER --samples N ?--save FILE?     every point of a signoff sim of the cold bench, samples tallied
  views SYMBOL NETLIST LEF ?--cell NAME?     the symbol's pins against the .subckt ports and the LEF pins
  cace-template BENCH.sch PART.spice OUT.sch
                                            CACE's template of a bench: the corner from CACE, its DUT, its own lines
  cace-record FOLDER --label L ?--skip N? ?--rows N? ?--conditions A,B? --status N --log FILE --command C --date D --tool T --out FILE
                                            the run file of one CACE parameter, a result line a row
  wiring NETLIST OUT --side high|low --resistances R1,R2 --typical FILE --corner FILE
                                            the netlist with its wiring scaled to the kit's r+c corner
  crossings FOLDER --sets S1,S2 --save FILE --doc FILE
  crossings --from FILE --doc FILE          the crossings study: saved runs and doc/crossings.md"
    exit 2
}

proc option_values {arguments defaults} {
    set values $defaults
    foreach {key value} $arguments {
        set name [string range $key 2 end]
        if {![string match --* $key] || ![dict exists $defaults $name] || $value eq ""} usage
        dict set values $name $value
    }
    return $values
}

proc load {options} {
    set sizes [squirl::schematic::read_sizes [dict get $options sizes]]
    set design [squirl::size::with_code [squirl::size::read_design [dict get $options design]] $sizes]
    return [list $design $sizes]
}

proc design_defaults {} {
    return [dict create \
        design [file join $::squirl::root design latch_osc.design.tcl] \
        sizes [file join $::squirl::root design latch_osc.sizes.tcl]]
}

# RUN
# The included netlist goes first, because ngspice keeps the first definition
# of a subcircuit and ignores later ones.
proc command_run {arguments} {
    if {[llength $arguments] < 1} usage
    set deck_path [lindex $arguments 0]
    set include ""
    set expect {}
    set may_fail {}
    foreach {key value} [lrange $arguments 1 end] {
        switch -- $key {
            --include { set include [file normalize $value] }
            --expect { set expect [split $value ,] }
            --may-fail { set may_fail [split $value ,] }
            --bench {
                set config [file join $::squirl::root signoff latch_osc.toml]
                lappend may_fail {*}[squirl::spice::bench_may_fail $config $value]
            }
            default usage
        }
    }
    set handle [open $deck_path]
    set lines [split [read $handle] \n]
    close $handle
    if {$include ne ""} {
        if {![file readable $include]} {
            error "squirl run: cannot read $include"
        }
        set lines [linsert $lines 1 ".include $include"]
    }
    set figures [squirl::spice::run [join $lines \n] -expect $expect -may_fail $may_fail]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# BENCH AT CORNERS
proc command_bench {arguments} {
    if {[llength $arguments] < 1} usage
    set deck_path [lindex $arguments 0]
    set options [option_values [lrange $arguments 1 end] \
        [dict create corners tt,ss,ff,sf,fs temp "" vdd "" expect "" bench ""]]
    if {![file readable $deck_path]} {
        error "squirl bench: cannot read $deck_path"
    }
    set may_fail {}
    if {[dict get $options bench] ne ""} {
        set may_fail [squirl::spice::bench_may_fail [file join $::squirl::root signoff latch_osc.toml] \
            [dict get $options bench]]
    }
    set corners [split [dict get $options corners] ,]
    set expect [split [dict get $options expect] ,]
    set handle [open $deck_path]
    set deck [read $handle]
    close $handle
    set started [clock seconds]
    set results [squirl::characterise::run $deck $corners -temp [dict get $options temp] \
        -vdd [dict get $options vdd] -expect $expect -may_fail $may_fail]
    puts "# command: squirl bench [join $arguments { }]"
    puts "# date: [clock format $started -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    dict for {corner figures} $results {
        set names [expr {$expect eq {} ? [dict keys $figures] : $expect}]
        foreach name $names {
            puts "$corner $name = [dict get $figures $name]"
        }
    }
}

# CHARACTERISATION
# The Tcl driver: every characterisation bench in one pool of workers, each
# bench's saved run written to the output folder.
proc command_characterise {arguments} {
    set all {clock tempco supply iref trimcodes jitter jitter_floor}
    set options [option_values $arguments [dict create benches [join $all ,] periods 200 \
        netlists [file join $::squirl::root build netlist] out [file join $::squirl::root doc runs] \
        core [file join $::squirl::root build extracted osc_core.spice]]]
    set benches [split [dict get $options benches] ,]
    set started [clock seconds]
    set results [squirl::characterise::drive [dict get $options netlists] $benches \
        -periods [dict get $options periods] -core [dict get $options core]]
    set seconds [expr {[clock seconds] - $started}]
    set date [clock format $started -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    set workers [squirl::spice::workers]
    set tool "Tcl driver (squirl characterise), plain ngspice, one thread a run, $workers workers"
    file mkdir [dict get $options out]
    dict for {bench corners} $results {
        set core [string map [list $::squirl::root/ ""] [dict get $options core]]
        set command "squirl characterise --benches [join $benches ,] --periods [dict get $options periods] --core $core"
        squirl::characterise::save [file join [dict get $options out] $bench.txt] $command $date $tool $corners
    }
    puts "characterise: [join $benches {, }] in $seconds s of wall time on $workers workers"
}

# DATASHEET
proc command_datasheet {arguments} {
    set options [option_values $arguments [dict create \
        runs [file join $::squirl::root doc runs] \
        signoff [file join $::squirl::root build signoff latch_osc] \
        out [file join $::squirl::root doc datasheet.md] \
        plots [file join $::squirl::root doc datasheet] \
        design [file join $::squirl::root design latch_osc.design.tcl]]]
    set design [squirl::size::read_design [dict get $options design]]
    set scratch [file join $::squirl::root build datasheet]
    set cace [squirl::datasheet::build [dict get $options runs] [dict get $options signoff] \
        [dict get $options out] [dict get $options plots] $scratch [dict get $design frequency_mhz] \
        "`make datasheet` (`tclsh squirl/squirl.tcl datasheet`)"]
    set outcomes [lmap {name trial} $cace {set _ "$name [dict get $trial outcome]"}]
    puts "datasheet: [dict get $options out], tables by the Tcl driver (squirl characterise) and signoff;\
        CACE runs compared with signoff: [join $outcomes {, }]"
}

# SIZE
proc command_size {arguments} {
    set options [option_values $arguments [dict merge [design_defaults] \
        [dict create from [file join $::squirl::root design latch_osc.sizes.tcl]]]]
    set given [squirl::schematic::read_sizes [dict get $options from]]
    set design [squirl::size::with_code [squirl::size::read_design [dict get $options design]] $given]
    set sizes [squirl::size::run $design $given]
    squirl::schematic::write_sizes [dict get $options sizes] $sizes
    puts "\nwrote [dict get $options sizes]"
}

# APPLY
proc command_apply {arguments} {
    set options [option_values $arguments [dict remove [design_defaults] design]]
    set sizes [squirl::schematic::read_sizes [dict get $options sizes]]
    set changed [squirl::schematic::apply [file join $::squirl::root xschem] $sizes]
    puts "squirl apply: [expr {$changed eq {} ? {no schematic changed} : "changed [join $changed {, }]"}]"
}

# PREDICT
proc command_predict {arguments} {
    set options [option_values $arguments [design_defaults]]
    lassign [load $options] design sizes
    set result [squirl::predict::run $design $sizes]
    squirl::predict::report $design $sizes $result
}

# TC SWEEP
proc command_tcsweep {arguments} {
    set options [option_values $arguments [design_defaults]]
    lassign [load $options] design sizes
    set rows [squirl::size::tc_sweep $design $sizes]
    set temps [dict get $design temperatures]
    puts [format "| %6s | %6s | %9s | %9s | %9s | %11s |" W L "f [lindex $temps 0]" "f [lindex $temps 1]" \
        "f [lindex $temps 2]" "slope ppm/C"]
    puts "|--------|--------|-----------|-----------|-----------|-------------|"
    foreach row $rows {
        puts [format "| %6s | %6s | %9.4f | %9.4f | %9.4f | %11.1f |" {*}$row]
    }
}

# CHECK
# Fails with "prediction off" when frequency or current at any fixed code is
# more than 10% from the clock bench of the same view, and when the
# predicted best code is more than one code from the searched one.
proc command_check {arguments} {
    set options [option_values $arguments [dict merge [design_defaults] \
        [dict create bench [file join $::squirl::root build netlist tb_clock.spice] view layout]]]
    lassign [load $options] design sizes
    set check [squirl::predict::check $design $sizes [dict get $options bench] [dict get $options view]]
    puts "| code | predicted MHz | simulated MHz | predicted uA | simulated uA | within 10% |"
    puts "|------|---------------|---------------|--------------|--------------|------------|"
    set failed 0
    foreach row [dict get $check rows] {
        lassign $row code freq sim_freq current sim_current ok
        puts [format "| %4d | %13.3f | %13.3f | %12.2f | %12.2f | %-10s |" $code $freq $sim_freq \
            $current $sim_current [expr {$ok ? "yes" : "no"}]]
        if {!$ok} {set failed 1}
    }
    set bench [expr {[dict get $options view] eq "layout" ? "with the extracted osc_core" : "of the schematic"}]
    puts "predicted best code = [dict get $check best] ([dict get $options view] view)"
    set searched [expr {int([dict get $check searched])}]
    puts "searched best code = $searched (clock bench $bench)"
    if {$failed} {
        puts "prediction off by more than 10% of the clock bench"
    }
    if {![squirl::predict::codes_agree [dict get $check best] $searched]} {
        puts "predicted best code more than one code from the searched one"
        set failed 1
    }
    if {$failed} {
        exit 1
    }
}

# TRIM
# Sizes the trim from the spread of the cases and rewrites the counts of
# the mirrors and the trim array. Exits 1 when a range or step rule is not
# met, after writing what it reached.
proc command_trim {arguments} {
    set options [option_values $arguments [dict merge [design_defaults] \
        [dict create sweep [file join $::squirl::root build squirl trim_sweep.txt]]]]
    lassign [load $options] design sizes
    file mkdir [file dirname [dict get $options sweep]]
    set result [squirl::trim::run $design $sizes [dict get $options sweep]]
    squirl::schematic::write_sizes [dict get $options sizes] [dict get $result sizes]
    puts "wrote [dict get $options sizes]"
    if {[dict get $result failures] ne {}} {
        exit 1
    }
}

# MISMATCH
proc command_mismatch {arguments} {
    set options [option_values $arguments [dict merge [design_defaults] [dict create samples {}]]]
    lassign [load $options] design sizes
    set samples [dict get $options samples]
    if {$samples eq {}} {
        set samples [dict get $design mismatch_samples]
    }
    set result [squirl::mismatch::shares $design $sizes $samples]
    squirl::mismatch::report $result $samples
}

# MIRRORS
# Exits 1 without writing the sizes when no sizing meets both the sigma
# target and the area bound.
proc command_mirrors {arguments} {
    set options [option_values $arguments [design_defaults]]
    lassign [load $options] design sizes
    set result [squirl::mismatch::size_mirrors $design $sizes]
    if {![dict get $result met]} {
        puts "[dict get $options sizes] not written"
        exit 1
    }
    squirl::schematic::write_sizes [dict get $options sizes] [dict get $result sizes]
    puts "wrote [dict get $options sizes]"
}

# AREA
proc command_area {arguments} {
    set options [option_values $arguments [design_defaults]]
    lassign [load $options] design sizes
    squirl::area::report [squirl::area::table] $sizes [dict get $design mirror_area_max]
}

# SPLICE
proc command_splice {arguments} {
    set merge {}
    while {[lindex $arguments 0] eq "--merge"} {
        if {[llength $arguments] < 2} usage
        lappend merge [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3} usage
    set netlist [lindex $arguments 0]
    set out [lindex $arguments end]
    set text [squirl::layout::splice [squirl::file_text $netlist "squirl splice"] \
        [lrange $arguments 1 end-1] $merge]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
}

# REDUCE
proc command_reduce {arguments} {
    set options {}
    while {[string match --* [lindex $arguments 0]]} {
        switch -- [lindex $arguments 0] {
            --budget - --ratio - --array {
                if {[llength $arguments] < 2} usage
                dict set options [string range [lindex $arguments 0] 2 end] [lindex $arguments 1]
                set arguments [lrange $arguments 2 end]
            }
            --no-merge {
                dict set options merge 0
                set arguments [lrange $arguments 1 end]
            }
            default usage
        }
    }
    if {[llength $arguments] != 2} usage
    lassign $arguments in out
    set result [squirl::reduce::reduce [squirl::file_text $in "squirl reduce"] $in {*}$options]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [dict get $result text]
    close $handle
    puts [squirl::reduce::summary $result]
}

proc command_reduce_check {arguments} {
    if {[llength $arguments] != 2 && [llength $arguments] != 4} usage
    set options [option_values [lrange $arguments 2 end] [dict create corners tt,fs]]
    lassign [squirl::reduce::compare [lindex $arguments 0] [lindex $arguments 1] \
        corners [split [dict get $options corners] ,]] pass table
    puts $table
    if {!$pass} {
        puts stderr "squirl reduce-check: the reduced netlist misses Magic's beyond a limit"
        exit 1
    }
    puts "squirl reduce-check: the reduced netlist agrees with Magic's"
}

# TIMES
proc command_times {arguments} {
    if {[llength $arguments] > 1} usage
    set folder [file join $::squirl::root build signoff latch_osc spec]
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    }
    set rows [squirl::runtime::summary [squirl::runtime::points $folder]]
    puts "Wall time of each bench point, one ngspice thread each, so at least its CPU time:"
    puts "| bench | points | mean s | longest s | longest at |"
    puts "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row bench count mean longest where
        puts [format "| %s | %d | %.1f | %d | %s |" $bench $count $mean $longest $where]
    }
}

# The date of the newest run of a signoff sim folder.
proc run_date {folder} {
    set newest 0
    foreach log [glob -nocomplain [file join $folder * run.log]] {
        set newest [expr {max($newest, [file mtime $log])}]
    }
    return [clock format $newest -format {%Y-%m-%d %H:%M UTC} -gmt 1]
}

# YIELD
# The lowv samples of a signoff sim: the yield of row e with its Wilson
# bounds, and the share that the code trimmed at 1.8 V would keep within 1%.
proc command_yield {arguments} {
    if {[llength $arguments] < 1} usage
    set folder [lindex $arguments 0]
    set options [option_values [lrange $arguments 1 end] [dict create samples "" save ""]]
    set may_fail [squirl::spice::bench_may_fail [file join $::squirl::root signoff latch_osc.toml] lowv]
    set results [squirl::yield::samples $folder [dict get $options samples] $may_fail]
    set outcomes [lmap figures $results {dict get $figures trimmed_ok}]
    set count [llength $results]
    set share [squirl::yield::tally $outcomes]
    set good [expr {round($share * $count)}]
    lassign [squirl::yield::wilson $good $count] low high
    set kept 0
    foreach figures $results {
        if {abs([dict get $figures error_1v8_pct]) <= 1.0} {incr kept}
    }
    set times [squirl::runtime::summary [squirl::runtime::points [file dirname $folder]]]
    set lines [list "samples = $count" "trimmed_ok = $good" [format "yield = %.4f" $share] \
        [format "yield_low_95 = %.4f" $low] [format "yield_high_95 = %.4f" $high] \
        [format "kept_with_1v8_code = %.4f" [expr {double($kept) / $count}]]]
    foreach row $times {
        lassign $row bench points mean longest where
        lappend lines [format "wall_per_sample_s = %.1f" $mean] \
            [format "wall_longest_sample_s = %d" $longest]
    }
    foreach line $lines {
        puts $line
    }
    # The saved run keeps every sample, under the corner of the run.
    if {[dict get $options save] ne ""} {
        set sample 0
        foreach figures $results {
            incr sample
            foreach name {freq_mhz code error_1v8_pct} {
                lappend lines "sample_${sample}_$name = [dict get $figures $name]"
            }
        }
        squirl::characterise::save [dict get $options save] \
            "squirl yield $folder --samples [dict get $options samples]" [run_date $folder] \
            "signoff sim of the lowv bench, tallied by squirl yield" [dict create ss $lines]
    }
}

# TRIM EXTREMES
# Every point of a signoff sim of the trim bench: the samples of each point
# tallied with the spread of their frequencies and codes, and each run
# without mismatch. Every sample point must hold the count asked for.
# Prints the tally of a signoff sim's samples, a line a figure, and saves
# it where --save names a file.
proc print_tally {command bench folder options report} {
    dict for {point lines} $report {
        foreach line $lines {
            puts "$point $line"
        }
    }
    if {[dict get $options save] ne ""} {
        set samples [dict get $options samples]
        squirl::characterise::save [dict get $options save] \
            "squirl $command $folder --samples $samples" [run_date $folder] \
            "signoff sim signoff/latch_osc.toml $bench --samples $samples (seeds 1 to $samples of signoff's fixed draw), tallied by squirl $command" \
            $report
    }
}

proc command_extremes {arguments} {
    if {[llength $arguments] < 1} usage
    set folder [lindex $arguments 0]
    set options [option_values [lrange $arguments 1 end] [dict create samples "" save ""]]
    set may_fail [squirl::spice::bench_may_fail [file join $::squirl::root signoff latch_osc.toml] trim]
    set report [dict create]
    foreach group [squirl::yield::groups $folder] {
        lassign $group point kind
        if {$kind eq "plain"} {
            set figures [squirl::yield::plain $folder $point $may_fail]
            dict set report $point [list "trimmed_ok = [expr {int([dict get $figures trimmed_ok])}]" \
                [format "freq_mhz = %.4f" [dict get $figures freq_mhz]] \
                "code = [expr {int([dict get $figures code])}]"]
            continue
        }
        set results [squirl::yield::samples $folder [dict get $options samples] $may_fail $point]
        set outcomes [lmap figures $results {dict get $figures trimmed_ok}]
        set freqs [lsort -real [lmap figures $results {dict get $figures freq_mhz}]]
        set codes [lsort -integer [lmap figures $results {expr {int([dict get $figures code])}}]]
        set good [expr {round([squirl::yield::tally $outcomes] * [llength $results])}]
        dict set report $point [list "samples = [llength $results]" "trimmed_ok = $good" \
            [format "freq_low_mhz = %.4f" [lindex $freqs 0]] [format "freq_high_mhz = %.4f" [lindex $freqs end]] \
            "code_low = [lindex $codes 0]" "code_high = [lindex $codes end]"]
    }
    print_tally extremes trim $folder $options $report
}

# COLD START
# Every point of a signoff sim of the cold bench, its samples tallied.
proc command_cold {arguments} {
    if {[llength $arguments] < 1} usage
    set folder [lindex $arguments 0]
    set options [option_values [lrange $arguments 1 end] [dict create samples "" save ""]]
    set may_fail [squirl::spice::bench_may_fail [file join $::squirl::root signoff latch_osc.toml] cold]
    set report [dict create]
    set all 1
    foreach group [squirl::yield::groups $folder] {
        lassign $group point kind
        if {$kind ne "sample"} {
            error "squirl cold: $point in $folder is no mismatch sample"
        }
        set results [squirl::yield::samples $folder [dict get $options samples] $may_fail $point \
            {start_ok clk_edges hold_end_v r_end_v cs_low_v}]
        set summary [squirl::yield::cold $results]
        if {[dict get $summary started] < [dict get $summary samples]} {
            set all 0
        }
        dict set report $point [list "samples = [dict get $summary samples]" "started = [dict get $summary started]" \
            [format "r_end_low = %.4f" [dict get $summary r_end_v]] [format "hold_end_high = %.4f" [dict get $summary hold_end_v]] \
            "clk_edges_low = [expr {int([dict get $summary clk_edges])}]" [format "cs_low_v = %.4f" [dict get $summary cs_low_v]] \
            "stuck_samples = [llength [dict get $summary stuck]]"]
        set index 0
        foreach sample [dict get $summary stuck] {
            dict lappend report $point "stuck_[incr index] = $sample"
        }
    }
    print_tally cold cold $folder $options $report
    if {!$all} {
        puts stderr "squirl cold: a sample has no clock"
        exit 1
    }
}

# JITTER
# The period-jitter bench at each corner, with its hand figure, the figures
# of its .noise runs and every period.
proc command_jitter {arguments} {
    if {[llength $arguments] < 1} usage
    set deck_path [lindex $arguments 0]
    set options [option_values [lrange $arguments 1 end] \
        [dict create corners tt periods 200 code -1 seed 1 gain 1]]
    if {![file readable $deck_path]} {
        error "squirl jitter: cannot read $deck_path"
    }
    set handle [open $deck_path]
    set text [read $handle]
    close $handle
    set started [clock seconds]
    set results [squirl::jitter::run $text [split [dict get $options corners] ,] \
        [dict get $options periods] -code [dict get $options code] \
        -seed [dict get $options seed] -gain [dict get $options gain]]
    puts "# command: squirl jitter [join $arguments { }]"
    puts "# date: [clock format $started -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    dict for {corner result} $results {
        foreach line [squirl::jitter::report_lines $result] {
            puts "$corner $line"
        }
    }
}

# VIEWS
# The block symbol's pins against the ports of its netlist and the pins of
# its LEF abstract.
proc command_views {arguments} {
    if {[llength $arguments] < 3} usage
    lassign $arguments symbol netlist lef
    set options [option_values [lrange $arguments 3 end] [dict create cell latch_osc]]
    set cell [dict get $options cell]
    set problems [squirl::views::check $symbol $netlist $lef $cell]
    foreach problem $problems {
        puts "views: $problem"
    }
    if {$problems ne {}} {
        puts "views check: FAIL"
        exit 1
    }
    set count [llength [squirl::views::subckt_ports $netlist $cell]]
    puts "views check: pass, $count pins of $cell agree in $symbol, $netlist and $lef"
}

# CACE
proc command_cace_template {arguments} {
    if {[llength $arguments] != 3} usage
    squirl::cace::template {*}$arguments
}

proc command_cace_record {arguments} {
    if {[llength $arguments] < 1} usage
    set options [option_values [lrange $arguments 1 end] \
        [dict create label "" skip 0 status "" log "" command "" date "" tool "" out "" rows 1 \
            conditions corner,temperature,vdd]]
    dict for {name value} $options {
        if {$value eq ""} usage
    }
    foreach name {skip status rows} {
        if {![string is integer -strict [dict get $options $name]]} usage
    }
    dict set options conditions [split [dict get $options conditions] ,]
    set outcome [squirl::cace::record [lindex $arguments 0] {*}[dict values $options]]
    puts "cace-record: [dict get $options out], $outcome"
}

# WIRING CORNER
proc command_wiring {arguments} {
    if {[llength $arguments] < 2} usage
    lassign $arguments netlist out
    set options [option_values [lrange $arguments 2 end] \
        [dict create side "" resistances "" typical "" corner ""]]
    dict for {name value} $options {
        if {$value eq ""} usage
    }
    set result [squirl::wiring::wiring $netlist $out [dict get $options side] \
        [split [dict get $options resistances] ,] [dict get $options typical] [dict get $options corner]]
    puts "wiring: $out, [dict get $result resistors] resistors and [dict get $result capacitors]\
        capacitors scaled, [dict get $result note]"
}

# CORNER CROSSINGS
# The sets of make crossings, read from their run folders and saved, or
# read back from the saved file, then written out as the study's document.
proc command_crossings {arguments} {
    set limits [list [file join $::squirl::root signoff latch_osc.toml] \
        [file join $::squirl::root signoff latch_osc.limits.toml]]
    set rows [squirl::crossings::read_rows $limits]
    if {[lindex $arguments 0] eq "--from"} {
        set options [option_values $arguments [dict create from "" doc ""]]
        set saved [dict get $options from]
    } else {
        if {[llength $arguments] < 1} usage
        set folder [lindex $arguments 0]
        set options [option_values [lrange $arguments 1 end] [dict create sets "" save "" doc ""]]
        set sets {}
        set tool [exec signoff --version]
        foreach set [split [dict get $options sets] ,] {
            set meta [squirl::crossings::read_meta $folder $set]
            dict set meta tool "$tool sim, one ngspice thread a run"
            lappend sets $set $meta [squirl::crossings::read_set [file join $folder $set]]
        }
        set saved [dict get $options save]
        squirl::crossings::save $saved $sets [dict get $meta tool]
    }
    dict for {name value} $options {
        if {$value eq ""} usage
    }
    set sets [squirl::crossings::load $saved]
    set source "`[string map [list $::squirl::root/ ""] [file normalize $saved]]`"
    set handle [open [dict get $options doc] w]
    puts -nonewline $handle [squirl::crossings::document $sets $rows $source]
    close $handle
    set points 0
    foreach {set meta list} $sets {incr points [llength $list]}
    puts "crossings: [dict get $options doc] from $saved, [expr {[llength $sets] / 3}] sets, $points points"
}

set command [lindex $argv 0]
set arguments [lrange $argv 1 end]
switch -- $command {
    run { command_run $arguments }
    size { command_size $arguments }
    apply { command_apply $arguments }
    predict { command_predict $arguments }
    tcsweep { command_tcsweep $arguments }
    check { command_check $arguments }
    trim { command_trim $arguments }
    mismatch { command_mismatch $arguments }
    mirrors { command_mirrors $arguments }
    area { command_area $arguments }
    splice { command_splice $arguments }
    reduce { command_reduce $arguments }
    reduce-check { command_reduce_check $arguments }
    times { command_times $arguments }
    yield { command_yield $arguments }
    extremes { command_extremes $arguments }
    cold { command_cold $arguments }
    bench { command_bench $arguments }
    characterise { command_characterise $arguments }
    datasheet { command_datasheet $arguments }
    jitter { command_jitter $arguments }
    views { command_views $arguments }
    cace-template { command_cace_template $arguments }
    cace-record { command_cace_record $arguments }
    wiring { command_wiring $arguments }
    crossings { command_crossings $arguments }
    default usage
}
