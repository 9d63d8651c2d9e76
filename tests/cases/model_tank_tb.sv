// ============================================================================
// model_tank_tb.sv  Network solve on cases with known answers
// ============================================================================
`timescale 1ns / 1fs

module model_tank_tb;
  import haudo_tank::*;
  real f_hz;

  initial begin
    // Without k1 and k3 and with the gate winding open, Z31 is
    // j w M13 / (1 - w^2 L1 C1 + j w C1 r1), real exactly at 1/sqrt(L1 C1).
    f_hz = zero_phase_hz(L1_H, L2_H, L3_H, R1_OHM, R2_OHM, R3_OHM, 0.0, K2, 0.0,
                         RLOAD_OHM, 0.67e-12, 2.8e-12, 0.0);
    $display("lc_ghz = %.9f", f_hz/1e9);
    $display("lc_expected_ghz = %.9f", 1.0/(2.0*PI*$sqrt(L1_H*0.67e-12))/1e9);

    // tank member of the design notes: C1 0.67 pF, C2 2.8 pF, C3 0.42 pF
    f_hz = haudo_frequency_hz(0.67e-12, 2.8e-12, 0.42e-12);
    $display("member_ghz = %.9f", f_hz/1e9);
    $display("member_z31_ohm = %.4f", haudo_z31_ohm(0.67e-12, 2.8e-12, 0.42e-12, f_hz));
    $display("member_gate_over_drain = %.5f", haudo_gate_over_drain(0.67e-12, 2.8e-12, 0.42e-12, f_hz));

    // no lower mode inside the scan: C1 so large that it falls under 1 GHz
    $display("none_ghz = %.9f", haudo_frequency_hz(20e-12, 2.8e-12, 0.42e-12)/1e9);
    $finish;
  end
endmodule
