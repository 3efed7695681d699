package require csv

namespace eval ::squirl::datasheet {
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable temperatures {m40 -40 0 0 27 27 85 85 125 125}
    variable plots {freq_temperature freq_supply freq_code jitter_histogram yield_histogram}
}

# SIGN-OFF TABLE
# signoff's spec/table.md: its header, then one row a line with as many
# cells. Returns the rows as lists of cells.
proc ::squirl::datasheet::read_table {path} {
    variable table_header
    set lines [split [string trimright [::squirl::file_text $path "squirl datasheet"]] \n]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\|(.*)\|$} $line -> inside]} {
            error "squirl datasheet: unparsed line $number of $path: $line"
        }
        set cells [lmap cell [split $inside |] {string trim $cell}]
        if {$number == 1} {
            if {$cells ne $table_header} {
                error "squirl datasheet: $path has the header {$cells}, not {$table_header}"
            }
            continue
        }
        if {$number == 2} continue
        if {[llength $cells] != [llength $table_header]} {
            error "squirl datasheet: line $number of $path has [llength $cells] cells"
        }
        lappend rows $cells
    }
    if {$rows eq {}} {
        error "squirl datasheet: $path holds no rows"
    }
    return $rows
}

# One figure of signoff's spec/values.csv, found by row and place.
proc ::squirl::datasheet::signoff_value {path row where} {
    set lines [split [string trimright [::squirl::file_text $path "squirl datasheet"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "squirl datasheet: $path does not start with its header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[catch {::csv::split $line} cells] || [llength $cells] != 5} {
            error "squirl datasheet: unparsed line of $path: $line"
        }
        if {[lindex $cells 0] eq $row && [lindex $cells 1] eq $where} {
            lappend found [lindex $cells 2]
        }
    }
    if {[llength $found] != 1} {
        error "squirl datasheet: $path has [llength $found] values of $row at $where, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "squirl datasheet: $row at $where is $value in $path"
    }
    return $value
}

# DRIVER AGAINST SIGN-OFF
# Magic numbers the taps of its RC extraction anew on each run: the same
# resistors and capacitors, on nodes in another order. ngspice solves the
# renumbered netlist within its tolerances, so two builds of one layout
# read a point up to 338 ppm apart (CACE's trim code run of 09:06 against
# the driver's of 04:54, sf, code 17, 2026-12-25). The driver's figure
# agrees when it lies within 0.1% of signoff's, three times that spread
# and a seventh of one trim step (0.74%).
proc ::squirl::datasheet::agree {driver signoff} {
    foreach value [list $driver $signoff] {
        if {![string is double -strict $value] || $value == 0} {
            error "squirl datasheet: $value cannot be compared"
        }
    }
    return [expr {abs($driver - $signoff) <= 1e-3 * abs($signoff)}]
}

# Where the typical corner lies midway between two codes, the spread of
# the extraction decides which of them a search takes, so signoff's row a
# may take the neighbour of the driver's code. It then agrees where the
# two codes of the driver's trim code table are equally near the target
# within 0.1% of it, and signoff's figure agrees with the driver's at the
# neighbour. codes is the driver's table at tt as {code MHz ...}. Returns
# the code whose driver figure signoff's agrees with, or -1.
proc ::squirl::datasheet::agree_code {code driver signoff codes target} {
    if {![string is integer -strict $code] || ![dict exists $codes $code]} {
        error "squirl datasheet: the driver's code $code is not in its trim code table"
    }
    if {[agree $driver $signoff]} {
        return $code
    }
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {![dict exists $codes $neighbour]} continue
        set here [expr {abs([dict get $codes $code] - $target)}]
        set there [expr {abs([dict get $codes $neighbour] - $target)}]
        if {abs($here - $there) <= 1e-3 * $target && [agree [dict get $codes $neighbour] $signoff]} {
            return $neighbour
        }
    }
    return -1
}

