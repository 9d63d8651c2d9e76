#!/usr/bin/env tclsh
# ============================================================================
# merge_fingers.tcl  Finger merge of a flat Magic extraction
# ============================================================================
# tclsh layout/merge_fingers.tcl FLAT.spice SCHEMATIC.spice CELL OUT.spice
#
# Magic writes every finger as a device of its own, so a whole-macro
# transient evaluates 272 pair fingers where the schematic has two devices.
# Parallel fingers of one model, length and finger width are merged here
# into one instance of the finger's own w with mult and m set to their
# count, the form the kit's own symbols write. The kit's corner shift of
# the threshold scales with the instance's w, so an instance of the summed
# w would shift about 30% less at ss and ff than the drawn 1 um fingers.
# Its mismatch scales with 1/sqrt(l w mult), so mult keeps the merged
# device's spread at that of the fingers' mean. Junction areas and
# perimeters are the fingers' mean, and every capacitor is kept.

namespace eval merge {}

proc merge::read_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                close $handle
                return -code error "$path: continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# port order of CELL in its schematic
proc merge::ports_of {path cell} {
    foreach line [read_lines $path] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    return -code error "$path has no .subckt $cell"
}

# a value with an optional scale letter, in its base unit
proc merge::number {text} {
    set scale {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)$} $text -> mantissa letter]
            || ![string is double -strict $mantissa]} {
        return -code error "not a number: '$text'"
    }
    return [expr {$mantissa * [dict get $scale [string tolower $letter]]}]
}

proc merge::is_mos {model} {
    regexp {^sky130_fd_pr__[np]fet_} $model
}

# Devices as dicts: name, nodes, model, params (ordered). Capacitors as
# triples. Anything else is an error, so that a line is never dropped.
proc merge::parse {lines} {
    set devices {}
    set capacitors {}
    set subckt 0
    foreach line $lines {
        # Magic marks capacitors to a floating substrate with a $ comment
        regsub {\s\$.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set first [string tolower [lindex $line 0]]
        switch -glob -- $first {
            .subckt { incr subckt; continue }
            .ends - .end { continue }
            x* {
                set model_at -1
                for {set i 1} {$i < [llength $line]} {incr i} {
                    if {[string match sky130_fd_pr__* [lindex $line $i]]} {
                        set model_at $i
                        break
                    }
                }
                if {$model_at < 2} {
                    return -code error "no kit model in: $line"
                }
                set params {}
                foreach word [lrange $line [expr {$model_at + 1}] end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        return -code error "unparsed parameter '$word' in: $line"
                    }
                    dict set params [string tolower $key] [number $value]
                }
                set model [lindex $line $model_at]
                set nodes [lrange $line 1 [expr {$model_at - 1}]]
                if {[is_mos $model] && [llength $nodes] != 4} {
                    return -code error "a transistor needs four nodes: $line"
                }
                lappend devices [dict create name [lindex $line 0] nodes $nodes \
                    model $model params $params]
            }
            c* {
                if {[llength $line] != 4} {
                    return -code error "unparsed capacitor: $line"
                }
                lappend capacitors [list [lindex $line 1] [lindex $line 2] [number [lindex $line 3]]]
            }
            default {
                return -code error "unparsed line: $line"
            }
        }
    }
    if {$subckt != 1} {
        return -code error "expected one .subckt, found $subckt"
    }
    return [list $devices $capacitors]
}

# Parallel fingers share model, l, finger width, gate, bulk and the
# unordered pair of drain and source.
proc merge::fingers {devices} {
    set merged {}
    set order {}
    set others {}
    foreach device $devices {
        set model [dict get $device model]
        if {![is_mos $model]} {
            lappend others $device
            continue
        }
        lassign [dict get $device nodes] drain gate source bulk
        set params [dict get $device params]
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {
                return -code error "[dict get $device name] has no $key"
            }
        }
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        if {[dict exists $params m] && [dict get $params m] != 1} {
            return -code error "[dict get $device name] has m, which the merge does not take"
        }

        # shorted dummy
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }

        set ends [lsort [list $drain $source]]
        set finger_w [format %.4f [expr {[dict get $params w] / $nf}]]
        set key [list $model [dict get $params l] $finger_w $gate $bulk {*}$ends]
        if {![dict exists $merged $key]} {
            lappend order $key
            dict set merged $key [dict create name [dict get $device name] \
                nodes [list [lindex $ends 0] $gate [lindex $ends 1] $bulk] \
                model $model l [dict get $params l] w $finger_w count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set entry [dict get $merged $key]

        # drain-side figures go with the merged device's first node
        if {$drain eq [lindex $ends 0]} {
            set pairs {ad ad as as pd pd ps ps}
        } else {
            set pairs {ad as as ad pd ps ps pd}
        }
        foreach {from to} $pairs {
            dict set entry $to [expr {[dict get $entry $to] + [dict get $params $from]}]
        }
        dict set entry count [expr {[dict get $entry count] + $nf}]
        dict set merged $key $entry
    }
    set result {}
    foreach key $order {
        lappend result [dict get $merged $key]
    }
    return [list $result $others]
}

# Magic's inner net names hold '/' and '#'; ports and labels keep theirs.
proc merge::net_name {net} {
    variable renamed
    if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        if {[regexp {^net[0-9]+$} $net]} {
            return -code error "net $net clashes with the names given to inner nets"
        }
        return $net
    }
    if {![dict exists $renamed $net]} {
        dict set renamed $net net[expr {[dict size $renamed] + 1}]
    }
    return [dict get $renamed $net]
}

