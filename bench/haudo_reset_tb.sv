// ============================================================================
// haudo_reset_tb.sv  Unknown outputs of haudo_ctrl after reset
// ============================================================================
`timescale 1ns / 1ps

module haudo_reset_tb;

  logic        EN = 1'b0, DIVOUT = 1'b0, REFCLK = 1'b0, TEST_SCK = 1'b0;
  logic        RST_N, TEST = 1'b0;
  logic [3:0]  COARSE = 4'b0101;
  logic [5:0]  FINE = 6'd37;
  logic [2:0]  TRIM = 3'b100;
  logic [1:0]  WIN = 2'b00;
  logic        en_rf, TEST_DONE, TEST_PASS, TEST_SDO;
  logic [3:0]  coarse;
  logic [62:0] fine_th;
  logic [2:0]  trim;

  haudo_ctrl dut (.*);

  // three unrelated clocks
  always #15.625 REFCLK = ~REFCLK;
  always #6.53   DIVOUT = ~DIVOUT;
  always #50.0   TEST_SCK = ~TEST_SCK;

  // ---------------------------------------------------------------- unknown bits
  localparam int OUTPUTS = 74;

  logic [OUTPUTS-1:0] unknown_seen = '0;

  function automatic string bit_name(int index);
    if (index == 73) return "en_rf";
    if (index >= 69) return $sformatf("coarse[%0d]", index - 69);
    if (index >= 6)  return $sformatf("fine_th[%0d]", index - 6);
    if (index >= 3)  return $sformatf("trim[%0d]", index - 3);
    return index == 2 ? "TEST_DONE" : index == 1 ? "TEST_PASS" : "TEST_SDO";
  endfunction

  task automatic sample(string when);
    logic [OUTPUTS-1:0] outputs;
    int unknown;
    outputs = {en_rf, coarse, fine_th, trim, TEST_DONE, TEST_PASS, TEST_SDO};
    unknown = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        unknown_seen[index] = 1'b1;
      end
    $display("INFO %s: %0d unknown output bits", when, unknown);
  endtask

  // ---------------------------------------------------------------- sequence
  // RST_N goes from unknown to low at time zero, as a power-on reset does.
  // Each sample waits long enough for a gate-level netlist with unit delays
  // to settle.
  initial begin
    int total;
    RST_N = 1'b0;
    #60  sample("reset asserted");
    #100 RST_N = 1'b1;
    #400 sample("reset released");
    TEST = 1'b1;
    #3000 sample("test running");
    RST_N = 1'b0;
    #60  sample("reset in the test");
    total = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown_seen[index]) begin
        total++;
        $display("INFO unknown: %s", bit_name(index));
      end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
