namespace eval ::squirl::reduce {
    # A collapsed net shifts each crossing on it by at most its Elmore
    # bound, and every net crosses twice a period, so the collapsed bounds
    # may add up to 1e-4 of the 25 ns half period.
    variable budget 2.5e-12
    variable ratio 1e-3            ;# parallel path against a dropped resistor
    variable array 8               ;# fingers of a matched array
}

# REDUCTION OF AN RC EXTRACTION
# A net of Magic's RC netlist is its bare name and the pieces NET__*. The
# nets are collapsed onto their bare names from the least Elmore bound up,
# while the bounds of the collapsed nets add up to at most the budget. A
# kept net loses each resistor whose ends another path joins with at most
# ratio times its resistance, so it carried at most that share of the
# current of that path. Returns a dict with the reduced text and the
# tallies that summary prints.
proc ::squirl::reduce::reduce {text where args} {
    set options [dict merge [dict create budget $::squirl::reduce::budget \
        ratio $::squirl::reduce::ratio array $::squirl::reduce::array merge 1] $args]
    dict with options {}
    if {![string is double -strict $budget] || $budget < 0} {
        error "squirl reduce: the budget must be a time of at least 0 s, not \"$budget\""
    }
    if {![string is double -strict $ratio] || $ratio < 0 || $ratio >= 1} {
        error "squirl reduce: the ratio must be at least 0 and under 1, not \"$ratio\""
    }
    if {![string is integer -strict $array] || $array < 0} {
        error "squirl reduce: the array size must be a count of fingers, not \"$array\""
    }
    set netlist [parse $text $where]
    set cell [dict get $netlist cell]
    set bounds [bounds $netlist]

    # NETS TO COLLAPSE
    # The nets of the matched arrays first, whatever their bounds, then the
    # others from the least bound up within the budget.
    set arrays [expr {$array > 0 ? [array_nets [dict get $netlist devices] $array] : {}}]
    set order [lsort -real -index 1 [lsort -index 0 [lmap {net bound} $bounds {list $net $bound}]]]
    set collapsed $arrays
    set kept {}
    set spent 0.0
    foreach pair $order {
        lassign $pair net bound
        if {$net in $arrays} continue
        if {$bound != Inf && $spent + $bound <= $budget && [llength $kept] == 0} {
            lappend collapsed $net
            set spent [expr {$spent + $bound}]
        } else {
            lappend kept $net
        }
    }
    set dropped [mesh_resistors [dict get $netlist resistors] $collapsed $ratio]

    # NEW LINES
    set out {}
    set resistors 0
    set resistors_dropped 0
    set mesh_dropped 0
    set capacitors 0
    set capacitors_dropped 0
    set capacitance 0.0
    set capacitance_dropped 0.0
    set devices 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string toupper [string index [lindex $words 0] 0]] {
            R {
                incr resistors
                if {[net_of [lindex $words 1]] in $collapsed} {
                    incr resistors_dropped
                    continue
                }
                if {[dict exists $dropped [expr {$resistors - 1}]]} {
                    incr resistors_dropped
                    incr mesh_dropped
                    continue
                }
            }
            C {
                incr capacitors
                set value [lindex $words 3]
                set capacitance [expr {$capacitance + $value}]
                set one [node_of [lindex $words 1] $collapsed]
                set two [node_of [lindex $words 2] $collapsed]
                if {$one eq $two} {
                    incr capacitors_dropped
                    set capacitance_dropped [expr {$capacitance_dropped + $value}]
                    continue
                }
                set line [join [list [lindex $words 0] $one $two $value]]
            }
            X {
                incr devices
                set count [llength [device_nodes $words]]
                set nodes [lmap node [lrange $words 1 $count] {node_of $node $collapsed}]
                set line [join [concat [lindex $words 0] $nodes [lrange $words [expr {$count + 1}] end]]]
            }
        }
        lappend out $line
    }
    set reduced [join $out \n]

    # Signoff refuses a netlist with less than half of Magic's capacitance.
    set capacitance_kept [expr {$capacitance - $capacitance_dropped}]
    if {$capacitance > 0 && $capacitance_kept < 0.5 * $capacitance} {
        error [format "squirl reduce: %s keeps %.4g fF of %.4g fF of capacitance, under half" \
            $where [expr {1e15 * $capacitance_kept}] [expr {1e15 * $capacitance}]]
    }
    if {$merge} {
        set reduced [::squirl::layout::merge_parallel $reduced]
    }
    set devices_after [regexp -all -line {^[Xx]\S*\s} $reduced]

    return [dict create cell $cell text $reduced budget $budget spent $spent ratio $ratio bounds $bounds \
        array $array arrays $arrays collapsed $collapsed kept $kept resistors $resistors resistors_dropped $resistors_dropped \
        mesh_dropped $mesh_dropped capacitors $capacitors capacitors_dropped $capacitors_dropped \
        capacitance $capacitance capacitance_kept $capacitance_kept \
        devices $devices devices_after $devices_after]
}

