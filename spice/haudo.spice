* ============================================================================
* haudo.spice  HAUDO macro, analog blocks and control logic
* ============================================================================
* The control logic runs as RTL in d_cosim (Icarus). Each logic output
* drives its analog net through 1 kohm, the output resistance of a small
* kit buffer, with 50 ps edges.

.subckt haudo VPA VDD VSS RFOUT EN COARSE3 COARSE2 COARSE1 COARSE0
+ FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 TRIM2 TRIM1 TRIM0 DIVOUT
+ REFCLK RST_N TEST WIN1 WIN0 TEST_SCK TEST_DONE TEST_PASS TEST_SDO

* ---------------------------------------------------------------- logic inputs
* DIVOUT is both a pin and the test counter's clock
Ain  [EN COARSE3 COARSE2 COARSE1 COARSE0 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 TRIM2 TRIM1 TRIM0 DIVOUT REFCLK RST_N TEST WIN1 WIN0 TEST_SCK]
+ [d_en d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_trim2 d_trim1 d_trim0 d_divout d_refclk d_rst_n d_test d_win1 d_win0 d_test_sck] haudo_adc

* ---------------------------------------------------------------- control logic
* din[20] is the first node; the output slices follow in port order, each
* with its highest bit first, so the list reads dout[73] down to dout[0]
Actrl [d_en d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_trim2 d_trim1 d_trim0 d_divout d_refclk d_rst_n d_test d_win1 d_win0 d_test_sck]
+ [
+ q_en_rf q_coarse3 q_coarse2 q_coarse1 q_coarse0 q_fth62 q_fth61 q_fth60
+ q_fth59 q_fth58 q_fth57 q_fth56 q_fth55 q_fth54 q_fth53 q_fth52 q_fth51
+ q_fth50 q_fth49 q_fth48 q_fth47 q_fth46 q_fth45 q_fth44 q_fth43 q_fth42
+ q_fth41 q_fth40 q_fth39 q_fth38 q_fth37 q_fth36 q_fth35 q_fth34 q_fth33
+ q_fth32 q_fth31 q_fth30 q_fth29 q_fth28 q_fth27 q_fth26 q_fth25 q_fth24
+ q_fth23 q_fth22 q_fth21 q_fth20 q_fth19 q_fth18 q_fth17 q_fth16 q_fth15
+ q_fth14 q_fth13 q_fth12 q_fth11 q_fth10 q_fth9 q_fth8 q_fth7 q_fth6 q_fth5
+ q_fth4 q_fth3 q_fth2 q_fth1 q_fth0 q_trim2 q_trim1 q_trim0
+ q_test_done q_test_pass q_test_sdo
+ ] haudo_ctrl_model

