source [file join [file dirname [info script]] common.tcl]

proc view_case {name} {
    return [case_file [file join views $name]]
}

# Problems of a case symbol and LEF against the case netlist.
proc problems {symbol {lef good.lef}} {
    return [squirl::views::check [view_case $symbol] [view_case latch_osc.spice] [view_case $lef] latch_osc]
}

proc squirl_views {args} {
    exec tclsh [file join $::repository squirl squirl.tcl] views {*}$args 2>@1
}

# BLOCK VIEWS
test views-1.1 {the block symbol, its netlist and the committed LEF agree} -body {
    squirl_views [file join $::repository xschem latch_osc.sym] \
        [file join $::repository build netlist latch_osc.spice] [file join $::repository views latch_osc.lef]
} -match glob -result {views check: pass, 10 pins of latch_osc agree in *}

# CASES
test views-2.1 {the case symbol agrees with the case netlist and LEF} -body {
    problems good.sym
} -result {}

test views-2.2 {continuation lines of the .subckt are read, and another cell is not taken} -body {
    list [join [squirl::views::subckt_ports [view_case latch_osc.spice] latch_osc]] \
        [join [squirl::views::subckt_ports [view_case latch_osc.spice] latch_osc_part]]
} -result {{VDD VSS IREF EN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CLK} {VDD VSS CLK}}

test views-2.3 {a bus is expanded in its own order, falling or rising} -body {
    list [join [squirl::views::expand {TRIM[4:0]} test]] [join [squirl::views::expand {TRIM[0:4]} test]] \
        [join [squirl::views::expand {TRIM[2]} test]] [join [squirl::views::expand CLK test]]
} -result {{TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]} {TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4]} {TRIM[2]} CLK}

test views-2.4 {a symbol without CLK fails} -body {
    problems no_clk.sym
} -result {{symbol lacks CLK of the netlist} {LEF has PIN CLK, which the symbol lacks}}

test views-2.5 {a symbol with one pin more fails} -body {
    problems extra_pin.sym
} -result {{symbol has READY, which the netlist lacks} {LEF lacks PIN READY}}

test views-2.6 {CLK drawn as an input fails} -body {
    problems clk_in.sym
} -result {{PIN CLK is OUTPUT in the LEF, in in the symbol}}

test views-2.7 {a trim bus one bit wider or narrower fails} -body {
    list [problems trim_wide.sym] [problems trim_narrow.sym]
} -result {{{symbol has TRIM[5], which the netlist lacks} {LEF lacks PIN TRIM[5]}} {{symbol lacks TRIM[4] of the netlist} {LEF has PIN TRIM[4], which the symbol lacks}}}

test views-2.8 {the same pins in another order fail, whichever two are swapped} -body {
    list [llength [problems swapped.sym]] [llength [problems trim_rising.sym]] \
        [string match {symbol pin order*} [lindex [problems swapped.sym] 0]]
} -result {1 1 1}

test views-2.9 {a LEF without TRIM[0] or with a pin more fails} -body {
    list [problems good.sym no_trim0.lef] [problems good.sym extra_pin.lef]
} -result {{{LEF lacks PIN TRIM[0]}} {{LEF has PIN READY, which the symbol lacks}}}

test views-2.10 {a LEF with CLK as an input, or a pin twice, fails} -body {
    list [problems good.sym clk_input.lef] [problems good.sym twice.lef]
} -result {{{PIN CLK is INPUT in the LEF, out in the symbol}} {{LEF has PIN EN twice}}}

# GARBLED AND MISSING FILES
test views-3.1 {a pin box without a name fails} -body {
    problems no_name.sym
} -returnCodes error -match glob -result {*no_name.sym:*: pin box has no name}

test views-3.2 {a direction that xschem does not use fails} -body {
    problems bad_dir.sym
} -returnCodes error -match glob -result {*pin EN has dir "input", not in, out or inout}

test views-3.3 {a file without the xschem header, or a symbol without pins, fails} -body {
    list [catch {problems no_header.sym} first] $first [catch {problems no_pins.sym} second] $second
} -match glob -result {1 {*no_header.sym: not an xschem file} 1 {*no_pins.sym: the symbol has no pins}}

test views-3.4 {a LEF that ends inside a pin fails} -body {
    problems good.sym truncated.lef
} -returnCodes error -match glob -result {*truncated.lef: macro latch_osc has no END}

test views-3.5 {a LEF of another macro, or a pin without a direction, fails} -body {
    list [catch {problems good.sym other_macro.lef} first] $first \
        [catch {problems good.sym no_direction.lef} second] $second
} -match glob -result {1 {*other_macro.lef: no MACRO latch_osc} 1 {*no_direction.lef:*: PIN CLK has no DIRECTION}}

test views-3.6 {a bus with a bad range fails} -body {
    squirl::views::expand {TRIM[4:x]} test
} -returnCodes error -result {test: pin name "TRIM[4:x]" is neither a name, a bit nor a bus}

test views-3.7 {missing files fail, and so does a netlist without the cell} -body {
    list [catch {problems no_such.sym} first] $first \
        [catch {squirl::views::subckt_ports [view_case latch_osc.spice] div2} second] $second
} -match glob -result {1 {squirl views: cannot read *no_such.sym} 1 {*latch_osc.spice: no .subckt div2}}

test views-3.8 {the command fails on a mismatch and says why} -body {
    squirl_views [view_case clk_in.sym] [view_case latch_osc.spice] [view_case good.lef]
} -returnCodes error -result {views: PIN CLK is OUTPUT in the LEF, in in the symbol
views check: FAIL
child process exited abnormally}

cleanupTests
