# ============================================================================
# haudo_fine_bank.tcl  Drawn fine tuning bank, 63 units and a dummy
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/haudo_fine_bank.tcl

# ---------------------------------------------------------------- sizes
# Every size follows spice/haudo_fine_bank.spice. Each side's two 54 um
# plate resistors are drawn as one string of 11 segments.
set mim_w           2.8
set mim_l           2
# the rotated cell grows in y only, by this much at each edge over w 2
set mim_grow        [expr {($mim_w - 2) / 2.0}]
set switch_w        0.42
set switch_l        0.15
set plate_res_w     0.35
set plate_res_parts 11
set plate_res_l     [expr {2 * 54.0 / $plate_res_parts}]

set gds_out         build/fine/haudo_fine_bank.gds

# ---------------------------------------------------------------- thermometer order
# Unit number (fine line) at each place, row 0 at the top next to the core.
# Code k sits at row (k0 k2 k4) and column (k1 k3 k5) in bits of k, so
# consecutive codes fall in opposite halves and every four codes cover the
# four quadrants. D is the dummy.
set bank_map {
    { 0 32  8 40  2 34 10 42}
    {16 48 24 56 18 50 26 58}
    { 4 36 12 44  6 38 14 46}
    {20 52 28 60 22 54 30 62}
    { 1 33  9 41  3 35 11 43}
    {17 49 25 57 19 51 27 59}
    { 5 37 13 45  7 39 15 47}
    {21 53 29 61 23 55 31  D}
}

# ---------------------------------------------------------------- drawing helpers
box 0 0 1um 1um

proc fmt {v} { format %.3f $v }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [fmt $xa]um [fmt $ya]um [fmt $xb]um [fmt $yb]um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc mcon {x y} {
    pad locali $x $y 0.17 0.17
    pad metal1 $x $y 0.29 0.29
    pad mcon $x $y 0.17 0.17
}
proc via1 {x y} {
    pad metal1 $x $y 0.32 0.26
    pad metal2 $x $y 0.32 0.26
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y} {
    pad metal2 $x $y 0.37 0.37
    pad metal3 $x $y 0.37 0.37
    pad via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    pad metal3 $x $y 0.38 0.38
    pad metal4 $x $y 0.38 0.38
    pad via3 $x $y 0.32 0.32
}
proc via4 {x y} {
    pad metal4 $x $y 1.6 1.6
    pad metal5 $x $y 1.6 1.6
    pad via4 $x $y 1.18 1.18
}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

proc place {cell orient x y name} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [fmt $x]um [fmt $y]um
    } else {
        getcell $cell $orient child 0 0 parent [fmt $x]um [fmt $y]um
    }
    identify $name
}

proc port_label {name layer x y} {
    pad $layer $x $y 0.4 0.4
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
}

# ---------------------------------------------------------------- device cells
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l]
set switch_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $switch_w l $switch_l nf 1 guard 0]
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $plate_res_w l $plate_res_l nx $plate_res_parts guard 0]

