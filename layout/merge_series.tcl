#!/usr/bin/env tclsh
# ============================================================================
# merge_series.tcl  Series resistor merge of a flat Magic extraction
# ============================================================================
# tclsh layout/merge_series.tcl FLAT.spice SCHEMATIC.spice CELL OUT.spice
#
# Magic writes every segment of a bent resistor as a device of its own, with
# a node between each pair, so the drawn fine bank's 126 plate resistor
# strings come out as 1408 segments. Segments of one model and bulk that
# meet at a node reaching nothing else form a string. Each string becomes
# one device for its first three segments from the switch end and one for
# the rest, and the capacitance of every node removed is shared between the
# two kept nodes beside it in proportion to its place between them.
# Capacitors that then join a net to itself are dropped. Capacitors under
# 30 aF, and those to the plate rail or a fine line (AC grounds, on 1 pF and
# 1 kohm), go to ground at both ends with their full value. Parallel
# transistors are merged and shorted ones dropped as layout/merge_fingers.tcl
# does.
#
# A plate string is electrically long at 2.44 GHz (omega R C is about 3 over
# its 100 kohm), so the split matters. Against the per-segment netlist, in
# the fine bench's code-0 capacitance on revision 54ecf62's drawing: one
# device a string read 16% high; sections of 3 and 8 segments read 2.7% high
# at tt and 3.2% at ss_cold; sections of 2 and 3 segments read 0.9 to 1.1%
# high but ran the macro's transient about 24% slower than the schematic,
# against 12% for 3 and 8.

source [file join [file dirname [info script]] merge_fingers.tcl]

namespace eval series {
    # segments a section from the switch end, the rest in the last section
    variable sections {3}
    variable fold_below 3e-17
    variable quiet {^(vpl|fth[0-9]+)$}
}

proc series::is_resistor {model} {
    regexp {^sky130_fd_pr__res_} $model
}

# Nodes that may vanish: inner names only, on exactly two resistor ends of
# one model and bulk, and on nothing else.
proc series::inner_nodes {devices ports} {
    set uses {}
    foreach device $devices {
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        if {[is_resistor $model]} {
            if {[llength $nodes] != 3} {
                return -code error "a resistor needs three nodes: [dict get $device name]"
            }
            lassign $nodes a b bulk
            foreach node [list $a $b] {
                dict lappend uses $node [list end $model $bulk]
            }
            dict lappend uses $bulk [list other]
        } else {
            foreach node $nodes {
                dict lappend uses $node [list other]
            }
        }
    }
    set inner {}
    dict for {node list} $uses {
        if {$node in $ports || [regexp {^[A-Za-z][A-Za-z0-9_]*$} $node]} {
            continue
        }
        if {[llength $list] == 2 && [lindex $list 0] eq [lindex $list 1]
                && [lindex $list 0 0] eq "end"} {
            lappend inner $node
        }
    }
    return $inner
}

# Chains of resistors through inner nodes. Returns the merged resistors and
# a dict from each inner node to its two ends and its share of the far one.
proc series::chains {resistors inner} {
    set by_node {}
    set shared {}
    set index 0
    foreach device $resistors {
        lassign [dict get $device nodes] a b
        dict lappend by_node $a $index
        dict lappend by_node $b $index
        dict incr shared $a
        dict incr shared $b
        incr index
    }
    set used {}
    set merged {}
    set weights {}
    for {set i 0} {$i < [llength $resistors]} {incr i} {
        if {[dict exists $used $i]} {
            continue
        }
        set first [lindex $resistors $i]
        lassign [dict get $first nodes] a b bulk
        set model [dict get $first model]
        # walk out from the first segment in both directions
        set sides {}
        foreach start [list $a $b] {
            set path {}
            set node $start
            set from $i
            while {$node in $inner} {
                set next [lsearch -inline -not [dict get $by_node $node] $from]
                if {$next eq "" || [dict exists $used $next] || $next == $i} {
                    return -code error "resistor chain through $node closes on itself"
                }
                set device [lindex $resistors $next]
                lassign [dict get $device nodes] na nb nbulk
                if {[dict get $device model] ne $model || $nbulk ne $bulk} {
                    return -code error "node $node joins resistors of another model or bulk"
                }
                lappend path [list $node $next]
                set node [expr {$na eq $node ? $nb : $na}]
                set from $next
            }
            lappend sides [list $node $path]
        }
        lassign $sides left right
        if {[dict exists $shared [lindex $left 0]] && [dict exists $shared [lindex $right 0]]
                && [dict get $shared [lindex $left 0]] > [dict get $shared [lindex $right 0]]} {
            lassign [list $right $left] left right
        }
        lassign $left end_a path_a
        lassign $right end_b path_b
        # order along the string from end_a to end_b
        set order {}
        foreach step [lreverse $path_a] {
            lappend order [list seg [lindex $step 1]] [list node [lindex $step 0]]
        }
        lappend order [list seg $i]
        foreach step $path_b {
            lappend order [list node [lindex $step 0]] [list seg [lindex $step 1]]
        }
        # kept nodes after each count of sections from end_a, then one
        # device a section
        variable sections
        set segments {}
        set nodes [list $end_a]
        foreach item $order {
            if {[lindex $item 0] eq "seg"} {
                lappend segments [lindex $item 1]
                dict set used [lindex $item 1] 1
            } else {
                lappend nodes [lindex $item 1]
            }
        }
        lappend nodes $end_b
        set count [llength $segments]
        set kept [list 0]
        set k 0
        foreach part $sections {
            incr k $part
            if {$k < $count} {
                lappend kept $k
            }
        }
        lappend kept $count
        # length from end_a to each node of the string
        set at [list 0.0]
        foreach segment $segments {
            set params [dict get [lindex $resistors $segment] params]
            if {![dict exists $params l]} {
                return -code error "[dict get [lindex $resistors $segment] name] has no l"
            }
            lappend at [expr {[lindex $at end] + [dict get $params l]}]
        }
        for {set s 0} {$s < [llength $kept] - 1} {incr s} {
            set from [lindex $kept $s]
            set to [lindex $kept [expr {$s + 1}]]
            set node_from [lindex $nodes $from]
            set node_to [lindex $nodes $to]
            set span [expr {[lindex $at $to] - [lindex $at $from]}]
            for {set k [expr {$from + 1}]} {$k < $to} {incr k} {
                dict set weights [lindex $nodes $k] [list $node_from $node_to \
                    [expr {([lindex $at $k] - [lindex $at $from]) / $span}]]
            }
            set device [lindex $resistors [lindex $segments $from]]
            set params [dict get $device params]
            dict set params l $span
            lappend merged [dict create name [dict get $device name] \
                nodes [list $node_from $node_to $bulk] model $model params $params]
        }
    }
    return [list $merged $weights]
}

