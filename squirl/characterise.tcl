namespace eval ::squirl::characterise {
    variable corners {tt ss ff sf fs}
    variable supplies {1v62 1.62 1v71 1.71 1v80 1.80 1v89 1.89 1v98 1.98}
    variable currents {i1u9 1.9 i2u0 2.0 i2u1 2.1}
}

# CORNER DECKS
# The deck's own models line is switched to the corner. The temperature and
# supply go right after the deck's last .param line and its continuations,
# because ngspice keeps the last definition of a parameter.
proc ::squirl::characterise::corner_deck {deck corner {temp ""} {vdd ""}} {
    variable corners
    if {$corner ni $corners} {
        error "squirl bench: unknown corner $corner (one of [join $corners {, }])"
    }
    set lines [split $deck \n]
    set models [lsearch -all -regexp $lines {(?i)^\s*\.lib\s+\S*sky130\.lib\.spice\s+tt\s*$}]
    if {[llength $models] != 1} {
        error "squirl bench: the deck has [llength $models] lines .lib ... sky130.lib.spice tt, not one"
    }
    set index [lindex $models 0]
    lset lines $index [regsub -nocase {\s+tt\s*$} [lindex $lines $index] " $corner"]

    set added {}
    if {$temp ne ""} {
        lappend added ".temp $temp"
    }
    if {$vdd ne ""} {
        lappend added ".param vdd=$vdd"
    }
    if {$added eq {}} {
        return [join $lines \n]
    }
    set params [lsearch -all -regexp $lines {(?i)^\s*\.param\s}]
    if {$params eq {}} {
        error "squirl bench: the deck has no .param line to follow"
    }
    set after [expr {[lindex $params end] + 1}]
    while {$after < [llength $lines] && [string match +* [lindex $lines $after]]} {
        incr after
    }
    return [join [linsert $lines $after {*}$added] \n]
}

# RUNS AT CORNERS
# Every corner runs as one job of the parallel runner. Returns a dict of the
# figures of each corner.
proc ::squirl::characterise::run {deck corners args} {
    array set option [list -temp "" -vdd "" -expect {} -may_fail {} \
        -dir [file join $::squirl::root build squirl]]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "squirl bench: unknown option $key"
        }
        set option($key) $value
    }
    if {$corners eq {} || [llength [lsort -unique $corners]] != [llength $corners]} {
        error "squirl bench: corners must be given once each: [join $corners ,]"
    }
    foreach name {-temp -vdd} {
        if {$option($name) ne "" && ![string is double -strict $option($name)]} {
            error "squirl bench: [string range $name 1 end] $option($name) is not a number"
        }
    }
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create expect $option(-expect) may_fail $option(-may_fail) \
            deck [corner_deck $deck $corner $option(-temp) $option(-vdd)]]
    }
    set results [dict create]
    foreach corner $corners figures [squirl::spice::run_many $jobs -dir $option(-dir)] {
        dict set results $corner $figures
    }
    return $results
}

proc ::squirl::characterise::sweep_header {header change} {
    return [list [row [concat $header [list $change]]] [row [lrepeat [expr {[llength $header] + 1}] ---]]]
}

# Table rows of frequency against a swept condition: each corner's trimmed
# code, the frequency at each point and the change over the sweep.
proc ::squirl::characterise::sweep_rows {output corners names nominal span} {
    set rows {}
    foreach corner $corners {
        set freqs [lmap name $names {figure $output $corner freq_${name}_mhz}]
        set code [figure $output $corner code]
        set cells [list $corner [expr {$code < 0 ? "none" : int($code)}]]
        foreach freq $freqs {
            lappend cells [mhz $freq]
        }
        set change [sensitivity [lindex $freqs 0] [lindex $freqs $nominal] [lindex $freqs end] $span]
        lappend rows [row [concat $cells [list [percent $change]]]]
    }
    return $rows
}