# ---------------------------------------------------------------- unit frame
# The unit runs from y = 0 (vdn line) to y = unit_h (vdp line). Its spine
# holds, from the top, C1 over C2 and C4 over C3, each pair sharing one
# bottom plate and one bottom contact strip, and the switch sits in the gap
# between the pairs. The plate resistors lie to the right as two blocks of
# 11 horizontal segments, sp to vpl above and sn to vpl below, each string
# starting at the block's inner edge next to the switch. The blocks stand
# string_gap apart: at one segment pitch the two switch nodes coupled by
# 0.57 fF per unit, which bridges the drains through the MIMs at code 0.
# Generated cell offsets, in um, for w 2: the rotated MIM's bottom plate
# reaches 1.93 from its centre and its top plate metal4 spans -0.075 to
# 1.535, each edge moving out by mim_grow for a wider MIM; the
# rotated resistor's heads carry metal1 from 4.855 to 6.96 off its centre,
# at a segment pitch of 0.83.
set unit_h      [expr {19.4 + 8 * $mim_grow}]
set string_gap  1.6
set mid_y       [expr {$unit_h / 2.0}]
set spine_x     1.4
set res_x       9.6
set unit_w      17.4
set seg_pitch   0.83
set head_in     4.855
set head_out    6.96
# capm.11 keeps 1.34 um between the bottom plates of neighbouring rows
set plate_edge  0.7
set pair_y      [expr {$plate_edge + 1.93 + $mim_grow}]
# Metal3 must keep 1.2 um from a bottom plate (capm.2b), so the switch
# nodes drop from their top plates onto the first resistor heads.
set node_x      4.1
set gate_via_x  2.3
set tap_x       [expr {$spine_x - 1.15}]
set track_x0    [expr {$res_x - 4.4}]
set track_pitch 0.6
set vpl_x       [expr {$res_x + 6.8}]

