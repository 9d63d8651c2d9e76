# ============================================================================
# haudo_bias.tcl  Drawn constant-gm gate bias with trim
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/haudo_bias.tcl

set gds_out build/bias/haudo_bias.gds

# ---------------------------------------------------------------- drawing helpers
box 0 0 1um 1um
set grid [lindex [box values] 2]

proc fmt {v} { format %.3f $v }

# Centres go on the 5 nm grid first, so that a via pad keeps its size.
proc on_grid {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [fmt $xa]um [fmt $ya]um [fmt $xb]um [fmt $yb]um
    paint $layer
}

proc pad {layer x y w h} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc mcon {x y} {
    pad locali $x $y 0.17 0.17
    pad metal1 $x $y 0.29 0.29
    pad mcon $x $y 0.17 0.17
}
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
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
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

proc hwire {layer x1 x2 y w} {
    set y [on_grid $y]
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}
proc vwire {layer x y1 y2 w} {
    set x [on_grid $x]
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

proc place {cell x y name} {
    getcell $cell child 0 0 parent [fmt $x]um [fmt $y]um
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

# bounding box of one layer of a generated cell, or of the whole cell, in um
proc layer_box {cell layer} {
    global grid
    load $cell
    select top cell
    if {$layer ne "all"} {
        select clear
        select area $layer
    }
    set result {}
    foreach v [select bbox] { lappend result [expr {double($v) / $grid}] }
    select clear
    load haudo_bias
    return $result
}

# strip centres of a generated MOSFET, from its contact bounding box
proc strip_x {cell contact nf} {
    lassign [layer_box $cell $contact] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x1 + 0.085 + $k * $pitch}]
    }
    return $result
}

# tap ring on psubdiff, metal1 all round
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

# ---------------------------------------------------------------- routing
# Every device terminal drops on metal2 to a metal3 track of its net in the
# channel under its own row, so no two rows share a channel. Nets that
# reach more than one channel are joined by metal2 trunks left of the
# devices.
set pins {}
set channel_tops {}
set track_pitch 0.8
set track_w     0.4

proc pin {net x y} {
    global pins row
    lappend pins [list $net $row $x $y]
}

# The start-up nets take the tracks nearest the devices: capacitance on su
# delays the start, since only the long XMsu1 charges it.
set first_tracks {su enb pg}

proc channel_nets {channel} {
    global pins first_tracks
    set nets {}
    foreach p $pins {
        lassign $p net c
        if {$c == $channel && $net ni $nets} { lappend nets $net }
    }
    set first [lmap net $first_tracks { expr {$net in $nets ? $net : [continue]} }]
    return [concat $first [lmap net $nets { expr {$net in $first ? [continue] : $net} }]]
}

# Closes the current row: its channel starts under the row's lowest shape.
proc close_row {bottom} {
    global row channel_tops track_pitch next_top
    set top [expr {$bottom - 0.8}]
    lappend channel_tops $top
    set count [llength [channel_nets $row]]
    set next_top [expr {$top - 0.4 - $count * $track_pitch - 1.0}]
    incr row
}

proc track_y {channel k} {
    global channel_tops track_pitch
    return [expr {[lindex $channel_tops $channel] - 0.4 - $track_pitch / 2.0 - $k * $track_pitch}]
}

# ---------------------------------------------------------------- MOSFETs
# A generated MOSFET with its gate on the left, drain on the right and
# source under the first strip, all as pins. Strips alternate source and
# drain from the left. guard 1 gives the generator's own ring, tied on its
# lower right corner.
proc mos_cell {model w l nf guard} {
    magic::gencell_makecell sky130::$model w $w l $l nf $nf guard $guard
}

proc mos_extent {cell} {
    lassign [layer_box $cell all] x1 y1 x2 y2
    return [list [expr {$x1 - 0.9}] $y1 [expr {$x2 + 0.9}] $y2]
}

# XMpa's straps carry the whole replica current, up to 0.40 mA at ff_hot
# and trim code 7, so they are wide enough for 0.65 mA/um of metal2.
set strap_w {xmpa 0.7}

