source [file join [file dirname [info script]] common.tcl]

proc rc_case {} {
    return [read_file [case_file rc_extracted.spice]]
}

proc squirl_reduce {args} {
    exec tclsh [file join $::repository squirl squirl.tcl] reduce {*}$args 2>@1
}

# BOUNDS
# The net q is driven at two pieces. From q__a_1_1t0 its bound is
# 1 kOhm * 10 fF + 2 kOhm * 10 fF = 30 ps, from q__a_1_1t1 it is 20 ps.
# The 20 fF of q is charged through the 10 ohm pieces of VSS under the
# two fingers of its pull-down, 10 fF each.
test reduce-1.1 {a net takes the worst bound over its driven pieces, in either order of the devices} -body {
    set bounds [squirl::reduce::bounds [squirl::reduce::parse [rc_case] case]]
    set swapped [string map {X0 X9 X1 X0} [rc_case]]
    set lines [split $swapped \n]
    set swapped [join [lreplace $lines 2 3 [lindex $lines 3] [lindex $lines 2]] \n]
    set again [squirl::reduce::bounds [squirl::reduce::parse $swapped case]]
    list [format %.4g [expr {1e12 * [dict get $bounds q]}]] [format %.4g [expr {1e12 * [dict get $again q]}]] \
        [format %.4g [expr {1e12 * [dict get $bounds VSS]}]] [dict get $bounds CLK]
} -result {30 30 0.2 0.0}

test reduce-1.2 {a port is bounded from its own bare node only} -body {
    set text [string map {{.subckt div2 VDD VSS CK EN CLK} {.subckt div2 VDD VSS CK EN CLK q}} [rc_case]]
    set bounds [squirl::reduce::bounds [squirl::reduce::parse $text case]]
    format %.4g [expr {1e12 * [dict get $bounds q]}]
} -result 10

test reduce-1.3 {pieces that the net's resistors do not join are never collapsed} -body {
    set text [string map {{Rw1 q__a_1_1n1 q 1000} {}} [rc_case]]
    set text [string map {{Rw2 q__a_1_1t1 q 500} {}} $text]
    set bounds [squirl::reduce::bounds [squirl::reduce::parse $text case]]
    dict get $bounds q
} -result Inf

# BUDGET
test reduce-2.1 {a net that would overrun the budget keeps its resistors and pieces} -body {
    set result [squirl::reduce::reduce [rc_case] case budget 30.1e-12]
    set text [dict get $result text]
    list [dict get $result kept] [regexp -all -line {^Rw} $text] [regexp -line {^Cw0 q__a_1_1n1 VSS 1e-14$} $text] \
        [regexp -all -line {^X} $text] [regexp -line {^X0 VSS CK q__a_1_1t0 VSS } $text]
} -result {q 3 1 3 1}

test reduce-2.2 {a net within the budget is one node, and its fingers merge} -body {
    set result [squirl::reduce::reduce [rc_case] case budget 30.3e-12]
    set text [dict get $result text]
    list [dict get $result kept] [regexp -all -line {^Rw} $text] [regexp -line {^Cw0 q VSS 1e-14$} $text] \
        [regexp -all -line {^X} $text] [regexp -line {^X0 VSS CK q VSS \S+ .* w=0.42 l=0.15 mult=2 m=2$} $text] \
        [dict get $result resistors_dropped] [dict get $result devices_after]
} -result {{} 0 1 2 1 6 2}

test reduce-2.3 {without merging, every finger stays} -body {
    set result [squirl::reduce::reduce [rc_case] case budget 30.3e-12 merge 0]
    list [regexp -all -line {^X} [dict get $result text]] [dict get $result devices_after]
} -result {3 3}

test reduce-2.4 {a budget or ratio out of range is refused} -body {
    list [catch {squirl::reduce::reduce [rc_case] case budget -1e-12} one] \
        [catch {squirl::reduce::reduce [rc_case] case budget 25p} two] \
        [catch {squirl::reduce::reduce [rc_case] case ratio 1} three] \
        [string match {*budget must be*} $one] [string match {*budget must be*} $two] [string match {*ratio must be*} $three]
} -result {1 1 1 1 1 1}