proc ::squirl::reduce::net_of {node} {
    return [regsub {__.*$} $node ""]
}

proc ::squirl::reduce::node_of {node collapsed} {
    set net [net_of $node]
    if {$net in $collapsed} {
        return $net
    }
    return $node
}

# The node words of a device line: those between its name and its model,
# the last word before the first parameter.
proc ::squirl::reduce::device_nodes {words} {
    set first [lsearch -glob [lrange $words 1 end] *=*]
    if {$first < 0} {
        set first [expr {[llength $words] - 1}]
    }
    return [lrange $words 1 [expr {$first - 1}]]
}

# READING
# Checks every line and returns the cell, its ports, the resistors and
# capacitors as {node node value} and the devices as {nodes model w l}.
proc ::squirl::reduce::parse {text where} {
    if {[string trim $text] eq ""} {
        error "squirl reduce: $where is empty"
    }
    set cell [::squirl::layout::extracted_cell $text $where]
    set ports {}
    set resistors {}
    set capacitors {}
    set devices {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {[string match .ends* $first]} {
            set inside 0
            continue
        }
        if {!$inside} {
            error "squirl reduce: $where line $number is outside the subcircuit: $line"
        }
        switch -- [string index $first 0] {
            r - c {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]
                        || [lindex $words 3] < 0} {
                    error "squirl reduce: $where line $number is garbled: $line"
                }
                lassign $words name one two value
                if {[string index $first 0] eq "r"} {
                    if {$value == 0} {
                        error "squirl reduce: $where line $number has no resistance: $line"
                    }
                    if {[net_of $one] ne [net_of $two]} {
                        error "squirl reduce: resistor $name in $where joins the nets [net_of $one] and [net_of $two]"
                    }
                    lappend resistors [list $one $two $value]
                } else {
                    lappend capacitors [list $one $two $value]
                }
            }
            x {
                set nodes [device_nodes $words]
                if {[llength $nodes] < 2} {
                    error "squirl reduce: $where line $number is garbled: $line"
                }
                set size {}
                foreach key {w l} {
                    set found [lsearch -inline -regexp [lrange $words [expr {[llength $nodes] + 2}] end] "^${key}="]
                    lappend size [string range $found 2 end]
                }
                lappend devices [list $nodes [lindex $words [expr {[llength $nodes] + 1}]] {*}$size]
            }
            default {
                error "squirl reduce: $where line $number is not a device, resistor or capacitor: $line"
            }
        }
    }
    return [dict create cell $cell ports $ports resistors $resistors capacitors $capacitors devices $devices]
}

