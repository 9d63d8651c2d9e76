// ============================================================================
// haudo_ctrl.sv  HAUDO bank decoder, enable path and test ports
// ============================================================================
`timescale 1ns / 1ps

module haudo_ctrl (
  input  logic        EN,
  input  logic [3:0]  COARSE,
  input  logic [5:0]  FINE,
  input  logic [2:0]  TRIM,
  input  logic        DIVOUT,
  input  logic        REFCLK,
  input  logic        RST_N,
  input  logic        TEST,
  input  logic [1:0]  WIN,
  input  logic        TEST_SCK,
  output logic        en_rf,
  output logic [3:0]  coarse,
  output logic [62:0] fine_th,
  output logic [2:0]  trim,
  output logic        TEST_DONE,
  output logic        TEST_PASS,
  output logic        TEST_SDO
);

  // Code path
  // Combinational, so a new ADPLL code reaches the banks without a clock.
  assign en_rf  = EN;
  assign coarse = COARSE;
  assign trim   = TRIM;

  // Fine thermometer decoder
  for (genvar unit = 0; unit < 63; unit++) begin : g_fine
    assign fine_th[unit] = (FINE > 6'(unit));
  end

  // Test outputs
  // The production test sequencer is not built yet. Its outputs are held
  // low from reset so that the pins are never unknown.
  always_ff @(posedge REFCLK or negedge RST_N) begin
    if (!RST_N) begin
      TEST_DONE <= 1'b0;
      TEST_PASS <= 1'b0;
      TEST_SDO  <= 1'b0;
    end else begin
      TEST_DONE <= 1'b0;
      TEST_PASS <= 1'b0;
      TEST_SDO  <= 1'b0;
    end
  end

endmodule
