HAUDO powerdown, supply current with EN low
* ============================================================================
* powerdown.sp  Supply current from both supplies with EN low
* ============================================================================
* EN never rises. The prescaler's dynamic nodes start at mid-supply, as
* after a long sleep, so a node that EN fails to hold shows as current.
.include $ROOT/spice/haudo_rf.spice
.include $ROOT/spice/haudo.spice
.include $ROOT/bench/pins.spice
.include $ROOT/bench/start_kick.spice
.include $ROOT/bench/codes_dc.spice

.param coarse_code = 8
.param fine_code   = 32
.param en_delay    = 1

* formerly dynamic prescaler nodes at mid-supply
.ic v(xdut.xrf.xdiv.x1.a)={0.5*vdd} v(xdut.xrf.xdiv.x1.b)={0.5*vdd} v(xdut.xrf.xdiv.x1.n1)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x1.n2)={0.5*vdd} v(xdut.xrf.xdiv.x1.n3)={0.5*vdd} v(xdut.xrf.xdiv.q1)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x2.a)={0.5*vdd} v(xdut.xrf.xdiv.x2.b)={0.5*vdd} v(xdut.xrf.xdiv.x2.n1)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x2.n2)={0.5*vdd} v(xdut.xrf.xdiv.x2.n3)={0.5*vdd} v(xdut.xrf.xdiv.q2)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x3.a)={0.5*vdd} v(xdut.xrf.xdiv.x3.b)={0.5*vdd} v(xdut.xrf.xdiv.x3.n1)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x3.n2)={0.5*vdd} v(xdut.xrf.xdiv.x3.n3)={0.5*vdd} v(xdut.xrf.xdiv.q3)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x4.a)={0.5*vdd} v(xdut.xrf.xdiv.x4.b)={0.5*vdd} v(xdut.xrf.xdiv.x4.n1)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x4.n2)={0.5*vdd} v(xdut.xrf.xdiv.x4.n3)={0.5*vdd} v(xdut.xrf.xdiv.q4)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x5.a)={0.5*vdd} v(xdut.xrf.xdiv.x5.b)={0.5*vdd} v(xdut.xrf.xdiv.x5.n1)={0.5*vdd}
.ic v(xdut.xrf.xdiv.x5.n2)={0.5*vdd} v(xdut.xrf.xdiv.x5.n3)={0.5*vdd} v(xdut.xrf.xdiv.q5)={0.5*vdd}
.ic v(xdut.xrf.clk)={0.5*vdd} v(divout)={0.5*vdd}

* ---------------------------------------------------------------- logic leakage
* The logic runs as RTL in d_cosim, which draws no supply current, so the
* routed haudo_ctrl netlist (make pnr) sits beside it on the measured VDD.
* Its inputs share the macro pins, which hold the power-down levels: EN
* low, the ADPLL's last code (8,32), trim code 4, RST_N released, TEST,
* WIN and TEST_SCK low, and REFCLK running at 32 MHz, as the chip's
* reference may while the transmitter sleeps. Its outputs drive only
* their own nets.
.include $ROOT/build/pnr/haudo_ctrl.spice
Xlogic vdd 0 en coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0
+ trim2 trim1 trim0 divout refclk rst_n test win1 win0 sck
+ lq_en_rf lq_coarse3 lq_coarse2 lq_coarse1 lq_coarse0 lq_fth62 lq_fth61
+ lq_fth60 lq_fth59 lq_fth58 lq_fth57 lq_fth56 lq_fth55 lq_fth54 lq_fth53
+ lq_fth52 lq_fth51 lq_fth50 lq_fth49 lq_fth48 lq_fth47 lq_fth46 lq_fth45
+ lq_fth44 lq_fth43 lq_fth42 lq_fth41 lq_fth40 lq_fth39 lq_fth38 lq_fth37
+ lq_fth36 lq_fth35 lq_fth34 lq_fth33 lq_fth32 lq_fth31 lq_fth30 lq_fth29
+ lq_fth28 lq_fth27 lq_fth26 lq_fth25 lq_fth24 lq_fth23 lq_fth22 lq_fth21
+ lq_fth20 lq_fth19 lq_fth18 lq_fth17 lq_fth16 lq_fth15 lq_fth14 lq_fth13
+ lq_fth12 lq_fth11 lq_fth10 lq_fth9 lq_fth8 lq_fth7 lq_fth6 lq_fth5 lq_fth4
+ lq_fth3 lq_fth2 lq_fth1 lq_fth0 lq_trim2 lq_trim1 lq_trim0 lq_test_done
+ lq_test_pass lq_test_sdo haudo_ctrl

.control
set num_threads=1
save i(vpa_src) i(vdd_src)
tran 50p 300n 0 0.5n
meas tran ipa avg i(vpa_src) from=200n to=300n
meas tran idd avg i(vdd_src) from=200n to=300n
let i_total_ua = (abs(ipa) + abs(idd))*1e6
echo "i_total_ua = $&i_total_ua"
.endc
.end
