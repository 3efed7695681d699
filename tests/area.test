source [file join [file dirname [info script]] common.tcl]

proc table {} {
    return [squirl::area::read_table [squirl::area::default_path]]
}

proc committed_sizes {} {
    return [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
}

# Draws one finger per device in Magic with the kit's generator, each in a
# cell of its own, and returns {type w l area} for each.
proc drawn_fingers {devices} {
    set folder [file join [scratch_dir] finger_check]
    file delete -force $folder
    file mkdir $folder
    set lines [list "cd [list $folder]"]
    set index 0
    foreach device $devices {
        lassign $device type w l
        incr index
        lappend lines "load check_$index -silent" "box values 0 0 0 0" \
            "magic::gencell sky130::sky130_fd_pr__${type}_01v8 device_$index w $w l $l nf 1 guard 0 topc 0 botc 0 min_allc 0" \
            "select top cell" "lassign \[box values\] x0 y0 x1 y1" \
            "puts \"FINGER $type $w $l \[expr {\[magic::i2u \[expr {\$x1 - \$x0}\]\] * \[magic::i2u \[expr {\$y1 - \$y0}\]\]}\]\""
    }
    lappend lines "quit -noprompt"
    set script [file join $folder check.tcl]
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle
    set rc [file join [squirl::spice::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc $script 2>@1]
    set found [regexp -all -inline -line {^FINGER (\S+) (\S+) (\S+) (\S+)$} $output]
    if {[llength $found] != 5 * [llength $devices]} {
        error "Magic drew [expr {[llength $found] / 5}] of [llength $devices] fingers:\n$output"
    }
    return [lmap {all type w l area} $found {list $type $w $l $area}]
}

# TABLE
test area-1.1 {the committed table reads, both devices at every width and length} -body {
    set table [table]
    list [llength [dict get $table lengths]] [llength [squirl::area::widths $table nfet]] \
        [llength [squirl::area::widths $table pfet]] [lindex [dict get $table lengths] 0] [lindex [dict get $table lengths] end]
} -result {25 16 16 0.15 20}

test area-1.2 {a table point is its entry, a length between points is interpolated} -body {
    set table [table]
    list [format %.4f [squirl::area::footprint $table pfet 0.42 10]] \
        [format %.4f [squirl::area::footprint $table pfet 0.42 10.5]] \
        [format %.4f [squirl::area::footprint $table nfet 0.73 9.2]]
} -result {11.3776 11.8976 9.6822}

test area-1.3 {a length just past the longest is an error} -body {
    squirl::area::footprint [table] pfet 0.42 20.01
} -returnCodes error -match glob -result {*L 20.01 um is outside the finger table (0.15 to 20 um)*}

test area-1.4 {a length just short of the shortest is an error} -body {
    squirl::area::footprint [table] nfet 0.42 0.14
} -returnCodes error -match glob -result {*L 0.14 um is outside the finger table*}

test area-1.5 {a width between the table's widths is an error} -body {
    squirl::area::footprint [table] pfet 0.43 10
} -returnCodes error -match glob -result {*W 0.43 um is not a pfet width of the finger table*}

test area-1.6 {a length that is not a number is an error} -body {
    squirl::area::footprint [table] pfet 0.42 long
} -returnCodes error -match glob -result {*pfet L long is not a size*}

test area-1.7 {a missing table is an error} -body {
    squirl::area::read_table [case_file no_such_table.tcl]
} -returnCodes error -match glob -result {*cannot read*}

test area-1.8 {a table that does not parse is an error} -body {
    squirl::area::read_table [case_file finger_area_unparsed.tcl]
} -returnCodes error -match glob -result {*does not parse*}

test area-1.9 {a row shorter than the lengths is an error} -body {
    squirl::area::read_table [case_file finger_area_short_row.tcl]
} -returnCodes error -match glob -result {*pfet row of W 0.42 * has 2 areas for 3 lengths*}

test area-1.10 {lengths out of order are an error} -body {
    squirl::area::read_table [case_file finger_area_falling.tcl]
} -returnCodes error -match glob -result {*lengths * do not rise: 2*}

test area-1.11 {a word in place of an area is an error} -body {
    squirl::area::read_table [case_file finger_area_text.tcl]
} -returnCodes error -match glob -result {*holds wide, not an area*}

test area-1.12 {a table without one device is an error} -body {
    squirl::area::read_table [case_file finger_area_no_pfet.tcl]
} -returnCodes error -match glob -result {*no finger_area(pfet)*}

# AGAINST THE KIT'S GENERATOR
# One finger between the table's lengths and one on a table point, drawn
# afresh. A missing Magic fails here.
test area-2.1 {fingers drawn by the kit's generator match the table} -body {
    set table [table]
    set result {}
    foreach finger [drawn_fingers {{pfet 0.42 3.35} {nfet 0.73 9} {pfet 2.44 1.2}}] {
        lassign $finger type w l drawn
        set listed [squirl::area::footprint $table $type $w $l]
        lappend result [expr {abs($listed / $drawn - 1.0) < 0.002}]
    }
    set result
} -result {1 1 1}

# MIRROR ROWS
test area-3.1 {each row counts its units and a dummy at each end} -body {
    set rows [squirl::area::group_rows [table] pmirror [dict get [committed_sizes] pmirror]]
    lassign [lindex $rows 0] cell fingers dummies finger area
    list [llength $rows] $cell $fingers $dummies [format %.1f $area]
} -result {1 bias_trim 253 2 3033.9}

test area-3.2 {the pull-ups draw one row in each cell} -body {
    lmap row [squirl::area::group_rows [table] pullup [dict get [committed_sizes] pullup]] {
        lrange $row 0 2
    }
} -result {{bias_trim 3 2} {osc_core 6 2}}

test area-3.3 {the mirror set adds every group's rows} -body {
    format %.1f [squirl::area::mirror_area [table] [committed_sizes]]
} -result 3380.4

# DESIGN ENTRIES
proc design_without {pattern replacement name} {
    regsub -line $pattern [read_file [file join $::repository design latch_osc.design.tcl]] $replacement text
    file mkdir [scratch_dir]
    set path [file join [scratch_dir] $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test area-4.1 {the project's design gives the bound and the ranges of L} -body {
    set design [squirl::size::read_design [file join $::repository design latch_osc.design.tcl]]
    list [dict get $design mirror_area_max] [dict get $design mirror_lengths pmirror]
} -result {750 {4 20}}

test area-4.2 {a design without the area bound is an error} -body {
    squirl::size::read_design [design_without {^set design\(mirror_area_max\) .*$} {} design_no_bound.tcl]
} -returnCodes error -match glob -result {*no design(mirror_area_max)*}

test area-4.3 {a range of L that falls is an error} -body {
    squirl::size::read_design [design_without {^set design\(mirror_lengths\) .*$} \
        {set design(mirror_lengths) {nmirror {2 20} pmirror {20 4} pullup {0.5 4}}} design_falling_range.tcl]
} -returnCodes error -match glob -result {*mirror_lengths) of pmirror * is not a rising pair*}

test area-4.4 {squirl area prints every row and the total against the bound} -body {
    set output [exec tclsh [file join $::repository squirl squirl.tcl] area 2>@1]
    list [regexp -all -line {^\| (nmirror|pmirror|pullup) } $output] \
        [regexp {mirror rows in all: 3380\.4 um2 against the bound of 750 um2} $output]
} -result {4 1}

cleanupTests
