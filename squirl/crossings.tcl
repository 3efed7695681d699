namespace eval ::squirl::crossings {
    variable figures {
        clock {freq_mhz duty_pct idd_ua code}
        startup {startup_us powerup_ok release_ok cs_low_v cs_high_v}
    }
}

# LIMITS
# name, figure, min, max, stretch and the temperature and supply lists of
# every [[spec]] table of the configuration files, and whether the figure
# stands in the as_printed list of its [[bench]] table.
proc ::squirl::crossings::read_rows {paths} {
    set rows [dict create]
    set printed {}
    foreach path $paths {
        set current ""
        set section ""
        foreach line [split [::squirl::file_text $path "squirl crossings"] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set current ""
                set section $line
                continue
            }
            if {$section eq {[[bench]]}} {
                if {[regexp {^name\s*=\s*"([^"]+)"} $line -> current]} continue
                if {[regexp {^as_printed\s*=\s*\[(.*)\]\s*$} $line -> list]} {
                    foreach item [split $list ,] {
                        if {![regexp {^\s*"(\w+)"\s*$} $item -> name]} {
                            error "squirl crossings: unparsed as_printed entry $item in $path"
                        }
                        lappend printed $current.$name
                    }
                }
                continue
            }
            if {$section ne {[[spec]]}} continue
            if {[regexp {^name\s*=\s*"([^"]+)"} $line -> current]} {
                dict set rows $current stretch 0
            } elseif {$current eq ""} {
                continue
            } elseif {[regexp {^figure\s*=\s*"([^"]+)"} $line -> figure]} {
                dict set rows $current figure $figure
            } elseif {[regexp {^(min|max)\s*=\s*(\S+)\s*$} $line -> key value]} {
                if {![string is double -strict $value]} {
                    error "squirl crossings: row $current has $key $value in $path"
                }
                dict set rows $current $key $value
            } elseif {[regexp {^stretch\s*=\s*true\s*$} $line]} {
                dict set rows $current stretch 1
            } elseif {[regexp {^at\s*=\s*\{(.*)\}\s*$} $line -> at]} {
                foreach key {temp vdd} {
                    if {[regexp "$key\\s*=\\s*\\\[(\[^\]\]*)\\\]" $at -> list]} {
                        dict set rows $current $key [lsort -real [split [string map {" " ""} $list] ,]]
                    }
                }
            }
        }
    }
    dict for {name row} $rows {
        dict set rows $name as_printed [expr {[dict exists $row figure] && [dict get $row figure] in $printed}]
    }
    foreach name {freq_tt spread idd_tt duty spread_150 startup powerup release cs_low cs_high} {
        if {![dict exists $rows $name]} {
            error "squirl crossings: no row $name in [join $paths {, }]"
        }
    }
    foreach name {spread spread_150} {
        if {![dict exists $rows $name temp] || ![dict exists $rows $name vdd]} {
            error "squirl crossings: row $name gives no temperature or supply range"
        }
    }
    return $rows
}

