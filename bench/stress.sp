HAUDO stress, largest terminal voltage of the pair and bank switches
* ============================================================================
* stress.sp  Device voltages from EN, all switches off then on
* ============================================================================
* The macro starts at code (0,0), where every off plate swings around its
* bias, and steps to (15,63) at 95 ns, where every on plate dips under the
* carrier. The step's plate charge lifts vpl, which must settle back
* (about 20 ns a time constant) before the on-state figure counts, so the
* run lasts 110 ns past the step.
* The same run gives the pair's DC currents for the wiring's current
* density in both states. Only M1 has a DC path from L1's vdp half, M2
* from its vdn half, and the pair's gates from L3, so the pair's ground
* return is the sum of the four winding currents.
.include $ROOT/spice/haudo_rf.spice
.include $ROOT/spice/haudo.spice
.include $ROOT/bench/pins.spice
.include $ROOT/bench/start_kick.spice

* ---------------------------------------------------------------- code pins
Vcoarse3 coarse3_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rcoarse3 coarse3_s coarse3 1k
Vcoarse2 coarse2_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rcoarse2 coarse2_s coarse2 1k
Vcoarse1 coarse1_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rcoarse1 coarse1_s coarse1 1k
Vcoarse0 coarse0_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rcoarse0 coarse0_s coarse0 1k
Vfine5   fine5_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rfine5   fine5_s fine5 1k
Vfine4   fine4_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rfine4   fine4_s fine4 1k
Vfine3   fine3_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rfine3   fine3_s fine3 1k
Vfine2   fine2_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rfine2   fine2_s fine2 1k
Vfine1   fine1_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rfine1   fine1_s fine1 1k
Vfine0   fine0_s 0 pwl(0 0 95n 0 95.05n {vdd})
Rfine0   fine0_s fine0 1k

.control
set num_threads=1

* ---------------------------------------------------------------- devices
* group, gate, drain, source; the plates stand for drain and source
set stress_groups = ( pair coarse fine )
set stress_devices = (
+ 1 xdut.xrf.vgp xdut.xrf.vdp ground
+ 1 xdut.xrf.vgn xdut.xrf.vdn ground
+ 2 xdut.i_coarse0 xdut.xrf.xcore.xu0_0_sp xdut.xrf.xcore.xu0_0_sn
+ 2 xdut.i_coarse1 xdut.xrf.xcore.xu1_0_sp xdut.xrf.xcore.xu1_0_sn
+ 2 xdut.i_coarse1 xdut.xrf.xcore.xu1_1_sp xdut.xrf.xcore.xu1_1_sn
+ 2 xdut.i_coarse2 xdut.xrf.xcore.xu2_0_sp xdut.xrf.xcore.xu2_0_sn
+ 2 xdut.i_coarse2 xdut.xrf.xcore.xu2_1_sp xdut.xrf.xcore.xu2_1_sn
+ 2 xdut.i_coarse2 xdut.xrf.xcore.xu2_2_sp xdut.xrf.xcore.xu2_2_sn
+ 2 xdut.i_coarse2 xdut.xrf.xcore.xu2_3_sp xdut.xrf.xcore.xu2_3_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_0_sp xdut.xrf.xcore.xu3_0_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_1_sp xdut.xrf.xcore.xu3_1_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_2_sp xdut.xrf.xcore.xu3_2_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_3_sp xdut.xrf.xcore.xu3_3_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_4_sp xdut.xrf.xcore.xu3_4_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_5_sp xdut.xrf.xcore.xu3_5_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_6_sp xdut.xrf.xcore.xu3_6_sn
+ 2 xdut.i_coarse3 xdut.xrf.xcore.xu3_7_sp xdut.xrf.xcore.xu3_7_sn
+ )
set fine_units = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
+ 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 )
foreach unit $fine_units
  set stress_devices = ( $stress_devices 3 xdut.i_fth{$unit} xdut.xrf.xfine.xf{$unit}_sp xdut.xrf.xfine.xf{$unit}_sn )
end

* ---------------------------------------------------------------- run
save v(rfout) v(xdut.xrf.vpl) v(xdut.xrf.vdp) v(xdut.xrf.vdn) v(xdut.xrf.vgp) v(xdut.xrf.vgn)
save v(xdut.i_coarse0) v(xdut.i_coarse1) v(xdut.i_coarse2) v(xdut.i_coarse3)
save v(xdut.xrf.xcore.xu0_0_sp) v(xdut.xrf.xcore.xu0_0_sn) v(xdut.xrf.xcore.xu1_0_sp) v(xdut.xrf.xcore.xu1_0_sn)
save v(xdut.xrf.xcore.xu1_1_sp) v(xdut.xrf.xcore.xu1_1_sn) v(xdut.xrf.xcore.xu2_0_sp) v(xdut.xrf.xcore.xu2_0_sn)
save v(xdut.xrf.xcore.xu2_1_sp) v(xdut.xrf.xcore.xu2_1_sn) v(xdut.xrf.xcore.xu2_2_sp) v(xdut.xrf.xcore.xu2_2_sn)
save v(xdut.xrf.xcore.xu2_3_sp) v(xdut.xrf.xcore.xu2_3_sn) v(xdut.xrf.xcore.xu3_0_sp) v(xdut.xrf.xcore.xu3_0_sn)
save v(xdut.xrf.xcore.xu3_1_sp) v(xdut.xrf.xcore.xu3_1_sn) v(xdut.xrf.xcore.xu3_2_sp) v(xdut.xrf.xcore.xu3_2_sn)
save v(xdut.xrf.xcore.xu3_3_sp) v(xdut.xrf.xcore.xu3_3_sn) v(xdut.xrf.xcore.xu3_4_sp) v(xdut.xrf.xcore.xu3_4_sn)
save v(xdut.xrf.xcore.xu3_5_sp) v(xdut.xrf.xcore.xu3_5_sn) v(xdut.xrf.xcore.xu3_6_sp) v(xdut.xrf.xcore.xu3_6_sn)
save v(xdut.xrf.xcore.xu3_7_sp) v(xdut.xrf.xcore.xu3_7_sn)
foreach unit $fine_units
  save v(xdut.i_fth{$unit}) v(xdut.xrf.xfine.xf{$unit}_sp) v(xdut.xrf.xfine.xf{$unit}_sn)
end
save l.xdut.xrf.xtr.l1a#branch l.xdut.xrf.xtr.l1b#branch
save l.xdut.xrf.xtr.l3a#branch l.xdut.xrf.xtr.l3b#branch
tran 5p 205n 0 5p

* ---------------------------------------------------------------- currents
* The on-state window spans seven periods of the slow exchange of current
* between the drains after the step.
set current_windows = ( off 60n 95n on 135n 205n )
set current_figures = (
+ i_vdp 1 -1 l.xdut.xrf.xtr.l1a
+ i_vdn 1 1 l.xdut.xrf.xtr.l1b
+ i_vss 4 -1 l.xdut.xrf.xtr.l1a 1 l.xdut.xrf.xtr.l1b -1 l.xdut.xrf.xtr.l3a 1 l.xdut.xrf.xtr.l3b
+ )
.endc
.include $ROOT/bench/stress_measure.spice
.include $ROOT/bench/current_measure.spice
.end
