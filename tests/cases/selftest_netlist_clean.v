// ============================================================================
// selftest_netlist_clean.v  Small haudo_ctrl netlist, every output known
// ============================================================================
// Kit cells with the ports of haudo_ctrl. Every output is driven and every
// flip-flop is reset, so the reset test must count no unknown output.

module haudo_ctrl (EN, COARSE, FINE, TRIM, DIVOUT, REFCLK, RST_N, TEST, WIN,
                   TEST_SCK, en_rf, coarse, fine_th, trim, TEST_DONE,
                   TEST_PASS, TEST_SDO);
  input        EN;
  input  [3:0] COARSE;
  input  [5:0] FINE;
  input  [2:0] TRIM;
  input        DIVOUT;
  input        REFCLK;
  input        RST_N;
  input        TEST;
  input  [1:0] WIN;
  input        TEST_SCK;
  output       en_rf;
  output [3:0] coarse;
  output [62:0] fine_th;
  output [2:0] trim;
  output       TEST_DONE;
  output       TEST_PASS;
  output       TEST_SDO;

  wire high, low, pass_next;

  sky130_fd_sc_hd__conb_1 tie (.HI(high), .LO(low));
  sky130_fd_sc_hd__buf_1 en_buffer (.A(EN), .X(en_rf));
  sky130_fd_sc_hd__buf_1 coarse_buffer_0 (.A(COARSE[0]), .X(coarse[0]));
  sky130_fd_sc_hd__buf_1 coarse_buffer_1 (.A(COARSE[1]), .X(coarse[1]));
  sky130_fd_sc_hd__buf_1 coarse_buffer_2 (.A(COARSE[2]), .X(coarse[2]));
  sky130_fd_sc_hd__buf_1 coarse_buffer_3 (.A(COARSE[3]), .X(coarse[3]));
  sky130_fd_sc_hd__buf_1 trim_buffer_0 (.A(TRIM[0]), .X(trim[0]));
  sky130_fd_sc_hd__buf_1 trim_buffer_1 (.A(TRIM[1]), .X(trim[1]));
  sky130_fd_sc_hd__buf_1 trim_buffer_2 (.A(TRIM[2]), .X(trim[2]));
  assign fine_th = {63{low}};

  sky130_fd_sc_hd__dfrtp_1 done_flop (.CLK(REFCLK), .D(TEST), .RESET_B(RST_N), .Q(TEST_DONE));
  sky130_fd_sc_hd__inv_1 pass_inverter (.A(TEST_PASS), .Y(pass_next));
  sky130_fd_sc_hd__dfrtp_1 pass_flop (.CLK(REFCLK), .D(pass_next), .RESET_B(RST_N), .Q(TEST_PASS));
  sky130_fd_sc_hd__and2_1 sdo_gate (.A(TEST_DONE), .B(low), .X(TEST_SDO));

endmodule
