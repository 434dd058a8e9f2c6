// Ideal four-phase receiver against the hand result of the mixer-first analysis

`timescale 1ps / 1fs

module tb_nqm_rx;

  localparam real PI = 3.14159265358979323846;
  localparam real GAIN_TOLERANCE_DB = 0.2;
  localparam real RIN_TOLERANCE = 0.05;
  localparam real RATIO_TOLERANCE_DB = 0.05;
  localparam real PHASE_TOLERANCE_DEG = 1.0;

  nqm_rx dut ();

  real i_re = 0, i_im = 0, q_re = 0, q_im = 0;
  real port_re = 0, port_im = 0, current_re = 0, current_im = 0;
  real samples = 0;
  real w_if, w_rf, dt, current;

  // phasors over whole periods of the IF and the RF tone
  always @(dut.sample) begin
    dt = 1.0 / (dut.flo * dut.steps);
    if (dut.t > dut.t_start + 0.5 * dt && dut.t < dut.t_stop + 0.5 * dt) begin
      w_if = 2.0 * PI * (dut.tone_f - dut.flo);
      w_rf = 2.0 * PI * dut.tone_f;
      current = (dut.v_source - dut.v_port) / dut.rs;
      i_re = i_re + dut.v_i * $cos(w_if * dut.t);
      i_im = i_im - dut.v_i * $sin(w_if * dut.t);
      q_re = q_re + dut.v_q * $cos(w_if * dut.t);
      q_im = q_im - dut.v_q * $sin(w_if * dut.t);
      port_re = port_re + dut.v_port * $cos(w_rf * dut.t);
      port_im = port_im - dut.v_port * $sin(w_rf * dut.t);
      current_re = current_re + current * $cos(w_rf * dut.t);
      current_im = current_im - current * $sin(w_rf * dut.t);
      samples = samples + 1;
    end
  end

  function real db(input real ratio);
    db = 20.0 * $log10(ratio);
  endfunction

  function real wrap_deg(input real angle);
    wrap_deg = angle - 360.0 * $floor((angle + 180.0) / 360.0);
  endfunction

  real gamma, w, a, y_re, y_im, y_mag, zl_re, zl_im, z_shunt, num_re, num_im, den_re, den_im;
  real zp_re, zp_im, zp_mag, series_mag, hand_gain_db, hand_rin;
  real gain_i_db, gain_q_db, rin, ratio_db, phase_error;
  real zin_re, zin_im, zin_den;
  integer failures;

  initial begin
    wait (dut.loaded);
    if (dut.ron != 0 || dut.c_pad != 0 || dut.c_rf != 0 || dut.fp_tia[0] < 1e12 ||
        dut.rf_tia[0] != dut.rf_tia[1] || dut.cf_tia[0] != dut.cf_tia[1] || dut.a0_tia[0] != dut.a0_tia[1])
      $fatal(1, "FAIL: the hand result needs ron = 0, no pad or rf capacitance and equal flat TIAs");

    // Hand result at the IF, from the passive mixer-first analysis ("Integrated radio frequency
    // circuits for wideband receivers", section 4.2): Zin = Rsw + (gamma Z_L) || Z_sh and an
    // output of (pi/sqrt(2)) A Z_p / (Rs + Rsw + Z_p) times the EMF, with Z_p = (gamma Z_L) || Z_sh.
    gamma = 2.0 / (PI * PI);
    w = 2.0 * PI * (dut.tone_f - dut.flo);
    a = dut.a0_tia[0];
    y_re = (1.0 + a) / dut.rf_tia[0];
    y_im = w * dut.c_bb + (1.0 + a) * w * dut.cf_tia[0];
    y_mag = y_re * y_re + y_im * y_im;
    zl_re = gamma * y_re / y_mag;
    zl_im = -gamma * y_im / y_mag;
    z_shunt = 4.0 * gamma / (1.0 - 4.0 * gamma) * (dut.rs + dut.ron);
    num_re = zl_re * z_shunt;
    num_im = zl_im * z_shunt;
    den_re = zl_re + z_shunt;
    den_im = zl_im;
    zp_re = (num_re * den_re + num_im * den_im) / (den_re * den_re + den_im * den_im);
    zp_im = (num_im * den_re - num_re * den_im) / (den_re * den_re + den_im * den_im);
    zp_mag = $sqrt(zp_re * zp_re + zp_im * zp_im);
    series_mag = $sqrt((dut.rs + dut.ron + zp_re) ** 2 + zp_im ** 2);
    hand_gain_db = db(2.0 * PI / $sqrt(2.0) * a * zp_mag / series_mag);
    hand_rin = dut.ron + zp_re;

    wait (dut.done);
    if (samples < 2) $fatal(1, "FAIL: no samples in the output window");

    // model figures, gain from the available source voltage
    gain_i_db = db(2.0 / samples * $sqrt(i_re * i_re + i_im * i_im) / (dut.tone_v / 2.0));
    gain_q_db = db(2.0 / samples * $sqrt(q_re * q_re + q_im * q_im) / (dut.tone_v / 2.0));
    zin_den = current_re * current_re + current_im * current_im;
    zin_re = (port_re * current_re + port_im * current_im) / zin_den;
    zin_im = (port_im * current_re - port_re * current_im) / zin_den;
    rin = zin_re;
    ratio_db = gain_q_db - gain_i_db;

    // An upper-sideband tone leaves Q leading I by 90 degrees.
    phase_error = wrap_deg(($atan2(q_im, q_re) - $atan2(i_im, i_re)) * 180.0 / PI - 90.0);

    $display("hand: gain_db = %.3f, rin_ohm = %.3f", hand_gain_db, hand_rin);
    $display("model: gain_i_db = %.3f, gain_q_db = %.3f, rin_ohm = %.3f, iq_phase_err_deg = %.3f",
             gain_i_db, gain_q_db, rin, phase_error);

    failures = 0;
    if ($abs(gain_i_db - hand_gain_db) > GAIN_TOLERANCE_DB) begin
      $display("FAIL: I gain %.3f dB against %.3f dB", gain_i_db, hand_gain_db);
      failures = failures + 1;
    end
    if ($abs(gain_q_db - hand_gain_db) > GAIN_TOLERANCE_DB) begin
      $display("FAIL: Q gain %.3f dB against %.3f dB", gain_q_db, hand_gain_db);
      failures = failures + 1;
    end
    if ($abs(rin - hand_rin) > RIN_TOLERANCE * hand_rin) begin
      $display("FAIL: input resistance %.3f ohm against %.3f ohm", rin, hand_rin);
      failures = failures + 1;
    end
    if ($abs(ratio_db) > RATIO_TOLERANCE_DB) begin
      $display("FAIL: Q over I %.3f dB", ratio_db);
      failures = failures + 1;
    end
    if ($abs(phase_error) > PHASE_TOLERANCE_DEG) begin
      $display("FAIL: I/Q phase error %.3f degrees", phase_error);
      failures = failures + 1;
    end
    if (failures != 0) $fatal(1, "FAIL: %0d of 5 checks", failures);
    $display("PASS");
    $finish;
  end

endmodule
