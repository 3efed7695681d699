#!/usr/bin/env tclsh
set repository [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repository squirl]
package require squirl

namespace eval ::verilog_bench {
    variable repository $::repository
    variable bench [file join $::repository tests verilog tb_latch_osc.v]
}

# Plusargs of the figures that the bench checks, read from the runs.
proc ::verilog_bench::figures {codes_path signoff_path} {
    set run [::squirl::characterise::read_output $codes_path]
    set plusargs {}
    foreach code {0 15 31} {
        set name [format freq_c%02d_mhz $code]
        lappend plusargs +$name=[::squirl::characterise::figure $run tt $name]
    }
    lappend plusargs +startup_us=[::squirl::datasheet::signoff_value $signoff_path startup tt]
    return $plusargs
}

# The bench on one model, once with the supply pins and once without. It
# fails when either run fails, prints a FAIL line or passes no check.
proc ::verilog_bench::run {model folder codes_path signoff_path} {
    variable bench
    set plusargs [figures $codes_path $signoff_path]
    file mkdir $folder
    set output ""
    foreach {label defines} {power {-DUSE_POWER_PINS} plain {}} {
        set compiled [file join $folder tb_latch_osc_$label.vvp]
        file delete $compiled
        if {[catch {exec iverilog -g2012 -Wall {*}$defines -o $compiled $bench $model 2>@1} message]} {
            error "verilog bench: iverilog on $model ($label): $message"
        }
        set status [catch {exec vvp -n $compiled {*}$plusargs 2>@1} text]
        append output "== $label\n$text\n"
        if {$status} {
            error "verilog bench: $model failed ($label)\n$output"
        }
        if {[regexp -line {^FAIL } $text] || ![regexp -line {^PASS } $text]} {
            error "verilog bench: $model did not pass ($label)\n$output"
        }
    }
    return $output
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tests/verilog/bench.tcl MODEL"
        exit 2
    }
    set model [lindex $::argv 0]
    set folder [file join $repository build tests verilog [file rootname [file tail $model]]]
    if {[catch {::verilog_bench::run $model $folder \
            [file join $repository doc runs trimcodes.txt] \
            [file join $repository tests fixtures signoff_run spec values.csv]} message]} {
        puts stderr $message
        puts "verilog bench: FAIL"
        exit 1
    }
    puts -nonewline $message
    puts "verilog bench: pass"
}