proc draw_mos {cell name x y nf gate drain source bulk} {
    place $cell $x $y $name
    set diffc [expr {[string match *pfet* $cell] ? "pdiffc" : "ndiffc"}]
    set diff [expr {[string match *pfet* $cell] ? "pdiff" : "ndiff"}]
    set strips [lmap s [strip_x $cell $diffc $nf] {expr {$x + $s}}]
    lassign [layer_box $cell all] bx1 by1 bx2 by2
    lassign [layer_box $cell $diff] dx1 dy1 dx2 dy2
    lassign [layer_box $cell polycont] px1 py1 px2 py2
    set x_left [expr {$x + $bx1 - 0.5}]
    set x_right [expr {$x + $bx2 + 0.5}]
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
    }

    # gate: poly bar under the lower pads, metal1 out to the left
    set y_gate [expr {$y + $py1 + 0.085}]
    if {$nf > 1} {
        set half_l [expr {max(0.165, ([lindex $strips 1] - [lindex $strips 0]) / 2.0 - 0.2)}]
        rect poly [expr {[lindex $gates 0] - $half_l}] [expr {$y + $py1 - 0.08}] \
            [expr {[lindex $gates end] + $half_l}] [expr {$y + $dy1 - 0.11}]
    }
    hwire metal1 [expr {$x_left - 0.13}] [expr {[lindex $gates end] + 0.145}] $y_gate 0.23
    # An upper pad of a gate under 0.36 um (strip pitch under 0.67 um) alone
    # is under the m1.6 area, so those pads are joined. Longer gates keep
    # theirs apart, which spares pg a wire along XMpa.
    if {[lindex $strips 1] - [lindex $strips 0] < 0.67} {
        hwire metal1 [expr {[lindex $gates 0] - 0.3}] [expr {[lindex $gates end] + 0.3}] \
            [expr {$y + $py2 - 0.085}] 0.23
    }
    via1 $x_left $y_gate
    pin $gate $x_left $y_gate

    # drain and source
    set finger_w [expr {$dy2 - $dy1}]
    set drains {}
    set sources {}
    set k 0
    foreach s $strips {
        if {$k % 2} { lappend drains $s } else { lappend sources $s }
        incr k
    }
    set strap [expr {[dict exists $::strap_w $name] ? [dict get $::strap_w $name] : 0.32}]
    if {$finger_w >= 0.9} {
        set y_drain [expr {$y + $dy2 - $strap / 2.0}]
        set y_source [expr {$y + $dy1 + $strap / 2.0}]
    } else {
        if {$nf > 1} { error "haudo_bias.tcl: $name has fingers under 0.9 um and nf $nf" }
        set y_drain [expr {$y + ($dy1 + $dy2) / 2.0}]
        set y_source $y_drain
    }
    foreach s $drains { via1 $s $y_drain }
    foreach s $sources { via1 $s $y_source }
    hwire metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$x_right + 0.13}] $y_drain $strap
    if {[llength $sources] > 1} {
        hwire metal2 [expr {[lindex $sources 0] - 0.13}] [expr {[lindex $sources end] + 0.13}] $y_source $strap
    }
    via1 $x_right $y_drain
    pin $drain $x_right $y_drain
    pin $source [lindex $sources 0] $y_source

    if {$bulk ne ""} {
        set tap [expr {[string match *pfet* $cell] ? "nsubdiff" : "psubdiff"}]
        lassign [layer_box $cell $tap] tx1 ty1 tx2 ty2
        set xt [expr {$x + $tx2 - 0.085}]
        set yt [expr {$y + $ty1 + 0.085}]
        mcon $xt $yt
        via1 $xt $yt
        pin $bulk $xt $yt
    }
}

