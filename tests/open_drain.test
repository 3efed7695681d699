source [file join [file dirname [info script]] common.tcl]

# OPENED MIRROR DRAIN
# signoff catches the opened drain of the charging mirror in LVS. It can't
# run the clock on that layout, because it refuses a reduced netlist that
# does not match the schematic, so this test stands in for the second
# fault entry. It builds the patched block in a copy of the project, takes
# Magic's RC netlist from signoff's pex, reduces it as make reduced does,
# and runs the fixed-code bench at tt on it and on the clean block.

proc copy_project {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach path {Makefile cace design layout signoff squirl xschem tests/faults} {
        file mkdir [file dirname [file join $folder $path]]
        file copy [file join $::repository $path] [file join $folder $path]
    }
    file mkdir [file join $folder build]
    foreach path {build/netlist build/layout} {
        if {![file isdirectory [file join $::repository $path]]} {
            error "$path is not built: run make netlist layout first"
        }
        file copy [file join $::repository $path] [file join $folder $path]
    }
    # The copies are newer than their sources, so make redraws only what
    # the patch touches.
    set now [clock seconds]
    foreach path [concat [glob -directory [file join $folder build netlist] *] \
            [glob -directory [file join $folder build layout] *]] {
        file mtime $path $now
    }
}

proc fixed_code_deck {netlist} {
    set deck [read_file [file join $::repository build netlist tb_fixed.spice]]
    return [squirl::layout::splice $deck [list $netlist]]
}

proc fixed_frequency {netlist} {
    set config [file join $::repository signoff latch_osc.toml]
    set figures [squirl::spice::run [fixed_code_deck $netlist] -expect {freq_mhz} \
        -may_fail [squirl::spice::bench_may_fail $config fixed]]
    return [dict get $figures freq_mhz]
}

test open-drain-1.1 {the block with the mirror drain opened in layout does not oscillate, the clean one does} -body {
    set folder [file join [scratch_dir] open_drain]
    copy_project $folder
    exec patch -p1 -s -d $folder -i [file join $::repository tests faults open_mirror_drain.patch]
    exec make -C $folder layout reduced 2>@1
    set opened [fixed_frequency [file join $folder build reduced latch_osc.spice]]
    set clean [fixed_frequency [file join $::repository build reduced latch_osc.spice]]
    list [expr {$opened == 0}] [expr {abs($clean - 10.0) < 0.5}]
} -result {1 1}

test open-drain-1.2 {a missing built layout fails the copy} -body {
    set saved $::repository
    set ::repository [file join [scratch_dir] no_project]
    file mkdir $::repository
    catch {copy_project [file join [scratch_dir] open_drain_missing]} message
    set ::repository $saved
    set message
} -match glob -result {*no such file*}

cleanupTests