# CACE OUTCOME
# The saved outcome of the CACE trial: command, date and tool lines, then
# `outcome: ran` with CACE's result lines, or `outcome: failed` with its
# error lines.
proc ::squirl::datasheet::read_cace {path} {
    set text [::squirl::file_text $path "squirl datasheet"]
    set result [dict create command "" date "" tool "" outcome "" error {} result {}]
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        if {[regexp {^# (command|date|tool): (.+)$} $line -> key value]} {
            dict set result $key $value
        } elseif {[regexp {^outcome: (ran|failed)$} $line -> value]} {
            dict set result outcome $value
        } elseif {[regexp {^(error|result): (.+)$} $line -> key value]} {
            dict lappend result $key $value
        } else {
            error "squirl datasheet: unparsed line $number of $path: $line"
        }
    }
    foreach key {command date tool outcome} {
        if {[dict get $result $key] eq ""} {
            error "squirl datasheet: no $key line in $path"
        }
    }
    if {[dict get $result outcome] eq "failed" && [dict get $result error] eq {}} {
        error "squirl datasheet: $path says CACE failed but gives no error"
    }
    if {[dict get $result outcome] eq "ran" && [dict get $result result] eq {}} {
        error "squirl datasheet: $path says CACE ran but gives no result"
    }
    return $result
}

# One result line of a CACE run: corner, the temperature and supply that
# the run names, then the names and values that CACE printed. A name of
# the form `freq Hz at 1.62, 1.8 V` stands for one value at each point.
# The names before it either stand once (tc / code / freq Hz at ...) or
# share its points, a value of each at every point in turn (freq Hz /
# idd A at ...). The count of values tells the two apart; a line that
# both or neither reading fits fails.
proc ::squirl::datasheet::cace_point {line} {
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^(\\S+)(?: ($number) C)?(?: ($number) V)?: (.+) = (.+)\$" $line -> \
            corner temp vdd names values]} {
        error "squirl datasheet: CACE result does not parse: $line"
    }
    set values [regexp -all -inline {\S+} $values]
    set parts [lmap name [split $names /] {string trim $name}]
    set readings {}
    foreach shared {0 1} {
        set expanded {}
        set pending {}
        foreach part $parts {
            if {[regexp {^(.+) at (.+) (C|V|uA)$} $part -> base points unit]} {
                set group [expr {$shared ? [concat $pending [list $base]] : [list $base]}]
                if {!$shared} {
                    lappend expanded {*}$pending
                }
                foreach at [split $points ,] {
                    foreach name $group {
                        lappend expanded "$name at [string trim $at] $unit"
                    }
                }
                set pending {}
            } else {
                lappend pending $part
            }
        }
        lappend expanded {*}$pending
        if {[llength $expanded] == [llength $values] && $expanded ni $readings} {
            lappend readings $expanded
        }
    }
    if {[llength $readings] != 1} {
        error "squirl datasheet: [llength $values] values fit [llength $readings] readings of the names in: $line"
    }
    set point [dict create corner $corner temp $temp vdd $vdd]
    foreach name [lindex $readings 0] value $values {
        if {![string is double -strict $value]} {
            error "squirl datasheet: $name is $value in: $line"
        }
        dict set point $name $value
    }
    return $point
}

# CACE's start-up time at each corner against signoff's start-up row.
proc ::squirl::datasheet::cace_startup_against_signoff {trial values} {
    set compared {}
    foreach line [dict get $trial result] {
        set point [cace_point $line]
        if {![dict exists $point {startup s}]} {
            error "squirl datasheet: no start-up time in CACE result: $line"
        }
        set reference [signoff_value $values startup [dict get $point corner]]
        set time [expr {[dict get $point {startup s}] * 1e6}]
        lappend compared [dict get $point corner] [expr {1e6 * ($time - $reference) / $reference}]
    }
    return $compared
}

# Each figure of a CACE run against the driver's saved table of the same
# bench: a list of {where ppm}.
proc ::squirl::datasheet::cace_against_driver {trial runs} {
    set figure ::squirl::characterise::figure
    set names {-40 m40 0 0 27 27 85 85 125 125 1.62 1v62 1.71 1v71 1.8 1v80 1.89 1v89 1.98 1v98
        1.9 i1u9 2.0 i2u0 2.1 i2u1}
    set compared {}
    foreach line [dict get $trial result] {
        set point [cace_point $line]
        set corner [dict get $point corner]
        set pairs {}
        if {[dict exists $point code] && [dict exists $point {freq Hz}]} {
            set code [expr {int([dict get $point code])}]
            lappend pairs "code $code" [dict get $runs trimcodes] [format freq_c%02d_mhz $code] \
                [dict get $point {freq Hz}]
        }
        dict for {name value} $point {
            if {![regexp {^freq Hz at (\S+) (C|V|uA)$} $name -> at unit]} continue
            if {![dict exists $names $at]} {
                error "squirl datasheet: no driver figure at $at $unit"
            }
            set bench [dict get {C tempco V supply uA iref} $unit]
            lappend pairs "$at $unit" [dict get $runs $bench] "freq_[dict get $names $at]_mhz" $value
        }
        if {$pairs eq {}} {
            error "squirl datasheet: no frequency to compare in: $line"
        }
        foreach {where output name value} $pairs {
            set reference [$figure $output $corner $name]
            lappend compared "$corner, $where" [expr {1e6 * ($value / 1e6 - $reference) / $reference}]
        }
    }
    return $compared
}

