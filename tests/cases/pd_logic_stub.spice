* ============================================================================
* pd_logic_stub.spice  Routed-logic stand-in drawing 1 uA at 1.8 V
* ============================================================================
.subckt sky130_fd_sc_hd__stub_1 a b
Rleak a b 1.8meg
.ends

.subckt haudo_ctrl VDD VSS EN COARSE3 COARSE2 COARSE1 COARSE0 FINE5 FINE4
+ FINE3 FINE2 FINE1 FINE0 TRIM2 TRIM1 TRIM0 DIVOUT REFCLK RST_N TEST WIN1 WIN0
+ TEST_SCK q_en_rf q_coarse3 q_coarse2 q_coarse1 q_coarse0 q_fth62 q_fth61
+ q_fth60 q_fth59 q_fth58 q_fth57 q_fth56 q_fth55 q_fth54 q_fth53
+ q_fth52 q_fth51 q_fth50 q_fth49 q_fth48 q_fth47 q_fth46 q_fth45
+ q_fth44 q_fth43 q_fth42 q_fth41 q_fth40 q_fth39 q_fth38 q_fth37
+ q_fth36 q_fth35 q_fth34 q_fth33 q_fth32 q_fth31 q_fth30 q_fth29
+ q_fth28 q_fth27 q_fth26 q_fth25 q_fth24 q_fth23 q_fth22 q_fth21
+ q_fth20 q_fth19 q_fth18 q_fth17 q_fth16 q_fth15 q_fth14 q_fth13
+ q_fth12 q_fth11 q_fth10 q_fth9 q_fth8 q_fth7 q_fth6 q_fth5 q_fth4
+ q_fth3 q_fth2 q_fth1 q_fth0 q_trim2 q_trim1 q_trim0 q_test_done
+ q_test_pass q_test_sdo
Xleak VDD VSS sky130_fd_sc_hd__stub_1
.ends
