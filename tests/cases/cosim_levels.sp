HAUDO logic levels through d_cosim
* ============================================================================
* cosim_levels.sp  Bank lines from the macro pins, stand-in blocks
* ============================================================================
* Run from a folder holding the kit-free stand-in; ROOT is substituted by
* the test script. Pins: EN 1, COARSE 0101, FINE from the parameter, TRIM 100.
.param vdd=1.8 fine_code=37
.include haudo_rf_loads.spice
.include haudo.spice

Vdd  vdd 0 {vdd}
Ven  en  0 pwl(0 0 1n 0 1.05n {vdd})
Vc3  c3  0 0
Vc2  c2  0 {vdd}
Vc1  c1  0 0
Vc0  c0  0 {vdd}
Vf5  f5  0 {vdd*(floor(fine_code/32)-2*floor(fine_code/64))}
Vf4  f4  0 {vdd*(floor(fine_code/16)-2*floor(fine_code/32))}
Vf3  f3  0 {vdd*(floor(fine_code/8)-2*floor(fine_code/16))}
Vf2  f2  0 {vdd*(floor(fine_code/4)-2*floor(fine_code/8))}
Vf1  f1  0 {vdd*(floor(fine_code/2)-2*floor(fine_code/4))}
Vf0  f0  0 {vdd*(fine_code-2*floor(fine_code/2))}
Vt2  t2  0 {vdd}
Vt1  t1  0 0
Vt0  t0  0 0
Vclk ref 0 pulse(0 {vdd} 0 50p 50p 15.6n 31.25n)
Vrst rstn 0 pwl(0 0 2n 0 2.05n {vdd})
Vz   zero 0 0

Xdut vpa vdd 0 rfout en c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 t2 t1 t0 divout
+ ref rstn zero zero zero zero done pass sdo haudo
Vpa  vpa 0 0.7

.control
set num_threads=1
set wr_singlescale
tran 10p 60n
wrdata levels.txt v(xdut.i_en_rf) v(xdut.i_coarse3) v(xdut.i_coarse2) v(xdut.i_coarse1) v(xdut.i_coarse0) v(xdut.i_trim2) v(xdut.i_trim1) v(xdut.i_trim0) v(xdut.i_fth0) v(xdut.i_fth1) v(xdut.i_fth2) v(xdut.i_fth3) v(xdut.i_fth4) v(xdut.i_fth5) v(xdut.i_fth6) v(xdut.i_fth7) v(xdut.i_fth8) v(xdut.i_fth9) v(xdut.i_fth10) v(xdut.i_fth11) v(xdut.i_fth12) v(xdut.i_fth13) v(xdut.i_fth14) v(xdut.i_fth15) v(xdut.i_fth16) v(xdut.i_fth17) v(xdut.i_fth18) v(xdut.i_fth19) v(xdut.i_fth20) v(xdut.i_fth21) v(xdut.i_fth22) v(xdut.i_fth23) v(xdut.i_fth24) v(xdut.i_fth25) v(xdut.i_fth26) v(xdut.i_fth27) v(xdut.i_fth28) v(xdut.i_fth29) v(xdut.i_fth30) v(xdut.i_fth31) v(xdut.i_fth32) v(xdut.i_fth33) v(xdut.i_fth34) v(xdut.i_fth35) v(xdut.i_fth36) v(xdut.i_fth37) v(xdut.i_fth38) v(xdut.i_fth39) v(xdut.i_fth40) v(xdut.i_fth41) v(xdut.i_fth42) v(xdut.i_fth43) v(xdut.i_fth44) v(xdut.i_fth45) v(xdut.i_fth46) v(xdut.i_fth47) v(xdut.i_fth48) v(xdut.i_fth49) v(xdut.i_fth50) v(xdut.i_fth51) v(xdut.i_fth52) v(xdut.i_fth53) v(xdut.i_fth54) v(xdut.i_fth55) v(xdut.i_fth56) v(xdut.i_fth57) v(xdut.i_fth58) v(xdut.i_fth59) v(xdut.i_fth60) v(xdut.i_fth61) v(xdut.i_fth62)
.endc
.end
