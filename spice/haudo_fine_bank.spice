* ============================================================================
* haudo_fine_bank.spice  Unary fine tuning bank, 63 switched MIM units
* ============================================================================

* ---------------------------------------------------------------- fine unit
* Two MIMs in series on each side give about 3.2 fF differential, half of
* what one would, which keeps the step under 3 MHz at the cap-high corner.
* They are 2.8 um wide rather than the minimum 2 um because the drawn
* bank's mid-plate and switch-node wiring cut the span from code 0 to 63
* below the largest coarse step. The plates sit at vpl through res_high_po in both
* states, so an off unit's plates swing around vpl. The bottom plates of
* each side meet at the mid node, whose capacitance to the substrate comes
* from the extraction.
.subckt haudo_fine_unit vdp vdn on sp sn vpl vss
XC1  vdp  mp   sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2
XC2  sp   mp   sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2
XC3  vdn  mn   sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2
XC4  sn   mn   sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2
* minimum switch, 2 kohm, unit Q near 14
XMs  sp   on   sn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 100 kohm in two segments, so the switch node sees only the end
* capacitance of one short segment
XRp1 sp   rp   vss  sky130_fd_pr__res_high_po w=0.35 l=54
XRp2 rp   vpl  vss  sky130_fd_pr__res_high_po w=0.35 l=54
XRn1 sn   rn   vss  sky130_fd_pr__res_high_po w=0.35 l=54
XRn2 rn   vpl  vss  sky130_fd_pr__res_high_po w=0.35 l=54
.ends haudo_fine_unit

