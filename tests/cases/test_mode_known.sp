HAUDO production test measurement on known pin waveforms
* ============================================================================
* test_mode_known.sp  Synthetic test pins, code line and DIVOUT
* ============================================================================
* The test script fills in the piecewise-linear waveforms: DIVOUT with a
* period of its own at each code, the first fine line stepping at chosen
* REFCLK edges, TEST_DONE and the serial counts on TEST_SDO.
.param sck_start  = SCK_START
.param sck_period = 20n

Vload    vload     0 1.8
Vrefclk  refclk    0 pulse(0 1.8 5n 100p 100p 15.525n 31.25n)
Vtest    test      0 pwl(0 0 200n 0 200.1n 1.8)
Vsck     test_sck  0 pulse(0 1.8 {sck_start} 100p 100p {sck_period/2-100p} {sck_period})
Vdivout  divout    0 pwl(DIVOUT_PWL)
Vdone    test_done 0 pwl(DONE_PWL)
Vsdo     test_sdo  0 pwl(SDO_PWL)
Xdut lines

.subckt lines
Vfine i_fth0 0 pwl(FTH0_PWL)
.ends lines

.control
set num_threads=1
tran 20p RUN_END 0 100p
let test_window_cycles = 16
.include MEASURE
.endc
.end
