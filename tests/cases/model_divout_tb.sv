// ============================================================================
// model_divout_tb.sv  DIVOUT start, period, code change and dead code
// ============================================================================
`timescale 1ns / 1fs

module model_divout_tb;
  real vpa = 0.7;
  real vdd = 1.8;
  real vss = 0.0;
  real rfout;
  logic divout;
  logic en_rf = 1'b0;
  logic [3:0] coarse = 4'd15;
  logic [2:0] trim = 3'd4;
  logic [62:0] fine_th = '1;
  int edges = 0;
  realtime t_first = -1, t_last;

  haudo_rf_model dut (.*);

  always @(posedge divout or negedge divout) begin
    if (t_first < 0) t_first = $realtime;
    t_last = $realtime;
    edges++;
  end

  initial begin
    // EN at 100 ns, 200 edges at (15,63)
    #100 en_rf = 1'b1;
    wait (edges == 201);
    $display("first_edge_ns = %.6f", t_first - 100.0);
    $display("period_1563_ns = %.9f", (t_last - t_first)/100.0);
    $display("carrier_1563_ghz = %.9f", dut.carrier_ghz);
    $display("rfout_1563_v = %.6f", rfout);

    // EN low: DIVOUT low at once and RFOUT zero
    en_rf = 1'b0;
    #1 $display("divout_off = %0d", divout);
    $display("rfout_off_v = %.6f", rfout);

    // code (0,0) from EN: dead when its amplitude is zero
    coarse = 4'd0;
    fine_th = '0;
    edges = 0;
    #10 en_rf = 1'b1;
    #2000 $display("edges_00 = %0d", edges);
    $finish;
  end
endmodule
