* ============================================================================
* vco_stub.spice  Code-to-frequency stand-in for the macro
* ============================================================================
* Frequency falls linearly with the code index lsb*COARSE + FINE from f_top.
* The phase is integrated on a capacitor, so a code change moves the
* frequency without a phase step. The flip-flop load is a plain capacitor.
* The including deck sets f_top, f_unit, lsb and div_n, and the envelope:
* growth from zero with time constant grow, a ramp of slope (1/s), and a
* triangular dip of depth dip, 10 ns wide at its foot, centred on dip_at.

.subckt haudo VPA VDD VSS RFOUT EN COARSE3 COARSE2 COARSE1 COARSE0
+ FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 TRIM2 TRIM1 TRIM0 DIVOUT
+ REFCLK RST_N TEST WIN1 WIN0 TEST_SCK TEST_DONE TEST_PASS TEST_SDO
Bcode code VSS v = 8*(v(COARSE3) > 0.9) + 4*(v(COARSE2) > 0.9) + 2*(v(COARSE1) > 0.9) + (v(COARSE0) > 0.9)
Bfine fcode VSS v = 32*(v(FINE5) > 0.9) + 16*(v(FINE4) > 0.9) + 8*(v(FINE3) > 0.9) + 4*(v(FINE2) > 0.9) + 2*(v(FINE1) > 0.9) + (v(FINE0) > 0.9)
Bfreq freq VSS v = f_top - f_unit*(lsb*v(code) + v(fcode))
Bphase VSS phase i = v(freq)*1e-12
Cphase phase VSS 1p
Bout  RFOUT VSS v = 0.8*sin(2*pi*v(phase))*(1 - exp(-time/grow))*(1 + slope*time)
+ *(1 - dip*max(0, 1 - abs(time - dip_at)/5n))
Bdiv  DIVOUT VSS v = 1.8*(sin(2*pi*v(phase)/div_n) > 0)
Bdd   VDD VSS i = 1m
Xrf   VPA VSS haudo_stub_supply
.ends haudo

* the macro's inner supply node, probed by the tx bench
.subckt haudo_stub_supply vpa vss
Rfeed vpa vpact 0.1
Bpa   vpact vss i = 12m
.ends haudo_stub_supply

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Cclk CLK VGND 2f
.ends sky130_fd_sc_hd__dfxtp_1
