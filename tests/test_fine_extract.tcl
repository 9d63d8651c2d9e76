#!/usr/bin/env tclsh
# ============================================================================
# test_fine_extract.tcl  Series resistor merge of the fine bank's extraction
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]
source [file join $root layout merge_series.tcl]
work_folder series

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
# A first section of two segments: a to b becomes a-n2 and n2-b (a is the
# end that fewer segments share), with n1 shared
# half and half between a and n2 and n3 one third and two thirds between n2
# and b; n1 to n3 lands on a-b, a-n2 and n2-b, and its n2-n2 part goes. The
# 4 aF from a to d goes to ground at both ends. The string c to d starts at
# d, the end that fewer segments share.
set drawn_sections $series::sections
set series::sections {2}
set flat [file join $root tests cases series_flat.spice]
set schematic [file join $root tests cases series_schematic.spice]
set out [file join $work merged.spice]
if {[catch {series::run $flat $schematic cell $out} message]} {
    result series_known 0 $message
} else {
    set lines [merged_lines $out]
    set problems {}
    set expect {
        X1  {a net1 vss sky130_fd_pr__res_high_po_0p35 l=4}
        X3  {net1 b vss sky130_fd_pr__res_high_po_0p35 l=6}
        X5  {b c vss sky130_fd_pr__res_high_po_0p35 l=3}
        X7  {d c vss sky130_fd_pr__res_high_po_0p35 l=2}
        X8  {d g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 mult=1 m=1}
        Cw1 {a b 3.33333e-16}
        Cw2 {a net1 2.16667e-15}
        Cw3 {a vss 1.004e-15}
        Cw4 {b net1 3.33333e-16}
        Cw5 {b vss 2e-15}
        Cw6 {c vss 5e-16}
        Cw7 {d vss 5.04e-16}
        Cw8 {net1 vss 1.5e-15}
    }
    foreach {name text} $expect {
        set line [line_of $lines $name]
        if {[lrange $line 1 end] ne $text} {
            lappend problems "$name reads '$line'"
        }
    }
    if {[llength $lines] != 13} {
        lappend problems "[llength $lines] lines, expected 13"
    }
    result series_known [expr {![llength $problems]}] [join $problems "; "]
}
set series::sections $drawn_sections

# ---------------------------------------------------------------- bad input
set good [read_file $flat]
foreach {name from to} {
    series_two_nodes   {X7 x# d vss} {X7 x# d}
    series_no_length   {X5 b c vss sky130_fd_pr__res_high_po_0p35 l=3} {X5 b c vss sky130_fd_pr__res_high_po_0p35 w=3}
    series_loop        "X6 c x# vss sky130_fd_pr__res_high_po_0p35 l=1\nX7 x# d vss" "X6 y# x# vss sky130_fd_pr__res_high_po_0p35 l=1\nX7 x# y# vss"
    series_unknown     {C5 x# vss 1f} {L5 x# vss 1n}
} {
    if {[string first $from $good] < 0} {
        result $name 0 "the case text '$from' is not in series_flat.spice"
        continue
    }
    set path [file join $work $name.spice]
    write_file $path [string map [list $from $to] $good]
    set status [catch {series::run $path $schematic cell [file join $work $name.out]} message]
    result $name [expr {$status && ![file exists [file join $work $name.out]]}] \
        "merged without an error"
}
set status [catch {series::run [file join $work absent.spice] $schematic cell \
    [file join $work absent.out]} message]
result series_missing_file $status "a missing netlist merged without an error"
write_file [file join $work spare.spice] ".subckt cell a b c d g vss spare\n.ends cell\n"
set status [catch {series::run $flat [file join $work spare.spice] cell \
    [file join $work spare.out]} message]
result series_lost_port $status "a port that reaches no device merged without an error"

# ---------------------------------------------------------------- drawn bank
# The merged netlist against Magic's own per-segment extraction through
# signoff: the same transistors and MIMs, the same resistor length, the same
# total capacitance on each drain and fine line (only the far ends of their
# capacitors move), and a total that loses at most the capacitors within one
# string and gains at most those that went to ground at both ends.
proc net_sums {path} {
    set lines [lsearch -all -inline -not -regexp [merge::read_lines $path] {^Rfloat}]
    lassign [merge::parse $lines] devices capacitors
    set counts {}
    set length 0.0
    set string {}
    foreach device $devices {
        set model [dict get $device model]
        lassign [dict get $device nodes] a b
        if {[series::is_resistor $model]} {
            set length [expr {$length + [dict get $device params l]}]
            # strings as sets of nets joined by segments, short of the rail
            if {$a ne "vpl" && $b ne "vpl"} {
                set ga [expr {[dict exists $string $a] ? [dict get $string $a] : $a}]
                set gb [expr {[dict exists $string $b] ? [dict get $string $b] : $b}]
                dict for {net group} $string {
                    if {$group eq $gb} { dict set string $net $ga }
                }
                dict set string $a $ga
                dict set string $b $ga
            }
        }
        if {[merge::is_mos $model]} {
            lassign [dict get $device nodes] drain gate source bulk
            if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
                continue
            }
        }
        dict incr counts $model
    }
    set on_net {}
    set total 0.0
    set within 0.0
    set folded 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set total [expr {$total + $value}]
        if {$a ne "vss" && $b ne "vss" && ($value < $series::fold_below
                || [regexp $series::quiet $a] || [regexp $series::quiet $b])} {
            set folded [expr {$folded + $value}]
        }
        if {[dict exists $string $a] && [dict exists $string $b]
                && [dict get $string $a] eq [dict get $string $b]} {
            set within [expr {$within + $value}]
        }
        foreach net [lsort -unique [list $a $b]] {
            if {[regexp {^(vdp|vdn|fth[0-9]+)$} $net]} {
                dict set on_net $net [expr {([dict exists $on_net $net] ? [dict get $on_net $net] : 0.0) + $value}]
            }
        }
    }
    return [list $counts $length $on_net $total $within $folded]
}

