* ============================================================================
* haudo_rf.spice  Analog blocks of the HAUDO macro
* ============================================================================

.subckt haudo_rf vpa vdd vss rfout divout en_rf coarse0 coarse1 coarse2 coarse3
+ trim0 trim1 trim2
+ fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 fth8 fth9 fth10 fth11 fth12 fth13
+ fth14 fth15 fth16 fth17 fth18 fth19 fth20 fth21 fth22 fth23 fth24 fth25
+ fth26 fth27 fth28 fth29 fth30 fth31 fth32 fth33 fth34 fth35 fth36 fth37
+ fth38 fth39 fth40 fth41 fth42 fth43 fth44 fth45 fth46 fth47 fth48 fth49
+ fth50 fth51 fth52 fth53 fth54 fth55 fth56 fth57 fth58 fth59 fth60 fth61
+ fth62

* ---------------------------------------------------------------- tank
Xtr    vdp vdn vpact rfout vgp vgn vgb vss haudo_transformer
Xcore  vdp vdn vgp vgn coarse0 coarse1 coarse2 coarse3 vpact vpl vss haudo_core
Xfine  vdp vdn
+ fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 fth8 fth9 fth10 fth11 fth12 fth13
+ fth14 fth15 fth16 fth17 fth18 fth19 fth20 fth21 fth22 fth23 fth24 fth25
+ fth26 fth27 fth28 fth29 fth30 fth31 fth32 fth33 fth34 fth35 fth36 fth37
+ fth38 fth39 fth40 fth41 fth42 fth43 fth44 fth45 fth46 fth47 fth48 fth49
+ fth50 fth51 fth52 fth53 fth54 fth55 fth56 fth57 fth58 fth59 fth60 fth61
+ fth62
+ vpl vss haudo_fine_bank

* ---------------------------------------------------------------- bias and supply
Xbias  en_rf trim0 trim1 trim2 vgb vpl vpact vdd vss haudo_bias
Xdecap vpact vdd vss haudo_decap

* ---------------------------------------------------------------- divider path
Xbuf   vgp vgn en_rf clk vdd vss haudo_buffer
Xdiv   clk en_rf divout vdd vss haudo_prescaler

* ---------------------------------------------------------------- wire loads
* The drawn core's extraction covers the wiring inside it. The straps from
* its ports to the transformer's, the centre-tap feed from the VPA pin and
* the clock and DIVOUT routes lie outside it and keep their estimates.
Cwdp   vdp   vss 15f
Cwdn   vdn   vss 15f
Cwgp   vgp   vss 10f
Cwgn   vgn   vss 10f
Rwpa   vpa   vpact 0.1
Cwclk  clk   vss 5f
Cwdiv  divout vss 10f

.ends haudo_rf