# ARRAY NETS
# A matched array is a group of at least size fingers of one model, W and L
# whose nets, drain and source in either order, are the same once every
# net is collapsed. Its resistors only spread the array's own currents
# over its fingers, and collapsing its nets lets the fingers merge into one
# device as the schematic writes it, so a bench point costs about what it
# costs on the schematic.
proc ::squirl::reduce::array_nets {devices size} {
    set groups [dict create]
    foreach device $devices {
        lassign $device nodes model w l
        set nets [lmap node $nodes {net_of $node}]
        if {[llength $nets] == 4 && [string compare [lindex $nets 0] [lindex $nets 2]] > 0} {
            set nets [lreplace $nets 0 2 [lindex $nets 2] [lindex $nets 1] [lindex $nets 0]]
        }
        dict incr groups [list $model $w $l $nets]
    }
    set result {}
    dict for {key count} $groups {
        if {$count < $size} continue
        foreach net [lindex $key 3] {
            if {$net ni $result} {
                lappend result $net
            }
        }
    }
    return [lsort $result]
}

# ELMORE BOUNDS
# With the net driven at a root, the Elmore delay to a piece i is the sum
# over pieces k of R(i,k) C(k), and R(i,k) is at most the effective
# resistance from the root to k, itself at most the shortest-path
# resistance d(k). The bound from a root is so the sum of d(k) C(k), with
# every capacitor touching a piece counted at its full value. A port is
# driven from outside at its bare node. Any other net takes the worst over
# the pieces that hold a drain or source, where its driver may sit. A net
# whose pieces are not all joined by its resistors gets an infinite bound.
proc ::squirl::reduce::bounds {netlist} {
    set pieces [dict create]
    set adjacency [dict create]
    set capacitance [dict create]
    set drivers [dict create]

    # NETWORK OF EACH NET
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor one two value
        dict lappend adjacency $one $two $value
        dict lappend adjacency $two $one $value
        dict set pieces [net_of $one] $one 1
        dict set pieces [net_of $two] $two 1
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor one two value
        foreach node [list $one $two] {
            dict set pieces [net_of $node] $node 1
            if {![dict exists $capacitance $node]} {
                dict set capacitance $node 0.0
            }
            dict set capacitance $node [expr {[dict get $capacitance $node] + $value}]
        }
    }
    foreach device [dict get $netlist devices] {
        set nodes [lindex $device 0]
        foreach node $nodes {
            dict set pieces [net_of $node] $node 1
        }
        set channel [expr {[llength $nodes] == 4 ? [list [lindex $nodes 0] [lindex $nodes 2]] : $nodes}]
        foreach node $channel {
            dict set drivers [net_of $node] $node 1
        }
    }
    set ports [dict get $netlist ports]
    foreach port $ports {
        dict set pieces $port $port 1
    }

    # CHARGE THROUGH CHANNELS
    # The wiring of a net that is no port is charged through the channels
    # that reach it, so their pieces on the near net carry that charge too.
    # Fingers of one device (same near and far net, gate and model) share
    # it equally, and any other device may carry all of it. Only one device
    # deep, so the charge of a stack's far end is left out.
    set totals [dict create]
    dict for {node value} $capacitance {
        if {![dict exists $totals [net_of $node]]} {
            dict set totals [net_of $node] 0.0
        }
        dict set totals [net_of $node] [expr {[dict get $totals [net_of $node]] + $value}]
    }
    set shares [dict create]
    foreach device [dict get $netlist devices] {
        lassign $device nodes model
        if {[llength $nodes] != 4} {
            continue
        }
        foreach {here there} [list [lindex $nodes 0] [lindex $nodes 2] [lindex $nodes 2] [lindex $nodes 0]] {
            set far [net_of $there]
            if {$far ne [net_of $here] && $far ni $ports && [dict exists $totals $far]} {
                dict lappend shares [list [net_of $here] $far [net_of [lindex $nodes 1]] $model] $here
            }
        }
    }
    set loads [dict create]
    dict for {key places} $shares {
        set share [expr {[dict get $totals [lindex $key 1]] / [llength $places]}]
        foreach here $places {
            if {![dict exists $loads $here]} {
                dict set loads $here 0.0
            }
            dict set loads $here [expr {[dict get $loads $here] + $share}]
        }
    }
    dict for {node value} $loads {
        if {![dict exists $capacitance $node]} {
            dict set capacitance $node 0.0
        }
        dict set capacitance $node [expr {[dict get $capacitance $node] + $value}]
    }

    # WORST ROOT OF EACH NET
    set bounds [dict create]
    foreach net [lsort [dict keys $pieces]] {
        set nodes [dict keys [dict get $pieces $net]]
        if {$net in [dict get $netlist ports]} {
            set roots [list $net]
        } elseif {[dict exists $drivers $net]} {
            set roots [dict keys [dict get $drivers $net]]
        } else {
            set roots [list [lindex $nodes 0]]
        }
        set worst 0.0
        foreach root $roots {
            set distance [distances $adjacency $root]
            set sum 0.0
            foreach node $nodes {
                if {![dict exists $distance $node]} {
                    set sum Inf
                    break
                }
                if {[dict exists $capacitance $node]} {
                    set sum [expr {$sum + [dict get $distance $node] * [dict get $capacitance $node]}]
                }
            }
            if {$sum > $worst} {
                set worst $sum
            }
        }
        dict set bounds $net $worst
    }
    return $bounds
}

