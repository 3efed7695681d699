#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require squirl

proc usage {} {
    puts stderr "usage: tclsh squirl/squirl.tcl run DECK ?--include NETLIST? ?--expect NAMES? ?--may-fail NAMES? ?--bench NAME?"
    exit 2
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

set command [lindex $argv 0]
switch -- $command {
    run { command_run [lrange $argv 1 end] }
    default usage
}
