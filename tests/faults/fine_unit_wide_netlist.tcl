#!/usr/bin/env tclsh
# ============================================================================
# fine_unit_wide_netlist.tcl  Planted wide fine unit in the merged netlist
# ============================================================================
# Deliberate test bug: run by the faults check after make fine-gds, never on
# the product. Gives the four MIMs of unit 31 in build/fine/
# haudo_fine_bank_merged.spice the size, twice the side of the others, that
# tests/faults/fine_unit_double.patch gives the schematic, as a drawing of
# that unit would. Stops if it finds any other number of them.

set path build/fine/haudo_fine_bank_merged.spice
set handle [open $path]
set lines [split [read $handle] \n]
close $handle

# mid plates of unit 31: the bottom plates under its switch nodes
set mids {}
foreach line $lines {
    if {[regexp {^X\S+ (xf31_s[pn]) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {
        dict set mids $top $bottom
    }
}
if {[dict size $mids] != 2} {
    puts stderr "fine_unit_wide_netlist: unit 31's MIMs not found in $path"
    exit 1
}
set pairs [list [list xf31_sp [dict get $mids xf31_sp]] [list vdp [dict get $mids xf31_sp]] \
    [list xf31_sn [dict get $mids xf31_sn]] [list vdn [dict get $mids xf31_sn]]]
set changed 0
set out {}
foreach line $lines {
    if {[regexp {^(X\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$} $line -> name top bottom params]
            && [list $top $bottom] in $pairs} {
        if {![regsub {l=2.8 w=2$} $line {l=5.6 w=4} line]} {
            puts stderr "fine_unit_wide_netlist: unexpected MIM line: $line"
            exit 1
        }
        incr changed
    }
    lappend out $line
}
if {$changed != 4} {
    puts stderr "fine_unit_wide_netlist: $changed MIMs of unit 31 changed, expected 4"
    exit 1
}
set handle [open $path w]
puts -nonewline $handle [join $out \n]
close $handle