# MESH RESISTORS
# Indices of the resistors of kept nets that the rule drops, largest
# first, each against the network left by those dropped before it.
proc ::squirl::reduce::mesh_resistors {resistors collapsed ratio} {
    set edges [dict create]
    set index 0
    foreach resistor $resistors {
        lassign $resistor one two value
        if {[net_of $one] ni $collapsed && $one ne $two} {
            dict set edges $one $index [list $two $value]
            dict set edges $two $index [list $one $value]
        }
        incr index
    }
    set dropped [dict create]
    if {$ratio <= 0} {
        return $dropped
    }
    set order {}
    set index 0
    foreach resistor $resistors {
        if {[net_of [lindex $resistor 0]] ni $collapsed} {
            lappend order [list $index [lindex $resistor 2]]
        }
        incr index
    }
    foreach pair [lsort -real -decreasing -index 1 $order] {
        lassign $pair index value
        lassign [lindex $resistors $index] one two
        if {$one eq $two} {
            continue
        }
        if {[path_within $edges $one $two $index [expr {$ratio * $value}]]} {
            dict set dropped $index 1
            dict unset edges $one $index
            dict unset edges $two $index
        }
    }
    return $dropped
}

# Whether a path that avoids the resistor skip joins one to two with at
# most limit ohms.
proc ::squirl::reduce::path_within {edges one two skip limit} {
    set distance [dict create $one 0.0]
    set done [dict create]
    set heap [list [list 0.0 $one]]
    while {[llength $heap]} {
        lassign [heap_pop heap] here node
        if {$node eq $two} {
            return 1
        }
        if {[dict exists $done $node]} {
            continue
        }
        dict set done $node 1
        dict for {index edge} [dict get $edges $node] {
            if {$index == $skip} {
                continue
            }
            lassign $edge next value
            set length [expr {$here + $value}]
            if {$length <= $limit && (![dict exists $distance $next] || $length < [dict get $distance $next])} {
                dict set distance $next $length
                heap_push heap [list $length $next]
            }
        }
    }
    return 0
}

# Shortest-path resistance from root to every piece it reaches, by
# Dijkstra's method with a binary heap of {distance node} pairs.
proc ::squirl::reduce::distances {adjacency root} {
    set distance [dict create $root 0.0]
    set done [dict create]
    set heap [list [list 0.0 $root]]
    while {[llength $heap]} {
        lassign [heap_pop heap] here node
        if {[dict exists $done $node]} {
            continue
        }
        dict set done $node 1
        if {![dict exists $adjacency $node]} {
            continue
        }
        foreach {next value} [dict get $adjacency $node] {
            set length [expr {$here + $value}]
            if {![dict exists $distance $next] || $length < [dict get $distance $next]} {
                dict set distance $next $length
                heap_push heap [list $length $next]
            }
        }
    }
    return $distance
}