# CACE's clock runs against signoff's row b at the same points: each
# {corner temp vdd cace_mhz signoff_mhz ppm code}.
proc ::squirl::datasheet::cace_against_signoff {trial values} {
    set rows {}
    foreach line [dict get $trial result] {
        set point [cace_point $line]
        foreach name {{freq Hz} code} {
            if {![dict exists $point $name]} {
                error "squirl datasheet: no $name in CACE result: $line"
            }
        }
        set cace [expr {[dict get $point {freq Hz}] / 1e6}]
        set where "[dict get $point corner] temp=[dict get $point temp] vdd=[dict get $point vdd]"
        set reference [signoff_value $values spread $where]
        lappend rows [list [dict get $point corner] [dict get $point temp] [dict get $point vdd] \
            $cace $reference [expr {1e6 * ($cace - $reference) / $reference}] \
            [expr {int([dict get $point code])}]]
    }
    return $rows
}

# CRYSTAL TRIM
# The calibration walks the code one step at a time from its start, towards
# the target, until two neighbours bracket it, and keeps the nearer one. A
# walk needs no monotonic code curve, which a halving search does. The
# result is {code measurements}; a walk that leaves 0..31 ends at the edge.
proc ::squirl::datasheet::walk {freqs start target} {
    if {[llength $freqs] != 32} {
        error "squirl datasheet: [llength $freqs] frequencies, not one a code"
    }
    foreach value [concat $freqs [list $start $target]] {
        if {![string is double -strict $value]} {
            error "squirl datasheet: $value is not a number"
        }
    }
    if {![string is integer -strict $start] || $start < 0 || $start > 31} {
        error "squirl datasheet: start code $start is not in 0..31"
    }
    set code $start
    set frequency [lindex $freqs $code]
    if {$frequency <= 0} {
        error "squirl datasheet: the walk reaches code $code, which does not run"
    }
    set measurements 1
    if {$frequency == $target} {
        return [list $code $measurements]
    }
    set direction [expr {$frequency < $target ? 1 : -1}]
    while {1} {
        set next [expr {$code + $direction}]
        if {$next < 0 || $next > 31} {
            return [list $code $measurements]
        }
        set following [lindex $freqs $next]
        if {$following <= 0} {
            error "squirl datasheet: the walk reaches code $next, which does not run"
        }
        incr measurements
        if {($direction > 0 && $following >= $target) || ($direction < 0 && $following <= $target)} {
            if {abs($following - $target) < abs($frequency - $target)} {
                return [list $next $measurements]
            }
            return [list $code $measurements]
        }
        set code $next
        set frequency $following
    }
}

# Crystal periods of one count window: the least power of two whose one
# count resolves the given share of a trim step.
proc ::squirl::datasheet::count_window {step_share resolution} {
    foreach value [list $step_share $resolution] {
        if {![string is double -strict $value] || $value <= 0 || $value >= 1} {
            error "squirl datasheet: $value is not a share between 0 and 1"
        }
    }
    set periods 1
    while {1.0 / $periods > $resolution * $step_share * (1 + 1e-12)} {
        set periods [expr {$periods * 2}]
    }
    return $periods
}