# Each device in a row is placed from the left, tops aligned.
proc row_mos {cell name nf gate drain source bulk} {
    global x next_top bottom gap
    lassign [mos_extent $cell] ex1 ey1 ex2 ey2
    set xc [expr {$x - $ex1}]
    set yc [expr {$next_top - $ey2}]
    draw_mos $cell $name $xc $yc $nf $gate $drain $source $bulk
    set bottom [expr {min($bottom, $yc + $ey1)}]
    set x [expr {$xc + $ex2 + $gap}]
}

# ---------------------------------------------------------------- resistors
# A generated array stands its segments side by side. End 0 of a segment
# is its lower pad, end 1 its upper one.
proc place_res {array cell w nx x y name} {
    upvar #0 $array a
    place $cell $x $y $name
    lassign [layer_box $cell metal1] mx1 my1 mx2 my2
    lassign [layer_box $cell xhrpoly] rx1 ry1 rx2 ry2
    set a(pad_w) [expr {$w - 0.1}]
    set a(pad_h) [expr {($my2 - $my1 - ($ry2 - $ry1)) / 2.0 - 0.025}]
    set a(pitch) [expr {$nx > 1 ? ($mx2 - $mx1 - $a(pad_w)) / ($nx - 1) : 0}]
    set a(x0) [expr {$x + $mx1 + $a(pad_w) / 2.0}]
    set a(y1) [expr {$y + $my1}]
    set a(y2) [expr {$y + $my2}]
}

proc res_pad {array i end} {
    upvar #0 $array a
    set x [expr {$a(x0) + $i * $a(pitch)}]
    set y [expr {$end ? $a(y2) - $a(pad_h) / 2.0 : $a(y1) + $a(pad_h) / 2.0}]
    return [list $x $y]
}

# metal1 from one pad to another, across at the first pad's height
proc res_link {from to net} {
    lassign $from x1 y1
    lassign $to x2 y2
    hwire metal1 $x1 $x2 $y1 0.5
    vwire metal1 $x2 $y1 $y2 0.5
    if {$net ne ""} {
        net_label $net metal1 [expr {($x1 + $x2) / 2.0}] $y1
    }
}

proc res_pin {net at dx} {
    lassign $at x y
    set x [expr {$x + $dx}]
    via1 $x $y
    pin $net $x $y
}

# ring of vss round a box, pinned at its lower right corner; returns the
# outer bottom
proc vss_ring {x1 y1 x2 y2} {
    set w 0.6
    ring $x1 $y1 $x2 $y2 $w
    set xt [expr {$x2 + $w / 2.0}]
    set yt [expr {$y1 - $w / 2.0}]
    via1 $xt $yt
    pin vss $xt $yt
    return [expr {$y1 - $w}]
}

# ---------------------------------------------------------------- device cells
set cap_g_cell   [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 17.5 l 17.5]
set cap_l_cell   [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]

# finger w, l, nf, own guard ring
set mirror_cell  [mos_cell sky130_fd_pr__pfet_01v8_lvt 5 1.25 16 1]
set diode_cell   [mos_cell sky130_fd_pr__pfet_01v8_lvt 5 1.25 1 1]
set off_cell     [mos_cell sky130_fd_pr__pfet_01v8 1 0.25 1 1]
set pull_cell    [mos_cell sky130_fd_pr__pfet_01v8 0.42 8 1 1]
set enp_cell     [mos_cell sky130_fd_pr__pfet_01v8 1 0.15 1 1]

set dummy_cell   [mos_cell sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 0]
set half_cell    [mos_cell sky130_fd_pr__nfet_01v8_lvt 1 0.15 4 0]
set cascode_cell [mos_cell sky130_fd_pr__nfet_01v8_lvt 1 0.15 16 1]
set sense_cell   [mos_cell sky130_fd_pr__nfet_01v8_lvt 1 0.5 1 1]
set kick_cell    [mos_cell sky130_fd_pr__nfet_01v8 0.42 1.5 1 1]
set small_cell   [mos_cell sky130_fd_pr__nfet_01v8 0.5 0.15 1 1]
set pd_cell      [mos_cell sky130_fd_pr__nfet_01v8 1 0.15 1 1]
set switch_cell  [mos_cell sky130_fd_pr__nfet_01v8 4 0.15 1 1]