proc ::squirl::reduce::heap_push {name item} {
    upvar 1 $name heap
    lappend heap $item
    set child [expr {[llength $heap] - 1}]
    while {$child > 0} {
        set parent [expr {($child - 1) / 2}]
        if {[lindex $heap $parent 0] <= [lindex $heap $child 0]} {
            break
        }
        set swap [lindex $heap $parent]
        lset heap $parent [lindex $heap $child]
        lset heap $child $swap
        set child $parent
    }
}

proc ::squirl::reduce::heap_pop {name} {
    upvar 1 $name heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lreplace $heap end end]
    set size [llength $heap]
    if {$size == 0} {
        return $top
    }
    lset heap 0 $last
    set parent 0
    while 1 {
        set least $parent
        foreach child [list [expr {2 * $parent + 1}] [expr {2 * $parent + 2}]] {
            if {$child < $size && [lindex $heap $child 0] < [lindex $heap $least 0]} {
                set least $child
            }
        }
        if {$least == $parent} {
            break
        }
        set swap [lindex $heap $parent]
        lset heap $parent [lindex $heap $least]
        lset heap $least $swap
        set parent $least
    }
    return $top
}

# SUMMARY
# The greatest bound among the collapsed nets and the least among the kept
# ones show the margin on either side of the budget.
proc ::squirl::reduce::summary {result} {
    dict with result {
        set greatest {}
        foreach net $collapsed {
            if {$net in $arrays} continue
            if {$greatest eq "" || [dict get $bounds $net] > [dict get $bounds $greatest]} {
                set greatest $net
            }
        }
        set least {}
        foreach net $kept {
            if {$least eq "" || [dict get $bounds $net] < [dict get $bounds $least]} {
                set least $net
            }
        }
        set lines [list [format "reduce %s: %.4g ps of the %.4g ps budget of Elmore bounds spent" $cell \
            [expr {1e12 * $spent}] [expr {1e12 * $budget}]]]
        lappend lines "  array nets collapsed (groups of at least $array fingers): [llength $arrays]: [join $arrays " "]"
        set line "  nets collapsed within the budget: [expr {[llength $collapsed] - [llength $arrays]}]"
        if {$greatest ne ""} {
            append line [format " (greatest bound %.4g ps, %s)" [expr {1e12 * [dict get $bounds $greatest]}] $greatest]
        }
        lappend lines $line
        set line "  nets kept with RC: [llength $kept]"
        if {$least ne ""} {
            append line [format " (least bound %.4g ps, %s): %s" [expr {1e12 * [dict get $bounds $least]}] $least \
                [join [lsort $kept] " "]]
        }
        lappend lines $line
        lappend lines [format "  resistors dropped: %d of %d, %d of them parallel to a path of at most %g of their value" \
            $resistors_dropped $resistors $mesh_dropped $ratio]
        lappend lines "  capacitors dropped within a net: $capacitors_dropped of $capacitors"
        lappend lines [format "  capacitance kept: %.4g fF of %.4g fF (%.1f%%)" [expr {1e15 * $capacitance_kept}] \
            [expr {1e15 * $capacitance}] [expr {$capacitance > 0 ? 100.0 * $capacitance_kept / $capacitance : 100.0}]]
        lappend lines "  devices: $devices before, $devices_after after merging parallel fingers"
    }
    return [join $lines \n]
}

# AGREEMENT WITH MAGIC'S NETLIST
# The reduced netlist and Magic's own are held at DC with EN low, where the
# charging current flows through the steering pair into the discharged
# node, and the supply current is compared at a few codes and corners. A
# skewed corner is needed because the kit shifts the threshold of a narrow
# finger more than that of a wide device at every corner but tt, so a
# reduction that loses the drawn finger widths agrees at tt only.
namespace eval ::squirl::reduce {
    variable corners {tt fs}
    variable codes {0 16 31}
    variable current_error 1e-3    ;# of Magic's supply current at each code
    variable span_error 1e-2       ;# of Magic's trim current, last code less the first
}

