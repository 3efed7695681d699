source [file join [file dirname [info script]] common.tcl]

# A spec folder with one run folder a point, whose files carry the times.
proc point_tree {name points} {
    set root [file join [scratch_dir] runtime $name]
    file delete -force $root
    foreach {bench point start end} $points {
        set folder [file join $root $bench $point]
        file mkdir $folder
        foreach {file time} [list run.log.cmd $start run.log $end] {
            close [open [file join $folder $file] w]
            file mtime [file join $folder $file] $time
        }
    }
    return $root
}

# POINT TIMES
test runtime-1.1 {the longest point is found with the times in either order} -body {
    set first [point_tree first {clock a 1000 1012 clock b 1000 1031 lowv c 1000 1020}]
    set second [point_tree second {clock a 1000 1031 clock b 1000 1012 lowv c 1000 1020}]
    list [squirl::runtime::summary [squirl::runtime::points $first]] \
        [squirl::runtime::summary [squirl::runtime::points $second]]
} -result {{{clock 2 21.5 31 b} {lowv 1 20.0 20 c}} {{clock 2 21.5 31 a} {lowv 1 20.0 20 c}}}

test runtime-1.2 {a point without its log is an error} -body {
    set root [point_tree nolog {clock a 1000 1012}]
    file delete [file join $root clock a run.log]
    squirl::runtime::points $root
} -returnCodes error -match glob -result {*no run.log in*}

test runtime-1.3 {a folder without runs is an error} -body {
    set root [file join [scratch_dir] runtime empty]
    file delete -force $root
    file mkdir $root
    squirl::runtime::points $root
} -returnCodes error -match glob -result {*no bench runs*}

test runtime-1.4 {a missing folder is an error} -body {
    squirl::runtime::points [file join [scratch_dir] runtime no_such_folder]
} -returnCodes error -match glob -result {*no run folder*}

cleanupTests