# The calibration against the crystal clock, from the trim-code runs and
# the worst period jitter.
proc ::squirl::datasheet::crystal_lines {trimcodes jitter target} {
    set corners $::squirl::characterise::corners
    set figure ::squirl::characterise::figure
    set best [dict create]
    set bests {}
    set falls {}
    foreach corner $corners {
        set freqs [::squirl::characterise::code_freqs $trimcodes $corner]
        set pairs {}
        for {set code 0} {$code < 32} {incr code} {
            lappend pairs $code [lindex $freqs $code]
        }
        dict set best $corner [::squirl::yield::best_code $pairs $target]
        if {[dict get $best $corner] < 0} {
            error "squirl datasheet: no code of $corner runs"
        }
        lappend bests $corner [dict get $best $corner]
        lassign [::squirl::characterise::steps $freqs] largest smallest
        if {[lindex $smallest 0] < 0} {
            lassign $smallest step code
            lappend falls [format "%s from %d to %d (%+.4f MHz)" $corner $code [expr {$code + 1}] $step]
        }
    }
    set start [dict get $best tt]
    lassign [::squirl::characterise::extreme $bests least] low_corner low
    lassign [::squirl::characterise::extreme $bests greatest] high_corner high
    set reach [expr {max($start - $low, $high - $start)}]

    set tt [::squirl::characterise::code_freqs $trimcodes tt]
    set step [expr {([lindex $tt 31] - [lindex $tt 0]) / 31.0}]
    set share [expr {$step / $target}]
    set window [count_window $share 0.1]
    set window_us [expr {$window / $target}]
    lassign [::squirl::characterise::extreme [concat {*}[lmap corner {tt ss ff} {
        list $corner [$figure $jitter $corner rms_ps]}]] greatest] jitter_corner rms_ps
    set wander [expr {sqrt($window) * $rms_ps * 1e-12 / ($window / ($target * 1e6))}]

    set lines [list "## Trimming against the crystal clock" ""]
    lappend lines "A calibration starts from the code that the tester stored at 27 C and 1.8 V.\
        A part without one starts from code $start, the best code at tt. The best codes of\
        the five corners lie between $low ($low_corner) and $high ($high_corner), so a walk\
        from code $start reaches any of them within $reach steps." ""
    lappend lines "We count CLK periods over a window of crystal periods. Both clocks run at\
        $target MHz, so the count over the window length, less one, is the frequency error.\
        One count must resolve a tenth of the mean trim step at tt\
        ([format %.4f $step] MHz, [format %.2f [expr {100.0 * $share}]]% of $target MHz), which\
        takes $window crystal periods ([format %.1f $window_us] us) a window. The largest rms\
        period jitter ($rms_ps ps at $jitter_corner) moves a window's mean period by\
        [format %.1e $wander] of it, against [format %.1e [expr {1.0 / $window}]] for one count." ""
    set walk "The walk measures the start code, then steps the code by one towards $target MHz\
        (up while slow, as a higher code is faster) and measures again, until the target lies\
        between the last two codes. It keeps the nearer of those two."
    if {[llength $falls]} {
        append walk " A halving search is not used, because the frequency falls\
            from one code to the next at [join $falls {, }], and two codes can then\
            bracket the target twice."
    }
    lappend lines $walk
    lappend lines "" "Walks from code $start on the trim-code runs ([run_line $trimcodes]):" ""
    lappend lines [row {Corner {Best code} {Walk ends at} MHz {Error %} Windows {Time us}}] [rule 7]
    foreach corner $corners {
        set freqs [::squirl::characterise::code_freqs $trimcodes $corner]
        lassign [walk $freqs $start $target] code measurements
        set frequency [lindex $freqs $code]
        lappend lines [row [list $corner [dict get $best $corner] $code [format %.3f $frequency] \
            [format %+.2f [expr {100.0 * ($frequency / $target - 1)}]] $measurements \
            [format %.1f [expr {$measurements * $window_us}]]]]
    }
    lappend lines ""
    return $lines
}