# RUN FOLDERS
# One point of a signoff sim: its corner, temperature and supply from the
# run folder's name, its process and passive corners from the deck's title,
# and the figures of its bench, each printed exactly once.
proc ::squirl::crossings::read_point {folder bench} {
    variable figures
    set name [file tail $folder]
    if {![regexp {^(.+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $name -> corner temp vdd]} {
        error "squirl crossings: run folder $folder names no corner, temperature and supply"
    }
    set title [lindex [split [::squirl::file_text [file join $folder run.sp] "squirl crossings"] \n] 0]
    if {![regexp {^\* run at (tt|ss|ff|sf|fs), ([0-9.]+) V, (-?[0-9.]+) C(, res (\w+), cap (\w+))?$} \
            $title -> process deck_vdd deck_temp - res cap]} {
        error "squirl crossings: unparsed title in $folder: $title"
    }
    if {$deck_vdd != $vdd || $deck_temp != $temp} {
        error "squirl crossings: $folder ran at $deck_vdd V, $deck_temp C"
    }
    if {$res eq ""} {
        set res typical
        set cap typical
    }
    set log [::squirl::file_text [file join $folder run.log] "squirl crossings"]
    set point [dict create corner $corner temp $temp vdd $vdd process $process res $res cap $cap]
    foreach figure [dict get $figures $bench] {
        set found [regexp -all -line -inline "^$figure = (\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            error "squirl crossings: $figure printed [expr {[llength $found] / 2}] times in $folder/run.log"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "squirl crossings: $figure = $value in $folder/run.log"
        }
        dict set point $figure $value
    }
    return $point
}

# Every point of one set, clock and start-up figures together, in the
# order of the run folders' names.
proc ::squirl::crossings::read_set {folder} {
    set points [dict create]
    foreach bench {clock startup} {
        set runs [lsort [glob -nocomplain -type d [file join $folder spec $bench *]]]
        if {$runs eq {}} {
            error "squirl crossings: no $bench runs in $folder"
        }
        foreach run $runs {
            set point [read_point $run $bench]
            set key [file tail $run]
            if {[dict exists $points $key]} {
                foreach field {process res cap} {
                    if {[dict get $points $key $field] ne [dict get $point $field]} {
                        error "squirl crossings: the clock and start-up runs of $key differ in $field"
                    }
                }
                set point [dict merge [dict get $points $key] $point]
            }
            dict set points $key $point
        }
    }
    dict for {key point} $points {
        if {![dict exists $point freq_mhz] || ![dict exists $point startup_us]} {
            error "squirl crossings: $folder has no clock or no start-up run at $key"
        }
    }
    return [dict values $points]
}

# JUDGEMENT
# A crossing lies inside the specification's ranges where rows b and d
# cover its temperature and supply. Rows b and d and the start-up rows are
# judged at every inside crossing, row a at tt, 27 C, 1.8 V and row c at tt,
# 1.8 V. The stretch row spread_150 is judged wherever its own range
# reaches, the stretch row startup everywhere.
proc ::squirl::crossings::within {value list} {
    expr {$value >= [lindex $list 0] - 1e-9 && $value <= [lindex $list end] + 1e-9}
}

proc ::squirl::crossings::judge {point rows} {
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set inside [expr {[within $temp [dict get $rows spread temp]] && [within $vdd [dict get $rows spread vdd]]}]
    set checks {}
    if {$inside} {
        if {[dict get $point process] eq "tt" && abs($vdd - 1.8) < 1e-9} {
            if {abs($temp - 27) < 1e-9} {
                lappend checks freq_tt freq_mhz
            }
            lappend checks idd_tt idd_ua
        }
        lappend checks spread freq_mhz duty duty_pct powerup powerup_ok release release_ok \
            cs_low cs_low_v cs_high cs_high_v
    }
    lappend checks startup startup_us
    if {[within $temp [dict get $rows spread_150 temp]] && [within $vdd [dict get $rows spread_150 vdd]]} {
        lappend checks spread_150 freq_mhz
    }
    set missed {}
    set stretch_missed {}
    foreach {row figure} $checks {
        set value [dict get $point $figure]
        set limits [dict get $rows $row]
        set ok 1
        if {[dict exists $limits min] && $value < [dict get $limits min]} {set ok 0}
        if {[dict exists $limits max] && $value > [dict get $limits max]} {set ok 0}
        # As in signoff, a lone maximum is not met by a negative figure, which
        # marks a dead clock, unless the bench prints the figure as it is
        if {![dict exists $limits min] && $value < 0 && ![dict get $limits as_printed]} {set ok 0}
        if {!$ok} {
            if {[dict get $limits stretch]} {
                lappend stretch_missed $row
            } else {
                lappend missed $row
            }
        }
    }
    return [dict create inside $inside missed $missed stretch_missed $stretch_missed]
}

# SAVED RUNS
proc ::squirl::crossings::read_meta {folder set} {
    set meta [dict create]
    foreach field {command date time status} {
        set text [string trim [::squirl::file_text [file join $folder $set.$field] "squirl crossings"]]
        if {$text eq ""} {
            error "squirl crossings: $folder/$set.$field is empty"
        }
        dict set meta $field $text
    }
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [dict get $meta time] -> real user]} {
        error "squirl crossings: unparsed time of set $set: [dict get $meta time]"
    }
    dict set meta time [format "%.0f s real, %.0f s user" $real $user]
    if {[dict get $meta status] ni {0 1}} {
        error "squirl crossings: signoff sim of set $set exited with [dict get $meta status]"
    }
    set log [::squirl::file_text [file join $folder $set.log] "squirl crossings"]
    if {[regexp -nocase -line {^.*\m(void|voided|error|traceback)\M.*$} $log line]} {
        error "squirl crossings: the log of set $set reports: $line"
    }
    dict unset meta status
    set netlist build/reduced/latch_osc.spice
    regexp {\-D reduced=(\S+)} [dict get $meta command] -> netlist
    dict set meta netlist $netlist
    dict set meta wiring typical
    if {$netlist ne "build/reduced/latch_osc.spice"} {
        set path [file join $::squirl::root $netlist]
        set second [lindex [split [::squirl::file_text $path "squirl crossings"] \n] 1]
        if {![regexp {^\* (wiring .*)$} $second -> note]} {
            error "squirl crossings: $netlist carries no wiring note"
        }
        dict set meta wiring $note
    }
    return $meta
}

