* ============================================================================
* haudo_bias.spice  Constant-gm gate bias with trim
* ============================================================================

.subckt haudo_bias en trim0 trim1 trim2 vgb vpl vpa vdd vss

* ----------------------------------------------------------------------------
* Enable complement
* ----------------------------------------------------------------------------
XMenp  enb     en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMenn  enb     en     vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Mirror
* ----------------------------------------------------------------------------
* Low-threshold PMOS, because a pfet_01v8 diode needs 1.35 V at ss and
* -40 C, which leaves the XMk branch no headroom at VDD 1.62 V. The
* replica side carries 16 times the current of the XMk side.
* The mirror is short (l 1.25 um) to keep pg light: at l 2 um the 16:1
* pair put 2.2 pF on pg and VGB took 143 ns to settle at tt.
XMpa   vx      pg     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=80   l=1.25 nf=16 ad=11.6  as=13.05 pd=89.28 ps=100.44
XMpb   pg      pg     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=1.25 nf=1  ad=1.45  as=1.45  pd=11.16 ps=11.16

* ----------------------------------------------------------------------------
* Replica, multiple and cascode
* ----------------------------------------------------------------------------
* XMrep is eight pair fingers, so VGB is the finger's own V_GS at the
* current density that sets its gm by the trim resistor. XMk runs at 1/16
* of the replica's current density.
* XMrep keeps the finger's w with mult and m of 8, as the merged core does,
* because the kit scales its corner threshold shift with the instance's w
* and its mismatch with 1/sqrt(l w mult). One finger's threshold mismatch
* moved the pair's current by 10 to 15% per sigma.
* XRx lifts vx about 0.1 V above VGB, and XMc then holds XMk's drain about
* 0.15 V above its source at any VDD. With its drain on pg instead, XMk's
* DIBL moved the pair's gm by 9% over the supply range.
* The kit draws res_high_po only 0.35, 0.69, 1.41, 2.85 and 5.73 um wide,
* so XRx is 5.73 um wide where it was 8 um, with the length that keeps its
* resistance.
XMrd1  vss     vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrep  vgb     vgb    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1  ad=0.165 as=0.20125 pd=1.33 ps=1.6525 mult=8 m=8
XMrd2  vss     vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
XRx    vx      vgb    vss  sky130_fd_pr__res_high_po w=5.73 l=10.39
XMc    pg      vx     nk   vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 nf=16 ad=2.32  as=2.475 pd=20.64 ps=22.0
XMk    nk      vgb    src  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=8  ad=1.16  as=1.305 pd=10.32 ps=11.61

* ----------------------------------------------------------------------------
* Trim resistor
* ----------------------------------------------------------------------------
* 6.5 fixed units plus 1, 2 and 5 switched units, and a high bit shorts
* its segment. The MSB carries 5 units, so that code 0 reaches 0.6 of the
* code 4 current. Units of 2.37 um hold the pair's current at tt with the
* short mirror, whose output rises with its drain voltage.
* The units are drawn 1.41 um wide, a width the kit draws, and 3.79 um
* long, which keeps the resistance of the 1 by 2.37 um units.
* The half unit is scaled alike. The row's two dummy segments end on vss,
* and LVS drops them.
XRf1   src     sf1    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XRf2   sf1     sf2    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XRf3   sf2     sf3    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XRf4   sf3     sf4    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XRf5   sf4     sf5    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XRf6   sf5     sf6    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XRfh   sf6     mid2   vss  sky130_fd_pr__res_high_po w=1.41 l=2.12

XR2a   mid2    s2a    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XR2b   s2a     s2b    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XR2c   s2b     s2c    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XR2d   s2c     s2d    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XR2e   s2d     mid1   vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XMsw2  mid2    trim2  mid1 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

XR1a   mid1    s1a    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XR1b   s1a     mid0   vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XMsw1  mid1    trim1  mid0 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

XR0a   mid0    vss    vss  sky130_fd_pr__res_high_po w=1.41 l=3.79
XMsw0  mid0    trim0  vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* While VGB is low, su is high and XMsu3 pulls pg down, so the loop cannot
* rest at zero current. XMsu2 lets go at a few uA of replica current. A
* wider XMsu2 let go at VGB 0.5 V, from where the loop took over 300 ns to
* settle. XMsu3 must not tie pg to vgb: that stacks the two diodes across
* VDD, and at ss, -40 C and 1.62 V they hold a second state near 1 uA.
* XMsu3 is long (1.5 um) because the 16:1 mirror, pulled fully on through
* a 0.5 um XMsu3, drove VGB 150 mV over its final value at tt.
XMsu1  su      enb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8    nf=1  ad=0.12  as=0.12  pd=1.4   ps=1.4
XMsu2  su      vgb    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMsu3  pg      su     vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  nf=1  ad=0.12  as=0.12  pd=1.4   ps=1.4

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMoff  pg      en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.25 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMsuc  su      enb    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
XMpd   vgb     enb    vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
XCg1   vgb     vss    sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCg2   vgb     vss    sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* ----------------------------------------------------------------------------
* Plate rail
* ----------------------------------------------------------------------------
* vpl is VPA/6 (0.10 to 0.13 V). A full coarse step dumps about 2 pC of
* plate charge into it, against some 5 pF of plates, so the string runs at
* about 28 uA for 3.4 kohm and a recovery of about 20 ns. EN switches the
* string off, and vpl then rests at vss.
* The string is drawn 0.69 um wide and 7.97 um long, which keeps the
* resistance of the 1 by 12 um segments.
XMpl   pltop   en     vpa  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl1a  pltop   sl1    vss  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1b  sl1     sl2    vss  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1c  sl2     sl3    vss  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1d  sl3     sl4    vss  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1e  sl4     vpl    vss  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl2   vpl     vss    vss  sky130_fd_pr__res_high_po w=0.69 l=7.97
XCl    vpl     vss    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends haudo_bias
