namespace eval ::squirl::yield {}

# NaN and Inf pass string is double, so they are turned away here.
proc ::squirl::yield::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

# TRIM
# The code whose frequency lies nearest to the target, of the codes that
# run (frequency above 0). The lower code wins a tie. Returns -1 where no
# code runs.
proc ::squirl::yield::best_code {pairs target} {
    if {![finite $target]} {
        error "squirl yield: target $target is not a number"
    }
    if {[llength $pairs] == 0} {
        error "squirl yield: no codes given"
    }
    if {[llength $pairs] % 2} {
        error "squirl yield: odd list of codes and frequencies: $pairs"
    }
    set seen {}
    set best -1
    set error_best 0.0
    foreach {code frequency} $pairs {
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 31} {
            error "squirl yield: code $code is not in 0..31"
        }
        set code [scan $code %d]
        if {$code in $seen} {
            error "squirl yield: code $code given twice"
        }
        lappend seen $code
        if {![finite $frequency] || $frequency < 0} {
            error "squirl yield: frequency $frequency of code $code is not a frequency"
        }
        if {$frequency == 0} continue
        set error [expr {abs($frequency - $target)}]
        if {$best < 0 || $error < $error_best || ($error == $error_best && $code < $best)} {
            set best $code
            set error_best $error
        }
    }
    return $best
}

proc ::squirl::yield::trimmed_ok {frequency target tolerance_pct} {
    foreach value [list $frequency $target $tolerance_pct] {
        if {![finite $value]} {
            error "squirl yield: $value is not a number"
        }
    }
    return [expr {abs($frequency - $target) <= $target * $tolerance_pct / 100.0}]
}

# YIELD
# Fraction of the mismatch samples that trim inside the tolerance.
proc ::squirl::yield::tally {outcomes} {
    if {[llength $outcomes] == 0} {
        error "squirl yield: no samples to tally"
    }
    set good 0
    foreach outcome $outcomes {
        if {![finite $outcome] || ($outcome != 0 && $outcome != 1)} {
            error "squirl yield: sample outcome $outcome is neither 0 nor 1"
        }
        if {$outcome == 1} {incr good}
    }
    return [expr {double($good) / [llength $outcomes]}]
}

# CONFIDENCE
# Wilson score interval of a yield of good samples out of count, at 95%
# (z = 1.959964). Returns {low high}.
proc ::squirl::yield::wilson {good count {z 1.959964}} {
    foreach value [list $good $count] {
        if {![string is integer -strict $value] || $value < 0} {
            error "squirl yield: $value is not a count"
        }
    }
    if {$count == 0 || $good > $count} {
        error "squirl yield: $good good samples of $count"
    }
    set share [expr {double($good) / $count}]
    set spread [expr {$z * $z / $count}]
    set centre [expr {($share + $spread / 2.0) / (1.0 + $spread)}]
    set half [expr {$z / (1.0 + $spread) * sqrt($share * (1.0 - $share) / $count + $spread / (4.0 * $count))}]
    return [list [expr {max(0.0, $centre - $half)}] [expr {min(1.0, $centre + $half)}]]
}

# SAMPLE RUNS
# The logs of a signoff sim of the lowv bench, one folder a sample named
# CORNER_sample_N. Every sample from 1 to count must be there and print its
# figures (expect). Returns a list of figure dicts in the order of the samples.
proc ::squirl::yield::samples {folder count may_fail {prefix *} {expect {trimmed_ok freq_mhz code error_1v8_pct}}} {
    if {![file isdirectory $folder]} {
        error "squirl yield: no run folder $folder"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "squirl yield: $count is not a sample count"
    }
    set found [glob -nocomplain -types d -directory $folder ${prefix}_sample_*]
    if {[llength $found] != $count} {
        error "squirl yield: [llength $found] sample folders in $folder, not $count"
    }
    set results {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set matches [lsearch -all -inline -glob $found *_sample_$sample]
        if {[llength $matches] != 1} {
            error "squirl yield: no single folder of sample $sample in $folder"
        }
        set log [file join [lindex $matches 0] run.log]
        if {![file readable $log]} {
            error "squirl yield: no run.log of sample $sample"
        }
        set handle [open $log]
        set output [read $handle]
        close $handle
        lappend results [::squirl::spice::parse $output $expect $may_fail $log]
    }
    return $results
}

# RUN GROUPS
# The runs of one bench in a signoff sim folder: each point's name, with
# "sample" where it is a set of mismatch samples and "plain" where it is a
# single run. Returns a sorted list of {point kind}.
proc ::squirl::yield::groups {folder} {
    if {![file isdirectory $folder]} {
        error "squirl yield: no run folder $folder"
    }
    set groups {}
    foreach path [glob -nocomplain -types d -directory $folder *] {
        set name [file tail $path]
        if {[regexp {^(.+)_sample_[0-9]+$} $name -> point]} {
            lappend groups [list $point sample]
        } else {
            lappend groups [list $name plain]
        }
    }
    if {$groups eq {}} {
        error "squirl yield: no runs in $folder"
    }
    return [lsort -unique $groups]
}

# One plain run's figures.
proc ::squirl::yield::plain {folder point may_fail} {
    set log [file join $folder $point run.log]
    if {![file readable $log]} {
        error "squirl yield: no run.log of $point"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    return [::squirl::spice::parse $output {trimmed_ok freq_mhz code} $may_fail $log]
}

# COLD START
# The mismatch samples of one point of the cold bench: how many start,
# and the worst of each figure over the samples, with the samples that
# do not start. start_ok must be 0 or 1 in every sample.
proc ::squirl::yield::cold {results} {
    if {[llength $results] == 0} {
        error "squirl yield: no cold samples to tally"
    }
    set outcomes [lmap figures $results {dict get $figures start_ok}]
    set started [expr {round([tally $outcomes] * [llength $results])}]
    set stuck {}
    set sample 0
    foreach figures $results {
        incr sample
        if {[dict get $figures start_ok] == 0} {
            lappend stuck $sample
        }
    }
    set summary [dict create samples [llength $results] started $started stuck $stuck]
    foreach {name pick} {r_end_v min hold_end_v max clk_edges min cs_low_v min} {
        set values [lmap figures $results {dict get $figures $name}]
        foreach value $values {
            if {![finite $value]} {
                error "squirl yield: $name $value is not a number"
            }
        }
        dict set summary $name [tcl::mathfunc::$pick {*}$values]
    }
    return $summary
}
