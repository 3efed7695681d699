namespace eval ::squirl::sweep {
    variable step_ns 0.1
    variable cs_levels {0.8 0.9 1.0}    ;# CS voltages of the charging current sweep
}

# DECK PIECES
proc ::squirl::sweep::models {corner} {
    set library [file join [::squirl::spice::pdk_root] sky130A libs.tech combined sky130.lib.spice]
    return ".lib $library $corner"
}

proc ::squirl::sweep::netlist_text {} {
    return [::squirl::file_text [file join $::squirl::root build netlist latch_osc.spice] \
        "squirl sweep (run make netlist)"]
}

# The sized block in one of two views: the schematic, or the schematic with
# osc_core replaced by the extraction of its layout drawn at the same sizes.
# bias_trim and div2 stay schematic in both. div2 meets the core only at
# ABUF, through the gate of its input inverter, and bias_trim is drawn from
# the sizes after they are chosen.
proc ::squirl::sweep::block_netlist {sizes view} {
    return [::squirl::layout::view_text [::squirl::schematic::resize_netlist [netlist_text] $sizes] $sizes $view]
}

# Trim pins as DC sources that alter can set.
proc ::squirl::sweep::trim_sources {code vdd} {
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "VT$bit T$bit 0 DC [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    return $lines
}

proc ::squirl::sweep::alter_code {code vdd} {
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "alter vt$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    return $lines
}

proc ::squirl::sweep::temperature {value} {
    return "option temp=$value"
}

# The device line of one instance of a cell in the netlist, renamed and
# reconnected, so that a sweep uses exactly the schematic's device.
proc ::squirl::sweep::device_line {text cell instance name nodes} {
    set inside 0
    set collected {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> current]} {
            set inside [expr {$current eq $cell}]
            continue
        }
        if {!$inside} continue
        if {[regexp {^\.ends} $line]} break
        if {$collected ne {}} {
            if {[string match +* $line]} {
                append collected " [string range $line 1 end]"
                continue
            }
            break
        }
        if {[lindex $line 0] eq "X$instance"} {
            set collected $line
        }
    }
    if {$collected eq {}} {
        error "squirl sweep: instance $instance of $cell not found in the netlist"
    }
    set words [lrange [regexp -all -inline {\S+} $collected] 5 end]
    return [join [concat [list $name] $nodes $words] " "]
}

# A source in series with the gate of each wanted device: wanted maps
# cell/instance to the source's element name, its new gate node and the
# rest of its line. The source sits between the new node and the old gate
# node. Every wanted device must be found once.
proc ::squirl::sweep::gate_sources {text wanted what} {
    set cell ""
    set out {}
    set done {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> instance drain gate rest]
                && [dict exists $wanted $cell/$instance]} {
            if {"$cell/$instance" in $done} {
                error "$what: $instance of $cell found twice"
            }
            lassign [dict get $wanted $cell/$instance] element node value
            lappend out "$element $node $gate $value"
            set line "X$instance $drain $node $rest"
            lappend done $cell/$instance
        }
        lappend out $line
    }
    if {[llength $done] != [dict size $wanted]} {
        error "$what: [llength $done] of [dict size $wanted] gate sources placed"
    }
    return [join $out \n]
}

proc ::squirl::sweep::comparator_line {name nodes entry} {
    return [format "%s %s sky130_fd_pr__nfet_01v8 L=%s W=%s nf=%s mult=1 m=1" $name $nodes \
        [dict get $entry l] [dict get $entry w] [dict get $entry nf]]
}

