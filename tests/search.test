source [file join [file dirname [info script]] common.tcl]

# STAND-IN LAWS
# Each case gives the five parameters of the stand-in's frequency law,
# which a second .param line sets over the deck's own. The target is 10 MHz,
# as the deck sets it.
set ::search_cases {
    linear_slow  {f0 9.15 slope 0.075 curve 0 stuck4 0 alive 1}
    linear_fast  {f0 9.2 slope 0.075 curve 0 stuck4 0 alive 1}
    halfway_low  {f0 9.0635 slope 0.075 curve 0 stuck4 0 alive 1}
    halfway_high {f0 9.0615 slope 0.075 curve 0 stuck4 0 alive 1}
    stuck        {f0 8.0 slope 0.075 curve 0 stuck4 1 alive 1}
    dead         {f0 9.4 slope 0.075 curve 0 stuck4 0 alive 0}
    above        {f0 10.5 slope 0.075 curve 0 stuck4 0 alive 1}
    below        {f0 7.5 slope 0.075 curve 0 stuck4 0 alive 1}
    convex       {f0 8.93 slope 0.02 curve 0.004 stuck4 0 alive 1}
    concave      {f0 6.25 slope 0.3 curve -0.0045 stuck4 0 alive 1}
}

proc standin_target {} {
    if {![regexp -line {^let search_target = (\S+)$} [read_file [case_file search_standin.spice]] -> target]} {
        error "no search_target in the stand-in deck"
    }
    return $target
}

proc standin_deck {law} {
    set lines [split [read_file [case_file search_standin.spice]] \n]
    set first [lsearch -glob $lines {.param *}]
    if {$first < 1} {
        error "no .param line after the title of the stand-in deck"
    }
    set words {}
    dict for {name value} $law {
        lappend words $name=$value
    }
    return [join [linsert $lines [expr {$first + 1}] ".param [join $words]"] \n]
}

# Frequency of a code by the deck's own law, 0 where the clock is held.
proc law_frequency {law code} {
    dict with law {
        set bits [expr {$code + 16 * $stuck4 * (1 - $code / 16)}]
        return [expr {$alive * ($f0 + $slope * $bits + $curve * $code * $code)}]
    }
}

proc law_best {law} {
    set pairs {}
    for {set code 0} {$code < 32} {incr code} {
        lappend pairs $code [law_frequency $law $code]
    }
    return [squirl::yield::best_code $pairs [standin_target]]
}

# Code that the two probes at 8 and 24 predict on a straight line.
proc law_predicted {law} {
    set f8 [law_frequency $law 8]
    set f24 [law_frequency $law 24]
    return [expr {int(floor(8 + 16 * ([standin_target] - $f8) / ($f24 - $f8) + 0.5))}]
}

# Every case runs once, two at a time, on the first call.
proc search_result {name} {
    if {![info exists ::search_results]} {
        set jobs {}
        foreach {case law} $::search_cases {
            set job [dict create deck [standin_deck $law] expect {best_code search_runs}]
            if {![dict get $law alive]} {
                dict set job may_fail {rise_first rise_before rise_last fall_first fall_before search_rise}
            }
            lappend jobs $job
        }
        set figures [squirl::spice::run_many $jobs -dir [scratch_dir] -workers 2]
        set ::search_results [dict create]
        foreach {case law} $::search_cases result $figures {
            dict set ::search_results $case [dict create \
                best [expr {int([dict get $result best_code])}] \
                runs [expr {int([dict get $result search_runs])}]]
        }
    }
    return [dict get $::search_results $name]
}

proc search_matches {name} {
    set deck [dict get [search_result $name] best]
    set expected [law_best [dict get $::search_cases $name]]
    if {$deck != $expected} {
        return "deck gives code $deck, the law $expected"
    }
    return match
}

proc search_runs {name} {
    return [dict get [search_result $name] runs]
}

proc at_most_four {name} {
    set runs [search_runs $name]
    return [expr {$runs <= 4 ? "at most 4" : "$runs runs"}]
}

# LINEAR LAW
test search-1.1 {a linear law whose best code runs slow is found} -body {
    search_matches linear_slow
} -result match

test search-1.2 {a linear law whose best code runs fast is found} -body {
    search_matches linear_fast
} -result match

test search-1.3 {a linear law whose best code runs slow takes at most 4 runs} -body {
    at_most_four linear_slow
} -result {at most 4}

test search-1.4 {a linear law whose best code runs fast takes at most 4 runs} -body {
    at_most_four linear_fast
} -result {at most 4}

# HALF-WAY TARGETS
# 0.001 MHz either side of half-way between codes 12 and 13, far above
# the error of the measured period.
test search-2.1 {a target just below half-way takes the lower code} -body {
    list [search_matches halfway_low] [law_best [dict get $::search_cases halfway_low]]
} -result {match 12}

test search-2.2 {a target just above half-way takes the upper code} -body {
    list [search_matches halfway_high] [law_best [dict get $::search_cases halfway_high]]
} -result {match 13}

