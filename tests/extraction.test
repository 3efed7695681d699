source [file join [file dirname [info script]] common.tcl]

proc extracted_case {} {
    return [read_file [case_file osc_core_extracted.spice]]
}

# SPLICING
test layout-1.1 {the extracted osc_core takes the place of the schematic one, and only that one} -body {
    set text [squirl::layout::replace_subckt [read_file [case_file osc_core_part.spice]] osc_core [extracted_case]]
    list [regexp -line {^C0 AN VSS 12.5f$} $text] [regexp -line {^XM4 } $text] \
        [regexp -line {^XMC0 CS PC VDD VDD } $text] [regexp -all -line {^\.subckt } $text]
} -result {1 0 1 2}

test layout-1.2 {a netlist without osc_core is an error} -body {
    squirl::layout::replace_subckt ".subckt other A B\nR1 A B 1k\n.ends" osc_core [extracted_case]
} -returnCodes error -match glob -result {*has no .subckt osc_core*}

test layout-1.3 {an extraction with other ports is an error} -body {
    regsub -line {^(\.subckt osc_core .*) AN BN$} [extracted_case] {\1 BN AN} swapped
    squirl::layout::replace_subckt [read_file [case_file osc_core_part.spice]] osc_core $swapped
} -returnCodes error -match glob -result {*has the ports*}

test layout-1.4 {a subcircuit without .ends is not found} -body {
    squirl::layout::replace_subckt ".subckt osc_core A B\nR1 A B 1k\n" osc_core [extracted_case]
} -returnCodes error -match glob -result {*has no .subckt osc_core*}

test layout-1.5 {a file that is no extraction of osc_core is refused} -body {
    squirl::layout::check_extracted [read_file [case_file osc_core_part.spice]] part
} -returnCodes error -match glob -result {*not an extraction of osc_core*}

test layout-1.6 {an extraction holding two subcircuits is refused} -body {
    squirl::layout::check_extracted "[extracted_case]\n.subckt more A\n.ends" twice
} -returnCodes error -match glob -result {*exactly one .subckt osc_core*}

test layout-1.7 {squirl splice writes the block with the extracted core, and fails on a missing file} -body {
    file mkdir [scratch_dir]
    set out [file join [scratch_dir] spliced.spice]
    file delete $out
    exec tclsh [file join $::repository squirl squirl.tcl] splice [case_file osc_core_part.spice] \
        [case_file osc_core_extracted.spice] $out
    set good [regexp -line {^C1 B VSS 8.4f$} [read_file $out]]
    set missing [catch {exec tclsh [file join $::repository squirl squirl.tcl] splice \
        [case_file osc_core_part.spice] [case_file no_such_core.spice] $out} message]
    list $good $missing [string match {*cannot read*} $message]
} -result {1 1 1}

test layout-1.9 {squirl splice takes several extracted cells, each once} -body {
    file mkdir [scratch_dir]
    set out [file join [scratch_dir] spliced_two.spice]
    set squirl [file join $::repository squirl squirl.tcl]
    exec tclsh $squirl splice [case_file osc_core_part.spice] [case_file osc_core_extracted.spice] \
        [case_file bias_trim_extracted.spice] $out
    set text [read_file $out]
    set both [expr {[regexp -line {^C1 B VSS 8.4f$} $text] && [regexp -line {^C0 CS VSS 3.3f$} $text]}]
    set twice [catch {exec tclsh $squirl splice [case_file osc_core_part.spice] \
        [case_file bias_trim_extracted.spice] [case_file bias_trim_extracted.spice] $out} message]
    set other [catch {exec tclsh $squirl splice [case_file osc_core_part.spice] \
        [case_file osc_core_part.spice] $out} message2]
    list $both $twice [string match {*extracted twice*} $message] $other \
        [string match {*not an extracted netlist*} $message2]
} -result {1 1 1 1 1}

test layout-1.10 {parallel fingers merge in either orientation, each at its own width with the mean diffusion} -body {
    set merged [squirl::layout::merge_parallel [read_file [case_file fingers_extracted.spice]]]
    regexp -all -inline -line {^X.*$} $merged
} -result {{X0 CS pc VDD VDD sky130_fd_pr__pfet_01v8 ad=0.09135 as=0.0609 pd=1.065 ps=0.71 w=0.42 l=10.5 mult=2 m=2} {X2 CS pc VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 w=0.42 l=4} {X3 VDD pc pc VDD sky130_fd_pr__pfet_01v8 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 w=0.42 l=10.5}}