proc ::squirl::crossings::save {path sets tool} {
    set lines {}
    foreach {set meta points} $sets {
        lappend lines "# set: $set" "# command: [dict get $meta command]" "# date: [dict get $meta date]" \
            "# time: [dict get $meta time]" "# netlist: [dict get $meta netlist]" \
            "# wiring: [dict get $meta wiring]" "# tool: $tool"
        foreach point $points {
            set fields {}
            dict for {key value} $point {
                lappend fields "$key=$value"
            }
            lappend lines "$set [join $fields { }]"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc ::squirl::crossings::load {path} {
    variable figures
    set sets {}
    set meta {}
    set set ""
    set points {}
    set number 0
    foreach line [split [::squirl::file_text $path "squirl crossings"] \n] {
        incr number
        if {$line eq ""} continue
        if {[regexp {^# (\w+): (.*)$} $line -> key value]} {
            if {$key eq "set"} {
                if {$set ne ""} {lappend sets $set $meta $points}
                set set $value
                set meta [dict create]
                set points {}
            } elseif {$set eq ""} {
                error "squirl crossings: line $number of $path comes before any set"
            } else {
                dict set meta $key $value
            }
            continue
        }
        set words [split $line " "]
        if {[lindex $words 0] ne $set || $set eq ""} {
            error "squirl crossings: line $number of $path is not a point of set $set"
        }
        set point [dict create]
        foreach word [lrange $words 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "squirl crossings: unparsed field $word on line $number of $path"
            }
            dict set point $key $value
        }
        foreach key [list corner temp vdd process res cap {*}[dict get $figures clock] \
                {*}[dict get $figures startup]] {
            if {![dict exists $point $key]} {
                error "squirl crossings: line $number of $path has no $key"
            }
        }
        foreach key [list temp vdd {*}[dict get $figures clock] {*}[dict get $figures startup]] {
            if {![string is double -strict [dict get $point $key]]} {
                error "squirl crossings: $key on line $number of $path is not a number"
            }
        }
        lappend points $point
    }
    if {$set eq ""} {
        error "squirl crossings: $path holds no set"
    }
    lappend sets $set $meta $points
    foreach {set meta points} $sets {
        foreach key {command date time netlist wiring tool} {
            if {![dict exists $meta $key]} {
                error "squirl crossings: set $set of $path has no $key"
            }
        }
        if {$points eq {}} {
            error "squirl crossings: set $set of $path has no point"
        }
    }
    return $sets
}

# DOCUMENT
proc ::squirl::crossings::number {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# The trim word is five bits wide, so codes 0 and 31 leave no code to spare
proc ::squirl::crossings::at_end {point} {
    expr {[dict get $point code] <= 0 || [dict get $point code] >= 31}
}

proc ::squirl::crossings::point_row {set point verdict} {
    set range [expr {[dict get $verdict inside] ? "inside" : "outside"}]
    set missed {}
    foreach row [dict get $verdict missed] {lappend missed "**$row**"}
    foreach row [dict get $verdict stretch_missed] {lappend missed "$row (stretch)"}
    if {[at_end $point]} {lappend missed "code at the end of the trim"}
    set flag [expr {[dict get $point powerup_ok] >= 1 ? "yes" : "no"}]
    set release [expr {[dict get $point release_ok] >= 1 ? "yes" : "no"}]
    set cells [list $set [dict get $point corner] [dict get $point temp] [dict get $point vdd] $range \
        [number [dict get $point freq_mhz] 4] [number [dict get $point duty_pct] 2] \
        [number [dict get $point idd_ua] 2] [format %.0f [dict get $point code]] \
        [number [dict get $point startup_us] 3] $flag $release \
        [number [dict get $point cs_low_v] 4] [number [dict get $point cs_high_v] 4] \
        [expr {$missed eq {} ? "none" : [join $missed {, }]}]]
    return "| [join $cells { | }] |"
}

# Every figure that differs between each passive corner and the plain
# corner of its process, both from the same set.
proc ::squirl::crossings::passive_lines {sets} {
    variable figures
    set lines {}
    set moved 0
    foreach {set meta points} $sets {
        set plain [dict create]
        foreach point $points {
            if {[dict get $point res] eq "typical" && [dict get $point cap] eq "typical"} {
                dict set plain [dict get $point process] [dict get $point temp] [dict get $point vdd] $point
            }
        }
        foreach point $points {
            if {[dict get $point res] eq "typical" && [dict get $point cap] eq "typical"} continue
            set key [list [dict get $point process] [dict get $point temp] [dict get $point vdd]]
            if {![dict exists $plain {*}$key]} {
                error "squirl crossings: set $set has no plain corner for [dict get $point corner]"
            }
            set reference [dict get $plain {*}$key]
            set changed {}
            foreach figure [concat [dict get $figures clock] [dict get $figures startup]] {
                if {[dict get $point $figure] != [dict get $reference $figure]} {
                    lappend changed "$figure [dict get $reference $figure] to [dict get $point $figure]"
                }
            }
            if {$changed ne {}} {set moved 1}
            set what [expr {$changed eq {} ? "every figure equal to every printed digit" : [join $changed {, }]}]
            lappend lines "- [dict get $point corner] (res [dict get $point res], cap [dict get $point cap]) against\
                [dict get $reference corner]: $what."
        }
    }
    return [list $moved $lines]
}

proc ::squirl::crossings::document {sets rows source} {
    set all {}
    set missed {}
    set stretch {}
    set outside {}
    set ends {}
    foreach {set meta points} $sets {
        foreach point $points {
            set verdict [judge $point $rows]
            lappend all [point_row $set $point $verdict]
            set where "$set, [dict get $point corner], [dict get $point temp] C, [dict get $point vdd] V"
            if {[regexp {^wiring (\w+):} [dict get $meta wiring] -> side]} {
                append where ", wiring $side"
            }
            if {[dict get $verdict missed] ne {}} {
                lappend missed "- $where: [join [dict get $verdict missed] {, }]\
                    ([number [dict get $point freq_mhz] 4] MHz, [number [dict get $point duty_pct] 2]%,\
                    start-up [number [dict get $point startup_us] 3] us)."
            }
            if {[dict get $verdict stretch_missed] ne {}} {
                lappend stretch "- $where: [join [dict get $verdict stretch_missed] {, }]\
                    ([number [dict get $point freq_mhz] 4] MHz, start-up [number [dict get $point startup_us] 3] us)."
            }
            if {![dict get $verdict inside]} {
                lappend outside $where
            }
            if {[at_end $point]} {
                lappend ends "- $where: code [format %.0f [dict get $point code]],\
                    [number [dict get $point freq_mhz] 4] MHz."
            }
        }
    }
    set b [dict get $rows spread]
    set s [dict get $rows spread_150]
    set lines [list "# Corner crossings" "" \
        "Generated by `make crossings` (`tclsh squirl/squirl.tcl crossings`) from $source." \
        "Every figure below comes from the set and command named with it." "" \
        "The lock's corners run each process at 27 C, and rows b and d sweep\
        temperature and supply at the five processes. Before the corners count\
        as closed we run the clock and start-up benches once more, outside CI,\
        at the crossings that the specification's ranges allow but that the\
        sign-off leaves out: the start-up bench away from 27 C and 1.8 V, both\
        benches at 150 C, and both at the kit's resistor and capacitor corners\
        and at bounds of the wiring." "" \
        "The clock bench trims at 27 C and 1.8 V for the run's own process and\
        then measures at the run's own temperature and supply, as row b does.\
        The start-up bench runs at code 16 with no search, with EN high at\
        power-up in its power-up case. Every run simulates the reduced RC netlist\
        of `latch_osc` that signoff signs off, or a scaled copy of it, with one\
        ngspice thread, two runs at a time, and signoff's fixed seed." "" \
        "A crossing is inside the specification's ranges where rows b and d cover\
        it ([lindex [dict get $b temp] 0] to [lindex [dict get $b temp] end] C,\
        [lindex [dict get $b vdd] 0] to [lindex [dict get $b vdd] end] V). The passive corners\
        and the wiring bounds are inside. Inside crossings are judged against rows b and d, the\
        start-up gates (powerup, release), cs_low and cs_high, and at tt and 1.8 V also rows a and c.\
        The stretch rows startup and spread_150 ([lindex [dict get $s temp] 0] to\
        [lindex [dict get $s temp] end] C) are judged wherever they reach.\
        Limits are read from the sign-off configuration." "" \
        "Every inside crossing of temperature and supply lies on the grid of rows\
        b and d, so its clock figures repeat points of the sign-off. The start-up\
        bench has not run there before, because its rows hold at the lock's\
        corners, at 27 C." "" \
        "## Results" "" \
        "| set | corner | C | V | range | MHz | duty % | uA | code | start-up us | power-up | release | CS low V | CS above supply V | rows missed |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$all "" \
        "A binding row missed is in bold." "" \
        "## Sets" "" \
        "| set | command | date | time | netlist |" "|---|---|---|---|---|"]
    set tool ""
    foreach {set meta points} $sets {
        lappend lines "| $set | `[dict get $meta command]` | [dict get $meta date] | [dict get $meta time] | `[dict get $meta netlist]` |"
        set tool [dict get $meta tool]
    }
    lassign [passive_lines $sets] moved passive
    if {$passive eq {}} {
        error "squirl crossings: no set runs a passive corner"
    }
    lappend lines "" "Tool: $tool." "" "## Passive corners" "" \
        "The block contains only `nfet_01v8` and `pfet_01v8`, and its timing\
        capacitors are MOS gates. [expr {$moved ? "Even so, some figures move at the kit's resistor\
        and capacitor corners" : "The kit's resistor and capacitor corners therefore reach no device\
        of it, and no figure moves"}], against the plain corner of the same process:" "" {*}$passive "" \
        "## Wiring bounds" "" \
        "Magic extracts the wiring with typical sheet resistances and layer\
        capacitances. To bound it, `squirl wiring` scales every extracted\
        resistor of the reduced netlist by the largest ratio, corner over\
        typical, of the listed resistances of the kit's r+c corner files, and\
        every extracted capacitor by the largest ratio of the layer\
        capacitances of li1 and metal1 to metal4 (area and sidewall, the\
        parameters `cl1*` and `cm1*` to `cm4*` of the file of layer parameters\
        that the corner file includes). The low corner takes the least ratios.\
        The device instances are not touched. One ratio, the worst of any\
        layer, is applied to every wire, so each bound is wider than the kit's\
        corner moves any one layer." ""
    foreach {set meta points} $sets {
        if {[dict get $meta wiring] ne "typical"} {
            lappend lines "- $set: [dict get $meta wiring]."
        }
    }
    lappend lines "" "## Out of range and misses" ""
    if {$missed eq {}} {
        lappend lines "No inside crossing misses a binding row."
    } else {
        lappend lines "Inside crossings that miss a binding row:" "" {*}$missed
    }
    lappend lines ""
    if {$stretch eq {}} {
        lappend lines "No crossing misses a stretch row."
    } else {
        lappend lines "Crossings that miss a stretch row:" "" {*}$stretch
    }
    lappend lines ""
    if {$ends eq {}} {
        lappend lines "Every clock run trims to a code inside the trim range."
    } else {
        lappend lines "Clock runs whose trim ends at code 0 or 31, so that the search may have\
            stopped short of 10 MHz:" "" {*}$ends
    }
    lappend lines "" "Outside the specification's ranges, and judged only against the stretch rows:\
        [expr {$outside eq {} ? "none" : [join $outside {; }]}]."
    return [join $lines \n]\n
}
