// ============================================================================
// reset_tb.sv  haudo_ctrl outputs known after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

  logic        EN = 1'b0, DIVOUT = 1'b0, REFCLK = 1'b0;
  logic        RST_N;
  logic        TEST = 1'b0, TEST_SCK = 1'b0;
  logic [3:0]  COARSE = 4'b0101;
  logic [5:0]  FINE = 6'd37;
  logic [2:0]  TRIM = 3'b100;
  logic [1:0]  WIN = 2'b11;
  logic        en_rf, TEST_DONE, TEST_PASS, TEST_SDO;
  logic [3:0]  coarse;
  logic [62:0] fine_th;
  logic [2:0]  trim;
  int          errors = 0;

  haudo_ctrl dut (.*);

  always #15.625 REFCLK = ~REFCLK;

  task automatic check_known(string when);
    // reduction XOR is unknown when any bit is x or z
    if ((^{en_rf, coarse, fine_th, trim, TEST_DONE, TEST_PASS, TEST_SDO}) === 1'bx) begin
      $display("FAIL reset_%s: unknown output (done %b pass %b sdo %b en_rf %b coarse %b trim %b fine %b)",
               when, TEST_DONE, TEST_PASS, TEST_SDO, en_rf, coarse, trim, fine_th);
      errors++;
    end else begin
      $display("PASS reset_%s", when);
    end
  endtask

  // RST_N goes from unknown to low at time zero, a falling edge, as a
  // power-on reset does
  initial begin
    // the detector itself must see a single unknown bit
    if ((^{63'd0, 1'bx}) === 1'bx) $display("PASS reset_detector");
    else $display("FAIL reset_detector: an unknown bit went unseen");
    RST_N = 1'b0;
    #1  check_known("asserted");
    #100 RST_N = 1'b1;
    #200 check_known("released");
    TEST = 1'b1;
    #500 check_known("test_raised");
    $finish;
  end

endmodule
