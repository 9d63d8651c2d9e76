* ============================================================================
* haudo_bias.spice  Threshold-tracking gate bias with trim
* ============================================================================

.subckt haudo_bias en trim0 trim1 trim2 vgb vpl vpa vdd vss

* ----------------------------------------------------------------------------
* Local complements
* ----------------------------------------------------------------------------
* The trim inverters use L = 0.25 um because a minimum-length pfet_01v8 leaks
* about 57 nA/um at ff, 85 C and 1.98 V, against 2 pA/um at 0.25 um.
XMenp  enb     en     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMenn  enb     en     vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMt0p  trimb0  trim0  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMt0n  trimb0  trim0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMt1p  trimb1  trim1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMt1n  trimb1  trim1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMt2p  trimb2  trim2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMt2n  trimb2  trim2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Header
* ----------------------------------------------------------------------------
* Wide for about 0.3 kohm on, long for a leakage of pA when off.
XMhdr  top     enb    vdd  vdd  sky130_fd_pr__pfet_01v8 w=16  l=0.25 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Trim string
* ----------------------------------------------------------------------------
* One unit is w 1 um, l 21 um, about 7.2 kohm. The string is 4 fixed units
* plus 1, 2 and 5 switched units, and a high bit shorts its segment.
* The MSB carries 5 units, not 4, so that code 0 reaches 0.6 of the code 4
* current. The step from code 3 to 4 is then the largest, about 25%.
* The segments sit at the top of the string, where the PMOS switches get at
* least 1.2 V of gate drive.
XR2a   top     s2a    vss  sky130_fd_pr__res_high_po w=1 l=21
XR2b   s2a     s2b    vss  sky130_fd_pr__res_high_po w=1 l=21
XR2c   s2b     s2c    vss  sky130_fd_pr__res_high_po w=1 l=21
XR2d   s2c     s2d    vss  sky130_fd_pr__res_high_po w=1 l=21
XR2e   s2d     mid2   vss  sky130_fd_pr__res_high_po w=1 l=21
XMsw2  mid2    trimb2 top  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

XR1a   mid2    s1a    vss  sky130_fd_pr__res_high_po w=1 l=21
XR1b   s1a     mid1   vss  sky130_fd_pr__res_high_po w=1 l=21
XMsw1  mid1    trimb1 mid2 vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

XR0a   mid1    mid0   vss  sky130_fd_pr__res_high_po w=1 l=21
XMsw0  mid0    trimb0 mid1 vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

XRfa   mid0    sfa    vss  sky130_fd_pr__res_high_po w=1 l=21
XRfb   sfa     sfb    vss  sky130_fd_pr__res_high_po w=1 l=21
XRfc   sfb     sfc    vss  sky130_fd_pr__res_high_po w=1 l=21
XRfd   sfc     vgb    vss  sky130_fd_pr__res_high_po w=1 l=21

* ----------------------------------------------------------------------------
* Replica and clamp
* ----------------------------------------------------------------------------
* replica of one pair finger
XMrep  vgb     vgb    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamp
XMpd   vgb     enb    vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
* 1.2 pF rather than 2 pF, so that code 0 at ss, -40 C and cap high still
* settles in about 80 ns. The bottom plates sit on vss, which shorts their
* substrate capacitance.
XCg1   vgb     vss    sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCg2   vgb     vss    sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* ----------------------------------------------------------------------------
* Plate rail
* ----------------------------------------------------------------------------
* vpl is VPA/6 (0.10 to 0.13 V). A full coarse step dumps about 2 pC of
* plate charge into it, against some 5 pF of plates, so the string runs at
* about 28 uA for 3.4 kohm and a recovery of about 20 ns. EN switches the
* string off, and vpl then rests at vss.
XMpl   pltop   en     vpa  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl1a  pltop   sl1    vss  sky130_fd_pr__res_high_po w=1 l=12
XRl1b  sl1     sl2    vss  sky130_fd_pr__res_high_po w=1 l=12
XRl1c  sl2     sl3    vss  sky130_fd_pr__res_high_po w=1 l=12
XRl1d  sl3     sl4    vss  sky130_fd_pr__res_high_po w=1 l=12
XRl1e  sl4     vpl    vss  sky130_fd_pr__res_high_po w=1 l=12
XRl2   vpl     vss    vss  sky130_fd_pr__res_high_po w=1 l=12
XCl    vpl     vss    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends haudo_bias
