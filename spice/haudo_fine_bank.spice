* ============================================================================
* haudo_fine_bank.spice  Unary fine tuning bank, 63 switched MIM units
* ============================================================================

* ---------------------------------------------------------------- fine unit
* Two minimum MIMs in series on each side give about 2.3 fF differential,
* half of what one 2 um x 2 um MIM would, which keeps the step under 3 MHz
* at the cap-high corner. The plates sit at vpl through res_high_po in both
* states, so an off unit's plates swing around vpl.
.subckt haudo_fine_unit vdp vdn on vpl vss
XC1  vdp  mp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2  sp   mp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3  vdn  mn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4  sn   mn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* both bottom plates meet at the mid node, 5% each
Cmp  mp   vss  0.92f
Cmn  mn   vss  0.92f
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
Xf0  vdp vdn fth0 vpl vss haudo_fine_unit
Xf1  vdp vdn fth1 vpl vss haudo_fine_unit
Xf2  vdp vdn fth2 vpl vss haudo_fine_unit
Xf3  vdp vdn fth3 vpl vss haudo_fine_unit
Xf4  vdp vdn fth4 vpl vss haudo_fine_unit
Xf5  vdp vdn fth5 vpl vss haudo_fine_unit
Xf6  vdp vdn fth6 vpl vss haudo_fine_unit
Xf7  vdp vdn fth7 vpl vss haudo_fine_unit
Xf8  vdp vdn fth8 vpl vss haudo_fine_unit
Xf9  vdp vdn fth9 vpl vss haudo_fine_unit
Xf10 vdp vdn fth10 vpl vss haudo_fine_unit
Xf11 vdp vdn fth11 vpl vss haudo_fine_unit
Xf12 vdp vdn fth12 vpl vss haudo_fine_unit
Xf13 vdp vdn fth13 vpl vss haudo_fine_unit
Xf14 vdp vdn fth14 vpl vss haudo_fine_unit
Xf15 vdp vdn fth15 vpl vss haudo_fine_unit
Xf16 vdp vdn fth16 vpl vss haudo_fine_unit
Xf17 vdp vdn fth17 vpl vss haudo_fine_unit
Xf18 vdp vdn fth18 vpl vss haudo_fine_unit
Xf19 vdp vdn fth19 vpl vss haudo_fine_unit
Xf20 vdp vdn fth20 vpl vss haudo_fine_unit
Xf21 vdp vdn fth21 vpl vss haudo_fine_unit
Xf22 vdp vdn fth22 vpl vss haudo_fine_unit
Xf23 vdp vdn fth23 vpl vss haudo_fine_unit
Xf24 vdp vdn fth24 vpl vss haudo_fine_unit
Xf25 vdp vdn fth25 vpl vss haudo_fine_unit
Xf26 vdp vdn fth26 vpl vss haudo_fine_unit
Xf27 vdp vdn fth27 vpl vss haudo_fine_unit
Xf28 vdp vdn fth28 vpl vss haudo_fine_unit
Xf29 vdp vdn fth29 vpl vss haudo_fine_unit
Xf30 vdp vdn fth30 vpl vss haudo_fine_unit
Xf31 vdp vdn fth31 vpl vss haudo_fine_unit
Xf32 vdp vdn fth32 vpl vss haudo_fine_unit
Xf33 vdp vdn fth33 vpl vss haudo_fine_unit
Xf34 vdp vdn fth34 vpl vss haudo_fine_unit
Xf35 vdp vdn fth35 vpl vss haudo_fine_unit
Xf36 vdp vdn fth36 vpl vss haudo_fine_unit
Xf37 vdp vdn fth37 vpl vss haudo_fine_unit
Xf38 vdp vdn fth38 vpl vss haudo_fine_unit
Xf39 vdp vdn fth39 vpl vss haudo_fine_unit
Xf40 vdp vdn fth40 vpl vss haudo_fine_unit
Xf41 vdp vdn fth41 vpl vss haudo_fine_unit
Xf42 vdp vdn fth42 vpl vss haudo_fine_unit
Xf43 vdp vdn fth43 vpl vss haudo_fine_unit
Xf44 vdp vdn fth44 vpl vss haudo_fine_unit
Xf45 vdp vdn fth45 vpl vss haudo_fine_unit
Xf46 vdp vdn fth46 vpl vss haudo_fine_unit
Xf47 vdp vdn fth47 vpl vss haudo_fine_unit
Xf48 vdp vdn fth48 vpl vss haudo_fine_unit
Xf49 vdp vdn fth49 vpl vss haudo_fine_unit
Xf50 vdp vdn fth50 vpl vss haudo_fine_unit
Xf51 vdp vdn fth51 vpl vss haudo_fine_unit
Xf52 vdp vdn fth52 vpl vss haudo_fine_unit
Xf53 vdp vdn fth53 vpl vss haudo_fine_unit
Xf54 vdp vdn fth54 vpl vss haudo_fine_unit
Xf55 vdp vdn fth55 vpl vss haudo_fine_unit
Xf56 vdp vdn fth56 vpl vss haudo_fine_unit
Xf57 vdp vdn fth57 vpl vss haudo_fine_unit
Xf58 vdp vdn fth58 vpl vss haudo_fine_unit
Xf59 vdp vdn fth59 vpl vss haudo_fine_unit
Xf60 vdp vdn fth60 vpl vss haudo_fine_unit
Xf61 vdp vdn fth61 vpl vss haudo_fine_unit
Xf62 vdp vdn fth62 vpl vss haudo_fine_unit
.ends haudo_fine_bank