# TRIP VOLTAGE
# The comparison device against a copy of its latch pull-up, biased from
# the real reference chain. The trip voltage is the gate voltage at which the
# pull-up and the comparison device hold B at half the supply. One deck
# takes every candidate size at every temperature.
proc ::squirl::sweep::trip {sizes candidates temps args} {
    array set option {-corner tt -vdd 1.8 -iref 2e-6}
    array set option $args
    set text [::squirl::schematic::resize_netlist [netlist_text] $sizes]
    set lines [list "squirl trip voltage sweep" [models $option(-corner)] $text]
    lappend lines "XB VDD 0 IREF PBIAS CS T4 T3 T2 T1 T0 bias_trim" \
        "VSUPPLY VDD 0 DC $option(-vdd)" "IREF VDD IREF DC $option(-iref)" "VCS CS 0 DC 0.9" \
        "VAN AN 0 DC 0"
    lappend lines {*}[trim_sources 0 $option(-vdd)]
    set index 0
    foreach entry $candidates {
        lappend lines [device_line $text osc_core MPB XPULL$index "B$index PBIAS VDD VDD"]
        lappend lines [comparator_line XCMP$index "B$index AN 0 0" $entry]
        incr index
    }
    lappend lines .control
    set expect {}
    set half [expr {$option(-vdd) / 2.0}]
    foreach temp $temps tindex [range [llength $temps]] {
        lappend lines [temperature $temp] "dc VAN 0 1.4 0.002"
        for {set k 0} {$k < [llength $candidates]} {incr k} {
            lappend lines "meas dc vtrip_${tindex}_$k find v(an) when v(b$k)=$half fall=1"
            lappend expect vtrip_${tindex}_$k
        }
    }
    lappend lines .endc .end
    return [dict create deck [join $lines \n] expect $expect]
}

proc ::squirl::sweep::range {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {lappend values $k}
    return $values
}

# CHARGING CURRENT AND STATIC CURRENT
# The charging source alone, with CS held at three voltages, at every code,
# and the whole block with EN low, whose supply current is the static part of
# the supply current at that code.
proc ::squirl::sweep::currents {sizes temps args} {
    variable cs_levels
    array set option [list -corner tt -vdd 1.8 -iref 2e-6 -levels $cs_levels]
    array set option $args
    set text [::squirl::schematic::resize_netlist [netlist_text] $sizes]
    set lines [list "squirl current sweep" [models $option(-corner)] $text]
    lappend lines "XB VDD 0 IREFB PBIASB CS T4 T3 T2 T1 T0 bias_trim" \
        "XDUT VDDQ 0 IREFQ 0 T4 T3 T2 T1 T0 CLK latch_osc" \
        "VSUPPLY VDD 0 DC $option(-vdd)" "VQUIET VDDQ 0 DC $option(-vdd)" \
        "IREFB VDD IREFB DC $option(-iref)" "IREFQ VDDQ IREFQ DC $option(-iref)" \
        "VCS CS 0 DC 0.9" "CLOAD CLK 0 50f"
    lappend lines {*}[trim_sources 0 $option(-vdd)]
    lappend lines .control
    set expect {}
    foreach temp $temps tindex [range [llength $temps]] {
        lappend lines [temperature $temp]
        for {set code 0} {$code < 32} {incr code} {
            lappend lines {*}[alter_code $code $option(-vdd)]
            foreach level $option(-levels) lindex [range [llength $option(-levels)]] {
                lappend lines "alter vcs dc = $level" "op" \
                    "let ic_${tindex}_${code}_$lindex = i(vcs)" \
                    "print ic_${tindex}_${code}_$lindex"
                lappend expect ic_${tindex}_${code}_$lindex
            }
            lappend lines "let iq_${tindex}_$code = -i(vquiet)" "print iq_${tindex}_$code"
            lappend expect iq_${tindex}_$code
        }
    }
    lappend lines .endc .end
    return [dict create deck [join $lines \n] expect $expect]
}