proc merge::format_value {value} {
    format %.6g $value
}

proc merge::write {path cell ports mosfets others capacitors origin
        {merged "parallel fingers merged"} {generator layout/merge_fingers.tcl}} {
    variable renamed
    set renamed {}
    set out {}
    lappend out "* $cell, $merged"
    lappend out "* Generated by $generator from $origin, Magic's flat"
    lappend out "* extraction of the drawn layout. Do not edit."
    lappend out ".subckt $cell $ports"
    foreach device $mosfets {
        set nodes [lmap net [dict get $device nodes] {net_name $net}]
        set line "[dict get $device name] $nodes [dict get $device model]"
        set count [dict get $device count]
        append line " w=[format_value [dict get $device w]] l=[format_value [dict get $device l]] nf=1"
        foreach key {ad as pd ps} {
            append line " $key=[format_value [expr {[dict get $device $key] / $count}]]"
        }
        append line " mult=$count m=$count"
        lappend out $line
    }
    foreach device $others {
        set nodes [lmap net [dict get $device nodes] {net_name $net}]
        set line "[dict get $device name] $nodes [dict get $device model]"
        dict for {key value} [dict get $device params] {
            append line " $key=[format_value $value]"
        }
        lappend out $line
    }
    # Magic writes its capacitors in no fixed order; sorted by their nets,
    # the same layout gives the same netlist
    set sorted {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$value != 0 && $a ne $b} {
            lappend sorted [list {*}[lsort [list $a $b]] $value]
        }
    }
    set index 0
    foreach capacitor [lsort -index 0 [lsort -index 1 [lsort -real -index 2 $sorted]]] {
        lassign $capacitor a b value
        lappend out "Cw[incr index] [net_name $a] [net_name $b] [format_value $value]"
    }
    lappend out ".ends $cell"
    set handle [open $path.part w]
    puts $handle [join $out \n]
    close $handle
    file rename -force $path.part $path
}

# ---------------------------------------------------------------- schematic names
# The transistors written directly in CELL's .subckt, as lists of their
# match key (model, l, finger w, gate, bulk, drain and source in order)
# and name. Subcircuit instances and other devices are left out.
proc merge::schematic_mosfets {path cell} {
    set result {}
    set inside 0
    foreach line [read_lines $path] {
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set model_at [lsearch -glob $line sky130_fd_pr__*]
        if {$model_at < 0 || ![is_mos [lindex $line $model_at]]} {
            continue
        }
        if {$model_at != 5} {
            return -code error "$path: a transistor needs four nodes: $line"
        }
        set params {}
        foreach word [lrange $line [expr {$model_at + 1}] end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                return -code error "$path: unparsed parameter '$word' in: $line"
            }
            dict set params [string tolower $key] [number $value]
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                return -code error "$path: [lindex $line 0] has no $key"
            }
        }
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        lassign [lrange $line 1 4] drain gate source bulk
        set finger_w [format %.4f [expr {double([dict get $params w]) / $nf}]]
        set key [list [lindex $line $model_at] [dict get $params l] $finger_w $gate $bulk \
            {*}[lsort [list $drain $source]]]
        lappend result [list $key [lindex $line 0]]
    }
    return $result
}

# A merged transistor takes the name of the one schematic transistor with
# its model, l, finger w and nodes, so that a bench can probe it by the
# schematic's name. One that matches none, or several, keeps Magic's.
proc merge::schematic_names {mosfets others schematic cell} {
    set candidates [schematic_mosfets $schematic $cell]
    set named {}
    foreach device $mosfets {
        lassign [dict get $device nodes] first gate second bulk
        set key [list [dict get $device model] [dict get $device l] [dict get $device w] \
            $gate $bulk $first $second]
        set matches [lsearch -all -inline -exact -index 0 $candidates $key]
        if {[llength $matches] == 1} {
            dict set device name [lindex $matches 0 1]
        }
        lappend named $device
    }
    set seen {}
    foreach device [concat $named $others] {
        set name [string tolower [dict get $device name]]
        if {[dict exists $seen $name]} {
            return -code error "two devices named [dict get $device name] after naming"
        }
        dict set seen $name 1
    }
    return $named
}

# every port of CELL must reach a device of the netlist written
proc merge::check_ports {ports devices cell flat} {
    foreach port $ports {
        set found 0
        foreach device $devices {
            if {$port in [dict get $device nodes]} {
                set found 1
                break
            }
        }
        if {!$found} {
            return -code error "port $port of $cell reaches no device in $flat"
        }
    }
}

proc merge::run {flat schematic cell out} {
    set ports [ports_of $schematic $cell]
    lassign [parse [read_lines $flat]] devices capacitors
    lassign [fingers $devices] mosfets others
    set mosfets [schematic_names $mosfets $others $schematic $cell]
    check_ports $ports [concat $mosfets $others] $cell $flat
    write $out $cell $ports $mosfets $others $capacitors [file tail $flat]
    return [list [llength $devices] [llength $mosfets] [llength $others]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl FLAT.spice SCHEMATIC.spice CELL OUT.spice"
        exit 2
    }
    if {[catch {merge::run {*}$argv} counts]} {
        puts stderr "merge_fingers: $counts"
        exit 1
    }
    lassign $counts before transistors others
    puts "merge_fingers: $before devices in, $transistors transistors and $others other devices out"
}
