#!/usr/bin/env tclsh
# ============================================================================
# test_core_extract.tcl  Finger merge of the drawn core's extraction
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
source [file join $root layout merge_fingers.tcl]
work_folder extract

proc merged_lines {path} {
    set lines {}
    foreach line [merge::read_lines $path] {
        if {[regexp {^[XC]} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc line_of {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# ---------------------------------------------------------------- known netlist
# X1 to X3 are one device of 3 fingers of 1 um: X2's source area lands on
# the merged drain, because its drain is vss. X4 is a shorted dummy and X5
# a finger of another width.
set out [file join $work merged.spice]
if {[catch {merge::run [file join $root tests cases merge_flat.spice] \
        [file join $root tests cases merge_schematic.spice] cell $out} message]} {
    result merge_known 0 $message
} else {
    set lines [merged_lines $out]
    set problems {}
    set expect {
        X1 {out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.2 as=0.266667 pd=2 ps=2.66667 mult=3 m=3}
        X5 {out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.5 as=0.5 pd=5 ps=5 mult=1 m=1}
        X6 {net1 out vss sky130_fd_pr__res_high_po_0p35 l=5.5}
        X7 {net1 in vss sky130_fd_pr__res_high_po_0p35 l=5.5}
        Cw1 {net1 vss 1.25e-16}
        Cw2 {out vss 2.5e-15}
    }
    foreach {name text} $expect {
        set line [line_of $lines $name]
        if {[lrange $line 1 end] ne $text} {
            lappend problems "$name reads '$line'"
        }
    }
    foreach name {X2 X3 X4 Cw3} {
        if {[line_of $lines $name] ne ""} {
            lappend problems "$name is still there"
        }
    }
    if {[llength $lines] != 6} {
        lappend problems "[llength $lines] lines, expected 6"
    }
    if {![regexp -line {^\.subckt cell in out vss$} [read_file $out]]} {
        lappend problems "ports not in the schematic's order"
    }
    result merge_known [expr {![llength $problems]}] [join $problems "; "]
}

# ---------------------------------------------------------------- bad input
set good [read_file [file join $root tests cases merge_flat.spice]]
set schematic [file join $root tests cases merge_schematic.spice]
foreach {name from to} {
    merge_bad_parameter  {w=2 l=0.15} {w=2x l=0.15}
    merge_unknown_line   {C1 in out 0} {Q1 in out vss npn}
    merge_bad_capacitor  {C0 out vss 2.5f} {C0 out vss}
    merge_three_nodes    {X5 out in vss vss} {X5 out in vss}
    merge_multiplier     {w=2 l=0.15} {w=2 l=0.15 m=2}
    merge_no_subckt      {.subckt cell_flat} {}
    merge_name_clash     {C0 out vss 2.5f} {C0 net1 vss 2.5f}
} {
    if {[string first $from $good] < 0} {
        result $name 0 "the case text '$from' is not in merge_flat.spice"
        continue
    }
    set path [file join $work $name.spice]
    write_file $path [string map [list $from $to] $good]
    set status [catch {merge::run $path $schematic cell [file join $work $name.out]} message]
    result $name [expr {$status && ![file exists [file join $work $name.out]]}] \
        "merged without an error"
}
set status [catch {merge::run [file join $work absent.spice] $schematic cell \
    [file join $work absent.out]} message]
result merge_missing_file $status "a missing netlist merged without an error"
set status [catch {merge::run [file join $root tests cases merge_flat.spice] $schematic \
    other [file join $work other.out]} message]
result merge_missing_cell $status "a cell absent from the schematic merged without an error"
write_file [file join $work spare.spice] ".subckt cell in out vss spare\n.ends cell\n"
set status [catch {merge::run [file join $root tests cases merge_flat.spice] \
    [file join $work spare.spice] cell [file join $work spare.out]} message]
result merge_lost_port $status "a port that reaches no device merged without an error"

# ---------------------------------------------------------------- schematic names
# XMone takes its name, X3 (two parallel matches) and X4 (none) keep
# Magic's, and XMp's finger width of 2.5 um comes from w 5 over nf 2. X4
# must not take XMin's name, which lies in another subcircuit.
set names_flat [file join $root tests cases merge_names_flat.spice]
set names_schematic [file join $root tests cases merge_names_schematic.spice]
set out [file join $work named.spice]
if {[catch {merge::run $names_flat $names_schematic named $out} message]} {
    result merge_names 0 $message
} else {
    set names [lmap line [merged_lines $out] {lindex $line 0}]
    set expect {XMone X3 X4 XMp Cw1}
    result merge_names [expr {[lsort $names] eq [lsort $expect]}] "names $names, expected $expect"
    set line [line_of [merged_lines $out] XMone]
    result merge_names_merged [expr {[lrange $line 1 4] eq {out in vss vss} && [regexp {mult=2 m=2$} $line]}] \
        "XMone reads '$line'"
}

foreach {name from to} {
    merge_names_clash      {XMp    out} {X4     out}
    merge_names_bad_value  {w=5 l=0.5} {w=5x l=0.5}
    merge_names_three_nodes {XMp    out  in   bias bias} {XMp    out  in   bias}
} {
    set good [read_file $names_schematic]
    if {[string first $from $good] < 0} {
        result $name 0 "the case text '$from' is not in merge_names_schematic.spice"
        continue
    }
    set path [file join $work $name.spice]
    write_file $path [string map [list $from $to] $good]
    set status [catch {merge::run $names_flat $path named [file join $work $name.out]} message]
    result $name [expr {$status && ![file exists [file join $work $name.out]]}] \
        "merged without an error"
}

# ---------------------------------------------------------------- drawn core
# The merged netlist against Magic's own per-finger extraction through
# signoff: the same gate width on every gate net, the same junction area
# and the same capacitance on every named net.
proc add_to {name key value} {
    upvar 1 $name table
    set sum [expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}]
    dict set table $key [expr {$sum + $value}]
}

# signoff ties floating metal pieces to ground through 1e15 ohm
proc device_sums {path} {
    set lines [lsearch -all -inline -not -regexp [merge::read_lines $path] {^Rfloat}]
    lassign [merge::parse $lines] devices capacitors
    set width {}
    set junction {}
    set capacitance {}
    set transistors 0
    foreach device $devices {
        if {![merge::is_mos [dict get $device model]]} {
            continue
        }
        lassign [dict get $device nodes] drain gate source bulk
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }
        incr transistors
        set params [dict get $device params]
        set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        add_to width "[dict get $device model] $gate" [expr {$copies * [dict get $params w]}]
        foreach {net key} [list $drain ad $source as] {
            add_to junction $net [expr {$copies * [dict get $params $key]}]
        }
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        foreach net [lsort -unique [list $a $b]] {
            add_to capacitance $net $value
        }
    }
    return [list $width $junction $capacitance $transistors]
}

proc compare_named {name reference merged scale} {
    set problems {}
    dict for {key value} $reference {
        if {[string match net* [lindex $key end]]} {
            continue
        }
        if {![dict exists $merged $key]} {
            lappend problems "$key missing"
        } elseif {abs([dict get $merged $key] - $value) > 1e-3 * abs($value) + $scale} {
            lappend problems "$key [dict get $merged $key] against $value"
        }
    }
    dict for {key value} $merged {
        if {![string match net* [lindex $key end]] && ![dict exists $reference $key]} {
            lappend problems "$key only in the merged netlist"
        }
    }
    result $name [expr {![llength $problems]}] [join [lrange $problems 0 4] "; "]
}

set merged_core [file join $root build core haudo_core_merged.spice]
set reference_core [file join $root build extracted haudo_core.spice]
if {![file exists $merged_core] || ![file exists [file join $root build core haudo_core.gds]]} {
    result core_merge_reference 0 "no drawn core: run make core-gds first"
} elseif {[catch {exec signoff extract tests/cases/core_magic_reference.toml haudo_core 2>@1} message]} {
    result core_merge_reference 0 "signoff extract failed: [string range $message end-300 end]"
} elseif {![regexp {extracted by Magic} [read_file $reference_core]]} {
    result core_merge_reference 0 "$reference_core is not Magic's own extraction"
} elseif {[catch {device_sums $reference_core} reference] || [catch {device_sums $merged_core} merged]} {
    result core_merge_reference 0 "unreadable netlist: [expr {[info exists merged] ? $merged : $reference}]"
} else {
    lassign $reference ref_width ref_junction ref_capacitance ref_count
    lassign $merged width junction capacitance count
    result core_merge_reference [expr {$ref_count > 300}] "only $ref_count fingers in the reference"
    compare_named core_merge_gate_width $ref_width $width 1e-6
    compare_named core_merge_junction $ref_junction $junction 1e-6
    compare_named core_merge_capacitance $ref_capacitance $capacitance 1e-18
    # pair 2, plate drivers 8, bank switches 15, as in spice/haudo_core.spice
    result core_merge_devices [expr {$count == 25}] "$count transistors after the merge"
}

# ---------------------------------------------------------------- kit corner
# Eight drawn fingers against their merge at a V_GS of 0.75 V, at ss and
# -40 C and at ff and 85 C, under the kit's start-up settings. An instance
# of the summed w (w=8 nf=8) reads 37% high at ss and 9% low at ff here,
# because the kit scales its corner shift of the threshold with the
# instance's w.
set init [file join $work init]
file mkdir $init
write_file [file join $init .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
set merged_corner [file join $work merged_corner.spice]
if {![info exists env(PDK_ROOT)]} {
    result merge_kit_corner 0 "PDK_ROOT is not set"
} elseif {[catch {merge::run [file join $root tests cases merge_corner_flat.spice] \
        [file join $root tests cases merge_corner_schematic.spice] merged $merged_corner} message]} {
    result merge_kit_corner 0 $message
} else {
    set env(SPICE_USERINIT_DIR) $init
    foreach {corner temp} {ss -40 ff 85} {
        set name merge_kit_corner_$corner
        set deck [string map [list PDK $env(PDK_ROOT) CORNER $corner TEMP $temp \
            FLAT [file join $root tests cases merge_corner_flat.spice] MERGED $merged_corner] \
            [read_file [file join $root tests cases merge_corner.sp]]]
        write_file [file join $work $name.sp] $deck
        if {[catch {run_ngspice [file join $work $name.sp]} figures]} {
            result $name 0 $figures
            continue
        }
        if {![dict exists $figures id_fingers_ua] || ![dict exists $figures id_merged_ua]} {
            result $name 0 "no drain current printed"
            continue
        }
        set fingers [dict get $figures id_fingers_ua]
        set merged [dict get $figures id_merged_ua]
        result $name [expr {$fingers > 1 && abs($merged / $fingers - 1) < 0.002}] \
            "merged $merged uA against $fingers uA of the fingers"
    }
}

finish