# trim units of 1.41 um, with the half unit in a cell of its own
set trim_w 1.41
set unit_l 3.79
set half_unit_l 2.12
set trim_a_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w $trim_w l $unit_l nx 7 guard 0]
set trim_h_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w $trim_w l $half_unit_l nx 1 guard 0]
set trim_b_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w $trim_w l $unit_l nx 9 guard 0]
set lift_cell   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l 10.39 nx 1 guard 0]
set rail_cell   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 7.97 nx 6 guard 0]

# ============================================================================
# top cell
# ============================================================================
load haudo_bias
set row 0
set next_top 0.0
set gap 0.5

# ---------------------------------------------------------------- decoupling
set x 0.0
set bottom 1e9
foreach cell [list $cap_g_cell $cap_g_cell $cap_l_cell] name {xcg1 xcg2 xcl} net {vgb vgb vpl} {
    lassign [layer_box $cell metal3] bx1 by1 bx2 by2
    lassign [layer_box $cell mimcc] cx1 cy1 cx2 cy2
    set xc [expr {$x - $bx1}]
    set yc [expr {$next_top - $by2}]
    place $cell $xc $yc $name
    set y_pin [expr {$yc + $by1 - 1.8}]
    # Top plate tab on metal4, bottom plate tab on metal3. The top plate's
    # metal3 landing keeps 1.34 um from the bottom plate (capm.11).
    set xt [expr {$xc + ($cx1 + $cx2) / 2.0 - 3.0}]
    vwire metal4 $xt [expr {$y_pin - 0.3}] [expr {$yc + $cy1 + 0.5}] 1.0
    stack $xt $y_pin 2 4
    pad metal3 $xt $y_pin 0.6 0.6
    pin $net $xt $y_pin
    set xb [expr {$xt + 6.0}]
    vwire metal3 $xb [expr {$y_pin - 0.3}] [expr {$yc + $by1 + 0.1}] 0.6
    via2 $xb $y_pin
    pin vss $xb $y_pin
    set bottom [expr {min($bottom, $y_pin - 0.5)}]
    set x [expr {$xc + $bx2 + 2.0}]
}
close_row $bottom

# ---------------------------------------------------------------- mirror, enable and start-up
# The start-up, enable and cascode devices share this row and its channel,
# because wiring on su, enb and pg slows the start. With them a row apart
# (layout of 84dec6c, extracted) VGB took 110 ns to settle, against 65 ns on
# the schematic (bias bench of signoff/haudo_bias.toml, tt).
set x 0.0
set bottom 1e9
row_mos $enp_cell     xmenp 1  en    enb   vdd  vdd
row_mos $small_cell   xmenn 1  en    enb   vss  vss
row_mos $pd_cell      xmpd  1  enb   vgb   vss  vss
row_mos $pull_cell    xmsu1 1  enb   su    vdd  vdd
row_mos $small_cell   xmsuc 1  enb   su    vss  vss
row_mos $sense_cell   xmsu2 1  vgb   su    vss  vss
row_mos $kick_cell    xmsu3 1  su    pg    vss  vss
row_mos $off_cell     xmoff 1  en    pg    vdd  vdd
row_mos $diode_cell   xmpb  1  pg    pg    vdd  vdd
row_mos $mirror_cell  xmpa  16 pg    vx    vdd  vdd
row_mos $cascode_cell xmc   16 vx    pg    nk   vss
close_row $bottom