# BENCH OUTPUT
# A saved run of squirl bench: the command and date lines, then one line for
# each corner and figure.
proc ::squirl::characterise::read_output {path {wanted {}}} {
    set corners $wanted
    if {$corners eq {}} {
        set corners $::squirl::characterise::corners
    }
    set text [::squirl::file_text $path "squirl report"]
    set output [dict create command "" date "" tool "" figures [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^# (command|date|tool): (.+)$} $line -> key value]} {
            dict set output $key $value
        } elseif {[regexp {^(\S+) ([a-z0-9_]+) = (\S+)$} $line -> corner name value]
                && $corner in $corners && [string is double -strict $value]} {
            if {[dict exists $output figures $corner $name]} {
                error "squirl report: $name at $corner twice in $path"
            }
            dict set output figures $corner $name $value
        } else {
            error "squirl report: unparsed line $number of $path: $line"
        }
    }
    foreach key {command date} {
        if {[dict get $output $key] eq ""} {
            error "squirl report: no $key line in $path"
        }
    }
    foreach corner $corners {
        if {![dict exists $output figures $corner]} {
            error "squirl report: corner $corner missing from $path"
        }
    }
    return $output
}

proc ::squirl::characterise::figure {output corner name} {
    if {![dict exists $output figures $corner $name]} {
        error "squirl report: no $name at $corner"
    }
    return [dict get $output figures $corner $name]
}

# FIGURES OF MERIT
# Change of frequency between two conditions, in % of the middle frequency
# and scaled to a 10% change of the condition. A dead clock gives no value.
proc ::squirl::characterise::sensitivity {low middle high span_pct} {
    if {$low <= 0 || $middle <= 0 || $high <= 0} {
        return ""
    }
    return [expr {100.0 * ($high - $low) / $middle * 10.0 / $span_pct}]
}

# Largest and smallest change of frequency from one code to the next, among
# neighbours that both run, each as {step from_code}; empty when no pair runs.
proc ::squirl::characterise::steps {freqs} {
    set largest {}
    set smallest {}
    for {set code 0} {$code < [llength $freqs] - 1} {incr code} {
        set low [lindex $freqs $code]
        set high [lindex $freqs $code+1]
        if {$low <= 0 || $high <= 0} continue
        set step [expr {$high - $low}]
        if {$largest eq {} || $step > [lindex $largest 0]} {
            set largest [list $step $code]
        }
        if {$smallest eq {} || $step < [lindex $smallest 0]} {
            set smallest [list $step $code]
        }
    }
    return [list $largest $smallest]
}

proc ::squirl::characterise::code_freqs {output corner} {
    set freqs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend freqs [figure $output $corner [format freq_c%02d_mhz $code]]
    }
    return $freqs
}

# REPORT
proc ::squirl::characterise::mhz {value} {
    if {$value eq "" || $value <= 0} {
        return dead
    }
    return [format %.3f $value]
}

proc ::squirl::characterise::percent {value} {
    if {$value eq ""} {
        return dead
    }
    return [format %+.2f $value]
}

proc ::squirl::characterise::row {cells} {
    return "| [join $cells { | }] |"
}

