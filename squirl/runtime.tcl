namespace eval ::squirl::runtime {}

# POINT TIMES
# Each run folder of a sign-off spec run holds run.log.cmd, written when its
# ngspice starts, and run.log, written until it ends. The time between the
# two is the wall time of the point, which bounds its CPU time from above,
# because every run is one ngspice thread.
proc ::squirl::runtime::points {folder} {
    if {![file isdirectory $folder]} {
        error "squirl runtime: no run folder $folder"
    }
    set points {}
    foreach bench [lsort [glob -nocomplain -types d -directory $folder *]] {
        foreach point [lsort [glob -nocomplain -types d -directory $bench *]] {
            set start [file join $point run.log.cmd]
            set log [file join $point run.log]
            foreach path [list $start $log] {
                if {![file exists $path]} {
                    error "squirl runtime: no [file tail $path] in $point"
                }
            }
            lappend points [list [file tail $bench] [file tail $point] \
                [expr {[file mtime $log] - [file mtime $start]}]]
        }
    }
    if {$points eq {}} {
        error "squirl runtime: no bench runs in $folder"
    }
    return $points
}

# Rows of {bench count mean longest point_of_longest}, benches in order.
proc ::squirl::runtime::summary {points} {
    set rows {}
    foreach bench [lsort -unique [lmap point $points {lindex $point 0}]] {
        set count 0
        set total 0
        set longest -1
        set where ""
        foreach point $points {
            lassign $point name run seconds
            if {$name ne $bench} continue
            incr count
            incr total $seconds
            if {$seconds > $longest} {
                set longest $seconds
                set where $run
            }
        }
        lappend rows [list $bench $count [expr {double($total) / $count}] $longest $where]
    }
    return $rows
}