proc ::squirl::reduce::dc_deck {netlist corner codes} {
    set lines [list "* latch_osc supply current with EN low, $corner" \
        ".lib [file join [::squirl::spice::pdk_root] sky130A libs.tech combined sky130.lib.spice] $corner" \
        ".include $netlist" \
        ".param vdd=1.8 code=[lindex $codes 0]" \
        "VSUPPLY VDD 0 {vdd}" \
        "VREF VR 0 {vdd}" \
        "IREF VR IREF 2u" \
        "VEN EN 0 0"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        lappend lines "VT$bit T$bit 0 {vdd*(floor(code/$weight)-2*floor(code/[expr {2 * $weight}]))}"
    }
    lappend lines "XDUT VDD 0 IREF EN T4 T3 T2 T1 T0 CLK latch_osc" ".control"
    foreach code $codes {
        lappend lines "alterparam code=$code" "reset" "op" "let idd_$code = -i(vsupply)" "print idd_$code"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Rows of {figure magic reduced error limit} for one corner, the supply
# current at each code and the trim span, and whether all are within
# their limits. A figure missing from either side fails.
proc ::squirl::reduce::agreement {magic reduced codes} {
    variable current_error
    variable span_error
    set rows {}
    set pass 1
    foreach code $codes {
        foreach side {magic reduced} {
            set figures [set $side]
            if {![dict exists $figures idd_$code] || ![::squirl::yield::finite [dict get $figures idd_$code]]} {
                error "squirl reduce: no supply current at code $code from the $side netlist"
            }
        }
    }
    foreach code $codes {
        lappend rows [list idd_$code [dict get $magic idd_$code] [dict get $reduced idd_$code] $current_error]
    }
    set first [lindex $codes 0]
    set last [lindex $codes end]
    lappend rows [list span_${first}_$last \
        [expr {[dict get $magic idd_$last] - [dict get $magic idd_$first]}] \
        [expr {[dict get $reduced idd_$last] - [dict get $reduced idd_$first]}] $span_error]
    set result {}
    foreach row $rows {
        lassign $row name expected got limit
        if {$expected == 0} {
            error "squirl reduce: $name of Magic's netlist is zero"
        }
        set error [expr {$got / $expected - 1.0}]
        if {abs($error) > $limit} {
            set pass 0
        }
        lappend result [list $name $expected $got $error $limit]
    }
    return [list $pass $result]
}

# Runs both netlists at each corner and returns {pass table}, the table in
# markdown with every figure and its error.
proc ::squirl::reduce::compare {magic reduced args} {
    variable corners
    variable codes
    set options [dict merge [dict create corners $corners codes $codes] $args]
    foreach path [list $magic $reduced] {
        if {![file readable $path]} {
            error "squirl reduce: cannot read $path"
        }
    }
    set jobs {}
    foreach corner [dict get $options corners] {
        foreach path [list $magic $reduced] {
            lappend jobs [dict create deck [dc_deck [file normalize $path] $corner [dict get $options codes]] \
                expect [lmap code [dict get $options codes] {string cat idd_ $code}]]
        }
    }
    set figures [::squirl::spice::run_many $jobs]
    set pass 1
    set lines [list "| corner | figure | Magic's netlist (uA) | reduced (uA) | error | limit |" "|---|---|---|---|---|---|"]
    foreach corner [dict get $options corners] {
        set figures [lassign $figures one two]
        lassign [agreement $one $two [dict get $options codes]] ok rows
        if {!$ok} {
            set pass 0
        }
        foreach row $rows {
            lassign $row name expected got error limit
            lappend lines [format "| %s | %s | %.5f | %.5f | %+.3f%% | %g%% |" $corner $name \
                [expr {1e6 * $expected}] [expr {1e6 * $got}] [expr {100 * $error}] [expr {100 * $limit}]]
        }
    }
    return [list $pass [join $lines \n]]
}
