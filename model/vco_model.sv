`timescale 1ps/1fs

// Oscillator: f = sweep(code) * shape(code, vctrl, T) + pull_hz. sweep is the 32-code sweep
// at vco_sweep_level and the corner's temperature; shape blends, between the measured
// bands nearest the code, each band's curve against vctrl divided by its value at the
// sweep's level and temperature. Curves are cubic Hermite in vctrl and linear in
// temperature. The phase is integrated along the filter's trajectory with f linearised
// over each interval, and reach is the time at which the phase reaches target.
module vco_model (
  input  logic [447:0] trajectory,
  input  logic [4:0] band,
  input  real        temp_c,
  input  real        share,
  input  real        target,
  output real        reach,
  output real        frequency
);
  import diavern_pkg::*;

  localparam int LEVELS = 12;
  localparam int BANDS = 8;
  localparam int CODES = 32;
  localparam real LOOKAHEAD = 10.0e-9;

  int level_count, band_count, sweep_temp, table_code;
  real temps [0:2];
  real volts [0:LEVELS-1];
  real band_codes [0:BANDS-1];
  real norm [0:BANDS-1];
  real curve [0:2][0:BANDS-1][0:LEVELS-1];
  real sweep [0:CODES-1];
  real values [0:LEVELS-1];
  real slopes [0:LEVELS-1];
  real sweep_level, start_share, table_temp;
  logic ready, running;

  // bench-only offset for forced window trips
  real pull_hz;

  // phase at phase_time, and the interval's linearisation and trajectory
  real phase, phase_time, v_start, f_start, gain, area_start;
  real t_origin, t_level, t_slope, t_first, t_first_rate, t_second, t_second_rate;

  task automatic make_slopes();
    real h0, h1, d0, d1;
    slopes[0] = (values[1] - values[0]) / (volts[1] - volts[0]);
    slopes[level_count - 1] = (values[level_count - 1] - values[level_count - 2])
                              / (volts[level_count - 1] - volts[level_count - 2]);
    for (int i = 1; i < level_count - 1; i++) begin
      h0 = volts[i] - volts[i - 1];
      h1 = volts[i + 1] - volts[i];
      d0 = (values[i] - values[i - 1]) / h0;
      d1 = (values[i + 1] - values[i]) / h1;
      slopes[i] = (h1 * d0 + h0 * d1) / (h0 + h1);
    end
  endtask

  // value (which = 0) or slope (which = 1) of the table at v
  function automatic real hermite(input real v, input int which);
    int i;
    real h, t, t2, t3;
    if (v <= volts[0])
      return which ? slopes[0] : values[0] + slopes[0] * (v - volts[0]);
    if (v >= volts[level_count - 1])
      return which ? slopes[level_count - 1]
                   : values[level_count - 1] + slopes[level_count - 1] * (v - volts[level_count - 1]);
    i = 0;
    while (v > volts[i + 1])
      i = i + 1;
    h = volts[i + 1] - volts[i];
    t = (v - volts[i]) / h;
    t2 = t * t;
    t3 = t2 * t;
    if (which)
      return ((6.0 * t2 - 6.0 * t) * values[i] + (3.0 * t2 - 4.0 * t + 1.0) * h * slopes[i]
              + (6.0 * t - 6.0 * t2) * values[i + 1] + (3.0 * t2 - 2.0 * t) * h * slopes[i + 1]) / h;
    return (2.0 * t3 - 3.0 * t2 + 1.0) * values[i] + (t3 - 2.0 * t2 + t) * h * slopes[i]
           + (3.0 * t2 - 2.0 * t3) * values[i + 1] + (t3 - t2) * h * slopes[i + 1];
  endfunction

  function automatic real band_point(input int k, input int i, input real temp);
    return blend(temp, temps[0], temps[1], temps[2], curve[0][k][i], curve[1][k][i], curve[2][k][i]);
  endfunction

  task automatic make_table(input int code, input real temp);
    int k;
    real w;
    k = 0;
    while (k < band_count - 2 && code > band_codes[k + 1])
      k = k + 1;
    w = (code - band_codes[k]) / (band_codes[k + 1] - band_codes[k]);
    if (w < 0.0)
      w = 0.0;
    if (w > 1.0)
      w = 1.0;
    for (int i = 0; i < level_count; i++)
      values[i] = sweep[code] * ((1.0 - w) * band_point(k, i, temp) / norm[k]
                                 + w * band_point(k + 1, i, temp) / norm[k + 1]);
    make_slopes();
    table_code = code;
    table_temp = temp;
  endtask

  function automatic real oscillation(input real v);
    real f;
    f = hermite(v, 0) + pull_hz;
    return f > 0.0 ? f : 0.0;
  endfunction

  // vctrl at t_ps and its integral from the trajectory's origin, from one exponential each
  real held, held_area;

  function automatic void follow(input real t_ps);
    real s, e1, e2;
    s = (t_ps - t_origin) * 1.0e-12;
    held = t_level + t_slope * s;
    held_area = (t_level + 0.5 * t_slope * s) * s;
    if (t_first != 0.0) begin
      e1 = $exp(t_first_rate * s);
      held = held + t_first * e1;
      held_area = held_area + t_first * growth(t_first_rate, s);
    end
    if (t_second != 0.0) begin
      e2 = $exp(t_second_rate * s);
      held = held + t_second * e2;
      held_area = held_area + t_second * growth(t_second_rate, s);
    end
  endfunction

  function automatic real held_voltage(input real t_ps);
    follow(t_ps);
    return held;
  endfunction

  // cycles gained from phase_time to t_ps under the present linearisation
  function automatic real gained(input real t_ps);
    real dt;
    if (!running)
      return 0.0;
    follow(t_ps);
    dt = (t_ps - phase_time) * 1.0e-12;
    return f_start * dt + gain * (held_area - area_start - v_start * dt);
  endfunction

  task automatic linearise();
    real v_later, f_later;
    follow(phase_time);
    v_start = held;
    area_start = held_area;
    if (!running) begin
      f_start = 0.0;
      gain = 0.0;
      return;
    end
    f_start = oscillation(v_start);
    v_later = held_voltage(phase_time + LOOKAHEAD * 1.0e12);
    f_later = oscillation(v_later);
    if (v_later - v_start > 1.0e-4 || v_start - v_later > 1.0e-4)
      gain = (f_later - f_start) / (v_later - v_start);
    else
      gain = hermite(v_start, 1);
  endtask

  // Newton's method on the linearised phase
  task automatic predict();
    real need, dt, got, rate, delta, t_ps;
    if (!running || f_start <= 0.0) begin
      reach = -1.0;
      return;
    end
    need = target - phase;
    if (need <= 0.0) begin
      reach = phase_time;
      return;
    end
    dt = need / f_start;
    for (int i = 0; i < 8; i++) begin
      t_ps = phase_time + dt * 1.0e12;
      got = gained(t_ps);
      rate = f_start + gain * (held - v_start);
      if (rate < 0.2 * f_start)
        rate = 0.2 * f_start;
      delta = (need - got) / rate;
      dt = dt + delta;
      if (dt < 0.0)
        dt = 0.0;
      if (delta < 1.0e-16 && delta > -1.0e-16)
        break;
    end
    reach = phase_time + dt * 1.0e12;
  endtask

  initial begin
    ready = 1'b0;
    running = 1'b0;
    pull_hz = 0.0;
    reach = -1.0;
    frequency = 0.0;
    level_count = int'(loop_param("vco_levels"));
    band_count = int'(loop_param("vco_bands"));
    if (level_count < 3 || level_count > LEVELS)
      $fatal(1, "vco_levels must be 3 to %0d", LEVELS);
    if (band_count < 2 || band_count > BANDS)
      $fatal(1, "vco_bands must be 2 to %0d", BANDS);
    for (int j = 0; j < 3; j++)
      temps[j] = loop_param($sformatf("temp_%0d", j));
    for (int i = 0; i < level_count; i++)
      volts[i] = loop_param($sformatf("vco_level_%0d", i));
    for (int k = 0; k < band_count; k++) begin
      band_codes[k] = loop_param($sformatf("vco_band_%0d", k));
      for (int j = 0; j < 3; j++)
        for (int i = 0; i < level_count; i++)
          curve[j][k][i] = loop_param($sformatf("vco_curve_t%0d_b%0d_l%0d", j, k, i));
    end
    for (int c = 0; c < CODES; c++)
      sweep[c] = loop_param($sformatf("vco_sweep_%0d", c));
    sweep_level = loop_param("vco_sweep_level");
    sweep_temp = int'(loop_param("vco_sweep_temp"));
    start_share = loop_param("vco_start_share");
    if (sweep_temp < 0 || sweep_temp > 2)
      $fatal(1, "vco_sweep_temp must name temp_0, temp_1 or temp_2");

    // each band's value at the sweep's level and temperature
    for (int k = 0; k < band_count; k++) begin
      for (int i = 0; i < level_count; i++)
        values[i] = curve[sweep_temp][k][i];
      make_slopes();
      norm[k] = hermite(sweep_level, 0);
      if (norm[k] <= 0.0)
        $fatal(1, "band %0d has no frequency at the sweep level", k);
    end

    phase = 0.0;
    phase_time = 0.0;
    area_start = 0.0;
    t_origin = 0.0;
    t_level = 0.0;
    t_slope = 0.0;
    t_first = 0.0;
    t_first_rate = 0.0;
    t_second = 0.0;
    t_second_rate = 0.0;
    make_table($isunknown(band) ? 0 : int'(band), temp_c);
    ready = 1'b1;
  end

  always @(trajectory or band or temp_c or share or target or pull_hz or ready)
    if (ready) begin
      phase = phase + gained($realtime);
      phase_time = $realtime;
      t_origin = $bitstoreal(trajectory[447:384]);
      t_level = $bitstoreal(trajectory[383:320]);
      t_slope = $bitstoreal(trajectory[319:256]);
      t_first = $bitstoreal(trajectory[255:192]);
      t_first_rate = $bitstoreal(trajectory[191:128]);
      t_second = $bitstoreal(trajectory[127:64]);
      t_second_rate = $bitstoreal(trajectory[63:0]);
      if (($isunknown(band) ? 0 : int'(band)) != table_code || temp_c != table_temp)
        make_table($isunknown(band) ? 0 : int'(band), temp_c);
      running = share >= start_share;
      linearise();
      frequency = f_start;
      predict();
    end

endmodule