# ---------------------------------------------------------------- replica, partner, cascode
# The replica's eight fingers sit in two halves about XMk's two halves, one
# dummy finger at each end, in one ring.
set x 1.0
set bottom 1e9
set group_x1 $x
set group_top $next_top
set next_top [expr {$next_top - 1.0}]
foreach cell [list $dummy_cell $half_cell $half_cell $half_cell $half_cell $dummy_cell] \
        name {xmrd1 xmrep_a xmk_a xmk_b xmrep_b xmrd2} \
        nf {1 4 4 4 4 1} \
        nets {{vss vss vss} {vgb vgb vss} {vgb nk src} {vgb nk src} {vgb vgb vss} {vss vss vss}} {
    lassign $nets gate drain source
    set gap 0.0
    row_mos $cell $name $nf $gate $drain $source ""
}
set gap 0.5
set group_x2 $x
set bottom [vss_ring $group_x1 [expr {$bottom - 0.5}] $group_x2 $group_top]
set next_top $group_top
set x [expr {$group_x2 + 2.0}]
row_mos $switch_cell  xmpl  1  en    pltop vpa  vss
close_row $bottom

# ---------------------------------------------------------------- trim resistor
# One row: a dummy, XRf1 to XRf6, the half unit XRfh, XR2a to XR2e, XR1a,
# XR1b, XR0a and a dummy. Segment i of the chain joins i + 1 at the top
# when i is odd.
lassign [layer_box $trim_a_cell all] ax1 ay1 ax2 ay2
lassign [layer_box $trim_h_cell all] hx1 hy1 hx2 hy2
lassign [layer_box $trim_b_cell all] bx1 by1 bx2 by2
set ring_x1 1.0
set ring_top [expr {$next_top - 0.6}]
set yc [expr {$ring_top - 1.0 - $ay2}]
set xa [expr {$ring_x1 + 1.0 - $ax1}]
place_res trim_a $trim_a_cell $trim_w 7 $xa $yc xrtrim_a
set xh [expr {$xa + $ax2 + 1.5 - $hx1}]
place_res trim_h $trim_h_cell $trim_w 1 $xh $yc xrtrim_h
set xb [expr {$xh + $hx2 + 1.5 - $bx1}]
place_res trim_b $trim_b_cell $trim_w 9 $xb $yc xrtrim_b
set ring_x2 [expr {$xb + $bx2 + 1.0}]
set ring_bottom [expr {$yc + $ay1 - 1.0}]

set chain {}
for {set i 1} {$i <= 6} {incr i} { lappend chain [list trim_a $i] }
lappend chain [list trim_h 0]
for {set i 0} {$i < 8} {incr i} { lappend chain [list trim_b $i] }
set junctions {sf1 sf2 sf3 sf4 sf5 sf6 mid2 s2a s2b s2c s2d mid1 s1a mid0}
for {set i 0} {$i < 14} {incr i} {
    set end [expr {$i % 2 == 0}]
    set from [res_pad {*}[lindex $chain $i] $end]
    set to [res_pad {*}[lindex $chain [expr {$i + 1}]] $end]
    set net [lindex $junctions $i]
    if {[string match mid* $net]} {
        res_link $from $to ""
        res_pin $net $to -0.3
    } else {
        res_link $from $to $net
    }
}
res_pin src [res_pad trim_a 1 0] 0.3

# dummies and the low end of XR0a on the ring
foreach {array i} {trim_a 0 trim_b 8} {
    foreach end {0 1} {
        lassign [res_pad $array $i $end] px py
        set edge [expr {$array eq "trim_a" ? $ring_x1 - 0.3 : $ring_x2 + 0.3}]
        hwire metal1 $px $edge $py 0.6
    }
}
res_link [res_pad trim_b 7 1] [res_pad trim_b 8 1] ""
set bottom [vss_ring $ring_x1 $ring_bottom $ring_x2 $ring_top]

# trim switches
set x [expr {$ring_x2 + 2.0}]
set next_top $ring_top
row_mos $switch_cell  xmsw2 1  trim2 mid2  mid1 vss
row_mos $switch_cell  xmsw1 1  trim1 mid1  mid0 vss
row_mos $switch_cell  xmsw0 1  trim0 mid0  vss  vss
close_row $bottom

