namespace eval ::squirl::spice {
    variable ngspice ngspice
    variable run_count 0
}

# The text of a file that must be there; who names the caller in the error.
proc ::squirl::file_text {path who} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# RUN FOLDERS
proc ::squirl::spice::run_folder {base} {
    variable run_count
    incr run_count
    set folder [file join $base "run[pid]_$run_count"]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc ::squirl::spice::write_spiceinit {folder} {
    set lines {}
    set pdk_init [file join [pdk_root] sky130A libs.tech combined spinit]
    if {[file readable $pdk_init]} {
        set handle [open $pdk_init]
        lappend lines [read $handle]
        close $handle
    }
    lappend lines "set num_threads=1"
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

proc ::squirl::spice::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# SIMULATION
# Runs one deck in a folder of its own and returns a dict of the figures it
# printed. Every name in expect must be printed with a numeric value. A failed
# measure is an error unless its name is listed in may_fail.
proc ::squirl::spice::run {deck args} {
    variable ngspice
    array set option [list -dir [file join $::squirl::root build squirl] \
        -expect {} -may_fail {} -ngspice $ngspice -files {}]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "squirl spice: unknown option $key"
        }
        set option($key) $value
    }

    set folder [prepare $deck $option(-dir) $option(-ngspice) $option(-files)]
    # ngspice reads .spiceinit from the working folder only
    set here [pwd]
    cd $folder
    set status [catch {
        exec -ignorestderr -- {*}[auto_execok $option(-ngspice)] -b deck.spice \
            >& deck.log << ""
    } result]
    cd $here
    return [finish $folder $status $result $option(-expect) $option(-may_fail)]
}