proc ::squirl::characterise::sweep_sections {supply iref trimcodes target} {
    variable corners
    variable supplies
    variable currents
    set lines {}

    # SUPPLY
    lappend lines "## Supply" ""
    lappend lines "Each corner is trimmed to the code nearest $target MHz at 27 C and 1.8 V and then\
        runs with that code at the supplies below, at 27 C. The sensitivity is the change from\
        1.62 V to 1.98 V in % of the frequency at 1.8 V, for a 10% change of VDD. Where no code\
        runs, the supply current is taken at code 16." ""
    set header [concat {Corner Code} [lmap {name volts} $supplies {set _ "$volts V"}]]
    lappend lines {*}[sweep_header $header {% per 10% VDD}]
    lappend lines {*}[sweep_rows $supply $corners [lmap {name volts} $supplies {set name}] 2 20.0]
    lappend lines "" "Supply current (uA) at the same points:" ""
    lappend lines [row [concat Corner [lrange $header 2 end]]]
    lappend lines [row [lrepeat [expr {[llength $header] - 1}] ---]]
    foreach corner $corners {
        set cells [list $corner]
        foreach {name volts} $supplies {
            lappend cells [format %.2f [figure $supply $corner idd_${name}_ua]]
        }
        lappend lines [row $cells]
    }

    # REFERENCE CURRENT
    lappend lines "" "## Reference current" ""
    lappend lines "Each corner is trimmed at 27 C, 1.8 V and 2.0 uA and then runs with that code at\
        the reference currents below. The sensitivity is the change from 1.9 uA to 2.1 uA in %\
        of the frequency at 2.0 uA, a 10% change of IREF." ""
    set header [concat {Corner Code} [lmap {name microamps} $currents {set _ "$microamps uA"}]]
    lappend lines {*}[sweep_header $header {% per 10% IREF}]
    lappend lines {*}[sweep_rows $iref $corners [lmap {name microamps} $currents {set name}] 1 10.0]

    # TRIM CODES
    lappend lines "" "## Trim code" ""
    lappend lines "Every code runs at 27 C and 1.8 V. The best code is the running code nearest\
        $target MHz, and the search code is the one that the trim search of the supply bench\
        chose. A step is the change from a code to the next one, among codes that both run." ""
    lappend lines [row {Corner {Best code} {Search code} {MHz at best} {Mean step MHz} \
        {Largest step MHz} {Smallest step MHz}}]
    lappend lines [row [lrepeat 7 ---]]
    set table [dict create]
    foreach corner $corners {
        set freqs [code_freqs $trimcodes $corner]
        dict set table $corner $freqs
        set pairs {}
        set running {}
        for {set code 0} {$code < 32} {incr code} {
            lappend pairs $code [lindex $freqs $code]
            if {[lindex $freqs $code] > 0} {
                lappend running $code
            }
        }
        set best [squirl::yield::best_code $pairs $target]
        lassign [steps $freqs] largest smallest
        set mean ""
        if {[llength $running] > 1} {
            set first [lindex $running 0]
            set last [lindex $running end]
            set mean [expr {([lindex $freqs $last] - [lindex $freqs $first]) / double($last - $first)}]
        }
        set search [figure $supply $corner code]
        set search [expr {$search < 0 ? "none" : int($search)}]
        if {$best < 0} {
            set cells [list $corner none $search dead]
        } else {
            set cells [list $corner $best $search [mhz [lindex $freqs $best]]]
        }
        if {$mean eq ""} {
            lappend cells dead
        } else {
            lappend cells [format %.4f $mean]
        }
        foreach pick [list $largest $smallest] {
            if {$pick eq {}} {
                lappend cells dead
            } else {
                lassign $pick step code
                lappend cells [format "%+.4f (%d to %d)" $step $code [expr {$code + 1}]]
            }
        }
        lappend lines [row $cells]
    }
    lappend lines "" "Frequency (MHz) at each code:" ""
    lappend lines [row [concat Code $corners]]
    lappend lines [row [lrepeat [expr {[llength $corners] + 1}] ---]]
    for {set code 0} {$code < 32} {incr code} {
        set cells [list $code]
        foreach corner $corners {
            lappend cells [mhz [lindex [dict get $table $corner] $code]]
        }
        lappend lines [row $cells]
    }

    return $lines
}

# DRIVER
# The characterisation benches, run with plain ngspice where CACE does not
# serve. Each bench runs at its corners with the temperature and supply
# given, and must print the figures listed. They all share the clock run,
# so the may_fail list of the sign-off clock bench holds for each.
proc ::squirl::characterise::plan {} {
    variable corners
    variable supplies
    variable currents
    set supply_figures {}
    foreach {name volts} $supplies {
        lappend supply_figures freq_${name}_mhz idd_${name}_ua
    }
    lappend supply_figures code
    set iref_figures [lmap {name microamps} $currents {string cat freq_ $name _mhz}]
    lappend iref_figures code
    set code_figures {}
    for {set code 0} {$code < 32} {incr code} {
        lappend code_figures [format freq_c%02d_mhz $code]
    }
    return [dict create \
        clock [dict create deck tb_clock corners tt temp 27 vdd 1.8 \
            figures {freq_mhz duty_pct idd_ua code}] \
        tempco [dict create deck tb_tempco corners $corners temp "" vdd 1.8 \
            figures {tc_ppm code freq_m40_mhz freq_0_mhz freq_27_mhz freq_85_mhz freq_125_mhz}] \
        supply [dict create deck tb_supply corners $corners temp 27 vdd "" figures $supply_figures] \
        iref [dict create deck tb_iref corners $corners temp 27 vdd 1.8 figures $iref_figures] \
        trimcodes [dict create deck tb_trimcode corners $corners temp 27 vdd 1.8 figures $code_figures]]
}

# The jitter bench at tt, ss and ff, and at tt with its sources silent.
namespace eval ::squirl::characterise {
    variable jitter_runs {jitter {{tt ss ff} 1} jitter_floor {tt 0}}
}

