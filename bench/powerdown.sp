HAUDO powerdown, supply current of the analog blocks with EN low
* ============================================================================
* powerdown.sp  Supply current from both supplies with EN low
* ============================================================================
* bench/powerdown.tcl fills in the file names. EN never rises. The
* prescaler's dynamic nodes start at mid-supply, as after a long sleep, so
* a node that EN fails to hold shows as current. The logic runs as RTL in
* d_cosim here and draws nothing; bench/powerdown_logic.sp adds its own.
.include MODELS
.include CELLS
.include TOP
.include ROOT/bench/pins.spice
.include ROOT/bench/start_kick.spice
.include ROOT/bench/codes_dc.spice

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

.control
set num_threads=1
save i(vpa_src) i(vdd_src)
tran 50p 300n 0 0.5n
meas tran ipa avg i(vpa_src) from=200n to=300n
meas tran idd avg i(vdd_src) from=200n to=300n
let i_macro_ua = (abs(ipa) + abs(idd))*1e6
echo "i_macro_ua = $&i_macro_ua"
.endc
.end