# A deck names the project's files from $ROOT, as the sign-off runs do.
# Files that the deck reads, a dict of name and text, go beside it.
proc ::squirl::spice::prepare {deck base ngspice {files {}}} {
    if {[auto_execok $ngspice] eq ""} {
        error "squirl spice: ngspice not found ($ngspice)"
    }
    set folder [run_folder $base]
    write_spiceinit $folder
    set handle [open [file join $folder deck.spice] w]
    puts $handle [string map [list {$ROOT} $::squirl::root] $deck]
    close $handle
    dict for {name text} $files {
        if {$name ne [file tail $name] || $name eq "deck.spice"} {
            error "squirl spice: file name $name is not a plain name beside the deck"
        }
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

proc ::squirl::spice::finish {folder status result expect may_fail {strict 0}} {
    set log [file join $folder deck.log]
    if {![file readable $log]} {
        error "squirl spice: no log in $folder"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "squirl spice: ngspice failed in $folder: [first_error $output $result]"
    }
    return [parse $output $expect $may_fail $folder $strict]
}

# PARALLEL RUNS
# Each job is a dict with deck, and optionally expect, may_fail, strict and files. Up to
# jobs decks run at once, one ngspice thread each, and the figures come back
# in the order of the jobs. Every run is waited for before the first failure
# is raised, so no ngspice is left running.
proc ::squirl::spice::workers {} {
    if {[info exists ::env(SQUIRL_JOBS)] && [string is integer -strict $::env(SQUIRL_JOBS)]
            && $::env(SQUIRL_JOBS) > 0} {
        return $::env(SQUIRL_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::squirl::spice::run_many {jobs args} {
    variable ngspice
    variable pending
    array set option [list -dir [file join $::squirl::root build squirl] \
        -ngspice $ngspice -workers [workers]]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "squirl spice: unknown option $key"
        }
        set option($key) $value
    }

    set folders {}
    foreach job $jobs {
        set files [expr {[dict exists $job files] ? [dict get $job files] : {}}]
        lappend folders [prepare [dict get $job deck] $option(-dir) $option(-ngspice) $files]
    }
    set program [auto_execok $option(-ngspice)]
    set count [llength $jobs]
    set next 0
    set running 0
    array unset pending
    set outcome [lrepeat $count {}]
    while {$next < $count || $running > 0} {
        while {$running < $option(-workers) && $next < $count} {
            set folder [lindex $folders $next]
            set here [pwd]
            cd $folder
            set channel [open |[list {*}$program -b deck.spice << "" 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            set pending($channel) [list $next $folder ""]
            fileevent $channel readable [list ::squirl::spice::reap $channel]
            incr running
            incr next
        }
        vwait ::squirl::spice::done
        lassign $::squirl::spice::done index status result
        lset outcome $index [list $status $result]
        incr running -1
    }

    set results {}
    set failure ""
    foreach job $jobs folder $folders entry $outcome {
        lassign $entry status result
        set expect [expr {[dict exists $job expect] ? [dict get $job expect] : {}}]
        set may_fail [expr {[dict exists $job may_fail] ? [dict get $job may_fail] : {}}]
        set strict [expr {[dict exists $job strict] && [dict get $job strict]}]
        if {[catch {finish $folder $status $result $expect $may_fail $strict} figures]} {
            if {$failure eq ""} {set failure $figures}
            lappend results {}
        } else {
            lappend results $figures
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

proc ::squirl::spice::reap {channel} {
    variable pending
    lassign $pending($channel) index folder output
    append output [read $channel]
    if {![eof $channel]} {
        set pending($channel) [list $index $folder $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} result]
    unset pending($channel)
    set handle [open [file join $folder deck.log] w]
    puts -nonewline $handle $output
    close $handle
    set ::squirl::spice::done [list $index $status $result]
}

proc ::squirl::spice::first_error {output fallback} {
    foreach line [split $output \n] {
        if {[regexp -nocase {error} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

# OUTPUT PARSING
# The driver's runs are strict: an expected figure printed twice fails. The
# sizing decks print a measure again after a default, so they are not.
proc ::squirl::spice::parse {output expect may_fail {where output} {strict 0}} {
    set figures [dict create]
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp {^\s*meas\S*\s+\S+\s+(\S+)\s.*failed!} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        # A control line with < or > outside an if is read as a redirection,
        # and ngspice skips the line with no error.
        if {[regexp -nocase {^\s*(fatal|error)\M} $line] || [regexp {^\s*\*\*\* ERROR} $line]
                || [regexp {: No such file or directory} $line]} {
            error "squirl spice: ngspice error in $where: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "squirl spice: unparsed value in $where: [string trim $line]"
        }
        set name [string tolower $name]
        if {$strict && $name in $expect && [dict exists $figures $name]} {
            error "squirl spice: figure $name printed twice in $where"
        }
        dict set figures $name $value
    }
    foreach name [lsort -unique $failed] {
        if {$name ni $may_fail} {
            error "squirl spice: measure $name failed in $where"
        }
    }
    foreach name $expect {
        if {![dict exists $figures $name]} {
            error "squirl spice: missing figure $name in $where"
        }
    }
    return $figures
}

# SIGN-OFF CONFIGURATION
# The measures that a bench may fail are listed once, in its [[bench]] table
# of the sign-off configuration, on one line.
proc ::squirl::spice::bench_may_fail {config bench} {
    if {![file readable $config]} {
        error "squirl spice: cannot read $config"
    }
    set handle [open $config]
    set lines [split [read $handle] \n]
    close $handle
    set current ""
    set found 0
    set names {}
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set current ""
            set in_bench [expr {$line eq {[[bench]]}}]
            continue
        }
        if {![info exists in_bench] || !$in_bench} continue
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            set current $name
            if {$name eq $bench} {set found 1}
        } elseif {$current eq $bench && [regexp {^may_fail\s*=\s*\[(.*)\]\s*$} $line -> list]} {
            foreach item [split $list ,] {
                set item [string trim $item]
                if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> name]} {
                    error "squirl spice: unparsed may_fail entry $item of bench $bench in $config"
                }
                lappend names [string tolower $name]
            }
        }
    }
    if {!$found} {
        error "squirl spice: no bench $bench in $config"
    }
    return $names
}
