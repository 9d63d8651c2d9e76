HAUDO production test through the macro netlist, logic only
* ============================================================================
* test_mode.sp  Production test counts against the DIVOUT edges
* ============================================================================
* The macro's top level with haudo_ctrl in d_cosim, the analog blocks left
* out for their line loads, and DIVOUT from a clean source at a carrier of
* 2.6 GHz divided by 32. TEST rises at 200 ns with WIN 0, and the counts
* are read on TEST_SDO once TEST_DONE has risen.
* The pins have a tester's 100 ps edges and the step is at most 20 ps, so
* that time points fall inside every input edge.
.include $ROOT/spice/haudo.spice
.include $ROOT/bench/haudo_rf_loads.spice

.param trim_code     = 4
.param divout_period = 12.3077n
.param test_start    = 200n
.param read_start    = 4.45u
.param sck_period    = 100n

* ---------------------------------------------------------------- supplies
Vpa_src  vpa_s  0     {vpa}
Lpa      vpa_s  vpa_l 1n
Rpa      vpa_l  vpa   0.2
Vdd_src  vdd_s  0     {vdd}
Ldd      vdd_s  vdd_l 1n
Rdd      vdd_l  vdd   0.2

* ---------------------------------------------------------------- logic pins
* EN stays low, so the test alone holds the oscillator on; the fine code
* 27 makes the first fine line toggle at every step of the test
.param coarse_code = 5
.param fine_code   = 27
.include $ROOT/bench/codes_dc.spice

Ven      en_s     0 0
Rven     en_s     en 1k
Vtrim2   trim2_s  0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Rtrim2   trim2_s  trim2 1k
Vtrim1   trim1_s  0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Rtrim1   trim1_s  trim1 1k
Vtrim0   trim0_s  0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Rtrim0   trim0_s  trim0 1k
Vrefclk  refclk_s 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
Rrefclk  refclk_s refclk 1k
Vrstn    rstn_s   0 pwl(0 0 1n 0 1.1n {vdd})
Rrstn    rstn_s   rst_n 1k
Vtest    test_s   0 pwl(0 0 {test_start} 0 {test_start+100p} {vdd})
Rtest    test_s   test 1k
Vwin1    win1_s   0 0
Rwin1    win1_s   win1 1k
Vwin0    win0_s   0 0
Rwin0    win0_s   win0 1k
Vsck     sck_s    0 pulse(0 {vdd} {read_start} 100p 100p {sck_period/2-100p} {sck_period})
Rsck     sck_s    test_sck 1k

* clean DIVOUT through the output resistance of a small kit buffer
Vdivout  divout_s 0 pulse(0 {vdd} 20n 100p 100p {divout_period/2-100p} {divout_period})
Rdivout  divout_s divout 1k

* ---------------------------------------------------------------- macro
Xdut vpa vdd 0 rfout en coarse3 coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 trim2 trim1 trim0 divout
+ refclk rst_n test win1 win0 test_sck test_done test_pass test_sdo haudo

* ---------------------------------------------------------------- loads
Rant     rfout  0 50
Vload    vload  0 {vdd}
Xload    divout 0 0 0 vload vload load_q sky130_fd_sc_hd__dfxtp_1
Cdivout  divout 0 20f
Cdone    test_done 0 1p
Cpass    test_pass 0 1p
Csdo     test_sdo  0 1p

.control
set num_threads=1
save v(refclk) v(divout) v(test) v(test_sck) v(test_done) v(test_sdo) v(vload) v(xdut.i_fth0)
tran 20p 9.3u 0 20p
let test_window_cycles = 16
.include $ROOT/bench/test_mode_measure.spice
.endc
.end
