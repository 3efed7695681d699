#!/usr/bin/env tclsh
set repository [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repository squirl]
package require squirl

namespace eval ::latch_osc_check {
    variable tolerance_pct 0.5
}

# Frequency in MHz of one code of the model, from its period table.
proc ::latch_osc_check::model_freq {model code} {
    set text [::squirl::file_text $model "latch_osc check"]
    set found [regexp -all -inline -line "^\\s*5'd$code: period_ns = (\\S+);\$" $text]
    if {[llength $found] != 2} {
        error "latch_osc check: [expr {[llength $found] / 2}] periods of code $code in $model, not one"
    }
    set period [lindex $found 1]
    if {![string is double -strict $period] || $period <= 0} {
        error "latch_osc check: period $period of code $code in $model"
    }
    return [expr {1000.0 / $period}]
}

# Duty cycle in % of the model, the same at every code.
proc ::latch_osc_check::model_duty {model} {
    set text [::squirl::file_text $model "latch_osc check"]
    if {![regexp -line {^\s*localparam real DUTY = (\S+);} $text -> duty]
            || ![string is double -strict $duty]} {
        error "latch_osc check: no duty cycle in $model"
    }
    return [expr {100.0 * $duty}]
}

# freq_mhz, duty_pct and code as the fixed bench prints them in its run log.
proc ::latch_osc_check::bench_figures {log} {
    set text [::squirl::file_text $log "latch_osc check"]
    set figures [dict create]
    foreach name {freq_mhz duty_pct code} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "latch_osc check: no single $name in $log"
        }
        dict set figures $name [lindex $found 1]
    }
    if {[dict get $figures freq_mhz] <= 0} {
        error "latch_osc check: the clock stopped in $log"
    }
    set code [dict get $figures code]
    if {$code != round($code) || $code < 0 || $code > 31} {
        error "latch_osc check: code $code in $log"
    }
    dict set figures code [expr {round($code)}]
    return $figures
}

proc ::latch_osc_check::difference_pct {model bench} {
    return [expr {100.0 * ($model - $bench) / $bench}]
}

proc ::latch_osc_check::save {log model out command tool} {
    set figures [bench_figures $log]
    set code [dict get $figures code]
    set bench [dict get $figures freq_mhz]
    set freq [model_freq $model $code]
    set lines [list "# command: $command" \
        "# date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]" \
        "# tool: $tool" \
        "tt code = $code" \
        [format "tt bench_freq_mhz = %.10e" $bench] \
        [format "tt model_freq_mhz = %.10e" $freq] \
        [format "tt difference_pct = %.6f" [difference_pct $freq $bench]] \
        [format "tt bench_duty_pct = %.6f" [dict get $figures duty_pct]] \
        [format "tt model_duty_pct = %.6f" [model_duty $model]]]
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
    return [check $out $model]
}

# The saved comparison holds for the model as it stands: its figure is the
# model's own at that code, within the tolerance of the bench's.
proc ::latch_osc_check::check {run model} {
    variable tolerance_pct
    set output [::squirl::characterise::read_output $run tt]
    set figure ::squirl::characterise::figure
    set code [$figure $output tt code]
    set bench [$figure $output tt bench_freq_mhz]
    set saved [$figure $output tt model_freq_mhz]
    if {$bench <= 0} {
        error "latch_osc check: bench frequency $bench in $run"
    }
    set freq [model_freq $model $code]
    if {abs($saved - $freq) > 1e-6 * $freq} {
        error "latch_osc check: $run has the model at $saved MHz, $model gives $freq MHz at code $code"
    }
    set difference [difference_pct $freq $bench]
    if {abs($difference) > $tolerance_pct} {
        error [format "latch_osc check: the model runs %+.4f%% from the bench at code %d (%.6f against\
            %.6f MHz), more than %.1f%%" $difference $code $freq $bench $tolerance_pct]
    }
    return $difference
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh views/latch_osc_check.tcl save RUNLOG MODEL OUT COMMAND TOOL\n\
        \       tclsh views/latch_osc_check.tcl check RUN MODEL"
    set arguments [lassign $::argv action]
    if {!(($action eq "save" && [llength $arguments] == 5)
            || ($action eq "check" && [llength $arguments] == 2))} {
        puts stderr $usage
        exit 2
    }
    if {[catch {::latch_osc_check::$action {*}$arguments} difference]} {
        puts stderr $difference
        exit 1
    }
    puts [format "latch_osc check: the model runs %+.4f%% from the bench" $difference]
}
