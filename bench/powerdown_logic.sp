HAUDO powerdown, supply current of the routed logic with EN low
* ============================================================================
* powerdown_logic.sp  Supply current of the routed haudo_ctrl, EN low
* ============================================================================
* bench/powerdown.tcl fills in the file names. The routed netlist (make
* pnr) is fed from VDD through the bench's 1 nH and 0.2 ohm. Its inputs
* hold the power-down levels: EN low, the ADPLL's last code (8,32), trim
* code 4, TEST, WIN, TEST_SCK and DIVOUT low, RST_N asserted for the first
* 5 ns. REFCLK keeps running at 32 MHz, as the chip's reference may while
* the transmitter sleeps. The current is averaged over two REFCLK periods
* from its second rising edge. Each time point costs about 0.4 s of CPU,
* so the static stretches take a 2 ns step.
.include MODELS
.include CELLS
.include LOGIC

* ---------------------------------------------------------------- supply
Vdd_src  vdd_s  0     {vdd}
Ldd      vdd_s  vdd_l 1n
Rdd      vdd_l  vdd   0.2

* ---------------------------------------------------------------- inputs
Vlow     low_s  0 0
Rlow     low_s  low  1k
Vhigh    high_s 0 {vdd}
Rhigh    high_s high 1k
Vrefclk  refclk_s 0 pulse(0 {vdd} 5n 50p 50p 15.575n 31.25n)
Rrefclk  refclk_s refclk 1k
Vrstn    rstn_s 0 pwl(0 0 5n 0 5.05n {vdd})
Rrstn    rstn_s rst_n 1k

* ---------------------------------------------------------------- logic
* EN, COARSE[3:0], FINE[5:0], TRIM[2:0], DIVOUT, then the REFCLK side
Xlogic vdd 0 low high low low low high low low low low low high low low low
+ refclk rst_n low low low low
+ q_en_rf q_coarse3 q_coarse2 q_coarse1 q_coarse0 q_fth62 q_fth61
+ q_fth60 q_fth59 q_fth58 q_fth57 q_fth56 q_fth55 q_fth54 q_fth53
+ q_fth52 q_fth51 q_fth50 q_fth49 q_fth48 q_fth47 q_fth46 q_fth45
+ q_fth44 q_fth43 q_fth42 q_fth41 q_fth40 q_fth39 q_fth38 q_fth37
+ q_fth36 q_fth35 q_fth34 q_fth33 q_fth32 q_fth31 q_fth30 q_fth29
+ q_fth28 q_fth27 q_fth26 q_fth25 q_fth24 q_fth23 q_fth22 q_fth21
+ q_fth20 q_fth19 q_fth18 q_fth17 q_fth16 q_fth15 q_fth14 q_fth13
+ q_fth12 q_fth11 q_fth10 q_fth9 q_fth8 q_fth7 q_fth6 q_fth5 q_fth4
+ q_fth3 q_fth2 q_fth1 q_fth0 q_trim2 q_trim1 q_trim0 q_test_done
+ q_test_pass q_test_sdo haudo_ctrl

.control
set num_threads=1
save i(vdd_src)
tran 50p 100n 0 2n
meas tran idd avg i(vdd_src) from=36.25n to=98.75n
let i_logic_ua = abs(idd)*1e6
echo "i_logic_ua = $&i_logic_ua"
.endc
.end