* ---------------------------------------------------------------- logic outputs
Aout [
+ q_en_rf q_coarse3 q_coarse2 q_coarse1 q_coarse0 q_fth62 q_fth61 q_fth60
+ q_fth59 q_fth58 q_fth57 q_fth56 q_fth55 q_fth54 q_fth53 q_fth52 q_fth51
+ q_fth50 q_fth49 q_fth48 q_fth47 q_fth46 q_fth45 q_fth44 q_fth43 q_fth42
+ q_fth41 q_fth40 q_fth39 q_fth38 q_fth37 q_fth36 q_fth35 q_fth34 q_fth33
+ q_fth32 q_fth31 q_fth30 q_fth29 q_fth28 q_fth27 q_fth26 q_fth25 q_fth24
+ q_fth23 q_fth22 q_fth21 q_fth20 q_fth19 q_fth18 q_fth17 q_fth16 q_fth15
+ q_fth14 q_fth13 q_fth12 q_fth11 q_fth10 q_fth9 q_fth8 q_fth7 q_fth6 q_fth5
+ q_fth4 q_fth3 q_fth2 q_fth1 q_fth0 q_trim2 q_trim1 q_trim0
+ q_test_done q_test_pass q_test_sdo
+ ] [
+ s_en_rf s_coarse3 s_coarse2 s_coarse1 s_coarse0 s_fth62 s_fth61 s_fth60
+ s_fth59 s_fth58 s_fth57 s_fth56 s_fth55 s_fth54 s_fth53 s_fth52 s_fth51
+ s_fth50 s_fth49 s_fth48 s_fth47 s_fth46 s_fth45 s_fth44 s_fth43 s_fth42
+ s_fth41 s_fth40 s_fth39 s_fth38 s_fth37 s_fth36 s_fth35 s_fth34 s_fth33
+ s_fth32 s_fth31 s_fth30 s_fth29 s_fth28 s_fth27 s_fth26 s_fth25 s_fth24
+ s_fth23 s_fth22 s_fth21 s_fth20 s_fth19 s_fth18 s_fth17 s_fth16 s_fth15
+ s_fth14 s_fth13 s_fth12 s_fth11 s_fth10 s_fth9 s_fth8 s_fth7 s_fth6 s_fth5
+ s_fth4 s_fth3 s_fth2 s_fth1 s_fth0 s_trim2 s_trim1 s_trim0
+ s_test_done s_test_pass s_test_sdo
+ ] haudo_dac

* output resistance of the driving cells; the analog side nets carry the
* prefix i_ because SPICE names are case-blind and would merge with the pins
Rdrv_en_rf      s_en_rf      i_en_rf      1k
Rdrv_coarse3    s_coarse3    i_coarse3    1k
Rdrv_coarse2    s_coarse2    i_coarse2    1k
Rdrv_coarse1    s_coarse1    i_coarse1    1k
Rdrv_coarse0    s_coarse0    i_coarse0    1k
Rdrv_fth62      s_fth62      i_fth62      1k
Rdrv_fth61      s_fth61      i_fth61      1k
Rdrv_fth60      s_fth60      i_fth60      1k
Rdrv_fth59      s_fth59      i_fth59      1k
Rdrv_fth58      s_fth58      i_fth58      1k
Rdrv_fth57      s_fth57      i_fth57      1k
Rdrv_fth56      s_fth56      i_fth56      1k
Rdrv_fth55      s_fth55      i_fth55      1k
Rdrv_fth54      s_fth54      i_fth54      1k
Rdrv_fth53      s_fth53      i_fth53      1k
Rdrv_fth52      s_fth52      i_fth52      1k
Rdrv_fth51      s_fth51      i_fth51      1k
Rdrv_fth50      s_fth50      i_fth50      1k
Rdrv_fth49      s_fth49      i_fth49      1k
Rdrv_fth48      s_fth48      i_fth48      1k
Rdrv_fth47      s_fth47      i_fth47      1k
Rdrv_fth46      s_fth46      i_fth46      1k
Rdrv_fth45      s_fth45      i_fth45      1k
Rdrv_fth44      s_fth44      i_fth44      1k
Rdrv_fth43      s_fth43      i_fth43      1k
Rdrv_fth42      s_fth42      i_fth42      1k
Rdrv_fth41      s_fth41      i_fth41      1k
Rdrv_fth40      s_fth40      i_fth40      1k
Rdrv_fth39      s_fth39      i_fth39      1k
Rdrv_fth38      s_fth38      i_fth38      1k
Rdrv_fth37      s_fth37      i_fth37      1k
Rdrv_fth36      s_fth36      i_fth36      1k
Rdrv_fth35      s_fth35      i_fth35      1k
Rdrv_fth34      s_fth34      i_fth34      1k
Rdrv_fth33      s_fth33      i_fth33      1k
Rdrv_fth32      s_fth32      i_fth32      1k
Rdrv_fth31      s_fth31      i_fth31      1k
Rdrv_fth30      s_fth30      i_fth30      1k
Rdrv_fth29      s_fth29      i_fth29      1k
Rdrv_fth28      s_fth28      i_fth28      1k
Rdrv_fth27      s_fth27      i_fth27      1k
Rdrv_fth26      s_fth26      i_fth26      1k
Rdrv_fth25      s_fth25      i_fth25      1k
Rdrv_fth24      s_fth24      i_fth24      1k
Rdrv_fth23      s_fth23      i_fth23      1k
Rdrv_fth22      s_fth22      i_fth22      1k
Rdrv_fth21      s_fth21      i_fth21      1k
Rdrv_fth20      s_fth20      i_fth20      1k
Rdrv_fth19      s_fth19      i_fth19      1k
Rdrv_fth18      s_fth18      i_fth18      1k
Rdrv_fth17      s_fth17      i_fth17      1k
Rdrv_fth16      s_fth16      i_fth16      1k
Rdrv_fth15      s_fth15      i_fth15      1k
Rdrv_fth14      s_fth14      i_fth14      1k
Rdrv_fth13      s_fth13      i_fth13      1k
Rdrv_fth12      s_fth12      i_fth12      1k
Rdrv_fth11      s_fth11      i_fth11      1k
Rdrv_fth10      s_fth10      i_fth10      1k
Rdrv_fth9       s_fth9       i_fth9       1k
Rdrv_fth8       s_fth8       i_fth8       1k
Rdrv_fth7       s_fth7       i_fth7       1k
Rdrv_fth6       s_fth6       i_fth6       1k
Rdrv_fth5       s_fth5       i_fth5       1k
Rdrv_fth4       s_fth4       i_fth4       1k
Rdrv_fth3       s_fth3       i_fth3       1k
Rdrv_fth2       s_fth2       i_fth2       1k
Rdrv_fth1       s_fth1       i_fth1       1k
Rdrv_fth0       s_fth0       i_fth0       1k
Rdrv_trim2      s_trim2      i_trim2      1k
Rdrv_trim1      s_trim1      i_trim1      1k
Rdrv_trim0      s_trim0      i_trim0      1k
Rdrv_test_done  s_test_done  TEST_DONE    1k
Rdrv_test_pass  s_test_pass  TEST_PASS    1k
Rdrv_test_sdo   s_test_sdo   TEST_SDO     1k

