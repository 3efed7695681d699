namespace eval ::squirl::cace {
    variable models_format {format="tcleval( @value )"}
    variable models_value "value=\".lib \$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\"\}"
}

# TEMPLATE
# CACE's template of a bench is the project's own testbench with two
# changes: the MODELS block takes the corner from CACE and includes the
# DUT netlist that CACE names, and a block with CACE's own lines is added.
# CACE makes the symbol of latch_osc a primitive, so the template netlist
# holds no copy of the block and the DUT netlist is the only one.
proc ::squirl::cace::template {bench_path part_path out_path} {
    variable models_format
    variable models_value
    set bench [::squirl::file_text $bench_path "squirl cace-template"]
    set part [::squirl::file_text $part_path "squirl cace-template"]

    if {![string match "v \{xschem version=*" $bench]} {
        error "squirl cace-template: $bench_path is not an xschem schematic"
    }
    set lines [split [string trimright $bench \n] \n]
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp {^C \{devices/code_shown.sym\} .*\{name=MODELS } [lindex $lines $index]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "squirl cace-template: $bench_path has [llength $found] MODELS blocks, not one"
    }
    set index [lindex $found 0]
    if {[lindex $lines $index+1] ne $models_format || [lindex $lines $index+2] ne $models_value} {
        error "squirl cace-template: the MODELS block of $bench_path is not the tt line of the kit's library"
    }
    if {[regexp {CACE[\\]?\{} $bench]} {
        error "squirl cace-template: $bench_path already holds a CACE substitution"
    }

    set part [string trim $part]
    if {$part eq ""} {
        error "squirl cace-template: $part_path is empty"
    }
    if {![regexp {CACE\{simpath\}/CACE\{filename\}_CACE\{N\}\.data} $part]} {
        error "squirl cace-template: $part_path writes no CACE data file"
    }
    if {[regexp {["\\]} $part]} {
        error "squirl cace-template: $part_path holds a quote or a backslash"
    }

    set models [list \
        [lindex $lines $index] \
        "value=\".lib CACE\\\{PDK_ROOT\\\}/CACE\\\{PDK\\\}/libs.tech/combined/sky130.lib.spice CACE\\\{corner\\\}" \
        ".include CACE\\\{DUT_path\\\}\"\}"]
    set lines [lreplace $lines $index $index+2 {*}$models]
    set escaped [string map [list "\{" "\\\{" "\}" "\\\}"] $part]
    lappend lines "C \{devices/code_shown.sym\} 760 -700 0 0 \{name=CACE only_toplevel=true value=\"\n$escaped\n\"\}"

    file mkdir [file dirname $out_path]
    set handle [open $out_path.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $out_path.part $out_path
}

# RUN RECORD
# The figures of one CACE parameter, read from CACE's run folder: a
# result line for each row of each run with the run's conditions, or an
# error line for a run that wrote no data. Every run must write exactly
# rows rows of one length. The first skip columns are dropped (wrdata's
# scale). A bench that sets its own temperatures or supplies has no such
# condition, so the conditions to name are given. Returns the result and
# error lines.
proc ::squirl::cace::results {folder label skip {rows 1} {names {corner temperature vdd}}} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "squirl cace-record: $rows rows a run"
    }
    set runs [lsort -dictionary [glob -nocomplain -type d [file join $folder run_*]]]
    if {$runs eq {}} {
        error "squirl cace-record: no run folder in $folder"
    }
    set results {}
    set errors {}
    foreach run $runs {
        set name [file tail $run]
        set conditions [read_conditions [file join $run conditions.yaml] $names]
        set where [where $conditions]
        set data [glob -nocomplain -type f [file join $run *.data]]
        if {[llength $data] != 1} {
            lappend errors "$name ($where) wrote [llength $data] data files, not one"
            continue
        }
        set text [string trim [::squirl::file_text [lindex $data 0] "squirl cace-record"]]
        set lines [expr {$text eq "" ? {} : [split $text \n]}]
        if {[llength $lines] != $rows} {
            lappend errors "$name ($where) wrote [llength $lines] rows of figures, not $rows"
            continue
        }
        set found {}
        set problem ""
        foreach line $lines {
            set values [regexp -all -inline {\S+} $line]
            set width [expr {$found eq {} ? 0 : [llength [lindex $found 0]]}]
            set problem [row_problem $values $skip $width]
            if {$problem ne ""} {
                lappend errors "$name ($where) $problem"
                break
            }
            lappend found $values
        }
        if {$problem eq ""} {
            foreach values $found {
                lappend results "$where: $label = [lrange $values $skip end]"
            }
        }
    }
    return [list $results $errors]
}

# What is wrong with one row of a data file, or "" for a good row. A row
# must hold more than the skipped columns, as many as the run's first row,
# and finite numbers only.
proc ::squirl::cace::row_problem {values skip width} {
    if {[llength $values] <= $skip} {
        return "wrote [llength $values] columns"
    }
    if {$width != 0 && [llength $values] != $width} {
        return "wrote rows of $width and [llength $values] columns"
    }
    foreach value $values {
        if {![::squirl::yield::finite $value]} {
            return "wrote $value for a figure"
        }
    }
    return ""
}

# The conditions of one run, from the plain "name: value" lines that
# CACE writes. Each of names must be there once.
proc ::squirl::cace::read_conditions {path {names {corner temperature vdd}}} {
    set text [::squirl::file_text $path "squirl cace-record"]
    set conditions {}
    foreach line [split $text \n] {
        if {[regexp {^(corner|temperature|vdd): *'?([^' ]+)'? *$} $line -> name value]} {
            if {[dict exists $conditions $name]} {
                error "squirl cace-record: $name given twice in $path"
            }
            dict set conditions $name $value
        }
    }
    foreach name $names {
        if {![dict exists $conditions $name]} {
            error "squirl cace-record: no $name in $path"
        }
    }
    return [dict filter $conditions script {name value} {expr {$name in $names}}]
}

# A run's conditions as a result line names them (tt 27 C 1.8 V).
proc ::squirl::cace::where {conditions} {
    set words {}
    foreach {name unit} {corner "" temperature " C" vdd " V"} {
        if {[dict exists $conditions $name]} {
            lappend words "[dict get $conditions $name]$unit"
        }
    }
    return [join $words]
}

# The run file of doc/runs: command, date and tool, the outcome, then a
# result line for each row and CACE's own errors. A parameter whose runs
# did not all write their figures failed, whatever CACE's exit status.
proc ::squirl::cace::record {folder label skip status log command date tool out {rows 1}
        {names {corner temperature vdd}}} {
    set results {}
    set errors {}
    if {[catch {results $folder $label $skip $rows $names} found]} {
        lappend errors $found
    } else {
        lassign $found results errors
    }
    if {[file readable $log]} {
        foreach line [split [::squirl::file_text $log "squirl cace-record"] \n] {
            if {[regexp {ERROR +(.*?) *(?:[a-z_]+\.py:[0-9]+)?$} $line -> message] && $message ne ""} {
                regsub -all { {2,}} $message " " message
                if {$message ni $errors} {
                    lappend errors $message
                }
            }
        }
    } else {
        lappend errors "no CACE log $log"
    }
    if {$status != 0 && $errors eq {}} {
        lappend errors "CACE exited with status $status"
    }
    set outcome [expr {$status == 0 && $results ne {} && $errors eq {} ? "ran" : "failed"}]
    set lines [list "# command: $command" "# date: $date" "# tool: $tool" "outcome: $outcome"]
    foreach line $results {
        lappend lines "result: $line"
    }
    foreach line $errors {
        lappend lines "error: $line"
    }
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $out.part $out
    return $outcome
}