test layout-1.11 {a finger without W or with a parameter that the merge does not know is refused} -body {
    set text [read_file [case_file fingers_extracted.spice]]
    set no_width [catch {squirl::layout::merge_parallel [string map {" w=0.42 l=4" " l=4"} $text]} one]
    set fingers [catch {squirl::layout::merge_parallel [string map {" l=4" " l=4 nf=2"} $text]} two]
    set cut [catch {squirl::layout::merge_parallel "X9 CS pc VDD\n"} three]
    list $no_width [string match {*X2 has no w*} $one] $fingers [string match {*parameter nf=2*} $two] \
        $cut [string match {*can't merge the line*} $three]
} -result {1 1 1 1 1 1}

test layout-1.12 {squirl splice merges only the cells it is told to, and fails on one it is not given} -body {
    file mkdir [scratch_dir]
    set out [file join [scratch_dir] spliced_merged.spice]
    set squirl [file join $::repository squirl squirl.tcl]
    exec tclsh $squirl splice --merge bias_trim [case_file osc_core_part.spice] \
        [case_file fingers_extracted.spice] $out
    set text [read_file $out]
    set merged [regexp -line {^X0 CS pc VDD VDD \S+ .* w=0.42 l=10.5 mult=2 m=2$} $text]
    set missing [catch {exec tclsh $squirl splice --merge div2 [case_file osc_core_part.spice] \
        [case_file fingers_extracted.spice] $out} message]
    list $merged [regexp -line {^C0 CS pc 2.1f$} $text] $missing [string match {*no extraction of it*} $message]
} -result {1 1 1 1}

test layout-1.8 {the schematic view is the netlist as it is, and an unknown view is an error} -body {
    set text [read_file [case_file osc_core_part.spice]]
    list [expr {[squirl::layout::view_text $text {} schematic] eq $text}] \
        [catch {squirl::layout::view_text $text {} drawn} message] [string match {*no view drawn*} $message]
} -result {1 1 1}

# RESIZING ONE CELL
test layout-2.1 {osc_core alone is resized without the instances of other cells} -body {
    set text [read_file [case_file osc_core_part.spice]]
    set core [string range $text 0 [expr {[string first .ends $text] + 4}]]
    set sized [squirl::schematic::resize_netlist $core [squirl::schematic::read_sizes [case_file sizes_good.tcl]] {osc_core}]
    regexp {XM4 B AN VSS VSS \S+ L=1 W=1.15 nf=2 } $sized
} -result 1

test layout-2.2 {the whole netlist still needs every sized instance} -body {
    set text [read_file [case_file osc_core_part.spice]]
    set core [string range $text 0 [expr {[string first .ends $text] + 4}]]
    squirl::schematic::resize_netlist $core [squirl::schematic::read_sizes [case_file sizes_good.tcl]]
} -returnCodes error -match glob -result {*of bias_trim not found*}

# LAYOUT AND EXTRACTION
test layout-3.1 {a missing tool is an error} -body {
    file mkdir [scratch_dir]
    squirl::layout::run [scratch_dir] missing.log no_such_layout_tool
} -returnCodes error -match glob -result {*no_such_layout_tool not found*}

test layout-3.2 {the layout at the committed sizes is drawn and extracted with its wiring} -body {
    set sizes [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
    set text [squirl::layout::extracted $sizes]
    set wiring 0.0
    foreach {line one two value} [regexp -all -line -inline {^C\S* (\S+) (\S+) ([0-9.eE+-]+)$} $text] {
        if {"AN" in [list $one $two]} {
            set wiring [expr {$wiring + 1e15 * $value}]
        }
    }
    set devices [regexp -all -line {^X\S+ .* sky130_fd_pr__[np]fet_01v8 } $text]
    list [expr {$wiring > 5.0 && $wiring < 50.0}] [expr {$devices > 30}]
} -result {1 1}

test layout-3.3 {sizes that the generator cannot draw fail the layout} -body {
    set sizes [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
    dict set sizes capacitor w 9.5
    squirl::layout::extracted $sizes
} -returnCodes error -match glob -result {*magic failed*capacitor w = 9.5*}

# BIAS_TRIM LAYOUT
# The generator in a folder of its own on the given sizes, then the
# schematic resized the same way beside it. Returns the folder.
proc bias_trim_build {name sizes} {
    set folder [file join [scratch_dir] $name]
    file delete -force $folder
    foreach part {design build/netlist signoff} {
        file mkdir [file join $folder $part]
    }
    squirl::schematic::write_sizes [file join $folder design latch_osc.sizes.tcl] $sizes
    set rcfile [file join [squirl::spice::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    squirl::layout::run $folder magic.log magic -dnull -noconsole -rcfile $rcfile \
        [file join $::repository layout bias_trim.tcl]
    set schematic [squirl::file_text [file join $::repository build netlist bias_trim.spice] "run make netlist"]
    set handle [open [file join $folder build netlist bias_trim.spice] w]
    puts $handle [squirl::schematic::resize_netlist $schematic $sizes {bias_trim}]
    close $handle
    set handle [open [file join $folder signoff extract.toml] w]
    puts $handle [join [list {kind = "analog"} {kit = "sky130"} {[library]} {cells = ["bias_trim"]} \
        {schematic = "build/netlist/{cell}.spice"} {layout = "build/layout/{cell}.gds"}] \n]
    close $handle
    return $folder
}

proc committed_sizes {} {
    return [squirl::schematic::read_sizes [file join $::repository design latch_osc.sizes.tcl]]
}

test layout-4.1 {bias_trim draws the dummies that squirl apply writes and matches its schematic, at two sizings, where a short gate sends its CS islands right} -body {
    set fewer [committed_sizes]
    dict set fewer pmirror {w 0.5 l 3 units {MPC 41 MC0 97 ML0 1 ML1 2 ML2 4 ML3 8 ML4 16}}
    dict set fewer nmirror {w 1 l 5 units {MNR 3 MN1 9 MN2 5}}
    set result {}
    foreach name {committed fewer} sizes [list [committed_sizes] $fewer] {
        set folder [bias_trim_build bias_trim_$name $sizes]
        set log [read_file [file join $folder magic.log]]
        set counts [squirl::schematic::dummy_counts $sizes]
        lappend result [regexp "PMOS array: \[^\n\]*, [dict get $counts MDP] dummies" $log] \
            [regexp "NMOS array: \[^\n\]*, [dict get $counts MDN] dummies" $log] \
            [regexp {Magic DRC count: 0\n} $log] [regexp {PMOS gate \d+ has no room for CS} $log]
        squirl::layout::run $folder extract.log signoff extract signoff/extract.toml bias_trim
        lappend result [file exists [file join $folder build extracted bias_trim.spice]]
    }
    set result
} -result {1 1 1 0 1 1 1 1 1 1}

test layout-4.2 {bias_trim fails plainly on gates just too short and on legs past the base device} -body {
    set short [committed_sizes]
    dict set short pmirror l 2.99
    set crowded [committed_sizes]
    dict set crowded pmirror units MC0 30
    list [catch {bias_trim_build bias_trim_short $short} one] \
        [string match {*magic failed*pmirror l = 2.99 is outside 3 to 20*} $one] \
        [catch {bias_trim_build bias_trim_crowded $crowded} two] \
        [string match {*magic failed*no array plan*MC0 has fewer units*} $two]
} -result {1 1 1 1}

test layout-4.3 {bias_trim fails plainly on a sizes file that does not parse} -body {
    set folder [file join [scratch_dir] bias_trim_garbled]
    file delete -force $folder
    file mkdir [file join $folder design]
    file copy [case_file sizes_garbled.tcl] [file join $folder design latch_osc.sizes.tcl]
    set rcfile [file join [squirl::spice::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    squirl::layout::run $folder magic.log magic -dnull -noconsole -rcfile $rcfile \
        [file join $::repository layout bias_trim.tcl]
} -returnCodes error -match glob -result {*magic failed*bias_trim: can't read*}

test layout-4.4 {the CS hold fits beside a single NMOS row just too low for it, which raises the well edge} -body {
    set result {}
    set heights {}
    foreach name {thin wide} w {1.06 1.07} {
        set sizes [committed_sizes]
        dict set sizes nmirror [list w $w l 5 units {MNR 1 MN1 2 MN2 1}]
        set folder [bias_trim_build bias_trim_$name $sizes]
        set log [read_file [file join $folder magic.log]]
        regexp {Cell bounding box \S+ x (\S+) um} $log -> height
        lappend result [regexp {NMOS array: 1 rows} $log] [regexp {Magic DRC count: 0\n} $log]
        squirl::layout::run $folder extract.log signoff extract signoff/extract.toml bias_trim
        lappend result [file exists [file join $folder build extracted bias_trim.spice]]
        lappend heights $height
    }
    lappend result [expr {abs([lindex $heights 1] - [lindex $heights 0] - 0.005) < 1e-6}]
} -result {1 1 1 1 1 1 1}

cleanupTests
