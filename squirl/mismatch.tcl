namespace eval ::squirl::mismatch {
    # device groups whose share of the frequency sigma is taken
    variable groups {
        reference {bias_trim {MNR MN1 MN2}}
        pmos_diode {bias_trim {MPC}}
        charging {bias_trim {MC0 ML0 ML1 ML2 ML3 ML4}}
        pullups {bias_trim {MPD} osc_core {MPA MPB}}
        comparators {osc_core {M1 M4}}
        capacitors {osc_core {CA1 CA2 CA3 CA4 CB1 CB2 CB3 CB4}}
        switches {osc_core {MLA MLB MR MSA MSB MDA MDB} bias_trim {MS0 MS1 MS2 MS3 MS4}}
    }
    # The kit's threshold matching constants (V um), per device, as in its
    # models_global.spice. The nfet's is scaled by the same geometry factor
    # as its threshold, the pfet's is not.
    variable matching {nfet 3.356e-3 pfet 5.856e-3}
    variable seed 130
}

# DEVICES
# Type, W, L and mult of every device of the groups, from the netlist.
proc ::squirl::mismatch::devices {text {names {}}} {
    variable groups
    if {$names eq {}} {
        set names [dict keys $groups]
    }
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && $joined ne {}} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set found [dict create]
    set cell ""
    foreach line $joined {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
            continue
        }
        if {![regexp {^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet)_01v8\s} $line -> instance type]} continue
        foreach {key pattern} {w { W=(\S+) } l { L=(\S+) } mult { mult=(\S+) }} {
            if {![regexp $pattern $line -> $key]} {
                error "squirl mismatch: no [string toupper $key] on X$instance of $cell"
            }
        }
        dict set found $cell/$instance [dict create cell $cell instance $instance type $type w $w l $l mult $mult]
    }
    set result [dict create]
    foreach group $names {
        if {![dict exists $groups $group]} {
            error "squirl mismatch: no device group $group"
        }
        foreach {cell instances} [dict get $groups $group] {
            foreach instance $instances {
                if {![dict exists $found $cell/$instance]} {
                    error "squirl mismatch: instance $instance of $cell not found in the netlist"
                }
                dict lappend result $group [dict get $found $cell/$instance]
            }
        }
    }
    return $result
}

# Threshold sigma of one device (V), as the kit's mismatch model gives it.
proc ::squirl::mismatch::sigma_vt {device} {
    variable matching
    set w [dict get $device w]
    set l [dict get $device l]
    set sigma [expr {[dict get $matching [dict get $device type]] / sqrt($l * $w * [dict get $device mult])}]
    if {[dict get $device type] eq "nfet"} {
        set sigma [expr {$sigma * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) \
            * (0.001 * 56 / ($w * $l) + 0.999)}]
    }
    return $sigma
}