* ---------------------------------------------------------------- analog blocks
Xrf VPA VDD VSS RFOUT DIVOUT i_en_rf i_coarse0 i_coarse1 i_coarse2 i_coarse3
+ i_trim0 i_trim1 i_trim2
+ i_fth0 i_fth1 i_fth2 i_fth3 i_fth4 i_fth5 i_fth6 i_fth7 i_fth8 i_fth9 i_fth10 i_fth11 i_fth12 i_fth13
+ i_fth14 i_fth15 i_fth16 i_fth17 i_fth18 i_fth19 i_fth20 i_fth21 i_fth22 i_fth23 i_fth24 i_fth25
+ i_fth26 i_fth27 i_fth28 i_fth29 i_fth30 i_fth31 i_fth32 i_fth33 i_fth34 i_fth35 i_fth36 i_fth37
+ i_fth38 i_fth39 i_fth40 i_fth41 i_fth42 i_fth43 i_fth44 i_fth45 i_fth46 i_fth47 i_fth48 i_fth49
+ i_fth50 i_fth51 i_fth52 i_fth53 i_fth54 i_fth55 i_fth56 i_fth57 i_fth58 i_fth59 i_fth60 i_fth61
+ i_fth62
+ haudo_rf

* ---------------------------------------------------------------- models
* One threshold at half of VDD. With a band between two thresholds, ngspice
* puts a time point inside it on an input edge, and the RTL takes the step
* through the unknown state as a second edge.
.model haudo_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p
.model haudo_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p input_load=1f
.model haudo_ctrl_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/haudo_ctrl.vvp"] delay=1p

.ends haudo
