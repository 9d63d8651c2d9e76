* ============================================================================
* model_macro_stub.spice  Stand-in macro with known carrier and swings
* ============================================================================
* Frequency falls linearly with the code index lsb*COARSE + FINE from f_top,
* with the phase integrated on a capacitor. RFOUT carries rf_amp and each
* drain vd_amp in antiphase, both growing from EN with time constant grow.
* The including deck sets f_top, f_unit, lsb, rf_amp, vd_amp and grow.

.subckt haudo VPA VDD VSS RFOUT EN COARSE3 COARSE2 COARSE1 COARSE0
+ FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 TRIM2 TRIM1 TRIM0 DIVOUT
+ REFCLK RST_N TEST WIN1 WIN0 TEST_SCK TEST_DONE TEST_PASS TEST_SDO
Bcode  code  VSS v = 8*(v(COARSE3) > 0.9) + 4*(v(COARSE2) > 0.9) + 2*(v(COARSE1) > 0.9) + (v(COARSE0) > 0.9)
Bfine  fcode VSS v = 32*(v(FINE5) > 0.9) + 16*(v(FINE4) > 0.9) + 8*(v(FINE3) > 0.9) + 4*(v(FINE2) > 0.9) + 2*(v(FINE1) > 0.9) + (v(FINE0) > 0.9)
Bfreq  freq  VSS v = f_top - f_unit*(lsb*v(code) + v(fcode))
Bphase VSS phase i = v(freq)*1e-12
Cphase phase VSS 1p
Benv   env   VSS v = (v(EN) > 0.9)*(1 - exp(-max(0, time - 2n)/grow))
Bout   RFOUT VSS v = rf_amp*v(env)*sin(2*pi*v(phase))
Bdd    VDD   VSS i = 1m
Xrf    VSS phase env haudo_stub_drains
.ends haudo

* the drains, probed as xdut.xrf.vdp and xdut.xrf.vdn
.subckt haudo_stub_drains vss phase env
Bdp vdp vss v = 0.7 + vd_amp*v(env)*sin(2*pi*v(phase))
Bdn vdn vss v = 0.7 - vd_amp*v(env)*sin(2*pi*v(phase))
.ends haudo_stub_drains

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Cclk CLK VGND 2f
.ends sky130_fd_sc_hd__dfxtp_1