# capacitors moved off the inner nodes, summed by pair of nets; those under
# fold_below, and those to a quiet net, go to ground at both ends
proc series::spread {capacitors weights ground} {
    variable fold_below
    variable quiet
    set sums {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set ends_a [expr {[dict exists $weights $a] ? [share [dict get $weights $a]] : [list $a 1.0]}]
        set ends_b [expr {[dict exists $weights $b] ? [share [dict get $weights $b]] : [list $b 1.0]}]
        foreach {na wa} $ends_a {
            foreach {nb wb} $ends_b {
                if {$na eq $nb} {
                    continue
                }
                set key [lsort [list $na $nb]]
                set sum [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
                dict set sums $key [expr {$sum + $value * $wa * $wb}]
            }
        }
    }
    set kept {}
    dict for {key value} $sums {
        lassign $key a b
        if {$a ne $ground && $b ne $ground
                && ($value < $fold_below || [regexp $quiet $a] || [regexp $quiet $b])} {
            foreach node $key {
                set to [lsort [list $node $ground]]
                dict set kept $to [expr {([dict exists $kept $to] ? [dict get $kept $to] : 0.0) + $value}]
            }
        } else {
            dict set kept $key [expr {([dict exists $kept $key] ? [dict get $kept $key] : 0.0) + $value}]
        }
    }
    set result {}
    dict for {key value} $kept {
        lappend result [list {*}$key $value]
    }
    return $result
}

proc series::share {weight} {
    lassign $weight end_a end_b far
    return [list $end_a [expr {1.0 - $far}] $end_b $far]
}

proc series::run {flat schematic cell out} {
    set ports [merge::ports_of $schematic $cell]
    lassign [merge::parse [merge::read_lines $flat]] devices capacitors
    lassign [merge::fingers $devices] mosfets others
    set resistors {}
    set rest {}
    foreach device $others {
        if {[is_resistor [dict get $device model]]} {
            lappend resistors $device
        } else {
            lappend rest $device
        }
    }
    set inner [inner_nodes [concat $mosfets $others] $ports]
    lassign [chains $resistors $inner] merged weights
    # the cell's last port is its ground, as in every block of the project
    set ground [lindex $ports end]
    set capacitors [spread $capacitors $weights $ground]
    merge::check_ports $ports [concat $mosfets $rest $merged] $cell $flat
    merge::write $out $cell $ports $mosfets [concat $rest $merged] $capacitors [file tail $flat] \
        "series resistors and parallel fingers merged" layout/merge_series.tcl
    return [list [llength $devices] [llength $mosfets] [llength $resistors] [llength $merged] \
        [llength $capacitors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh layout/merge_series.tcl FLAT.spice SCHEMATIC.spice CELL OUT.spice"
        exit 2
    }
    if {[catch {series::run {*}$argv} counts]} {
        puts stderr "merge_series: $counts"
        exit 1
    }
    lassign $counts before transistors segments resistors capacitors
    puts "merge_series: $before devices in, $transistors transistors, $resistors resistors from $segments segments and $capacitors capacitors out"
}