# MESH RESISTORS
# Rw3 of 1 TOhm joins q__a_1_1t0 and q__a_1_1t1, which Rw0, Rw1 and Rw2
# also join with 2.5 kOhm, a ratio of 2.5e-9.
test reduce-2.5 {a mesh resistor goes just under its ratio and stays just over it} -body {
    set under [squirl::reduce::reduce [rc_case] case budget 0 ratio 2.6e-9]
    set over [squirl::reduce::reduce [rc_case] case budget 0 ratio 2.4e-9]
    list [regexp -line {^Rw3 } [dict get $under text]] [dict get $under mesh_dropped] \
        [regexp -line {^Rw3 } [dict get $over text]] [dict get $over mesh_dropped]
} -result {0 1 1 0}

test reduce-2.6 {the larger of two parallel resistors goes, in either order} -body {
    set text [string map {{Rw5 VSS__label1xt2 VSS 10} "Rw5 VSS__label1xt2 VSS 10\nRw6 VSS__label1xt2 VSS 1e6"} [rc_case]]
    set one [squirl::reduce::reduce $text case budget 0 ratio 1e-3]
    set text [string map {{Rw5 VSS__label1xt2 VSS 10} "Rw5 VSS__label1xt2 VSS 1e6\nRw6 VSS__label1xt2 VSS 10"} [rc_case]]
    set two [squirl::reduce::reduce $text case budget 0 ratio 1e-3]
    list [regexp -line {^Rw6 \S+ VSS 1e6$} [dict get $one text]] [regexp -line {^Rw5 \S+ VSS 10$} [dict get $one text]] \
        [regexp -line {^Rw5 \S+ VSS 1e6$} [dict get $two text]] [regexp -line {^Rw6 \S+ VSS 10$} [dict get $two text]]
} -result {0 1 0 1}

# CAPACITANCE
test reduce-3.1 {a capacitor within a collapsed net is dropped and counted} -body {
    set text [string map {{Cw2 CLK VSS 1e-15} "Cw2 CLK VSS 1e-15\nCw3 q__a_1_1n1 q 2e-15"} [rc_case]]
    set result [squirl::reduce::reduce $text case budget 1e-9]
    list [dict get $result capacitors_dropped] [regexp -line {^Cw3} [dict get $result text]] \
        [format %.4g [expr {1e15 * [dict get $result capacitance_kept]}]]
} -result {1 0 21}

test reduce-3.2 {a reduction that would keep less than half of the capacitance fails} -body {
    set text [string map {{Cw2 CLK VSS 1e-15} "Cw2 CLK VSS 1e-15\nCw3 q__a_1_1n1 q 3e-14"} [rc_case]]
    squirl::reduce::reduce $text case budget 1e-9
} -returnCodes error -match glob -result {*keeps 21 fF of 51 fF*under half}

# SUMMARY
proc summary_case {collapsed kept} {
    dict create cell div2 budget 25e-12 spent 3e-12 ratio 1e-3 bounds [dict create a 1e-12 b 2e-12 c 40e-12 d 30e-12] \
        array 8 arrays {} collapsed $collapsed kept $kept resistors 10 resistors_dropped 4 mesh_dropped 1 capacitors 3 capacitors_dropped 0 \
        capacitance 2e-14 capacitance_kept 2e-14 devices 3 devices_after 2
}

test reduce-4.1 {the summary names the greatest collapsed and the least kept bound, in either order} -body {
    set one [squirl::reduce::summary [summary_case {a b} {c d}]]
    set two [squirl::reduce::summary [summary_case {b a} {d c}]]
    list [expr {$one eq $two}] [regexp {collapsed within the budget: 2 \(greatest bound 2 ps, b\)} $one] \
        [regexp {kept with RC: 2 \(least bound 30 ps, d\)} $one]
} -result {1 1 1}

# MATCHED ARRAYS
# X0 and X1 are two fingers of one pull-down on the pieces of q and VSS.
test reduce-7.1 {an array of exactly the given fingers is collapsed and merged, one finger short is not} -body {
    set two [squirl::reduce::reduce [rc_case] case budget 0 array 2]
    set three [squirl::reduce::reduce [rc_case] case budget 0 array 3]
    list [dict get $two arrays] [expr {"q" in [dict get $two kept]}] [dict get $two devices_after] \
        [dict get $three arrays] [expr {"q" in [dict get $three kept]}] [dict get $three devices_after]
} -result {{CK VSS q} 0 2 {} 1 3}

