* ============================================================================
* core_stub.spice  Stand-ins for the core and the blocks around it
* ============================================================================
* The transformer drives RFOUT with amp*sin(2*pi*f_osc*time), grown from
* zero with time constant grow. The other blocks only give their nodes a
* DC path. The including deck sets f_osc, amp and grow.

.subckt haudo_transformer vdp vdn vpa rfout vgp vgn vgb vss
Bout  rfout vss v = amp*sin(2*pi*f_osc*time)*(1 - exp(-time/grow))
Rvdp  vdp   vss 1meg
Rvdn  vdn   vss 1meg
.ends haudo_transformer

.subckt haudo_core vdp vdn vgp vgn coarse0 coarse1 coarse2 coarse3 vpa vpl vss
Rvgp  vgp   vss 1meg
Rvgn  vgn   vss 1meg
.ends haudo_core

.subckt haudo_fine_bank vdp vdn
+ fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 fth8 fth9 fth10 fth11 fth12
+ fth13 fth14 fth15 fth16 fth17 fth18 fth19 fth20 fth21 fth22 fth23
+ fth24 fth25 fth26 fth27 fth28 fth29 fth30 fth31 fth32 fth33 fth34
+ fth35 fth36 fth37 fth38 fth39 fth40 fth41 fth42 fth43 fth44 fth45
+ fth46 fth47 fth48 fth49 fth50 fth51 fth52 fth53 fth54 fth55 fth56
+ fth57 fth58 fth59 fth60 fth61 fth62
+ vpl vss
Rvpl  vpl   vss 1meg
.ends haudo_fine_bank

.subckt haudo_bias en trim0 trim1 trim2 vgb vpl vpa vdd vss
Rvgb  vgb   vss 1meg
.ends haudo_bias

.subckt haudo_decap vpa vdd vss
Rvpa  vpa   vss 1meg
.ends haudo_decap

.subckt haudo_buffer vgp vgn en clk vdd vss
Rclk  clk   vss 1meg
.ends haudo_buffer