# A bench deck, with each cell replaced by its extraction where core lists
# extracted netlists (comma-separated), as the sign-off run simulates it.
# The fingers of bias_trim are merged, as in make mixed.
proc ::squirl::characterise::read_deck {folder deck {core ""}} {
    set text [::squirl::file_text [file join $folder $deck.spice] "squirl characterise"]
    set paths [lsearch -all -inline -not -exact [split $core ,] {}]
    return [::squirl::layout::splice $text $paths {bias_trim} 0]
}

# Runs the chosen benches in one pool of workers and returns a dict of
# bench to {corner lines} with the lines of each corner's saved run.
proc ::squirl::characterise::drive {netlists benches args} {
    variable jitter_runs
    array set option [list -periods 200 -dir [file join $::squirl::root build squirl] -core ""]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "squirl characterise: unknown option $key"
        }
        set option($key) $value
    }
    set plan [plan]
    set known [concat [dict keys $plan] [dict keys $jitter_runs]]
    if {$benches eq {} || [llength [lsort -unique $benches]] != [llength $benches]} {
        error "squirl characterise: benches must be given once each: [join $benches ,]"
    }
    foreach bench $benches {
        if {$bench ni $known} {
            error "squirl characterise: unknown bench $bench (one of [join $known {, }])"
        }
    }
    set may_fail [::squirl::spice::bench_may_fail [file join $::squirl::root signoff latch_osc.toml] clock]

    set jobs {}
    set keys {}
    foreach bench $benches {
        if {[dict exists $plan $bench]} {
            set entry [dict get $plan $bench]
            set text [read_deck $netlists [dict get $entry deck] $option(-core)]
            foreach corner [dict get $entry corners] {
                lappend jobs [dict create deck [corner_deck $text $corner [dict get $entry temp] \
                    [dict get $entry vdd]] expect [dict get $entry figures] may_fail $may_fail \
                    strict 1]
                lappend keys [list $bench $corner]
            }
            continue
        }
        lassign [dict get $jitter_runs $bench] corners gain
        set deck [::squirl::jitter::deck [read_deck $netlists tb_jitter] $option(-periods) -1 1 $gain]
        set expect [concat $::squirl::jitter::figures [lmap k [::squirl::sweep::range $option(-periods)] {
            string cat jitter_period_ [expr {$k + 1}]}]]
        foreach corner $corners {
            lappend jobs [dict create deck [corner_deck [dict get $deck deck] $corner] \
                files [dict get $deck files] expect $expect may_fail $may_fail strict 1]
            lappend keys [list $bench $corner]
        }
    }

    set results [dict create]
    foreach key $keys figures [::squirl::spice::run_many $jobs -dir $option(-dir)] {
        lassign $key bench corner
        if {[dict exists $plan $bench]} {
            set lines {}
            foreach name [dict get $plan $bench figures] {
                lappend lines "$name = [dict get $figures $name]"
            }
        } else {
            set lines [::squirl::jitter::report_lines [::squirl::jitter::result $figures]]
        }
        dict set results $bench $corner $lines
    }
    return $results
}

# A saved run: command, date and tool lines, then each corner's lines.
proc ::squirl::characterise::save {path command date tool corners} {
    set lines [list "# command: $command" "# date: $date" "# tool: $tool"]
    dict for {corner list} $corners {
        foreach line $list {
            lappend lines "$corner $line"
        }
    }
    file mkdir [file dirname $path]
    set part $path.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $path
}

# WORST OF A TABLE
# The least or greatest of {where value} pairs, the first one on a tie.
proc ::squirl::characterise::extreme {pairs sense} {
    if {$sense ni {least greatest}} {
        error "squirl characterise: sense must be least or greatest, not $sense"
    }
    if {$pairs eq {} || [llength $pairs] % 2} {
        error "squirl characterise: no pairs of place and value: $pairs"
    }
    set pick {}
    foreach {where value} $pairs {
        if {![string is double -strict $value]} {
            error "squirl characterise: value $value at $where is not a number"
        }
        if {$pick eq {} || ($sense eq "least" && $value < [lindex $pick 1])
                || ($sense eq "greatest" && $value > [lindex $pick 1])} {
            set pick [list $where $value]
        }
    }
    return $pick
}