test reduce-7.2 {a finger with drain and source swapped stays in its array, whichever finger it is} -body {
    set first [string map {{X0 q__a_1_1t0 CK VSS__label1xt1 VSS} {X0 VSS__label1xt1 CK q__a_1_1t0 VSS}} [rc_case]]
    set second [string map {{X1 q__a_1_1t1 CK VSS__label1xt2 VSS} {X1 VSS__label1xt2 CK q__a_1_1t1 VSS}} [rc_case]]
    list [dict get [squirl::reduce::reduce $first case budget 0 array 2] arrays] \
        [dict get [squirl::reduce::reduce $second case budget 0 array 2] arrays]
} -result {{CK VSS q} {CK VSS q}}

test reduce-7.3 {an array size that is no count of fingers is refused} -body {
    list [catch {squirl::reduce::reduce [rc_case] case array -1} one] \
        [catch {squirl::reduce::reduce [rc_case] case array 2.5} two] $two
} -result {1 1 {squirl reduce: the array size must be a count of fingers, not "2.5"}}

test reduce-7.4 {the summary names the array nets} -body {
    set text [squirl::reduce::summary [squirl::reduce::reduce [rc_case] case budget 0 array 2]]
    regexp -line {^  array nets collapsed \(groups of at least 2 fingers\): 3: CK VSS q$} $text
} -result 1

# BAD INPUT
test reduce-5.1 {a resistor joining two nets is refused} -body {
    squirl::reduce::parse [string map {{Rw5 VSS__label1xt2 VSS 10} {Rw5 VSS__label1xt2 q 10}} [rc_case]] case
} -returnCodes error -match glob -result {*Rw5 in case joins the nets VSS and q}

test reduce-5.2 {an unknown line is refused} -body {
    squirl::reduce::parse [string map {{Cw2 CLK VSS 1e-15} {L1 CLK VSS 1n}} [rc_case]] case
} -returnCodes error -match glob -result {*line 14 is not a device, resistor or capacitor*}

test reduce-5.3 {a garbled value or a cut line is refused} -body {
    set unit [catch {squirl::reduce::parse [string map {{Rw4 VSS__label1xt1 VSS 10} {Rw4 VSS__label1xt1 VSS 10k}} [rc_case]] case} one]
    set cut [catch {squirl::reduce::parse [string map {{Cw1 q VSS 1e-14} {Cw1 q VSS}} [rc_case]] case} two]
    set zero [catch {squirl::reduce::parse [string map {{Rw2 q__a_1_1t1 q 500} {Rw2 q__a_1_1t1 q 0}} [rc_case]] case} three]
    list $unit [string match {*line 10 is garbled*} $one] $cut [string match {*line 13 is garbled*} $two] \
        $zero [string match {*no resistance*} $three]
} -result {1 1 1 1 1 1}

test reduce-5.4 {a file that is no extraction, or is empty, is refused} -body {
    set other [catch {squirl::reduce::parse [read_file [case_file osc_core_part.spice]] part} one]
    set empty [catch {squirl::reduce::parse "\n" empty} two]
    list $other [string match {*not an extracted netlist*} $one] $empty [string match {*empty*} $two]
} -result {1 1 1 1}

# COMMAND
test reduce-6.1 {squirl reduce writes the netlist and its summary, and fails on a missing file} -body {
    file mkdir [scratch_dir]
    set out [file join [scratch_dir] reduced.spice]
    file delete $out
    set summary [squirl_reduce --budget 30.3e-12 [case_file rc_extracted.spice] $out]
    set written [regexp -all -line {^X} [read_file $out]]
    set missing [catch {squirl_reduce [case_file no_such_extraction.spice] $out} message]
    list $written [regexp {devices: 3 before, 2 after} $summary] [regexp {resistors dropped: 6 of 6} $summary] \
        $missing [string match {*cannot read*} $message]
} -result {2 1 1 1 1}