# SAMPLES
# Normal draws from Tcl's own generator with a fixed seed, so a sample
# gives every device the same offset whichever groups are switched on.
proc ::squirl::mismatch::draws {devices samples seed} {
    expr {srand($seed)}
    set names {}
    dict for {group list} $devices {
        foreach device $list {
            lappend names [parameter $device]
        }
    }
    set names [lsort $names]
    set table {}
    for {set k 0} {$k < $samples} {incr k} {
        set sample [dict create]
        foreach name $names {
            set u1 [expr {1.0 - rand()}]
            set u2 [expr {rand()}]
            dict set sample $name [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
        }
        lappend table $sample
    }
    return $table
}

proc ::squirl::mismatch::parameter {device} {
    return [string tolower "mm_[dict get $device cell]_[dict get $device instance]"]
}

# Gate offsets: a threshold shift of a MOS device equals a source of the
# same value in series with its gate, taken off the gate voltage.
proc ::squirl::mismatch::insert_offsets {text devices} {
    set wanted [dict create]
    dict for {group list} $devices {
        foreach device $list {
            set name [parameter $device]
            dict set wanted [dict get $device cell]/[dict get $device instance] \
                [list V$name ${name}_gate "DC {-$name}"]
        }
    }
    return [::squirl::sweep::gate_sources $text $wanted "squirl mismatch: gate offsets"]
}

# DECK
# Core transients of one sized block at one temperature, one per sample,
# with the offsets of the listed devices set before each run. The offsets
# sit on the schematic's named devices, so the shares are taken on the
# schematic view; the kit's own mismatch on the view that is signed off is
# the sign-off row sigma_tt.
proc ::squirl::mismatch::deck {sizes devices table code args} {
    array set option {-corner tt -vdd 1.8 -iref 2e-6 -temp 27 -step 0.2n -stop 400n}
    array set option $args
    set text [::squirl::schematic::resize_netlist [::squirl::sweep::netlist_text] $sizes]
    set text [insert_offsets $text $devices]
    set lines [list "squirl mismatch samples" [::squirl::sweep::models $option(-corner)] $text]
    set params {}
    dict for {group list} $devices {
        foreach device $list {
            lappend params [parameter $device]
        }
    }
    foreach name $params {
        lappend lines ".param $name = 0"
    }
    lappend lines "XDUT VDD 0 IREF EN T4 T3 T2 T1 T0 CLK latch_osc" \
        "VSUPPLY VDD 0 DC $option(-vdd)" "IREF VDD IREF DC $option(-iref)" \
        "VEN EN 0 PWL(0 0 10n 0 10.1n $option(-vdd))" "CLOAD CLK 0 50f"
    lappend lines {*}[::squirl::sweep::trim_sources $code $option(-vdd)]
    lappend lines .control [::squirl::sweep::temperature $option(-temp)]
    set expect {}
    set sigmas [dict create]
    dict for {group list} $devices {
        foreach device $list {
            dict set sigmas [parameter $device] [sigma_vt $device]
        }
    }
    # AN is timed at 0.4 V, on the ramp, below every trip voltage
    foreach sample $table k [::squirl::sweep::range [llength $table]] {
        foreach name $params {
            lappend lines "alterparam $name = [format %.6e [expr {[dict get $sigmas $name] * [dict get $sample $name]}]]"
        }
        if {$params ne {}} {
            lappend lines reset
        }
        lappend lines "tran $option(-step) $option(-stop)" \
            "meas tran first_$k when v(xdut.an)=0.4 rise=3" \
            "meas tran last_$k when v(xdut.an)=0.4 rise=5" \
            "let freq_$k = 1e-6 / (last_$k - first_$k)" \
            "print freq_$k"
        lappend expect freq_$k
    }
    lappend lines .endc .end
    return [dict create deck [join $lines \n] expect $expect]
}

# STATISTICS
proc ::squirl::mismatch::relative_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "squirl mismatch: a sigma needs two or more samples"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "squirl mismatch: not a frequency: $value"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1)) / $mean}]
}

