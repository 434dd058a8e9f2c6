// nqm_rx real-number model: single-ended RF port, four-phase switch quad, I and Q TIAs
//
// The model integrates the small-signal network with backward Euler at a fixed fraction of
// the LO period, and also stops on every switch edge, so edges are not quantized to the step.
// In each step a switch is a conductance 1/ron between rf and its baseband node while its
// phase is inside its own window (rise_k to fall_k as fractions of the LO period, narrowed by
// the on-time ramp_k that its gate's edges cost). Each TIA is
// a single-pole amplifier with its own Rf and Cf, so the mixer sees its input impedance, and
// its output common mode is held at zero as by an ideal CMFB.

`timescale 1ps / 1fs

module nqm_rx;

  localparam real UNSET = -1.0e300;
  localparam integer MAX_STEPS = 4096;
  localparam real PI = 3.14159265358979323846;

  // A closed ideal switch (ron = 0) is taken as 1 milliohm, so every conductance stays finite.
  localparam real RON_FLOOR = 1.0e-3;

  // run controls
  real flo = UNSET, tone_f = UNSET, tone_v = UNSET, t_start = UNSET, t_stop = UNSET, steps = UNSET;

  // port, DC block and rf node
  real rs = UNSET, c_pad = UNSET, c_block = UNSET, c_rf = UNSET;

  // switches and phase windows
  real ron = UNSET;
  real rise [0:3];
  real fall [0:3];
  real ramp [0:3];

  // baseband and TIAs (index 0 is I, 1 is Q)
  real c_bb = UNSET;
  real rf_tia [0:1];
  real cf_tia [0:1];
  real a0_tia [0:1];
  real fp_tia [0:1];

  // state: port, rf node, baseband nodes and the two differential outputs
  real v_port, v_rf, v_source, t;
  real bb [0:3];
  real out [0:1];
  real edges [0:8];
  real v_i, v_q;
  reg loaded = 0, done = 0;
  event sample;

  integer k;

  initial begin
    for (k = 0; k < 4; k = k + 1) begin
      rise[k] = UNSET;
      fall[k] = UNSET;
      ramp[k] = UNSET;
    end
    for (k = 0; k < 2; k = k + 1) begin
      rf_tia[k] = UNSET;
      cf_tia[k] = UNSET;
      a0_tia[k] = UNSET;
      fp_tia[k] = UNSET;
    end
  end

  // parameter file
  task automatic load(input [8*256-1:0] path);
    integer file, count, line;
    reg [8*32-1:0] name;
    real value;
    reg known;
    begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "nqm_rx: cannot open parameter file %0s", path);
      line = 0;
      while (!$feof(file)) begin
        name = 0;
        count = $fscanf(file, "%s %f\n", name, value);
        line = line + 1;
        if (count == 2) begin
          known = 1;
          case (name)
            "flo": flo = value;
            "tone_f": tone_f = value;
            "tone_v": tone_v = value;
            "t_start": t_start = value;
            "t_stop": t_stop = value;
            "steps": steps = value;
            "rs": rs = value;
            "c_pad": c_pad = value;
            "c_block": c_block = value;
            "c_rf": c_rf = value;
            "ron": ron = value;
            "rise0": rise[0] = value;
            "rise1": rise[1] = value;
            "rise2": rise[2] = value;
            "rise3": rise[3] = value;
            "fall0": fall[0] = value;
            "fall1": fall[1] = value;
            "fall2": fall[2] = value;
            "fall3": fall[3] = value;
            "ramp0": ramp[0] = value;
            "ramp1": ramp[1] = value;
            "ramp2": ramp[2] = value;
            "ramp3": ramp[3] = value;
            "c_bb": c_bb = value;
            "rf_i": rf_tia[0] = value;
            "rf_q": rf_tia[1] = value;
            "cf_i": cf_tia[0] = value;
            "cf_q": cf_tia[1] = value;
            "a0_i": a0_tia[0] = value;
            "a0_q": a0_tia[1] = value;
            "fp_i": fp_tia[0] = value;
            "fp_q": fp_tia[1] = value;
            default: known = 0;
          endcase
          if (!known) $fatal(1, "nqm_rx: %0s line %0d: unknown parameter %0s", path, line, name);
        end else if (count != -1) begin
          $fatal(1, "nqm_rx: %0s line %0d: expected 'name value'", path, line);
        end
      end
      $fclose(file);

      require("flo", flo);
      require("tone_f", tone_f);
      require("tone_v", tone_v);
      require("t_start", t_start);
      require("t_stop", t_stop);
      require("steps", steps);
      require("rs", rs);
      require("c_pad", c_pad);
      require("c_block", c_block);
      require("c_rf", c_rf);
      require("ron", ron);
      require("rise0", rise[0]);
      require("rise1", rise[1]);
      require("rise2", rise[2]);
      require("rise3", rise[3]);
      require("fall0", fall[0]);
      require("fall1", fall[1]);
      require("fall2", fall[2]);
      require("fall3", fall[3]);
      require("ramp0", ramp[0]);
      require("ramp1", ramp[1]);
      require("ramp2", ramp[2]);
      require("ramp3", ramp[3]);
      require("c_bb", c_bb);
      require("rf_i", rf_tia[0]);
      require("rf_q", rf_tia[1]);
      require("cf_i", cf_tia[0]);
      require("cf_q", cf_tia[1]);
      require("a0_i", a0_tia[0]);
      require("a0_q", a0_tia[1]);
      require("fp_i", fp_tia[0]);
      require("fp_q", fp_tia[1]);

      for (k = 0; k < 4; k = k + 1)
        if (rise[k] < 0 || rise[k] >= 1 || fall[k] < 0 || fall[k] >= 1 || ramp[k] < 0 ||
            ramp[k] >= width(k))
          $fatal(1, "nqm_rx: phase %0d needs edges in [0, 1) and a ramp less than its width", k);
      if (flo <= 0 || steps < 8 || steps > MAX_STEPS || steps != $rtoi(steps) || t_stop <= t_start ||
          t_start < 0 || rs <= 0 || ron < 0)
        $fatal(1, "nqm_rx: flo, steps, t_start, t_stop, rs or ron out of range");
      for (k = 0; k < 2; k = k + 1)
        if (rf_tia[k] <= 0 || cf_tia[k] < 0 || a0_tia[k] <= 0 || fp_tia[k] <= 0)
          $fatal(1, "nqm_rx: TIA %0d needs positive rf, a0 and fp and a non-negative cf", k);
    end
  endtask

  task automatic require(input [8*32-1:0] name, input real value);
    if (value == UNSET) $fatal(1, "nqm_rx: missing parameter %0s", name);
  endtask

  function automatic real width(input integer phase);
    width = fall[phase] - rise[phase] + (fall[phase] < rise[phase] ? 1.0 : 0.0);
  endfunction

  // Switch k is closed while the LO phase is inside its window, which may wrap past 1. The
  // window is the half-supply pulse narrowed by half the ramp loss at each end.
  function automatic real closing(input integer phase);
    closing = rise[phase] + ramp[phase] / 2.0 - ((rise[phase] + ramp[phase] / 2.0) >= 1.0 ? 1.0 : 0.0);
  endfunction

  function automatic real opening(input integer phase);
    opening = fall[phase] - ramp[phase] / 2.0 + ((fall[phase] - ramp[phase] / 2.0) < 0.0 ? 1.0 : 0.0);
  endfunction

  function automatic integer switch_on(input integer phase, input real position);
    if (closing(phase) <= opening(phase))
      switch_on = (position >= closing(phase) && position < opening(phase));
    else
      switch_on = (position >= closing(phase) || position < opening(phase));
  endfunction

  // One TIA reduced to its two input nodes as seen from rf: given the switch conductances
  // into its inputs, each input voltage is base + slope * v_rf after this step.
  task channel(input integer c, input real h, input real g_plus, input real g_minus,
               output real base_plus, output real slope_plus, output real base_minus,
               output real slope_minus);
    real y_node, y_feedback, decay, coupling, r_plus, r_minus, r_out, a11, a22, det;
    begin
      y_feedback = 1.0 / rf_tia[c] + cf_tia[c] / h;
      y_node = c_bb / h + y_feedback;
      decay = 1.0 / (2.0 * PI * fp_tia[c] * h) + 1.0;
      r_out = out[c] / (2.0 * PI * fp_tia[c] * h);
      r_plus = c_bb / h * bb[c] + cf_tia[c] / h * (bb[c] + out[c] / 2.0);
      r_minus = c_bb / h * bb[c + 2] + cf_tia[c] / h * (bb[c + 2] - out[c] / 2.0);

      // with vod = (r_out + a0 (v+ - v-)) / decay put into both input nodes
      coupling = y_feedback / (2.0 * decay);
      r_plus = r_plus - coupling * r_out;
      r_minus = r_minus + coupling * r_out;
      coupling = coupling * a0_tia[c];
      a11 = g_plus + y_node + coupling;
      a22 = g_minus + y_node + coupling;
      det = a11 * a22 - coupling * coupling;
      base_plus = (r_plus * a22 + coupling * r_minus) / det;
      slope_plus = (g_plus * a22 + coupling * g_minus) / det;
      base_minus = (a11 * r_minus + coupling * r_plus) / det;
      slope_minus = (a11 * g_minus + coupling * g_plus) / det;
    end
  endtask

  // one backward-Euler step of length h ending at t_end, with the switches as given
  task integrate(input real h, input real t_end, input integer closed);
    real g_on, g0, g1, g2, g3;
    real base0, slope0, base1, slope1, base2, slope2, base3, slope3;
    real y_block, y_port, y_rf, i_port, i_rf, det, decay;
    begin
      g_on = 1.0 / (ron > RON_FLOOR ? ron : RON_FLOOR);
      g0 = closed[0] ? g_on : 0.0;
      g1 = closed[1] ? g_on : 0.0;
      g2 = closed[2] ? g_on : 0.0;
      g3 = closed[3] ? g_on : 0.0;
      channel(0, h, g0, g2, base0, slope0, base2, slope2);
      channel(1, h, g1, g3, base1, slope1, base3, slope3);

      // port and rf node
      v_source = tone_v * $sin(2.0 * PI * tone_f * t_end);
      y_block = c_block / h;
      y_port = 1.0 / rs + c_pad / h + y_block;
      i_port = v_source / rs + c_pad / h * v_port + y_block * (v_port - v_rf);
      y_rf = y_block + c_rf / h + g0 * (1.0 - slope0) + g1 * (1.0 - slope1)
             + g2 * (1.0 - slope2) + g3 * (1.0 - slope3);
      i_rf = c_rf / h * v_rf - y_block * (v_port - v_rf)
             + g0 * base0 + g1 * base1 + g2 * base2 + g3 * base3;
      det = y_port * y_rf - y_block * y_block;
      v_port = (i_port * y_rf + y_block * i_rf) / det;
      v_rf = (y_port * i_rf + y_block * i_port) / det;

      // baseband nodes, then the amplifiers
      bb[0] = base0 + slope0 * v_rf;
      bb[1] = base1 + slope1 * v_rf;
      bb[2] = base2 + slope2 * v_rf;
      bb[3] = base3 + slope3 * v_rf;
      for (k = 0; k < 2; k = k + 1) begin
        decay = 1.0 / (2.0 * PI * fp_tia[k] * h);
        out[k] = (decay * out[k] + a0_tia[k] * (bb[k] - bb[k + 2])) / (decay + 1.0);
      end
    end
  endtask

  // Substeps of every grid step of one LO period: where each ends (fraction of the period)
  // and which switches are closed in it. Planned once, because the phases repeat.
  integer split_count [0:MAX_STEPS-1];
  real split_end [0:MAX_STEPS*9-1];
  integer split_switches [0:MAX_STEPS*9-1];

  task plan_period;
    integer grid, count, phase, first, second, closed;
    real position, next_position, swap, from, to, middle;
    begin
      for (grid = 0; grid < $rtoi(steps); grid = grid + 1) begin
        position = grid / steps;
        next_position = (grid + 1) / steps;

        // edges strictly inside this step, in order
        count = 0;
        for (phase = 0; phase < 4; phase = phase + 1) begin
          if (closing(phase) > position + 1e-9 / steps && closing(phase) < next_position - 1e-9 / steps) begin
            edges[count] = closing(phase);
            count = count + 1;
          end
          if (opening(phase) > position + 1e-9 / steps && opening(phase) < next_position - 1e-9 / steps) begin
            edges[count] = opening(phase);
            count = count + 1;
          end
        end
        for (first = 0; first < count; first = first + 1)
          for (second = first + 1; second < count; second = second + 1)
            if (edges[second] < edges[first]) begin
              swap = edges[first];
              edges[first] = edges[second];
              edges[second] = swap;
            end
        edges[count] = next_position;

        from = position;
        split_count[grid] = 0;
        for (phase = 0; phase <= count; phase = phase + 1) begin
          to = edges[phase];
          if (to > from) begin
            middle = 0.5 * (from + to);
            closed = 0;
            for (first = 0; first < 4; first = first + 1)
              if (switch_on(first, middle)) closed = closed | (1 << first);
            split_end[grid * 9 + split_count[grid]] = to;
            split_switches[grid * 9 + split_count[grid]] = closed;
            split_count[grid] = split_count[grid] + 1;
          end
          from = to;
        end
      end
    end
  endtask

  // Runs from rest to just past t_stop. The output file holds every grid point from one step
  // before t_start on, so the window is covered whatever the step.
  task run(input [8*256-1:0] out_path);
    integer file, grid, last, slot, split, per_period, cycle;
    real period, dt, from, to;
    begin
      period = 1.0 / flo;
      per_period = $rtoi(steps);
      dt = period / per_period;
      last = $rtoi(t_stop / dt) + 2;
      v_port = 0.0;
      v_rf = 0.0;
      for (slot = 0; slot < 4; slot = slot + 1) bb[slot] = 0.0;
      out[0] = 0.0;
      out[1] = 0.0;
      plan_period;
      file = 0;
      if (out_path != 0) begin
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "nqm_rx: cannot write %0s", out_path);
        $fdisplay(file, "time vi vq vport vsource vrf");
      end

      for (grid = 0; grid < last; grid = grid + 1) begin
        slot = grid % per_period;
        cycle = grid / per_period;
        from = slot / steps;
        for (split = 0; split < split_count[slot]; split = split + 1) begin
          to = split_end[slot * 9 + split];
          integrate((to - from) * period, (cycle + to) * period, split_switches[slot * 9 + split]);
          from = to;
        end

        t = (grid + 1) * dt;
        #(dt * 1.0e12);
        v_i = out[0];
        v_q = out[1];
        -> sample;
        if (file != 0 && t > t_start - 2.0 * dt)
          $fdisplay(file, "%.12e %.9e %.9e %.9e %.9e %.9e", t, v_i, v_q, v_port, v_source, v_rf);
      end
      if (file != 0) $fclose(file);
    end
  endtask

  reg [8*256-1:0] parameter_path, output_path;

  initial begin
    #0;
    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "nqm_rx: no +params=FILE");
    if (!$value$plusargs("out=%s", output_path)) output_path = 0;
    load(parameter_path);
    loaded = 1;
    run(output_path);
    done = 1;
  end

endmodule
