HAUDO fine bank, differential capacitance at codes 0 and 63
* ============================================================================
* fine.sp  Fine bank capacitance at 2.44 GHz, bank alone
* ============================================================================
* The drains sit at VPA with 0.5 V AC on each in antiphase, as in the model
* bench's bank tables. The plate rail comes from VPA through haudo_bias's own
* string with EN high, and every fine line is driven through 1 kohm, the
* logic's output resistance.

* ---------------------------------------------------------------- supplies
Vpa    vpa    0  {vpa}
Vdd    vdd    0  {vdd}

* ---------------------------------------------------------------- plate rail
XMpl   pltop  vdd  vpa  0  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl1a  pltop  sl1  0  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1b  sl1    sl2  0  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1c  sl2    sl3  0  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1d  sl3    sl4  0  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl1e  sl4    vpl  0  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRl2   vpl    0    0  sky130_fd_pr__res_high_po w=0.69 l=7.97
XCl    vpl    0       sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---------------------------------------------------------------- fine lines
* all low for code 0, all high for code 63
.param lines_high = 0
Vlines lines  0  {vdd*lines_high}
Rf0    lines  fth0  1k
Rf1    lines  fth1  1k
Rf2    lines  fth2  1k
Rf3    lines  fth3  1k
Rf4    lines  fth4  1k
Rf5    lines  fth5  1k
Rf6    lines  fth6  1k
Rf7    lines  fth7  1k
Rf8    lines  fth8  1k
Rf9    lines  fth9  1k
Rf10   lines  fth10  1k
Rf11   lines  fth11  1k
Rf12   lines  fth12  1k
Rf13   lines  fth13  1k
Rf14   lines  fth14  1k
Rf15   lines  fth15  1k
Rf16   lines  fth16  1k
Rf17   lines  fth17  1k
Rf18   lines  fth18  1k
Rf19   lines  fth19  1k
Rf20   lines  fth20  1k
Rf21   lines  fth21  1k
Rf22   lines  fth22  1k
Rf23   lines  fth23  1k
Rf24   lines  fth24  1k
Rf25   lines  fth25  1k
Rf26   lines  fth26  1k
Rf27   lines  fth27  1k
Rf28   lines  fth28  1k
Rf29   lines  fth29  1k
Rf30   lines  fth30  1k
Rf31   lines  fth31  1k
Rf32   lines  fth32  1k
Rf33   lines  fth33  1k
Rf34   lines  fth34  1k
Rf35   lines  fth35  1k
Rf36   lines  fth36  1k
Rf37   lines  fth37  1k
Rf38   lines  fth38  1k
Rf39   lines  fth39  1k
Rf40   lines  fth40  1k
Rf41   lines  fth41  1k
Rf42   lines  fth42  1k
Rf43   lines  fth43  1k
Rf44   lines  fth44  1k
Rf45   lines  fth45  1k
Rf46   lines  fth46  1k
Rf47   lines  fth47  1k
Rf48   lines  fth48  1k
Rf49   lines  fth49  1k
Rf50   lines  fth50  1k
Rf51   lines  fth51  1k
Rf52   lines  fth52  1k
Rf53   lines  fth53  1k
Rf54   lines  fth54  1k
Rf55   lines  fth55  1k
Rf56   lines  fth56  1k
Rf57   lines  fth57  1k
Rf58   lines  fth58  1k
Rf59   lines  fth59  1k
Rf60   lines  fth60  1k
Rf61   lines  fth61  1k
Rf62   lines  fth62  1k

* ---------------------------------------------------------------- drains
Vdp    vdp    vpa  dc 0 ac 0.5 0
Vdn    vdn    vpa  dc 0 ac 0.5 180

* ---------------------------------------------------------------- bank
Xfine  vdp vdn
+ fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 fth8 fth9 fth10
+ fth11 fth12 fth13 fth14 fth15 fth16 fth17 fth18 fth19 fth20 fth21
+ fth22 fth23 fth24 fth25 fth26 fth27 fth28 fth29 fth30 fth31 fth32
+ fth33 fth34 fth35 fth36 fth37 fth38 fth39 fth40 fth41 fth42 fth43
+ fth44 fth45 fth46 fth47 fth48 fth49 fth50 fth51 fth52 fth53 fth54
+ fth55 fth56 fth57 fth58 fth59 fth60 fth61 fth62
+ vpl 0 haudo_fine_bank

.control
set num_threads=1

* ---------------------------------------------------------------- code 0
ac lin 1 2.44g 2.44g
set fine_figure = c_code0_ff
.include $ROOT/bench/fine_measure.spice

* ---------------------------------------------------------------- code 63
alterparam lines_high = 1
reset
ac lin 1 2.44g 2.44g
set fine_figure = c_code63_ff
.include $ROOT/bench/fine_measure.spice
* the code-0 figures stay in the first AC plot
if ac1.fine_ok eq 1 and fine_ok eq 1
  let c_span = fine_c - ac1.fine_c
  echo "c_span_ff = $&c_span"
end
.endc
.end