# FLAT AND DEAD PROBES
test search-3.1 {a stuck bit 4 makes the probes flat, so the codes are run one by one} -body {
    set law [dict get $::search_cases stuck]
    list [search_matches stuck] [expr {[law_frequency $law 8] == [law_frequency $law 24]}]
} -result {match 1}

test search-3.2 {a dead clock gives -1 after every code is run once} -body {
    list [dict get [search_result dead] best] [law_best [dict get $::search_cases dead]] [search_runs dead]
} -result {-1 -1 32}

# ENDS OF THE RANGE
test search-4.1 {every code above the target gives code 0} -body {
    list [dict get [search_result above] best] [law_best [dict get $::search_cases above]]
} -result {0 0}

test search-4.2 {every code below the target gives code 31} -body {
    list [dict get [search_result below] best] [law_best [dict get $::search_cases below]]
} -result {31 31}

# CURVED LAWS
# The straight line through the probes misses the best code by two codes,
# below it for the convex law and above it for the concave one.
test search-5.1 {a convex law predicted two codes low is found} -body {
    set law [dict get $::search_cases convex]
    list [search_matches convex] [expr {[law_best $law] - [law_predicted $law]}]
} -result {match 2}

test search-5.2 {a concave law predicted two codes high is found} -body {
    set law [dict get $::search_cases concave]
    list [search_matches concave] [expr {[law_predicted $law] - [law_best $law]}]
} -result {match 2}

# KNOWN SLOPE
# Every bench's search starts from one code with Squirl's step there, and
# the low-voltage bench's second search from the sample's own code. With a slope 20% off the law's own (search-6.1) the
# prediction lands two codes off and the search takes a fourth run, a listed
# miss.
proc slope_search {slope start} {
    set law [dict get $::search_cases linear_slow]
    set deck [standin_deck $law]
    foreach {name value} [list search_slope $slope search_start $start] {
        if {[regsub -line "^let $name = \\S+\$" $deck "let $name = $value" deck] != 1} {
            error "no $name in the stand-in deck"
        }
    }
    set result [squirl::spice::run $deck -dir [scratch_dir] -expect {best_code search_runs}]
    list [expr {int([dict get $result best_code]) == [law_best $law]}] \
        [expr {[dict get $result search_runs] <= 3}]
}

test search-6.1 {one probe with a slope 20% off finds the best code in at most 3 runs} -constraints listedMiss -body {
    slope_search 0.09 20
} -result {1 1}

test search-6.2 {one probe with the law's own slope finds the best code in at most 3 runs} -body {
    slope_search 0.075 20
} -result {1 1}

# START FROM THE TYPICAL CODE
# The benches start from the typical code of the sizes file with Squirl's
# step there, which is what search_start.spice sets. Each law runs again in
# that mode, from code 14 with the linear laws' own step.
proc start_result {name} {
    if {![info exists ::start_results]} {
        set jobs {}
        foreach {case law} $::search_cases {
            set deck [standin_deck $law]
            foreach {key value} {search_slope 0.075 search_start 14} {
                if {[regsub -line "^let $key = \\S+\$" $deck "let $key = $value" deck] != 1} {
                    error "no $key in the stand-in deck"
                }
            }
            set job [dict create deck $deck expect {best_code search_runs}]
            if {![dict get $law alive]} {
                dict set job may_fail {rise_first rise_before rise_last fall_first fall_before search_rise}
            }
            lappend jobs $job
        }
        set figures [squirl::spice::run_many $jobs -dir [scratch_dir] -workers 2]
        set ::start_results [dict create]
        foreach {case law} $::search_cases result $figures {
            dict set ::start_results $case [dict create \
                best [expr {int([dict get $result best_code])}] \
                runs [expr {int([dict get $result search_runs])}]]
        }
    }
    return [dict get $::start_results $name]
}

proc start_matches {name} {
    set deck [dict get [start_result $name] best]
    set expected [law_best [dict get $::search_cases $name]]
    if {$deck != $expected} {
        return "deck gives code $deck, the law $expected"
    }
    return match
}

test search-7.1 {from the typical code, linear laws either side are found in at most 3 runs} -body {
    list [start_matches linear_slow] [start_matches linear_fast] \
        [expr {[dict get [start_result linear_slow] runs] <= 3}] [expr {[dict get [start_result linear_fast] runs] <= 3}]
} -result {match match 1 1}

test search-7.2 {from the typical code, half-way targets take the nearer code} -body {
    list [start_matches halfway_low] [start_matches halfway_high]
} -result {match match}

test search-7.3 {from the typical code, a stuck bit 4 and a dead clock are found} -body {
    list [start_matches stuck] [start_matches dead] [dict get [start_result dead] best]
} -result {match match -1}

test search-7.4 {from the typical code, the ends of the range and curved laws are found} -body {
    list [start_matches above] [start_matches below] [start_matches convex] [start_matches concave]
} -result {match match match match}

cleanupTests