set merged_bank [file join $root build fine haudo_fine_bank_merged.spice]
set reference_bank [file join $root build extracted haudo_fine_bank.spice]
if {![file exists $merged_bank] || ![file exists [file join $root build fine haudo_fine_bank.gds]]} {
    result fine_merge_reference 0 "no drawn bank: run make fine-gds first"
} elseif {[catch {exec signoff extract tests/cases/fine_magic_reference.toml haudo_fine_bank 2>@1} message]} {
    result fine_merge_reference 0 "signoff extract failed: [string range $message end-300 end]"
} elseif {![regexp {extracted by Magic} [read_file $reference_bank]]} {
    result fine_merge_reference 0 "$reference_bank is not Magic's own extraction"
} elseif {[catch {net_sums $reference_bank} reference] || [catch {net_sums $merged_bank} merged]} {
    result fine_merge_reference 0 "unreadable netlist: [expr {[info exists merged] ? $merged : $reference}]"
} else {
    lassign $reference ref_counts ref_length ref_on_net ref_total ref_within ref_folded
    lassign $merged counts length on_net total
    set segments [expr {[dict exists $ref_counts sky130_fd_pr__res_high_po_0p35] ? [dict get $ref_counts sky130_fd_pr__res_high_po_0p35] : 0}]
    result fine_merge_reference [expr {$segments > 1000}] "only $segments resistor segments in the reference"
    set problems {}
    foreach model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__cap_mim_m3_1} {
        set a [expr {[dict exists $ref_counts $model] ? [dict get $ref_counts $model] : 0}]
        set b [expr {[dict exists $counts $model] ? [dict get $counts $model] : 0}]
        if {$a != $b} {
            lappend problems "$model $b against $a"
        }
    }
    result fine_merge_devices [expr {![llength $problems]}] [join $problems "; "]
    result fine_merge_length [expr {abs($length - $ref_length) < 1e-6 * $ref_length}] \
        "resistor length $length against $ref_length um"
    set problems {}
    dict for {net value} $ref_on_net {
        if {![dict exists $on_net $net]} {
            lappend problems "$net missing"
        } elseif {abs([dict get $on_net $net] - $value) > 1e-6 * $value} {
            lappend problems "$net [dict get $on_net $net] against $value"
        }
    }
    result fine_merge_capacitance [expr {[dict size $ref_on_net] == 65 && ![llength $problems]}] \
        "[dict size $ref_on_net] drain and line nets; [join [lrange $problems 0 4] {; }]"
    result fine_merge_total [expr {$total >= $ref_total - $ref_within && $total <= $ref_total + $ref_folded}] \
        "total capacitance [format %.4g $total] against [format %.4g $ref_total], [format %.4g $ref_within] of it within strings"
}

finish