# ---------------------------------------------------------------- lift resistor and plate rail
lassign [layer_box $lift_cell all] lx1 ly1 lx2 ly2
lassign [layer_box $rail_cell all] rx1 ry1 rx2 ry2
set ring_top [expr {$next_top - 0.6}]
set ring_x1 1.0
set xl [expr {$ring_x1 + 1.0 - $lx1}]
set yl [expr {$ring_top - 1.0 - $ly2}]
place_res lift $lift_cell 5.73 1 $xl $yl xrx
res_pin vx [res_pad lift 0 1] -1.0
res_pin vgb [res_pad lift 0 0] 1.0
set ring_x2 [expr {$xl + $lx2 + 1.0}]
set bottom [vss_ring $ring_x1 [expr {$yl + $ly1 - 1.0}] $ring_x2 $ring_top]

set ring_x1 [expr {$ring_x2 + 3.0}]
set xr [expr {$ring_x1 + 1.0 - $rx1}]
set yr [expr {$ring_top - 1.0 - $ry2}]
place_res rail $rail_cell 0.69 6 $xr $yr xrl
set junctions {sl1 sl2 sl3 sl4 vpl}
for {set i 0} {$i < 5} {incr i} {
    set end [expr {$i % 2 == 0}]
    set from [res_pad rail $i $end]
    set to [res_pad rail [expr {$i + 1}] $end]
    set net [lindex $junctions $i]
    if {$net eq "vpl"} {
        res_link $from $to ""
        res_pin vpl $to 0
    } else {
        res_link $from $to $net
    }
}
res_pin pltop [res_pad rail 0 0] 0
set ring_x2 [expr {$xr + $rx2 + 1.0}]
set ring_bottom [expr {$yr + $ry1 - 1.0}]
lassign [res_pad rail 5 0] px py
vwire metal1 $px [expr {$ring_bottom - 0.3}] $py 0.5
set bottom [expr {min($bottom, [vss_ring $ring_x1 $ring_bottom $ring_x2 $ring_top])}]
close_row $bottom

# ---------------------------------------------------------------- channels and trunks
set ports {en trim0 trim1 trim2 vgb vpl vpa vdd vss}
set x_min 1e9
foreach p $pins { set x_min [expr {min($x_min, [lindex $p 2])}] }

# nets on more than one channel get a trunk
set channel_count [llength $channel_tops]
set net_channels {}
for {set c 0} {$c < $channel_count} {incr c} {
    foreach net [channel_nets $c] { dict lappend net_channels $net $c }
}
set trunks {}
dict for {net channels} $net_channels {
    if {[llength $channels] > 1} { lappend trunks $net }
}
set trunk_x {}
set k 0
foreach net $trunks {
    dict set trunk_x $net [expr {$x_min - 1.5 - $k * $track_pitch}]
    incr k
}

set labelled {}
for {set c 0} {$c < $channel_count} {incr c} {
    set k 0
    foreach net [channel_nets $c] {
        set y [track_y $c $k]
        set xs {}
        foreach p $pins {
            lassign $p pnet pc px py
            if {$pnet ne $net || $pc != $c} { continue }
            vwire metal2 $px $y $py 0.26
            via2 $px $y
            lappend xs $px
        }
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            via2 $xt $y
            lappend xs $xt
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        hwire metal3 $x1 $x2 $y $track_w
        if {$net ni $labelled} {
            lappend labelled $net
            if {$net in $ports} {
                port_label $net metal3 [expr {$x1 + 0.35}] $y
            } else {
                net_label $net metal3 [expr {$x1 + 0.35}] $y
            }
        }
        incr k
    }
}
foreach net $trunks {
    set channels [dict get $net_channels $net]
    set y1 [track_y [lindex $channels 0] [lsearch [channel_nets [lindex $channels 0]] $net]]
    set y2 [track_y [lindex $channels end] [lsearch [channel_nets [lindex $channels end]] $net]]
    vwire metal2 [dict get $trunk_x $net] $y2 $y1 0.3
}
foreach net $ports {
    if {$net ni $labelled} { error "haudo_bias.tcl: port $net reaches no device" }
}

# ---------------------------------------------------------------- write
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
