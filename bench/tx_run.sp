HAUDO tx, one run of the whole macro at one bank code
* ============================================================================
* tx_run.sp  Whole macro at one bank code, start from EN
* ============================================================================
* bench/tx.tcl fills in the file names, the code and the measuring window
* (WSTART to WSTOP, 30 ns) for every run of its search. d_cosim cannot
* restart within one ngspice process, so each code is a process of its own.
.include MODELS
.include CELLS
.include TOP
.include ROOT/bench/pins.spice
.include ROOT/bench/start_kick.spice
.include ROOT/bench/codes_dc.spice

.param coarse_code = COARSE
.param fine_code   = FINE

.control
set num_threads=1
save v(rfout) v(divout) v(vpa_s) v(vdd_s) i(vpa_src) i(vdd_src) v(xdut.xrf.vpact)
+ v(xdut.xrf.vdp) v(xdut.xrf.vdn)
tran 5p WSTOP 0 5p
let meas_start = WSTART
set measure_ok = 1
meas tran vpa_max max v(xdut.xrf.vpact) from=WSTART to=WSTOP
meas tran vpa_min min v(xdut.xrf.vpact) from=WSTART to=WSTOP
let vpa_ripple_mv = (vpa_max - vpa_min)*1e3
echo "vpa_ripple_mv = $&vpa_ripple_mv"

* drain swing, half the differential peak to peak over two
let vdiff = v(xdut.xrf.vdp) - v(xdut.xrf.vdn)
meas tran vd_max max vdiff from=WSTART to=WSTOP
meas tran vd_min min vdiff from=WSTART to=WSTOP
let vd_amp = (vd_max - vd_min)/4
echo "vd_amp = $&vd_amp"
.endc
.include ROOT/bench/tx_measure.spice
.end