# k = 0 is the top segment, 10 the sp end, 11 the sn end and 21 the bottom
proc seg_y {k} {
    global mid_y seg_pitch string_gap
    set inner [expr {$string_gap / 2.0 + 0.175}]
    if {$k <= 10} {
        return [expr {$mid_y + $inner + (10 - $k) * $seg_pitch}]
    }
    return [expr {$mid_y - $inner - ($k - 11) * $seg_pitch}]
}
proc block_y {upper} {
    global mid_y
    set ends [expr {$upper ? [list [seg_y 0] [seg_y 10]] : [list [seg_y 11] [seg_y 21]]}]
    return [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
}

proc node_stack {x y} {
    stack $x $y 1 4
    pad metal3 $x $y 0.6 0.42
}

# Draws a unit, or with dummy 1 the dummy: plates, switch and gate on one
# net with its tap, string ends joined on a metal3 rail of their own.
proc draw_unit {cell dummy} {
    foreach v [info globals] { global $v }
    load $cell

    # spine, bottom pair then top pair
    set y3 $pair_y
    set y4 [expr {$pair_y + 3.34 + 2 * $mim_grow}]
    set y2 [expr {$unit_h - $pair_y - 3.34 - 2 * $mim_grow}]
    set y1 [expr {$unit_h - $pair_y}]
    place $mim_cell 270 $spine_x $y3 xc3
    place $mim_cell 90 $spine_x $y4 xc4
    place $mim_cell 270 $spine_x $y2 xc2
    place $mim_cell 90 $spine_x $y1 xc1
    place $switch_cell 90 $spine_x $mid_y xms
    place $res_cell 90 $res_x [block_y 1] xrp
    place $res_cell 90 $res_x [block_y 0] xrn

    # top plates of C2 and C4 onto the first segment of each string
    set sp_y [seg_y 10]
    set sn_y [seg_y 11]
    set xe [expr {$node_x + 0.19}]
    rect metal4 [expr {$spine_x + 0.6}] [expr {$y2 - 1.535 - $mim_grow}] $xe [expr {$y2 - 1.155 - $mim_grow}]
    rect metal4 [expr {$node_x - 0.19}] [expr {$sp_y - 0.19}] $xe [expr {$y2 - 1.155 - $mim_grow}]
    rect metal4 [expr {$spine_x + 0.6}] [expr {$y4 + 1.155 + $mim_grow}] $xe [expr {$y4 + 1.535 + $mim_grow}]
    rect metal4 [expr {$node_x - 0.19}] [expr {$y4 + 1.155 + $mim_grow}] $xe [expr {$sn_y + 0.19}]
    node_stack $node_x $sp_y
    node_stack $node_x $sn_y

    # switch drain up to sp, source down to sn, on the heads' own rows
    set xh [expr {$res_x - $head_out + 0.1}]
    rect metal1 [expr {$spine_x - 0.21}] [expr {$sp_y - 0.125}] $xh [expr {$sp_y + 0.125}]
    rect metal1 [expr {$spine_x - 0.21}] [expr {$sn_y - 0.125}] $xh [expr {$sn_y + 0.125}]
    rect metal1 [expr {$spine_x - 0.21}] [expr {$mid_y + 0.105}] [expr {$spine_x + 0.21}] $sp_y
    rect metal1 [expr {$spine_x - 0.21}] $sn_y [expr {$spine_x + 0.21}] [expr {$mid_y - 0.105}]
    rect metal1 [expr {$spine_x - 0.7}] [expr {$mid_y - 0.145}] [expr {$spine_x - 0.37}] [expr {$mid_y + 0.145}]
    rect metal1 [expr {$spine_x + 0.37}] [expr {$mid_y - 0.145}] [expr {$gate_via_x + 0.16}] [expr {$mid_y + 0.145}]

    # LU.2 wants a tap within 15 um of every switch
    pad psubdiff $tap_x $mid_y 0.45 0.45
    pad psubdiffcont $tap_x $mid_y 0.17 0.17
    pad locali $tap_x $mid_y 0.33 0.33

    # strings: straps alternate right and left, away from each first segment
    foreach {first last step} {10 0 -1 11 21 1} {
        set side 1
        for {set k $first} {$k != $last} {incr k $step} {
            set ya [seg_y $k]
            set yb [seg_y [expr {$k + $step}]]
            set x [expr {$res_x + $side * ($head_out - 0.2)}]
            rect metal1 [expr {$x - 0.2}] [expr {min($ya, $yb) - 0.125}] [expr {$x + 0.2}] [expr {max($ya, $yb) + 0.125}]
            set side [expr {-$side}]
        }
    }

    if {$dummy} {
        # every top plate, both switch nodes and the gate on the tap
        set xj 3.11
        rect metal4 [expr {$spine_x + 0.6}] [expr {$y1 - 0.075 - $mim_grow}] [expr {$xj + 0.19}] [expr {$y1 + 0.305 - $mim_grow}]
        rect metal4 [expr {$xj - 0.19}] [expr {$y2 - 1.535 - $mim_grow}] [expr {$xj + 0.19}] [expr {$y1 + 0.305 - $mim_grow}]
        rect metal4 [expr {$spine_x + 0.6}] [expr {$y3 - 0.305 + $mim_grow}] [expr {$xj + 0.19}] [expr {$y3 + 0.075 + $mim_grow}]
        rect metal4 [expr {$xj - 0.19}] [expr {$y3 - 0.305 + $mim_grow}] [expr {$xj + 0.19}] [expr {$y4 + 1.535 + $mim_grow}]
        rect metal1 [expr {$tap_x - 0.2}] [expr {$sn_y - 0.125}] [expr {$spine_x - 0.37}] [expr {$sp_y + 0.125}]
        rect metal1 [expr {$tap_x - 0.2}] [expr {$sp_y - 0.125}] [expr {$spine_x}] [expr {$sp_y + 0.125}]
        rect metal1 [expr {$tap_x - 0.2}] [expr {$sn_y - 0.125}] [expr {$spine_x}] [expr {$sn_y + 0.125}]
        mcon $tap_x $mid_y
        set xr [expr {$res_x + $head_in + 0.3}]
        foreach k {0 21} {
            stack $xr [seg_y $k] 1 3
        }
        vwire metal3 $xr [seg_y 21] [seg_y 0] 0.37
    } else {
        # plates to the drain lines, gate to its track, string ends to vpl
        vwire metal4 $spine_x [expr {$y1 + 1.4 + $mim_grow}] $unit_h 0.6
        vwire metal4 $spine_x 0 [expr {$y3 - 1.4 - $mim_grow}] 0.6
        via1 $gate_via_x $mid_y
        foreach k {0 21} {
            via1 $vpl_x [seg_y $k]
        }
    }
}

draw_unit haudo_fine_unit 0
draw_unit haudo_fine_dummy 1

# ============================================================================
# top cell, row 0 at the top, the core above it
# ============================================================================
load haudo_fine_bank

# ---------------------------------------------------------------- units
# Odd rows are flipped, so each drain line serves the two rows beside it:
# vdp on the even boundaries, vdn on the odd ones.
set rows    8
set columns 8
set bank_w  [expr {$columns * $unit_w}]
set bank_h  [expr {$rows * $unit_h}]
proc row_y {r} {
    global bank_h unit_h
    return [expr {$bank_h - ($r + 1) * $unit_h}]
}
proc boundary_y {b} {
    global bank_h unit_h
    return [expr {$bank_h - $b * $unit_h}]
}

set track_top    [expr {$bank_h + 4.5}]
set track_bottom -6.0
set tracks {}
for {set r 0} {$r < $rows} {incr r} {
    set flip [expr {$r % 2}]
    set y0 [row_y $r]
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $unit_w}]
        set unit [lindex $bank_map $r $c]
        set cell [expr {$unit eq "D" ? "haudo_fine_dummy" : "haudo_fine_unit"}]
        if {$flip} {
            place $cell v $x0 [expr {$y0 + $unit_h}] xu_${r}_$c
        } else {
            place $cell "" $x0 $y0 xu_${r}_$c
        }
        if {$unit eq "D"} {
            continue
        }

        # Extraction flattens the layout and keeps top-cell labels only, so
        # the probe names sit on top-cell pads over the switch node pads.
        foreach name {sp sn} y [list [seg_y 10] [seg_y 11]] {
            set yl [expr {$flip ? $y0 + $unit_h - $y : $y0 + $y}]
            pad metal3 [expr {$x0 + $node_x}] $yl 0.6 0.42
            net_label xf${unit}_$name metal3 [expr {$x0 + $node_x}] $yl
        }

        # Rows 0 to 3 leave at the top and rows 4 to 7 at the bottom, each
        # on its own track, so no gate stub crosses another unit's track.
        set track [expr {$r < 4 ? $r : 7 - $r}]
        set xt [expr {$x0 + $track_x0 + $track * $track_pitch}]
        set yg [expr {$y0 + $mid_y}]
        hwire metal2 [expr {$x0 + $gate_via_x}] [expr {$xt + 0.07}] $yg 0.14
        if {$r < 4} {
            vwire metal2 $xt [expr {$yg - 0.07}] $track_top 0.14
            port_label fth$unit metal2 $xt [expr {$track_top - 0.2}]
        } else {
            vwire metal2 $xt $track_bottom [expr {$yg + 0.07}] 0.14
            port_label fth$unit metal2 $xt [expr {$track_bottom + 0.2}]
        }
    }
}