proc ::squirl::mismatch::quadrature {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# SHARES
# The frequency sigma with every group's mismatch on, and with one group's
# on at a time, from the same draws. Returns a dict: total, shares (group to
# sigma), and the nominal frequency.
proc ::squirl::mismatch::shares {design sizes samples args} {
    variable seed
    variable groups
    array set option [list -seed $seed -code [dict get $design code] -groups [dict keys $groups]]
    array set option $args
    set text [::squirl::schematic::resize_netlist [::squirl::sweep::netlist_text] $sizes]
    set all [devices $text $option(-groups)]
    set table [draws $all $samples $option(-seed)]
    set conditions [::squirl::size::conditions $design]
    set jobs [list [deck $sizes {} [list [dict create]] $option(-code) {*}$conditions] \
        [deck $sizes $all $table $option(-code) {*}$conditions]]
    set names [dict keys $all]
    foreach group $names {
        lappend jobs [deck $sizes [dict create $group [dict get $all $group]] $table \
            $option(-code) {*}$conditions]
    }
    set results [::squirl::spice::run_many $jobs]
    set frequency [dict get [lindex $results 0] freq_0]
    set values [lmap figures [lrange $results 1 end] {
        lmap k [::squirl::sweep::range $samples] {dict get $figures freq_$k}
    }]
    set shares [dict create]
    foreach group $names list [lrange $values 1 end] {
        dict set shares $group [relative_sigma $list]
    }
    return [dict create nominal $frequency total [relative_sigma [lindex $values 0]] \
        shares $shares samples [lindex $values 0]]
}

proc ::squirl::mismatch::report {result samples {channel stdout}} {
    puts $channel [format "%d samples, seed %d, nominal %.4f MHz" $samples $::squirl::mismatch::seed \
        [dict get $result nominal]]
    puts $channel "| group | frequency sigma |"
    puts $channel "|-------|-----------------|"
    dict for {group sigma} [dict get $result shares] {
        puts $channel [format "| %-11s | %14.3f%% |" $group [expr {100 * $sigma}]]
    }
    puts $channel [format "| %-11s | %14.3f%% |" "quadrature" \
        [expr {100 * [quadrature [dict values [dict get $result shares]]]}]]
    puts $channel [format "| %-11s | %14.3f%% |" "all on" [expr {100 * [dict get $result total]}]]
}

# MIRROR SIZING
# In strong inversion the threshold part of a mirror's current sigma, at a
# fixed current, goes as 1/L whatever W and the finger count. A group keeps
# the W/L of its start unit, which sets its inversion level, on the widths of
# the finger table. A group that starts at the table's least width keeps it
# and takes L alone. Each candidate unit thus has a share and a drawn area.
variable ::squirl::mismatch::sized {
    nmirror {reference}
    pmirror {pmos_diode charging}
    pullup {pullups}
}
variable ::squirl::mismatch::length_step 0.05

# Candidate units of one group within its range of L, each as
# {area variance {group {w l}}}.
proc ::squirl::mismatch::candidates {table group entry share range} {
    variable length_step
    set widths [::squirl::area::widths $table [dict get $::squirl::area::types $group]]
    set lengths [dict get $table lengths]
    lassign $range least most
    set least [expr {max($least, [lindex $lengths 0])}]
    set most [expr {min($most, [lindex $lengths end])}]
    set start_w [dict get $entry w]
    set start_l [dict get $entry l]
    set units {}
    if {abs($start_w - [lindex $widths 0]) < 1e-9} {
        for {set k [expr {int(ceil($least / $length_step - 1e-9))}]} {$k * $length_step <= $most + 1e-9} {incr k} {
            lappend units [list $start_w [::squirl::size::number [expr {$k * $length_step}]]]
        }
    } else {
        foreach width $widths {
            set length [::squirl::size::round_to [expr {$width * $start_l / $start_w}] $length_step]
            if {$length >= $least - 1e-9 && $length <= $most + 1e-9} {
                lappend units [list $width [::squirl::size::number $length]]
            }
        }
    }
    if {$units eq {}} {
        error "squirl mirrors: no $group unit at the W/L of W $start_w L $start_l has L within $least to $most um"
    }
    set result {}
    foreach unit $units {
        lassign $unit width length
        dict set entry w $width
        dict set entry l $length
        set sigma [expr {$share * $start_l / $length}]
        lappend result [list [::squirl::area::group_area $table $group $entry] [expr {$sigma * $sigma}] \
            [dict create $group $unit]]
    }
    return $result
}

# The points that no other beats in both area and variance, by rising area.
proc ::squirl::mismatch::front {points} {
    set kept {}
    foreach point [lsort -real -index 0 [lsort -real -index 1 $points]] {
        if {$kept eq {} || [lindex $point 1] < [lindex $kept end 1] - 1e-15} {
            lappend kept $point
        }
    }
    return $kept
}

proc ::squirl::mismatch::combine {one two} {
    set points {}
    foreach first $one {
        foreach second $two {
            lappend points [list [expr {[lindex $first 0] + [lindex $second 0]}] \
                [expr {[lindex $first 1] + [lindex $second 1]}] [dict merge [lindex $first 2] [lindex $second 2]]]
        }
    }
    return [front $points]
}

# The least drawn area at the sigma target and the least sigma within the
# area bound, over every combination of the groups' candidates, with the
# fixed groups' share added in quadrature. Returns a dict: met, at_target
# and within_bound, each {area sigma choice} or empty where there is none,
# and smallest, the sizing of least area.
proc ::squirl::mismatch::search {table starts shares ranges fixed target bound} {
    set combined [list [list 0.0 0.0 {}]]
    dict for {group share} $shares {
        if {![dict exists $ranges $group]} {
            error "squirl mirrors: no range of L for $group"
        }
        set combined [combine $combined \
            [candidates $table $group [dict get $starts $group] $share [dict get $ranges $group]]]
    }
    set at_target {}
    set within {}
    set smallest {}
    foreach point $combined {
        lassign $point area variance choice
        set sigma [expr {sqrt($variance + $fixed * $fixed)}]
        if {$at_target eq {} && $sigma <= $target + 1e-12} {
            set at_target [list $area $sigma $choice]
        }
        if {$area <= $bound + 1e-9} {
            set within [list $area $sigma $choice]
        }
        if {$smallest eq {}} {
            set smallest [list $area $sigma $choice]
        }
    }
    set met [expr {$at_target ne {} && [lindex $at_target 0] <= $bound + 1e-9}]
    return [dict create met $met at_target $at_target within_bound $within smallest $smallest]
}

proc ::squirl::mismatch::choice_text {point} {
    lassign $point area sigma choice
    set units [lmap {group unit} $choice {format "%s W %s L %s" $group {*}$unit}]
    return [format "%.1f um2 at %.3f%% (%s)" $area [expr {100 * $sigma}] [join $units {, }]]
}

# The mirror units that meet the target within the bound, from the shares
# measured at the start units. Returns a dict: met, the search's at_target
# and within_bound, and the sizes with the chosen units where met.
proc ::squirl::mismatch::plan_mirrors {design sizes before {report stdout}} {
    variable sized
    set shares [dict create]
    set covered {}
    dict for {group parts} $sized {
        dict set shares $group [quadrature [lmap part $parts {dict get $before shares $part}]]
        lappend covered {*}$parts
    }
    set rest {}
    dict for {part share} [dict get $before shares] {
        if {$part ni $covered} {lappend rest $share}
    }
    set fixed [quadrature $rest]
    set target [dict get $design mismatch_target]
    set bound [dict get $design mirror_area_max]
    set result [search [::squirl::area::table] [dict filter $sizes key {*}[dict keys $sized]] $shares \
        [dict get $design mirror_lengths] $fixed $target $bound]
    puts $report [format "sigma target %.3f%% with the other groups at %.3f%%, mirror area bound %s um2" \
        [expr {100 * $target}] [expr {100 * $fixed}] $bound]
    foreach {key label} {at_target "least drawn area at the target" within_bound "least sigma within the bound"} {
        set point [dict get $result $key]
        puts $report "$label: [expr {$point eq {} ? {none} : [choice_text $point]}]"
    }
    if {[dict get $result within_bound] eq {}} {
        puts $report "least drawn area of any sizing: [choice_text [dict get $result smallest]]"
    }
    if {![dict get $result met]} {
        puts $report [format "no mirror sizing meets both the sigma target of %.3f%% and the area bound of %s um2" \
            [expr {100 * $target}] $bound]
        return $result
    }
    dict for {group unit} [lindex [dict get $result at_target] 2] {
        lassign $unit width length
        dict set sizes $group w $width
        dict set sizes $group l $length
    }
    dict set result sizes $sizes
    return $result
}

proc ::squirl::mismatch::size_mirrors {design sizes {report stdout}} {
    set samples [dict get $design mismatch_samples]
    dict for {group unit} [dict get $design mirror_start] {
        dict set sizes $group w [dict get $unit w]
        dict set sizes $group l [dict get $unit l]
    }
    set before [shares $design $sizes $samples]
    puts $report "BEFORE"
    report $before $samples $report
    set result [plan_mirrors $design $sizes $before $report]
    if {![dict get $result met]} {
        return $result
    }
    set after [shares $design [dict get $result sizes] $samples]
    puts $report "AFTER"
    report $after $samples $report
    ::squirl::area::report [::squirl::area::table] [dict get $result sizes] [dict get $design mirror_area_max] $report
    return $result
}
