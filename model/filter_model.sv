`timescale 1ps/1fs

// Loop filter: R in series with C1, and C2 (the whole control node, varactor gates
// included) plus the pump's switched load, from vctrl to ground, and the preset gate of
// resistance r_gate from vpre. The pump current is held over each interval, so both nodes
// follow the exact solution of the network, which goes out packed in one vector for the
// oscillator:
//   vctrl(t) = level + slope*s + first*exp(first_rate*s) + second*exp(second_rate*s),
// with s = (t - origin) in seconds, until the next change.
module filter_model (
  input  real          current,
  input  real          load,
  input  logic         preset,
  input  real          vpre,
  output real          vctrl,
  output logic [447:0] trajectory
);
  import diavern_pkg::*;

  real r, c1, c2, r_gate;
  real busy_current, busy_pace, idle_pace;
  real drive, hold, added, c2_now;
  logic closed;
  real z_level, z_slope, z_first, z_second;
  real v, vz, start;
  real origin, level, slope, first, first_rate, second, second_rate;

  // node voltages at origin, and the trajectory that follows from them
  task automatic plan();
    real total, rate, d0, d_end, g, a11, a12, a22, v_end, trace, det, disc, l1, l2, span, mixed, k1, k2;
    c2_now = c2 + added;
    if (!closed) begin
      total = c1 + c2_now;
      rate = -(1.0 / (r * c2_now) + 1.0 / (r * c1));
      d0 = v - vz;
      d_end = drive * r * c1 / total;
      slope = drive / total;
      first = 0.0;
      first_rate = 0.0;
      second = c1 / total * (d0 - d_end);
      second_rate = rate;
      level = v - second;
      z_level = level - d_end;
      z_slope = slope;
      z_first = 0.0;
      z_second = -c2_now / total * (d0 - d_end);
    end else begin
      g = 1.0 / r_gate;
      a11 = -(1.0 / r + g) / c2_now;
      a12 = 1.0 / (r * c2_now);
      a22 = -1.0 / (r * c1);
      v_end = hold + drive / g;
      trace = a11 + a22;
      det = a11 * a22 - a12 / (r * c1);
      disc = $sqrt(trace * trace - 4.0 * det);
      l1 = 0.5 * (trace + disc);
      l2 = 0.5 * (trace - disc);
      span = (v - v_end) / a12;
      mixed = (vz - v_end) + a11 * span;
      k1 = (mixed - l2 * span) / (l1 - l2);
      k2 = span - k1;
      level = v_end;
      slope = 0.0;
      first = k1 * a12;
      first_rate = l1;
      second = k2 * a12;
      second_rate = l2;
      z_level = v_end;
      z_slope = 0.0;
      z_first = k1 * (l1 - a11);
      z_second = k2 * (l2 - a11);
    end
  endtask

  // move both nodes along the present trajectory to now, then take the new inputs
  task automatic step();
    real s;
    // a second step in the same instant keeps the nodes exactly, so that vctrl does not move
    // by a rounding error and start the pump and filter over again
    s = ($realtime - origin) * 1.0e-12;
    if (s > 0.0) begin
      v = path_voltage(s, level, slope, first, first_rate, second, second_rate);
      vz = path_voltage(s, z_level, z_slope, z_first, first_rate, z_second, second_rate);
    end
    drive = current;
    added = load;
    closed = preset;
    hold = vpre;
    origin = $realtime;
    plan();
    vctrl = v;
    trajectory = {$realtobits(origin), $realtobits(level), $realtobits(slope), $realtobits(first),
                  $realtobits(first_rate), $realtobits(second), $realtobits(second_rate)};
  endtask

  initial begin
    r = loop_param("filter_r_ohm");
    c1 = loop_param("filter_c1_f");
    c2 = loop_param("filter_c2_f");
    r_gate = loop_param("filter_gate_ohm");
    busy_current = loop_param("filter_busy_current_a");
    busy_pace = loop_param("filter_busy_pace_ps");
    idle_pace = loop_param("filter_idle_pace_ps");
    v = 0.0;
    if ($value$plusargs("vctrl_start=%f", start))
      v = start;
    vz = v;
    drive = 0.0;
    added = 0.0;
    hold = 0.0;
    closed = 1'b0;
    origin = 0.0;
    plan();
    vctrl = v;
    trajectory = {$realtobits(origin), $realtobits(level), $realtobits(slope), $realtobits(first),
                  $realtobits(first_rate), $realtobits(second), $realtobits(second_rate)};
  end

  // A pump current held for long is re-read often, because it follows vctrl. An input that
  // moved while no wait was pending is taken at once.
  always begin
    #0;
    if (current == drive && load == added && preset == closed && vpre == hold) begin
      fork
        #((drive > busy_current || drive < -busy_current) ? busy_pace : idle_pace);
        @(current or load or preset or vpre);
      join_any
      disable fork;
    end
    step();
  end

endmodule