# PLOTS
# Data files and one gnuplot script in a scratch folder, PNG files in the
# plot folder. Every PNG must come out.
proc ::squirl::datasheet::write_data {folder name rows} {
    set handle [open [file join $folder $name.dat] w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return [file join $folder $name.dat]
}

proc ::squirl::datasheet::plot_script {data plots corners jitter_corners} {
    set lines [list "set terminal png size 720,480 font ',11'" "set grid" "set key outside right"]
    set style "with linespoints pointtype 7 pointsize 0.8"

    lappend lines "set output '[file join $plots freq_temperature.png]'" \
        "set xlabel 'temperature (C)'" "set ylabel 'frequency (MHz)'" \
        "set title 'Frequency against temperature, trimmed at 27 C, 1.8 V'"
    set parts {}
    set column 2
    foreach corner $corners {
        lappend parts "'[dict get $data temperature]' using 1:$column $style title '$corner'"
        incr column
    }
    lappend lines "plot [join $parts {, }]"

    lappend lines "set output '[file join $plots freq_supply.png]'" \
        "set xlabel 'VDD (V)'" "set title 'Frequency against supply, trimmed at 27 C, 1.8 V'"
    set parts {}
    set column 2
    foreach corner $corners {
        lappend parts "'[dict get $data supply]' using 1:$column $style title '$corner'"
        incr column
    }
    lappend lines "plot [join $parts {, }]"

    lappend lines "set output '[file join $plots freq_code.png]'" \
        "set xlabel 'trim code'" "set title 'Frequency against trim code, 27 C, 1.8 V'"
    set parts {}
    set column 2
    foreach corner $corners {
        lappend parts "'[dict get $data code]' using 1:$column $style title '$corner'"
        incr column
    }
    lappend lines "plot [join $parts {, }]"

    lappend lines "set output '[file join $plots jitter_histogram.png]'" \
        "set xlabel 'period minus mean period (ps)'" "set ylabel 'periods'" \
        "set title 'Period histogram, 200 periods each, 10 ps bins'" \
        "set style fill transparent solid 0.35" "binwidth = 10" "set boxwidth binwidth" \
        "bin(x) = binwidth * floor(x / binwidth) + binwidth / 2.0"
    set parts {}
    set column 1
    foreach corner $jitter_corners {
        lappend parts "'[dict get $data jitter]' using (bin(\$$column)):(1.0) smooth frequency with boxes title '$corner'"
        incr column
    }
    lappend lines "plot [join $parts {, }]"

    lappend lines "set output '[file join $plots yield_histogram.png]'" \
        "set xlabel 'frequency with its own code (MHz)'" "set ylabel 'samples'" \
        "set xrange \[9.88:10.12\]" \
        "set title 'Mismatch samples at ss, 27 C, 1.62 V, 2 kHz bins, limits of row e dashed'" \
        "set style fill solid 0.5" "binwidth = 0.002" "set boxwidth binwidth" \
        "set arrow 1 from 9.9, graph 0 to 9.9, graph 1 nohead dashtype 2" \
        "set arrow 2 from 10.1, graph 0 to 10.1, graph 1 nohead dashtype 2" \
        "plot '[dict get $data yield]' using (bin(\$1)):(1.0) smooth frequency with boxes notitle" \
        "unset output"
    return [join $lines \n]\n
}

proc ::squirl::datasheet::run_gnuplot {script folder} {
    set program [auto_execok gnuplot]
    if {$program eq ""} {
        error "squirl datasheet: gnuplot not found"
    }
    set path [file join $folder plots.gp]
    set handle [open $path w]
    puts -nonewline $handle $script
    close $handle
    if {[catch {exec -ignorestderr -- {*}$program $path 2>@1} output]} {
        error "squirl datasheet: gnuplot failed: $output"
    }
}

# TABLE HELPERS
proc ::squirl::datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc ::squirl::datasheet::rule {count} {
    return [row [lrepeat $count ---]]
}

proc ::squirl::datasheet::run_line {output} {
    return "`[dict get $output command]`, [dict get $output date]"
}

# DATASHEET
# The saved runs of one folder: each file, and the corners it must hold.
proc ::squirl::datasheet::read_runs {folder} {
    set corners $::squirl::characterise::corners
    set runs [dict create]
    foreach {name wanted} [list clock tt tempco $corners supply $corners iref $corners \
            trimcodes $corners jitter {tt ss ff} jitter_floor tt yield500 ss] {
        dict set runs $name [::squirl::characterise::read_output [file join $folder $name.txt] $wanted]
    }
    return $runs
}

proc ::squirl::datasheet::signoff_run {folder} {
    set path [file join $folder report.json]
    set text [::squirl::file_text $path "squirl datasheet"]
    foreach key {version verdict} {
        if {![regexp "\"$key\": \"(\[^\"\]+)\"" $text -> value]} {
            error "squirl datasheet: no $key in $path"
        }
        dict set result $key $value
    }
    dict set result date [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    return $result
}

proc ::squirl::datasheet::text {runs rows signoff cace comparisons agreement plots target generator} {
    variable temperatures
    set corners $::squirl::characterise::corners
    set figure ::squirl::characterise::figure
    set lines {}

    lappend lines "# latch_osc datasheet" ""
    lappend lines "Generated by $generator from the sign-off tables and the saved runs in\
        `doc/runs/`. Rerun it rather than edit this file." ""
    lappend lines "latch_osc is a trimmed $target MHz relaxation clock for SKY130 1.8 V devices. A trimmed\
        current charges two timing capacitors in turn, a latch compares each ramp with the\
        threshold of its comparison device, and a divider gives CLK a 50% duty cycle. A tester\
        sets the five-bit code at 27 C and 1.8 V, and the clock is later calibrated against a\
        crystal." ""
    lappend lines "## Pins" ""
    lappend lines [row {Pin Direction Function}] [rule 3]
    foreach pin {
        {VDD supply {1.8 V, 1.62 to 1.98 V}}
        {VSS ground {}}
        {IREF input {reference current, 2 uA into the pin, which must be held at 2 uA over temperature and supply because the frequency follows it (see Reference current)}}
        {EN input {high runs the clock, low holds it}}
        {TRIM[4:0] input {trim code, 0 to 31, higher is faster}}
        {CLK output {clock, 50% duty cycle, 50 fF load in the benches}}} {
        lappend lines [row $pin]
    }

    # VIEWS
    lappend lines "" "## Views" ""
    lappend lines [row {View File {Made by} {Checked by}}] [rule 4]
    foreach view {
        {symbol `xschem/latch_osc.sym` {drawn in xschem} {`squirl views`: its pins are the ports of the netlist, in order}}
        {LEF `views/latch_osc.lef` {Magic `lef write` (`make lef`)} {signoff lef and rebuilt}}
        {{Verilog model} `views/latch_osc.v` {`views/latch_osc_model.tcl` from the trim code run at tt (`make model`)} {`make test-verilog` in Icarus Verilog, signoff rebuilt}}
        {datasheet `doc/datasheet.md` {`make datasheet`} {the driver's clock at tt against row a}}} {
        lappend lines [row $view]
    }

    # SPECIFICATION
    lappend lines "" "## Specification" ""
    lappend lines "Figures of `signoff run signoff/latch_osc.toml` (signoff\
        [dict get $signoff version], verdict [dict get $signoff verdict], report of\
        [dict get $signoff date]). Every row is judged on the RC extraction of the whole block,\
        reduced as `make reduced` writes it." ""
    lappend lines [row {Row Limit Figure Unit Where Status}] [rule 6]
    foreach cells $rows {
        lassign $cells name limit worst unit where least greatest status
        lappend lines [row [list $name $limit $worst $unit $where $status]]
    }

    # TOOLS
    lappend lines "" "## Tools" ""
    lappend lines [row {Table {Made by}}] [rule 2]
    lappend lines [row {Specification {signoff run, with its own ngspice runs of the benches}}]
    lappend lines [row {{Temperature, supply, reference current, trim code, period jitter}\
        {Tcl driver (`squirl characterise`), plain ngspice, one thread a run}}]
    lappend lines [row {{Low-voltage yield} {signoff sim of the lowv bench, tallied by `squirl yield`}}]
    lappend lines ""
    lappend lines "CACE runs the same bench decks with the corner from its template, on the\
        netlist that signoff simulates. Its clock and start-up figures are compared with\
        signoff's run of the specification ([dict get $signoff date]), and those of its sweeps\
        with the driver's tables below. Two extractions of one layout read up to some 300 ppm\
        apart, so a difference of that size is the extraction's, not the tool's." ""
    lappend lines [row {Run Command Date Outcome {Compared with} Points {Largest difference ppm}}] [rule 7]
    dict for {name trial} $cace {
        set cells [list cace-$name "`[dict get $trial command]`" [dict get $trial date] \
            [dict get $trial outcome]]
        if {[dict exists $comparisons $name]} {
            set compared [dict get $comparisons $name]
            set pairs [lmap {where ppm} [dict get $compared pairs] {list $where [expr {abs($ppm)}]}]
            lassign [::squirl::characterise::extreme [concat {*}$pairs] greatest] where largest
            lappend cells [dict get {signoff {signoff run} driver {Tcl driver}} [dict get $compared against]] \
                [llength $pairs] [format "%.1f (%s)" $largest $where]
        } else {
            lappend cells {} 0 "[join [dict get $trial error] {; }]"
        }
        lappend lines [row $cells]
    }
    if {[dict exists $comparisons corners details]} {
        lappend lines "" "CACE at the five corners, 27 C, 1.8 V, each with its own code:" ""
        lappend lines [row {Corner Code {CACE MHz} {signoff MHz} {Difference ppm}}] [rule 5]
        foreach point [dict get $comparisons corners details] {
            lassign $point corner temp vdd frequency reference ppm code
            lappend lines [row [list $corner $code [format %.6f $frequency] [format %.6f $reference] \
                [format %+.1f $ppm]]]
        }
    }
    set tools [lsort -unique [lmap {name trial} $cace {dict get $trial tool}]]
    lappend lines "" "Tool: [join $tools {; }]."
    lappend lines "" "CACE does not run the jitter bench, which needs Squirl to place its noise\
        sources, because CACE has no tool that runs a command. It does not run the mismatch\
        rows (row e, sigma_tt and the trim extremes) or the stretch row to 150 C either. The\
        Tcl driver makes the jitter table and the other characterisation tables from the same\
        decks, and signoff the specification and the yield." ""
    lappend lines "The Tcl driver's clock bench at tt gives [format %.7g [dict get $agreement driver]] MHz at\
        code [dict get $agreement driver_code] and signoff's row a [dict get $agreement signoff] MHz. They must\
        agree within 0.1%, as two extractions of one layout read up to some 300 ppm apart. Where the\
        typical corner lies midway between two codes, which are then equally near 10 MHz within 0.1%,\
        the spread decides the code that a search takes, and signoff's figure is compared with the\
        driver's at that code."
    if {[dict get $agreement signoff_code] != [dict get $agreement driver_code]} {
        lappend lines "" "In the sign-off run of this datasheet row a took code [dict get $agreement signoff_code],\
            where the driver's trim code table gives [format %.7g [dict get $agreement table_at_signoff]] MHz."
    }
    lappend lines ""

    # TEMPERATURE
    set tempco [dict get $runs tempco]
    lappend lines "## Temperature" ""
    lappend lines "Each corner is trimmed at 27 C and 1.8 V and runs with that code from -40 to\
        125 C. TC is the box coefficient over that range. Run: [run_line $tempco]." ""
    lappend lines [row [list Corner Code {*}[lmap {name celsius} $temperatures {set _ "$celsius C"}] {TC ppm/C}]]
    lappend lines [rule [expr {3 + [llength $temperatures] / 2}]]
    foreach corner $corners {
        set cells [list $corner [expr {int([$figure $tempco $corner code])}]]
        foreach {name celsius} $temperatures {
            lappend cells [::squirl::characterise::mhz [$figure $tempco $corner freq_${name}_mhz]]
        }
        lappend cells [format %.1f [$figure $tempco $corner tc_ppm]]
        lappend lines [row $cells]
    }
    set pairs {}
    foreach corner $corners {
        foreach {name celsius} $temperatures {
            lappend pairs "$corner, $celsius C" [$figure $tempco $corner freq_${name}_mhz]
        }
    }
    lassign [::squirl::characterise::extreme $pairs least] low_where low
    lassign [::squirl::characterise::extreme $pairs greatest] high_where high
    lappend lines "" "Over the five corners from -40 to 125 C the frequency stays within\
        [format %.3f $low] MHz ($low_where) and [format %.3f $high] MHz ($high_where)." ""
    lappend lines "!\[Frequency against temperature\]([file join $plots freq_temperature.png])" ""

    # SWEEPS
    lappend lines {*}[::squirl::characterise::sweep_sections [dict get $runs supply] \
        [dict get $runs iref] [dict get $runs trimcodes] $target]
    lappend lines "" "Runs: supply [run_line [dict get $runs supply]], reference current\
        [run_line [dict get $runs iref]], trim code [run_line [dict get $runs trimcodes]]." ""
    lappend lines "!\[Frequency against supply\]([file join $plots freq_supply.png])" ""
    lappend lines "!\[Frequency against trim code\]([file join $plots freq_code.png])" ""

    # JITTER
    set jitter [dict get $runs jitter]
    set silent [dict get $runs jitter_floor]
    lappend lines "## Period jitter" ""
    lappend lines "Each corner is trimmed at 27 C and 1.8 V and runs\
        [expr {int([$figure $jitter tt periods])}] CLK periods with noise sources sized from the\
        `.noise` densities of the charging source and the comparison devices (seed 1). The hand\
        figure is that of the charging source alone. Run: [run_line $jitter]." ""
    lappend lines [row {Corner Code MHz {rms period jitter ps} {cycle-to-cycle ps} {hand figure ps} \
        {shortest ns} {longest ns}}] [rule 8]
    foreach corner {tt ss ff} {
        lappend lines [row [list $corner [expr {int([$figure $jitter $corner code])}] \
            [format %.3f [$figure $jitter $corner freq_mhz]] [$figure $jitter $corner rms_ps] \
            [$figure $jitter $corner c2c_ps] [$figure $jitter $corner hand_ps] \
            [$figure $jitter $corner shortest_ns] [$figure $jitter $corner longest_ns]]]
    }
    lassign [::squirl::characterise::extreme [concat {*}[lmap corner {tt ss ff} {
        list $corner [$figure $jitter $corner rms_ps]}]] greatest] worst_corner worst
    lappend lines "" "The largest rms period jitter is $worst ps at $worst_corner, [format %.3f \
        [expr {$worst / [$figure $jitter $worst_corner mean_ns] / 10.0}]]% of the period."
    lappend lines "" "With its sources silent the bench gives [$figure $silent tt rms_ps] ps rms at tt, its\
        own numerical floor (run: [run_line $silent])." ""
    lappend lines "!\[Period histogram\]([file join $plots jitter_histogram.png])" ""

    # CRYSTAL TRIM
    lappend lines {*}[crystal_lines [dict get $runs trimcodes] $jitter $target]

    # YIELD
    set yield [dict get $runs yield500]
    set samples [expr {int([$figure $yield ss samples])}]
    lappend lines "## Low-voltage yield" ""
    lappend lines "Mismatch samples at ss, 27 C, 1.62 V, each trimmed to its own best code as a tester\
        sets it. Run: [run_line $yield]." ""
    lappend lines [row {Figure Value}] [rule 2]
    lappend lines [row [list {samples within 1% of 10 MHz with their own code} \
        "[expr {int([$figure $yield ss trimmed_ok])}] of $samples"]]
    lappend lines [row [list {yield, 95% Wilson interval} [format "%.3f, %.3f to %.3f" \
        [$figure $yield ss yield] [$figure $yield ss yield_low_95] [$figure $yield ss yield_high_95]]]]
    lappend lines [row [list {kept within 1% at 1.62 V with the code trimmed at 1.8 V} \
        [format %.1f%% [expr {100.0 * [$figure $yield ss kept_with_1v8_code]}]]]]
    lappend lines "" "!\[Yield histogram\]([file join $plots yield_histogram.png])" ""

    # RUNS
    lappend lines "## Runs" ""
    lappend lines [row {Run Command Date Tool}] [rule 4]
    lappend lines [row [list signoff "`signoff run signoff/latch_osc.toml`" [dict get $signoff date] \
        "signoff [dict get $signoff version]"]]
    dict for {name output} $runs {
        lappend lines [row [list $name "`[dict get $output command]`" [dict get $output date] \
            [dict get $output tool]]]
    }
    dict for {trial record} $cace {
        lappend lines [row [list cace-$trial "`[dict get $record command]`" [dict get $record date] \
            [dict get $record tool]]]
    }
    return [join $lines \n]\n
}

# One row a point: its x value, then the figure of each corner. points
# pairs each name that the figure's pattern takes with its x value.
proc ::squirl::datasheet::corner_rows {output points pattern} {
    set rows {}
    foreach {name x} $points {
        set cells [list $x]
        foreach corner $::squirl::characterise::corners {
            lappend cells [::squirl::characterise::figure $output $corner [format $pattern $name]]
        }
        lappend rows $cells
    }
    return $rows
}

# The plot data of the saved runs, one file a plot.
proc ::squirl::datasheet::plot_data {runs folder} {
    variable temperatures
    set figure ::squirl::characterise::figure
    set data [dict create]

    dict set data temperature [write_data $folder temperature \
        [corner_rows [dict get $runs tempco] $temperatures freq_%s_mhz]]
    dict set data supply [write_data $folder supply \
        [corner_rows [dict get $runs supply] $::squirl::characterise::supplies freq_%s_mhz]]
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes [format %02d $code] $code
    }
    dict set data code [write_data $folder code [corner_rows [dict get $runs trimcodes] $codes freq_c%s_mhz]]

    set jitter [dict get $runs jitter]
    set count [expr {int([$figure $jitter tt periods])}]
    set rows {}
    for {set k 1} {$k <= $count} {incr k} {
        set cells {}
        foreach corner {tt ss ff} {
            lappend cells [format %.2f [expr {1000.0 * ([$figure $jitter $corner period_$k] \
                - [$figure $jitter $corner mean_ns])}]]
        }
        lappend rows $cells
    }
    dict set data jitter [write_data $folder jitter $rows]

    set yield [dict get $runs yield500]
    set rows {}
    for {set k 1} {$k <= int([$figure $yield ss samples])} {incr k} {
        lappend rows [list [$figure $yield ss sample_${k}_freq_mhz]]
    }
    dict set data yield [write_data $folder yield $rows]
    return $data
}

proc ::squirl::datasheet::build {runs_folder signoff_folder out plots scratch target generator} {
    set runs [read_runs $runs_folder]
    set rows [read_table [file join $signoff_folder spec table.md]]
    set signoff [signoff_run $signoff_folder]
    set values [file join $signoff_folder spec values.csv]
    set details [dict create]
    set cace [dict create]
    set comparisons [dict create]
    foreach {name against} {clock signoff corners signoff spread signoff startup signoff
            tempco driver supply driver iref driver trimcode driver} {
        set trial [read_cace [file join $runs_folder cace-$name.txt]]
        dict set cace $name $trial
        if {[dict get $trial outcome] ne "ran"} continue
        switch -glob -- $name/$against {
            startup/signoff {
                set pairs [cace_startup_against_signoff $trial $values]
            }
            */signoff {
                set pairs {}
                foreach point [cace_against_signoff $trial $values] {
                    lappend pairs "[lindex $point 0], [lindex $point 1] C, [lindex $point 2] V" \
                        [lindex $point 5]
                    dict lappend details $name $point
                }
            }
            default {
                set pairs [cace_against_driver $trial $runs]
            }
        }
        dict set comparisons $name [dict create against $against pairs $pairs]
    }
    if {[dict exists $details corners]} {
        dict set comparisons corners details [dict get $details corners]
    }
    set driver [::squirl::characterise::figure [dict get $runs clock] tt freq_mhz]
    set driver_code [expr {int([::squirl::characterise::figure [dict get $runs clock] tt code])}]
    set reference [signoff_value [file join $signoff_folder spec values.csv] freq_tt tt]
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        lappend table $code [::squirl::characterise::figure [dict get $runs trimcodes] tt [format freq_c%02d_mhz $code]]
    }
    set reference_code [agree_code $driver_code $driver $reference $table $target]
    if {$reference_code < 0} {
        error "squirl datasheet: the driver's clock at tt ($driver MHz) and signoff's row a\
            ($reference MHz) differ; rerun make characterise"
    }
    file mkdir $scratch $plots
    set data [plot_data $runs $scratch]
    run_gnuplot [plot_script $data $plots $::squirl::characterise::corners {tt ss ff}] $scratch
    foreach name $::squirl::datasheet::plots {
        set path [file join $plots $name.png]
        if {![file exists $path] || [file size $path] == 0} {
            error "squirl datasheet: gnuplot wrote no $path"
        }
    }
    set relative [string range $plots [string length [file dirname $out]/] end]
    set text [text $runs $rows $signoff $cace $comparisons [dict create driver $driver signoff $reference \
        driver_code $driver_code signoff_code $reference_code \
        table_at_signoff [dict get $table $reference_code]] \
        $relative $target $generator]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    return $cace
}
