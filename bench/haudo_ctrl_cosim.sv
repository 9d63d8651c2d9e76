// ============================================================================
// haudo_ctrl_cosim.sv  One-vector wrapper of haudo_ctrl for d_cosim
// ============================================================================
`timescale 1ns / 1ps

// din  [20]     EN
//      [19:16]  COARSE[3:0]
//      [15:10]  FINE[5:0]
//      [9:7]    TRIM[2:0]
//      [6]      DIVOUT
//      [5]      REFCLK
//      [4]      RST_N
//      [3]      TEST
//      [2:1]    WIN[1:0]
//      [0]      TEST_SCK
// dout [73]     en_rf
//      [72:69]  coarse[3:0]
//      [68:6]   fine_th[62:0]
//      [5:3]    trim[2:0]
//      [2]      TEST_DONE
//      [1]      TEST_PASS
//      [0]      TEST_SDO
// The Icarus shim of d_cosim handles ports of at most 32 bits (a 64-bit
// port reads wrong and a 65-bit port hangs the run), so dout leaves in
// slices, first slice first, each with its highest bit first.
module haudo_ctrl_cosim (
  input  logic [20:0] din,
  output logic [31:0] dout_a,
  output logic [31:0] dout_b,
  output logic [9:0]  dout_c
);

  logic [73:0] dout;

  assign {dout_a, dout_b, dout_c} = dout;

  haudo_ctrl ctrl (
    .EN        (din[20]),
    .COARSE    (din[19:16]),
    .FINE      (din[15:10]),
    .TRIM      (din[9:7]),
    .DIVOUT    (din[6]),
    .REFCLK    (din[5]),
    .RST_N     (din[4]),
    .TEST      (din[3]),
    .WIN       (din[2:1]),
    .TEST_SCK  (din[0]),
    .en_rf     (dout[73]),
    .coarse    (dout[72:69]),
    .fine_th   (dout[68:6]),
    .trim      (dout[5:3]),
    .TEST_DONE (dout[2]),
    .TEST_PASS (dout[1]),
    .TEST_SDO  (dout[0])
  );

endmodule
