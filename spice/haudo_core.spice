* ============================================================================
* haudo_core.spice  DCO-PA pair and 4-bit binary coarse bank
* ============================================================================

* ---------------------------------------------------------------- coarse unit
* One LSB, about 60 fF differential when on. The plates are biased through
* res_high_po from the bit's plate driver: vpl (about 0.1 V) when on, VPA
* when off. An off plate then swings around VPA, not VDD, so that no
* terminal pair of the switch sees more than 1.98 V at VPA 0.8 V, and an on
* plate sits above ground, so that its dip under the carrier does not add to
* a full VDD of gate drive.
.subckt haudo_coarse_unit vdp vdn on bias sp sn vss
* 120 fF a side, 60 fF in series across the drains
XCp  vdp  sp   sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XCn  vdn  sn   sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* 12 um at 820 ohm.um gives 68 ohm, a unit Q near 16 at 2.44 GHz
XMs  sp   on   sn   vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
* 40 kohm keeps the off-state loss below 1% of the tank power
XRp  sp   bias vss  sky130_fd_pr__res_high_po w=0.35 l=44
XRn  sn   bias vss  sky130_fd_pr__res_high_po w=0.35 l=44
.ends haudo_coarse_unit

* ---------------------------------------------------------------- core
.subckt haudo_core vdp vdn vgp vgn coarse0 coarse1 coarse2 coarse3 vpa vpl vss

* pair
* W from the start-up criterion: about 40 mS at a 4 mA idle current, twice
* the gm that a loop gain of one needs with Z31 near 120 ohm.
* Fingers of 1 um so that the bias replica is exactly one finger.
XM1  vdp  vgp  vss  vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=128 ad=18.6 as=18.9 pd=37.1 ps=37.7
XM2  vdn  vgn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=128 ad=18.6 as=18.9 pd=37.1 ps=37.7

* plate drivers, VPA high and vpl low
* The pull-ups have only VPA (0.6 V at ss_cold) of gate drive, so they are
* low-threshold and sized with the bit, for about 25 ns of plate settling.
XMb0p bias0 coarse0 vpa vpa sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 nf=4 ad=1.45  as=2.175 pd=11.16 ps=16.74
XMb0n bias0 coarse0 vpl vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p bias1 coarse1 vpa vpa sky130_fd_pr__pfet_01v8_lvt w=20  l=0.35 nf=8 ad=2.9   as=3.625 pd=22.32 ps=27.9
XMb1n bias1 coarse1 vpl vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p bias2 coarse2 vpa vpa sky130_fd_pr__pfet_01v8_lvt w=40  l=0.35 nf=16 ad=5.8  as=6.525 pd=44.64 ps=50.22
XMb2n bias2 coarse2 vpl vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMb3p bias3 coarse3 vpa vpa sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86
XMb3n bias3 coarse3 vpl vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58

* binary bank, one unit cell per LSB
* The plates are named at this level, so that a probe reaches the same net
* in the schematic and in the drawn core's extraction.
Xu0_0 vdp vdn coarse0 bias0 xu0_0_sp xu0_0_sn vss haudo_coarse_unit
Xu1_0 vdp vdn coarse1 bias1 xu1_0_sp xu1_0_sn vss haudo_coarse_unit
Xu1_1 vdp vdn coarse1 bias1 xu1_1_sp xu1_1_sn vss haudo_coarse_unit
Xu2_0 vdp vdn coarse2 bias2 xu2_0_sp xu2_0_sn vss haudo_coarse_unit
Xu2_1 vdp vdn coarse2 bias2 xu2_1_sp xu2_1_sn vss haudo_coarse_unit
Xu2_2 vdp vdn coarse2 bias2 xu2_2_sp xu2_2_sn vss haudo_coarse_unit
Xu2_3 vdp vdn coarse2 bias2 xu2_3_sp xu2_3_sn vss haudo_coarse_unit
Xu3_0 vdp vdn coarse3 bias3 xu3_0_sp xu3_0_sn vss haudo_coarse_unit
Xu3_1 vdp vdn coarse3 bias3 xu3_1_sp xu3_1_sn vss haudo_coarse_unit
Xu3_2 vdp vdn coarse3 bias3 xu3_2_sp xu3_2_sn vss haudo_coarse_unit
Xu3_3 vdp vdn coarse3 bias3 xu3_3_sp xu3_3_sn vss haudo_coarse_unit
Xu3_4 vdp vdn coarse3 bias3 xu3_4_sp xu3_4_sn vss haudo_coarse_unit
Xu3_5 vdp vdn coarse3 bias3 xu3_5_sp xu3_5_sn vss haudo_coarse_unit
Xu3_6 vdp vdn coarse3 bias3 xu3_6_sp xu3_6_sn vss haudo_coarse_unit
Xu3_7 vdp vdn coarse3 bias3 xu3_7_sp xu3_7_sn vss haudo_coarse_unit

.ends haudo_core
