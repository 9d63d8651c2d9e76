// ============================================================================
// haudo_tank.sv  Transformer network solve on the phase of Z31
// ============================================================================

package haudo_tank;

  // ---------------------------------------------------------------- transformer
  // Differential inductances and mutuals of the specification's lumped model.
  // The series resistances give Q 8.2, 5.6 and 5.9 at 2.44 GHz and are held
  // at those values at every frequency, as in the transformer netlist.
  localparam real L1_H     = 2.46e-9;
  localparam real L2_H     = 0.92e-9;
  localparam real L3_H     = 5.62e-9;
  localparam real R1_OHM   = 4.60;
  localparam real R2_OHM   = 2.52;
  localparam real R3_OHM   = 14.6;
  localparam real K1       = 0.70;
  localparam real K2       = 0.45;
  localparam real K3       = 0.37;
  localparam real RLOAD_OHM = 50.0;
  localparam real PI       = 3.14159265358979323846;

  // search range of the lower mode
  localparam real F_SCAN_LOW_HZ  = 1.0e9;
  localparam real F_SCAN_HIGH_HZ = 5.0e9;
  localparam real F_SCAN_STEP_HZ = 0.1e9;

  // ---------------------------------------------------------------- node voltages
  // One component of a winding voltage, V1 (drains), V2 (secondary) or V3
  // (gates, dot sense), for 1 A into the drain node. The winding currents
  // i follow from (1 + Y Z) i = e1, with Z the winding impedance matrix and
  // Y the node admittances, and then V = Z i. Icarus takes no array
  // arguments, so the network comes as scalars.
  function automatic real node_voltage(
      input real l1_h, input real l2_h, input real l3_h,
      input real r1_ohm, input real r2_ohm, input real r3_ohm,
      input real k1, input real k2, input real k3, input real rload_ohm,
      input real c1_f, input real c2_f, input real c3_f,
      input real freq_hz, input int node, input bit imaginary);
    real w;
    real l [0:2];
    real r [0:2];
    real m [0:2][0:2];
    real z_re [0:2][0:2];
    real z_im [0:2][0:2];
    real y_re [0:2];
    real y_im [0:2];
    real a_re [0:2][0:3];
    real a_im [0:2][0:3];
    real i_re [0:2];
    real i_im [0:2];
    real t_re, t_im, d, f_re, f_im, s_re, s_im, v_re, v_im;
    int pivot;

    w = 2.0*PI*freq_hz;
    l[0] = l1_h;    l[1] = l2_h;    l[2] = l3_h;
    r[0] = r1_ohm;  r[1] = r2_ohm;  r[2] = r3_ohm;
    m[0][1] = k1*$sqrt(l1_h*l2_h);
    m[0][2] = k2*$sqrt(l1_h*l3_h);
    m[1][2] = k3*$sqrt(l2_h*l3_h);
    m[1][0] = m[0][1];  m[2][0] = m[0][2];  m[2][1] = m[1][2];
    for (int j = 0; j < 3; j++) m[j][j] = l[j];

    for (int j = 0; j < 3; j++)
      for (int k = 0; k < 3; k++) begin
        z_re[j][k] = (j == k) ? r[j] : 0.0;
        z_im[j][k] = w*m[j][k];
      end

    y_re[0] = 0.0;              y_im[0] = w*c1_f;
    y_re[1] = 1.0/rload_ohm;    y_im[1] = w*c2_f;
    y_re[2] = 0.0;              y_im[2] = w*c3_f;

    // augmented matrix [1 + Y Z | e1]
    for (int j = 0; j < 3; j++) begin
      for (int k = 0; k < 3; k++) begin
        a_re[j][k] = y_re[j]*z_re[j][k] - y_im[j]*z_im[j][k] + ((j == k) ? 1.0 : 0.0);
        a_im[j][k] = y_re[j]*z_im[j][k] + y_im[j]*z_re[j][k];
      end
      a_re[j][3] = (j == 0) ? 1.0 : 0.0;
      a_im[j][3] = 0.0;
    end

    // elimination with partial pivoting
    for (int c = 0; c < 3; c++) begin
      pivot = c;
      for (int j = c + 1; j < 3; j++)
        if (a_re[j][c]**2 + a_im[j][c]**2 > a_re[pivot][c]**2 + a_im[pivot][c]**2)
          pivot = j;
      if (pivot != c)
        for (int k = 0; k < 4; k++) begin
          t_re = a_re[c][k]; a_re[c][k] = a_re[pivot][k]; a_re[pivot][k] = t_re;
          t_im = a_im[c][k]; a_im[c][k] = a_im[pivot][k]; a_im[pivot][k] = t_im;
        end
      d = a_re[c][c]**2 + a_im[c][c]**2;
      for (int j = c + 1; j < 3; j++) begin
        f_re = (a_re[j][c]*a_re[c][c] + a_im[j][c]*a_im[c][c])/d;
        f_im = (a_im[j][c]*a_re[c][c] - a_re[j][c]*a_im[c][c])/d;
        for (int k = c; k < 4; k++) begin
          t_re = a_re[j][k] - (f_re*a_re[c][k] - f_im*a_im[c][k]);
          t_im = a_im[j][k] - (f_re*a_im[c][k] + f_im*a_re[c][k]);
          a_re[j][k] = t_re;
          a_im[j][k] = t_im;
        end
      end
    end

    // back substitution
    for (int j = 2; j >= 0; j--) begin
      s_re = a_re[j][3];
      s_im = a_im[j][3];
      for (int k = j + 1; k < 3; k++) begin
        s_re = s_re - (a_re[j][k]*i_re[k] - a_im[j][k]*i_im[k]);
        s_im = s_im - (a_re[j][k]*i_im[k] + a_im[j][k]*i_re[k]);
      end
      d = a_re[j][j]**2 + a_im[j][j]**2;
      i_re[j] = (s_re*a_re[j][j] + s_im*a_im[j][j])/d;
      i_im[j] = (s_im*a_re[j][j] - s_re*a_im[j][j])/d;
    end

    v_re = 0.0;
    v_im = 0.0;
    for (int k = 0; k < 3; k++) begin
      v_re += z_re[node][k]*i_re[k] - z_im[node][k]*i_im[k];
      v_im += z_re[node][k]*i_im[k] + z_im[node][k]*i_re[k];
    end
    return imaginary ? v_im : v_re;
  endfunction

  // ---------------------------------------------------------------- zero phase of Z31
  // Lower mode: the first frequency where Im(Z31) falls through zero with
  // Re(Z31) positive, the sign at which the cross-coupled pair oscillates.
  // Returns 0 when the scan finds none.
  function automatic real zero_phase_hz(
      input real l1_h, input real l2_h, input real l3_h,
      input real r1_ohm, input real r2_ohm, input real r3_ohm,
      input real k1, input real k2, input real k3, input real rload_ohm,
      input real c1_f, input real c2_f, input real c3_f);
    real f_low, f_high, f_mid, im_low, im_high, im_mid;
    int side;
    bit found;

    found = 0;
    f_low = F_SCAN_LOW_HZ;
    im_low = node_voltage(l1_h, l2_h, l3_h, r1_ohm, r2_ohm, r3_ohm, k1, k2, k3,
                          rload_ohm, c1_f, c2_f, c3_f, f_low, 2, 1);
    while (!found && f_low < F_SCAN_HIGH_HZ) begin
      f_high = f_low + F_SCAN_STEP_HZ;
      im_high = node_voltage(l1_h, l2_h, l3_h, r1_ohm, r2_ohm, r3_ohm, k1, k2, k3,
                             rload_ohm, c1_f, c2_f, c3_f, f_high, 2, 1);
      if (im_low > 0.0 && im_high <= 0.0 &&
          node_voltage(l1_h, l2_h, l3_h, r1_ohm, r2_ohm, r3_ohm, k1, k2, k3,
                       rload_ohm, c1_f, c2_f, c3_f, f_high, 2, 0) > 0.0)
        found = 1;
      else begin
        f_low = f_high;
        im_low = im_high;
      end
    end
    if (!found)
      return 0.0;

    // regula falsi with the Illinois weighting, to 1 Hz
    side = 0;
    while (f_high - f_low > 1.0) begin
      f_mid = (f_low*im_high - f_high*im_low)/(im_high - im_low);
      if (f_mid <= f_low || f_mid >= f_high)
        f_mid = 0.5*(f_low + f_high);
      im_mid = node_voltage(l1_h, l2_h, l3_h, r1_ohm, r2_ohm, r3_ohm, k1, k2, k3,
                            rload_ohm, c1_f, c2_f, c3_f, f_mid, 2, 1);
      if (im_mid > 0.0) begin
        f_low = f_mid;
        im_low = im_mid;
        if (side == 1) im_high = 0.5*im_high;
        side = 1;
      end else begin
        f_high = f_mid;
        im_high = im_mid;
        if (side == -1) im_low = 0.5*im_low;
        side = -1;
      end
      if (im_mid == 0.0)
        return f_mid;
    end
    return 0.5*(f_low + f_high);
  endfunction

  // ---------------------------------------------------------------- HAUDO tank
  // C1 across the drains, C2 on the secondary, C3 the gate side (farads)
  function automatic real haudo_frequency_hz(input real c1_f, input real c2_f, input real c3_f);
    return zero_phase_hz(L1_H, L2_H, L3_H, R1_OHM, R2_OHM, R3_OHM, K1, K2, K3,
                         RLOAD_OHM, c1_f, c2_f, c3_f);
  endfunction

  // |V3/V1|, gate over drain amplitude
  function automatic real haudo_gate_over_drain(input real c1_f, input real c2_f, input real c3_f,
                                                input real freq_hz);
    real v1_re, v1_im, v3_re, v3_im;
    v1_re = node_voltage(L1_H, L2_H, L3_H, R1_OHM, R2_OHM, R3_OHM, K1, K2, K3,
                         RLOAD_OHM, c1_f, c2_f, c3_f, freq_hz, 0, 0);
    v1_im = node_voltage(L1_H, L2_H, L3_H, R1_OHM, R2_OHM, R3_OHM, K1, K2, K3,
                         RLOAD_OHM, c1_f, c2_f, c3_f, freq_hz, 0, 1);
    v3_re = node_voltage(L1_H, L2_H, L3_H, R1_OHM, R2_OHM, R3_OHM, K1, K2, K3,
                         RLOAD_OHM, c1_f, c2_f, c3_f, freq_hz, 2, 0);
    v3_im = node_voltage(L1_H, L2_H, L3_H, R1_OHM, R2_OHM, R3_OHM, K1, K2, K3,
                         RLOAD_OHM, c1_f, c2_f, c3_f, freq_hz, 2, 1);
    return $sqrt((v3_re**2 + v3_im**2)/(v1_re**2 + v1_im**2));
  endfunction

  // Re(Z31) in ohm
  function automatic real haudo_z31_ohm(input real c1_f, input real c2_f, input real c3_f,
                                        input real freq_hz);
    return node_voltage(L1_H, L2_H, L3_H, R1_OHM, R2_OHM, R3_OHM, K1, K2, K3,
                        RLOAD_OHM, c1_f, c2_f, c3_f, freq_hz, 2, 0);
  endfunction

endpackage

