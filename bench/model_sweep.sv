// ============================================================================
// model_sweep.sv  Model carrier at every bank code from DIVOUT
// ============================================================================
`timescale 1ns / 1fs

module model_sweep;
  real vpa = 0.7;
  real vdd = 1.8;
  real vss = 0.0;
  real rfout;
  logic divout;
  logic en_rf = 1'b0;
  logic [3:0] coarse = 4'd0;
  logic [2:0] trim = 3'd4;
  logic [62:0] fine_th = '0;

  haudo_rf_model dut (.*);

  // ---------------------------------------------------------------- one code
  // The code is applied just after a rising edge. The next rising edge
  // still ends a period of the old code, so the one after it is timed.
  task automatic measure(input int coarse_code, input int fine_code);
    realtime t_first;
    coarse = coarse_code[3:0];
    for (int i = 0; i < 63; i++)
      fine_th[i] = fine_code > i;
    @(posedge divout);
    @(posedge divout);
    t_first = $realtime;
    @(posedge divout);
    $display("code %0d %0d %.9f", coarse_code, fine_code, 32.0/($realtime - t_first));
  endtask

  // ---------------------------------------------------------------- sweep
  initial begin
    #10 en_rf = 1'b1;
    @(posedge divout);
    for (int c = 0; c < 16; c++)
      for (int f = 0; f < 64; f++)
        measure(c, f);
    $finish;
  end

  // a code where the model is off leaves DIVOUT low, which must not hang
  initial begin
    #1e6;
    $fatal(1, "model_sweep: DIVOUT stopped");
  end
endmodule