# ---------------------------------------------------------------- drain lines and trunks
# A unit's plates carry about 55 uA RMS at the top code (6.3 fF a side, the
# fundamental and third harmonic of the drain at ff_hot, scaled from 40 uA
# for the 2 um units), so a line of 16 units needs 0.59 um of metal4 at
# 1.5 mA/um and the top of a trunk, 63 units, 2.3 um. Each trunk narrows below every line it feeds. The lines end
# at the last plate they serve, and vdp and vdn feed them from opposite
# sides, so the two nets never run side by side.
set unit_ma  0.055
set metal4_ma_per_um 1.5
set line_w   0.6
set vdp_x    -1.6
set vdn_x    [expr {$bank_w + 1.6}]
set port_top [expr {$bank_h + 6.0}]
set vdp_trunk {}
set vdn_trunk {}
for {set b 0} {$b <= $rows} {incr b} {
    set y [boundary_y $b]
    set served {}
    foreach r [list [expr {$b - 1}] $b] {
        if {$r < 0 || $r >= $rows} {
            continue
        }
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $bank_map $r $c] ne "D"} {
                lappend served $c
            }
        }
    }
    if {$b % 2 == 0} {
        set x_end [expr {[tcl::mathfunc::max {*}$served] * $unit_w + $spine_x + 0.3}]
        hwire metal4 $vdp_x $x_end $y $line_w
        lappend vdp_trunk [list $y [llength $served]]
    } else {
        set x_end [expr {[tcl::mathfunc::min {*}$served] * $unit_w + $spine_x - 0.3}]
        hwire metal4 $x_end $vdn_x $y $line_w
        lappend vdn_trunk [list $y [llength $served]]
    }
}