* ---------------------------------------------------------------- bank
.subckt haudo_fine_bank vdp vdn
+ fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 fth8 fth9 fth10 fth11 fth12 fth13
+ fth14 fth15 fth16 fth17 fth18 fth19 fth20 fth21 fth22 fth23 fth24 fth25
+ fth26 fth27 fth28 fth29 fth30 fth31 fth32 fth33 fth34 fth35 fth36 fth37
+ fth38 fth39 fth40 fth41 fth42 fth43 fth44 fth45 fth46 fth47 fth48 fth49
+ fth50 fth51 fth52 fth53 fth54 fth55 fth56 fth57 fth58 fth59 fth60 fth61
+ fth62
+ vpl vss
Xf0  vdp vdn fth0 xf0_sp xf0_sn vpl vss haudo_fine_unit
Xf1  vdp vdn fth1 xf1_sp xf1_sn vpl vss haudo_fine_unit
Xf2  vdp vdn fth2 xf2_sp xf2_sn vpl vss haudo_fine_unit
Xf3  vdp vdn fth3 xf3_sp xf3_sn vpl vss haudo_fine_unit
Xf4  vdp vdn fth4 xf4_sp xf4_sn vpl vss haudo_fine_unit
Xf5  vdp vdn fth5 xf5_sp xf5_sn vpl vss haudo_fine_unit
Xf6  vdp vdn fth6 xf6_sp xf6_sn vpl vss haudo_fine_unit
Xf7  vdp vdn fth7 xf7_sp xf7_sn vpl vss haudo_fine_unit
Xf8  vdp vdn fth8 xf8_sp xf8_sn vpl vss haudo_fine_unit
Xf9  vdp vdn fth9 xf9_sp xf9_sn vpl vss haudo_fine_unit
Xf10 vdp vdn fth10 xf10_sp xf10_sn vpl vss haudo_fine_unit
Xf11 vdp vdn fth11 xf11_sp xf11_sn vpl vss haudo_fine_unit
Xf12 vdp vdn fth12 xf12_sp xf12_sn vpl vss haudo_fine_unit
Xf13 vdp vdn fth13 xf13_sp xf13_sn vpl vss haudo_fine_unit
Xf14 vdp vdn fth14 xf14_sp xf14_sn vpl vss haudo_fine_unit
Xf15 vdp vdn fth15 xf15_sp xf15_sn vpl vss haudo_fine_unit
Xf16 vdp vdn fth16 xf16_sp xf16_sn vpl vss haudo_fine_unit
Xf17 vdp vdn fth17 xf17_sp xf17_sn vpl vss haudo_fine_unit
Xf18 vdp vdn fth18 xf18_sp xf18_sn vpl vss haudo_fine_unit
Xf19 vdp vdn fth19 xf19_sp xf19_sn vpl vss haudo_fine_unit
Xf20 vdp vdn fth20 xf20_sp xf20_sn vpl vss haudo_fine_unit
Xf21 vdp vdn fth21 xf21_sp xf21_sn vpl vss haudo_fine_unit
Xf22 vdp vdn fth22 xf22_sp xf22_sn vpl vss haudo_fine_unit
Xf23 vdp vdn fth23 xf23_sp xf23_sn vpl vss haudo_fine_unit
Xf24 vdp vdn fth24 xf24_sp xf24_sn vpl vss haudo_fine_unit
Xf25 vdp vdn fth25 xf25_sp xf25_sn vpl vss haudo_fine_unit
Xf26 vdp vdn fth26 xf26_sp xf26_sn vpl vss haudo_fine_unit
Xf27 vdp vdn fth27 xf27_sp xf27_sn vpl vss haudo_fine_unit
Xf28 vdp vdn fth28 xf28_sp xf28_sn vpl vss haudo_fine_unit
Xf29 vdp vdn fth29 xf29_sp xf29_sn vpl vss haudo_fine_unit
Xf30 vdp vdn fth30 xf30_sp xf30_sn vpl vss haudo_fine_unit
Xf31 vdp vdn fth31 xf31_sp xf31_sn vpl vss haudo_fine_unit
Xf32 vdp vdn fth32 xf32_sp xf32_sn vpl vss haudo_fine_unit
Xf33 vdp vdn fth33 xf33_sp xf33_sn vpl vss haudo_fine_unit
Xf34 vdp vdn fth34 xf34_sp xf34_sn vpl vss haudo_fine_unit
Xf35 vdp vdn fth35 xf35_sp xf35_sn vpl vss haudo_fine_unit
Xf36 vdp vdn fth36 xf36_sp xf36_sn vpl vss haudo_fine_unit
Xf37 vdp vdn fth37 xf37_sp xf37_sn vpl vss haudo_fine_unit
Xf38 vdp vdn fth38 xf38_sp xf38_sn vpl vss haudo_fine_unit
Xf39 vdp vdn fth39 xf39_sp xf39_sn vpl vss haudo_fine_unit
Xf40 vdp vdn fth40 xf40_sp xf40_sn vpl vss haudo_fine_unit
Xf41 vdp vdn fth41 xf41_sp xf41_sn vpl vss haudo_fine_unit
Xf42 vdp vdn fth42 xf42_sp xf42_sn vpl vss haudo_fine_unit
Xf43 vdp vdn fth43 xf43_sp xf43_sn vpl vss haudo_fine_unit
Xf44 vdp vdn fth44 xf44_sp xf44_sn vpl vss haudo_fine_unit
Xf45 vdp vdn fth45 xf45_sp xf45_sn vpl vss haudo_fine_unit
Xf46 vdp vdn fth46 xf46_sp xf46_sn vpl vss haudo_fine_unit
Xf47 vdp vdn fth47 xf47_sp xf47_sn vpl vss haudo_fine_unit
Xf48 vdp vdn fth48 xf48_sp xf48_sn vpl vss haudo_fine_unit
Xf49 vdp vdn fth49 xf49_sp xf49_sn vpl vss haudo_fine_unit
Xf50 vdp vdn fth50 xf50_sp xf50_sn vpl vss haudo_fine_unit
Xf51 vdp vdn fth51 xf51_sp xf51_sn vpl vss haudo_fine_unit
Xf52 vdp vdn fth52 xf52_sp xf52_sn vpl vss haudo_fine_unit
Xf53 vdp vdn fth53 xf53_sp xf53_sn vpl vss haudo_fine_unit
Xf54 vdp vdn fth54 xf54_sp xf54_sn vpl vss haudo_fine_unit
Xf55 vdp vdn fth55 xf55_sp xf55_sn vpl vss haudo_fine_unit
Xf56 vdp vdn fth56 xf56_sp xf56_sn vpl vss haudo_fine_unit
Xf57 vdp vdn fth57 xf57_sp xf57_sn vpl vss haudo_fine_unit
Xf58 vdp vdn fth58 xf58_sp xf58_sn vpl vss haudo_fine_unit
Xf59 vdp vdn fth59 xf59_sp xf59_sn vpl vss haudo_fine_unit
Xf60 vdp vdn fth60 xf60_sp xf60_sn vpl vss haudo_fine_unit
Xf61 vdp vdn fth61 xf61_sp xf61_sn vpl vss haudo_fine_unit
Xf62 vdp vdn fth62 xf62_sp xf62_sn vpl vss haudo_fine_unit
* The layout's dummy place holds a unit whose plates, switch and gate sit on
* vss, with its mid plates floating and its two strings meeting on a rail of
* their own. It is listed here with every port on vss: once LVS merges
* series resistors, both are the same two MIM pairs and the same shorted
* switch and string, so the dummy matches whether or not LVS drops shorted
* devices. It loads neither drain.
Xdummy vss vss vss vss vss vss vss haudo_fine_unit
.ends haudo_fine_bank