test reduce-6.2 {squirl reduce splices as the extraction it came from} -body {
    file mkdir [scratch_dir]
    set reduced [file join [scratch_dir] reduced_div2.spice]
    set out [file join [scratch_dir] spliced_reduced.spice]
    squirl_reduce --no-merge --budget 1e-9 [case_file rc_extracted.spice] $reduced
    set text "[read_file [case_file osc_core_part.spice]]\n.subckt div2 VDD VSS CK EN CLK\n.ends\n"
    set spliced [squirl::layout::splice $text [list $reduced]]
    list [regexp -line {^X1 q CK VSS VSS } $spliced] [regexp -all -line {^\.subckt div2 } $spliced]
} -result {1 1}

# AGREEMENT WITH MAGIC'S NETLIST
proc supply_case {idd_0 idd_31} {
    return [dict create idd_0 $idd_0 idd_31 $idd_31]
}

test reduce-8.1 {a supply current just past 0.1% of Magic's fails, above and below, and just inside passes} -body {
    set magic [supply_case 20e-6 21e-6]
    lmap scale {1.00099 1.00101 0.99901 0.99899} {
        lindex [squirl::reduce::agreement $magic [supply_case [expr {20e-6 * $scale}] [expr {21e-6 * $scale}]] {0 31}] 0
    }
} -result {1 0 1 0}

test reduce-8.2 {a trim span just past 1% of Magic's fails with every current inside its limit} -body {
    set magic [supply_case 20e-6 21e-6]
    set inside [squirl::reduce::agreement $magic [supply_case 20e-6 21.0099e-6] {0 31}]
    set past [squirl::reduce::agreement $magic [supply_case 20e-6 21.0101e-6] {0 31}]
    set short [squirl::reduce::agreement $magic [supply_case 20e-6 20.9899e-6] {0 31}]
    list [lindex $inside 0] [lindex $past 0] [lindex $short 0] \
        [format %.4f [expr {100 * [lindex $past 1 2 3]}]] [format %.4f [expr {100 * [lindex $past 1 1 3]}]]
} -result {1 0 0 1.0100 0.0481}

test reduce-8.3 {a missing, garbled or zero figure fails the comparison} -body {
    set magic [supply_case 20e-6 21e-6]
    set missing [catch {squirl::reduce::agreement $magic [dict create idd_0 20e-6] {0 31}} one]
    set lost [catch {squirl::reduce::agreement [dict create idd_31 21e-6] $magic {0 31}} two]
    set garbled [catch {squirl::reduce::agreement $magic [supply_case 20e-6 nan21] {0 31}} three]
    set nan [catch {squirl::reduce::agreement $magic [supply_case 20e-6 NaN] {0 31}}]
    set flat [catch {squirl::reduce::agreement [supply_case 20e-6 20e-6] $magic {0 31}} four]
    set file [catch {squirl::reduce::compare [case_file no_such_magic.spice] [case_file rc_extracted.spice]} five]
    list $missing [string match {*code 31 from the reduced*} $one] $lost [string match {*code 0 from the magic*} $two] \
        $garbled $nan $flat [string match {*span_0_31 of Magic's netlist is zero*} $four] $file [string match {*cannot read*} $five]
} -result {1 1 1 1 1 1 1 1 1 1}

# The signed-off netlist against Magic's own RC netlist of the built
# layout, which signoff's pex writes only with the reduced one taken away.
# A copy of Squirl with the fingers merged into one wide device must miss
# at fs.
test reduce-9.1 {the reduced netlist agrees with Magic's at tt and fs, a summed-width merge misses at fs} -body {
    set folder [file join [scratch_dir] magic_pex]
    file delete -force $folder
    exec signoff run [file join $::repository signoff latch_osc.toml] --only pex -D reduced= --out $folder 2>@1
    set magic [file join $folder netlists latch_osc.spice]
    set header [string match {*extracted by Magic*} [lindex [split [read_file $magic] \n] 0]]
    lassign [squirl::reduce::compare $magic [file join $::repository build reduced latch_osc.spice]] signed table

    set copy [file join [scratch_dir] summed_width]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::repository squirl] [file join $copy squirl]
    exec patch -p1 -s -d $copy -i [file join $::repository tests faults summed_width_merge.patch]
    set widened [file join $copy reduced.spice]
    exec tclsh [file join $copy squirl squirl.tcl] reduce $magic $widened
    set fs [lindex [squirl::reduce::compare $magic $widened corners fs] 0]
    list $header $signed $fs
} -result {1 1 0}

cleanupTests
