HAUDO gate bias alone, settling into the pair's gates
* ============================================================================
* bias_block.sp  Gate bias settling with the pair's gate capacitance
* ============================================================================

* ---------------------------------------------------------------- supplies
Vdd_src  vdd_s  0     {vdd}
Ldd      vdd_s  vdd_l 1n
Rdd      vdd_l  vdd   0.2
Vpa_src  vpa_s  0     {vpa}
Lpa      vpa_s  vpa_l 1n
Rpa      vpa_l  vpa   0.2

* ---------------------------------------------------------------- logic pins
* EN at 100 ns, trim code 0
Ven      en_s    0 pwl(0 0 100n 0 100.05n {vdd})
Ren      en_s    en 1k
Rtrim0   trim0   0  1k
Rtrim1   trim1   0  1k
Rtrim2   trim2   0  1k

* ---------------------------------------------------------------- bias
Xbias    en trim0 trim1 trim2 vgb vpl vpa vdd 0 haudo_bias

* ---------------------------------------------------------------- load
* The pair as the merged core writes it, each half on VGB through its half
* of the gate winding. The drains sit on their own source, so the pair's
* current stays off the VPA feed.
Vdrain   drain   0 {vpa}
Xm1      drain vgp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.165 as=0.20125 pd=1.33 ps=1.6525 mult=128 m=128
Xm2      drain vgn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.165 as=0.20125 pd=1.33 ps=1.6525 mult=128 m=128
Rgp      vgb     vgp 7.3
Rgn      vgb     vgn 7.3

* The coarse bank's plates as the plate drivers hold them on vpl: about
* 5 pF behind the 30 plate resistors of 40 kohm in parallel.
Rplates  vpl     plates 1.3k
Cplates  plates  0      5p

.control
set num_threads=1
save v(en) v(vgb)
tran 20p 400n 0 0.5n

* ---------------------------------------------------------------- VGB settling
let vgb_until = 400n
set vgb_label = t_vgb_ns
.include $ROOT/bench/vgb_measure.spice
.endc
.end