# TIMING NODE CHARGE
# The first ramp of AN after EN rises, with the real charging source,
# steering switch, discharge switch, comparison device and capacitors, in
# the given view. The times at which AN passes each level, with the
# charging current at the mean CS voltage, give the charge that the source
# has delivered to the node. The charging source's own drain node is counted
# because the time, not the current into AN, is measured.
proc ::squirl::sweep::charge {sizes temps code view args} {
    variable step_ns
    array set option {-corner tt -vdd 1.8 -iref 2e-6 -levels {}}
    array set option $args
    if {$option(-levels) eq {}} {
        for {set k 1} {$k <= 24} {incr k} {lappend option(-levels) [expr {0.05 * $k}]}
    }
    set text [block_netlist $sizes $view]
    set lines [list "squirl timing node charge sweep" [models $option(-corner)] $text]
    lappend lines "XB VDD 0 IREF PBIAS CSB T4 T3 T2 T1 T0 bias_trim" \
        "XC VDD 0 PBIAS EN CS ABUF AB A B AN BN osc_core" \
        "VMEAS CSB CS DC 0" \
        "VSUPPLY VDD 0 DC $option(-vdd)" "IREF VDD IREF DC $option(-iref)" \
        "VEN EN 0 PWL(0 0 10n 0 10.1n $option(-vdd))"
    lappend lines {*}[trim_sources $code $option(-vdd)]
    lappend lines .control
    set expect {}
    set may_fail {}
    set half [expr {$option(-vdd) / 2.0}]
    foreach temp $temps tindex [range [llength $temps]] {
        lappend lines [temperature $temp] "tran ${step_ns}n 300n"
        lappend lines "meas tran start_$tindex when v(xc.da)=$half fall=1"
        lappend lines "meas tran flip_$tindex when v(b)=$half fall=1"
        lappend lines "meas tran vcs_$tindex avg v(cs) from=start_$tindex to=flip_$tindex"
        lappend expect start_$tindex flip_$tindex vcs_$tindex
        foreach level $option(-levels) lindex [range [llength $option(-levels)]] {
            set name reach_${tindex}_$lindex
            lappend lines "let $name = -1" "meas tran $name when v(an)=$level rise=1" "print $name"
            lappend expect $name
            lappend may_fail $name
        }
    }
    lappend lines .endc .end
    return [dict create deck [join $lines \n] expect $expect may_fail $may_fail \
        levels $option(-levels)]
}

# CORE TRANSIENT
# The whole block, sized and in the given view, started by EN. It
# gives the half period, the ramp of AN from the steering flip that starts it
# to the trip voltage, the latch delay from the trip voltage to the next
# steering flip, and the mean supply current over whole core periods. It
# measures from the fifth ramp on, because the bias settles to 0.02% only
# after some 400 ns of switching. The ramp is taken from the running core
# because CS hands its charge over to the new node at each flip, which the
# first ramp after EN lacks.
proc ::squirl::sweep::core {sizes temps code view trips args} {
    variable step_ns
    array set option {-corner tt -vdd 1.8 -iref 2e-6 -stop 600n}
    array set option $args
    set text [block_netlist $sizes $view]
    set lines [list "squirl core transient" [models $option(-corner)] $text]
    lappend lines "XDUT VDD 0 IREF EN T4 T3 T2 T1 T0 CLK latch_osc" \
        "VSUPPLY VDD 0 DC $option(-vdd)" "IREF VDD IREF DC $option(-iref)" \
        "VEN EN 0 PWL(0 0 10n 0 10.1n $option(-vdd))" "CLOAD CLK 0 50f"
    lappend lines {*}[trim_sources $code $option(-vdd)]
    lappend lines .control
    set expect {}
    set half [expr {$option(-vdd) / 2.0}]
    foreach temp $temps trip $trips tindex [range [llength $temps]] {
        set suffix _$tindex
        lappend lines [temperature $temp] "tran ${step_ns}n $option(-stop)"
        lappend lines "meas tran begin$suffix when v(xdut.abuf)=$half fall=4" \
            "meas tran first$suffix when v(xdut.an)=$trip rise=5" \
            "meas tran vcs$suffix avg v(xdut.cs) from=begin$suffix to=first$suffix" \
            "meas tran last$suffix when v(xdut.an)=$trip rise=9" \
            "meas tran flip$suffix when v(xdut.xc.bbuf)=$half fall=1 td=first$suffix" \
            "meas tran supply$suffix avg i(vsupply) from=first$suffix to=last$suffix" \
            "let thalf$suffix = (last$suffix - first$suffix) / 8" \
            "let delay$suffix = flip$suffix - first$suffix" \
            "let ramp$suffix = first$suffix - begin$suffix" \
            "let idd$suffix = -supply$suffix" \
            "print thalf$suffix delay$suffix ramp$suffix vcs$suffix idd$suffix"
        lappend expect thalf$suffix delay$suffix ramp$suffix vcs$suffix idd$suffix
    }
    lappend lines .endc .end
    return [dict create deck [join $lines \n] expect $expect]
}
