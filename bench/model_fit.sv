// ============================================================================
// model_fit.sv  Newton fit of the tank to the outer-code frequencies
// ============================================================================
`timescale 1ns / 1fs

module model_fit;
  import haudo_tank::*;

  // ---------------------------------------------------------------- inputs
  // bank capacitance at the outer codes and C2 (fF), transistor carrier (GHz)
  real c_coarse_0_ff, c_coarse_15_ff, c_fine_0_ff, c_fine_63_ff, c2_ff;
  real f_target_ghz [0:3];

  // unknowns: C_fixed (fF), C_gate (fF), coarse_scale, fine_scale
  real x [0:3];
  real x_trial [0:3];
  real step [0:3];
  real residual [0:3];
  real residual_trial [0:3];
  real jacobian [0:3][0:4];
  real delta [0:3];

  localparam int ITERATIONS_MAX = 40;
  localparam real TOLERANCE = 1e-7;

  // outer codes (0,0), (0,63), (15,0), (15,63)
  function automatic real model_ghz(input int k, input real c_fixed_ff, input real c_gate_ff,
                                    input real coarse_scale, input real fine_scale);
    real c1_ff;
    c1_ff = c_fixed_ff
          + coarse_scale*((k >= 2) ? c_coarse_15_ff : c_coarse_0_ff)
          + fine_scale*((k % 2 == 1) ? c_fine_63_ff : c_fine_0_ff);
    return haudo_frequency_hz(c1_ff*1e-15, c2_ff*1e-15, c_gate_ff*1e-15)/1e9;
  endfunction

  function automatic real relative_error(input int k, input real v0, input real v1,
                                         input real v2, input real v3);
    return model_ghz(k, v0, v1, v2, v3)/f_target_ghz[k] - 1.0;
  endfunction

  function automatic real largest(input real a, input real b, input real c, input real d);
    real m;
    m = (a > b) ? a : b;
    m = (m > c) ? m : c;
    return (m > d) ? m : d;
  endfunction

  task automatic read_input(input string key, output real value);
    if (!$value$plusargs({key, "=%f"}, value) || value <= 0.0) begin
      $display("model_fit: +%s missing or not positive", key);
      $fatal(1);
    end
  endtask

  initial begin : fit
    real norm, norm_trial, lower, upper, middle, pivot_value, factor, swap;
    int iteration, pivot;
    bit converged;

    read_input("c_coarse_0_ff", c_coarse_0_ff);
    read_input("c_coarse_15_ff", c_coarse_15_ff);
    read_input("c_fine_0_ff", c_fine_0_ff);
    read_input("c_fine_63_ff", c_fine_63_ff);
    read_input("c2_ff", c2_ff);
    read_input("f_0_0_ghz", f_target_ghz[0]);
    read_input("f_0_63_ghz", f_target_ghz[1]);
    read_input("f_15_0_ghz", f_target_ghz[2]);
    read_input("f_15_63_ghz", f_target_ghz[3]);

    // ---------------------------------------------------------------- start
    // C_gate at the gate side of the tank member, unit scales, and C_fixed
    // by bisection on the frequency at (0,0)
    x[1] = 370.0;
    x[2] = 1.0;
    x[3] = 1.0;
    lower = -500.0;
    upper = 3000.0;
    repeat (60) begin
      middle = 0.5*(lower + upper);
      if (model_ghz(0, middle, x[1], x[2], x[3]) > f_target_ghz[0])
        lower = middle;
      else
        upper = middle;
    end
    x[0] = 0.5*(lower + upper);
    step[0] = 0.1;  step[1] = 0.1;  step[2] = 1e-4;  step[3] = 1e-4;

    // ---------------------------------------------------------------- Newton
    for (int k = 0; k < 4; k++) residual[k] = relative_error(k, x[0], x[1], x[2], x[3]);
    norm = largest(residual[0] < 0 ? -residual[0] : residual[0], residual[1] < 0 ? -residual[1] : residual[1],
                   residual[2] < 0 ? -residual[2] : residual[2], residual[3] < 0 ? -residual[3] : residual[3]);
    converged = norm < TOLERANCE;
    iteration = 0;
    while (!converged && iteration < ITERATIONS_MAX) begin
      iteration++;

      // forward differences
      for (int j = 0; j < 4; j++) begin
        for (int i = 0; i < 4; i++) x_trial[i] = x[i];
        x_trial[j] = x[j] + step[j];
        for (int k = 0; k < 4; k++)
          jacobian[k][j] = (relative_error(k, x_trial[0], x_trial[1], x_trial[2], x_trial[3])
                            - residual[k])/step[j];
      end
      for (int k = 0; k < 4; k++) jacobian[k][4] = -residual[k];

      // J delta = -r by elimination with partial pivoting
      for (int c = 0; c < 4; c++) begin
        pivot = c;
        for (int r = c + 1; r < 4; r++)
          if ((jacobian[r][c] < 0 ? -jacobian[r][c] : jacobian[r][c]) >
              (jacobian[pivot][c] < 0 ? -jacobian[pivot][c] : jacobian[pivot][c]))
            pivot = r;
        for (int m = 0; m < 5; m++) begin
          swap = jacobian[c][m]; jacobian[c][m] = jacobian[pivot][m]; jacobian[pivot][m] = swap;
        end
        pivot_value = jacobian[c][c];
        if (pivot_value == 0.0) begin
          $display("model_fit: singular Jacobian at iteration %0d", iteration);
          $fatal(1);
        end
        for (int r = c + 1; r < 4; r++) begin
          factor = jacobian[r][c]/pivot_value;
          for (int m = c; m < 5; m++) jacobian[r][m] -= factor*jacobian[c][m];
        end
      end
      for (int r = 3; r >= 0; r--) begin
        delta[r] = jacobian[r][4];
        for (int m = r + 1; m < 4; m++) delta[r] -= jacobian[r][m]*delta[m];
        delta[r] /= jacobian[r][r];
      end

      // damped step: halve it until the worst residual falls
      factor = 1.0;
      norm_trial = norm + 1.0;
      while (norm_trial >= norm && factor > 1e-3) begin
        for (int i = 0; i < 4; i++) x_trial[i] = x[i] + factor*delta[i];
        for (int k = 0; k < 4; k++)
          residual_trial[k] = relative_error(k, x_trial[0], x_trial[1], x_trial[2], x_trial[3]);
        norm_trial = largest(residual_trial[0] < 0 ? -residual_trial[0] : residual_trial[0],
                             residual_trial[1] < 0 ? -residual_trial[1] : residual_trial[1],
                             residual_trial[2] < 0 ? -residual_trial[2] : residual_trial[2],
                             residual_trial[3] < 0 ? -residual_trial[3] : residual_trial[3]);
        if (norm_trial >= norm) factor = 0.5*factor;
      end
      if (norm_trial >= norm)
        break;
      for (int i = 0; i < 4; i++) x[i] = x_trial[i];
      for (int k = 0; k < 4; k++) residual[k] = residual_trial[k];
      norm = norm_trial;
      converged = norm < TOLERANCE;
    end

    // ---------------------------------------------------------------- result
    $display("fit_iterations = %0d", iteration);
    $display("fit_converged = %0d", converged);
    $display("c_fixed_ff = %.6f", x[0]);
    $display("c_gate_ff = %.6f", x[1]);
    $display("coarse_scale = %.8f", x[2]);
    $display("fine_scale = %.8f", x[3]);
    $display("fit_residual_0_0_khz = %.4f", residual[0]*f_target_ghz[0]*1e6);
    $display("fit_residual_0_63_khz = %.4f", residual[1]*f_target_ghz[1]*1e6);
    $display("fit_residual_15_0_khz = %.4f", residual[2]*f_target_ghz[2]*1e6);
    $display("fit_residual_15_63_khz = %.4f", residual[3]*f_target_ghz[3]*1e6);
    if (!converged)
      $fatal(1, "model_fit: no convergence, worst residual %.3g", norm);
    $finish;
  end
endmodule