# trunk pieces from the port down, each sized for the units below it
foreach {x taps} [list $vdp_x $vdp_trunk $vdn_x $vdn_trunk] {
    set units 0
    foreach tap $taps { incr units [lindex $tap 1] }
    set top $port_top
    foreach tap $taps {
        lassign $tap y count
        set w [expr {max($line_w, $units * $unit_ma / $metal4_ma_per_um)}]
        vwire metal4 $x [expr {$y - $line_w / 2.0}] $top $w
        set top [expr {$y + $line_w / 2.0}]
        incr units -$count
    }
}
port_label vdp metal4 $vdp_x [expr {$port_top - 0.3}]
port_label vdn metal4 $vdn_x [expr {$port_top - 0.3}]

# ---------------------------------------------------------------- plate rail
set vpl_y -4.0
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $unit_w + $vpl_x}]
    vwire metal2 $x $vpl_y $bank_h 0.3
    via2 $x $vpl_y
}
hwire metal3 [expr {$vpl_x - 1.3}] [expr {($columns - 1) * $unit_w + $vpl_x + 0.3}] $vpl_y 0.5
port_label vpl metal3 [expr {$vpl_x - 1.0}] $vpl_y

# ---------------------------------------------------------------- substrate ring
# The bank carries no DC current to vss: the ring biases the substrate under
# the switches and resistors and carries the vss port.
proc ring {x1 y1 x2 y2 w} {
    foreach {layer inset} {psubdiff 0 locali 0.1 metal1 0.1} {
        rect $layer [expr {$x1 - $w + $inset}] [expr {$y1 - $w + $inset}] [expr {$x2 + $w - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $w + $inset}] [expr {$y2 + $inset}] [expr {$x2 + $w - $inset}] [expr {$y2 + $w - $inset}]
        rect $layer [expr {$x1 - $w + $inset}] [expr {$y1 - $w + $inset}] [expr {$x1 - $inset}] [expr {$y2 + $w - $inset}]
        rect $layer [expr {$x2 + $inset}] [expr {$y1 - $w + $inset}] [expr {$x2 + $w - $inset}] [expr {$y2 + $w - $inset}]
    }
    set h [expr {$w / 2.0}]
    foreach layer {psubdiffcont mcon} {
        rect $layer [expr {$x1 - $h - 0.085}] [expr {$y1 - $h - 0.085}] [expr {$x2 + $h + 0.085}] [expr {$y1 - $h + 0.085}]
        rect $layer [expr {$x1 - $h - 0.085}] [expr {$y2 + $h - 0.085}] [expr {$x2 + $h + 0.085}] [expr {$y2 + $h + 0.085}]
        rect $layer [expr {$x1 - $h - 0.085}] [expr {$y1 - $h - 0.085}] [expr {$x1 - $h + 0.085}] [expr {$y2 + $h + 0.085}]
        rect $layer [expr {$x2 + $h - 0.085}] [expr {$y1 - $h - 0.085}] [expr {$x2 + $h + 0.085}] [expr {$y2 + $h + 0.085}]
    }
}
set ring_w 0.6
ring [expr {$vdp_x - 2.5}] -2.5 [expr {$vdn_x + 2.5}] [expr {$bank_h + 2.5}] $ring_w
port_label vss metal1 [expr {$vdp_x - 2.5 - 0.2}] [expr {$bank_h / 2.0}]

# ---------------------------------------------------------------- write
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
