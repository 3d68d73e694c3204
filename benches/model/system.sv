`timescale 1ps/1fs

// The logic around the model of the analog IP, in one of three cases:
//   +case=coldstart  cold start at +temp_c, then a window trip forced at each threshold by
//                    pulling the oscillator slowly until the band steps, held for ten hold-offs
//   +case=search     cold start at +temp_c up to the landing after the release
//   +case=ramp       cold start at +low_c, then the die temperature ramped to +high_c and
//                    back over +leg_ps each way, with the band controller active
module system;
  import diavern_pkg::*;

  localparam int HOLDOFF = 300;
  localparam int HOLDOFFS = 10;

  string name;
  real temp_c, vctrl, period, timeout, low, high, leg, tick, pull_step, pull_limit;
  real last_ref, last_fb, error, worst;
  int changes, flags, steps;
  logic ref_in, rst_n, ramping;

  wire clk_ref, clk_fb, above, below, bias_en, pfd_rst, pre_en, pre_enb;
  wire mon_en, mon_cal, locked, lol;
  wire [4:0] band;
  wire [15:0] mon_q, bus_rdata;
  wire [89:0] mon_sel;
  wire [179:0] mon_trim;
  wire [47:0] mon_off;

  diavern_logic control (
    .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .above(above), .below(below), .mon_q(mon_q),
    .bus_sel(1'b0), .bus_write(1'b0), .bus_addr(8'h00), .bus_wdata(16'h0000), .bus_rdata(bus_rdata),
    .bias_en(bias_en), .pfd_rst(pfd_rst), .pre_en(pre_en), .pre_enb(pre_enb), .band(band),
    .mon_en(mon_en), .mon_cal(mon_cal), .mon_sel(mon_sel), .mon_trim(mon_trim), .mon_off(mon_off),
    .locked(locked), .lol(lol)
  );

  diavern_model model (
    .ref_in(ref_in), .ref_pfd(clk_ref), .fb_pfd(clk_fb), .band(band), .bias_en(bias_en),
    .pfd_rst(pfd_rst), .pre_en(pre_en), .pre_enb(pre_enb), .above(above), .below(below),
    .mon_en(mon_en), .mon_cal(mon_cal), .mon_sel(mon_sel), .mon_trim(mon_trim), .mon_off(mon_off),
    .mon_q(mon_q), .temp_c(temp_c), .vctrl(vctrl)
  );

  // reference
  initial begin
    if (!$value$plusargs("case=%s", name) || !$value$plusargs("timeout_ps=%f", timeout))
      $fatal(1, "system needs +case and +timeout_ps");
    if (name == "coldstart" || name == "search") begin
      if (!$value$plusargs("temp_c=%f", temp_c))
        $fatal(1, "the %s case needs +temp_c", name);
    end else if (name == "ramp") begin
      if (!$value$plusargs("low_c=%f", low) || !$value$plusargs("high_c=%f", high)
          || !$value$plusargs("leg_ps=%f", leg) || !$value$plusargs("tick_ps=%f", tick))
        $fatal(1, "the ramp case needs +low_c, +high_c, +leg_ps and +tick_ps");
      temp_c = low;
    end else
      $fatal(1, "no case %s", name);
    period = 1.0e12 / loop_param("reference_hz");
    ref_in = 1'b0;
    forever begin
      #(0.5 * period);
      ref_in = ~ref_in;
    end
  end

  initial begin
    #0;
    #(timeout);
    $display("timeout %.1f", $realtime);
    $finish;
  end

  // records
  always @(band) begin
    changes = changes + 1;
    $display("band %.1f %0d %.6f %.3f", $realtime, band, vctrl, temp_c);
  end
  always @(pfd_rst) $display("pfd_rst %.1f %0d %.6f", $realtime, pfd_rst, vctrl);
  always @(locked) $display("locked %.1f %0d", $realtime, locked);
  always @(lol) $display("lol %.1f %0d %.3f", $realtime, lol, temp_c);
  always @(mon_cal) $display("cal %.1f %0d", $realtime, mon_cal);

  // vctrl against vpre on every reference cycle of the preset and search
  always @(posedge clk_ref)
    if (name != "ramp" && pfd_rst === 1'b1 && pre_en === 1'b1)
      $display("s %.1f %.6f %.6f", $realtime, vctrl, model.vpre);

  // phase error at the PFD inputs over the ramp: the feedback edge less the nearer reference edge
  always @(posedge clk_ref) begin
    last_ref = $realtime;
    if (last_ref - last_fb < 0.5 * period) begin
      error = last_fb - last_ref;
      if (ramping && (error > worst || -error > worst))
        worst = error > 0.0 ? error : -error;
    end
  end

  always @(posedge clk_fb) begin
    last_fb = $realtime;
    if (last_fb - last_ref < 0.5 * period) begin
      error = last_fb - last_ref;
      if (ramping && (error > worst || -error > worst))
        worst = error > 0.0 ? error : -error;
    end
  end

  always @(posedge lol)
    if (ramping)
      flags = flags + 1;

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_in);
  endtask

  // pull the oscillator until the band steps, hold, and count the steps in ten hold-offs
  task automatic trip(input string side, input real sign);
    int earlier;
    earlier = changes;
    $display("trip %s start %.1f %0d %.6f", side, $realtime, band, vctrl);
    while (changes == earlier && model.oscillator.pull_hz * sign < pull_limit) begin
      @(posedge ref_in);
      model.oscillator.pull_hz = model.oscillator.pull_hz + sign * pull_step;
    end
    if (changes != earlier)
      earlier = changes - 1;
    wait_cycles(HOLDOFFS * HOLDOFF);
    $display("trip %s steps %0d %.1f %0d %.6f", side, changes - earlier, $realtime, band, vctrl);
    while (model.oscillator.pull_hz * sign > 0.0) begin
      @(posedge ref_in);
      model.oscillator.pull_hz = model.oscillator.pull_hz - sign * pull_step;
    end
    model.oscillator.pull_hz = 0.0;
    wait_cycles(HOLDOFFS * HOLDOFF);
  endtask

  initial begin
    changes = 0;
    flags = 0;
    steps = 0;
    worst = 0.0;
    last_ref = -1.0e9;
    last_fb = -1.0e9;
    ramping = 1'b0;
    pull_step = 1.0e4;
    pull_limit = 1.0e8;
    rst_n = 1'b0;
    #0;
    #(10.0 * period);
    rst_n = 1'b1;

    // release, and the landing one hold-off later
    @(negedge pfd_rst);
    wait_cycles(HOLDOFF);
    $display("landing %.1f %0d %.6f %0d %0d", $realtime, band, vctrl, above, below);
    if (name == "search") begin
      $display("done %.1f", $realtime);
      $finish;
    end

    // run: locked, and the first calibration over
    wait (locked === 1'b1);
    wait (mon_cal === 1'b1);
    wait (mon_cal === 1'b0);
    wait_cycles(HOLDOFFS * HOLDOFF);
    $display("run %.1f %0d %.6f %0d %0d", $realtime, band, vctrl, locked, lol);

    if (name == "coldstart") begin
      // a slower oscillator raises vctrl to the upper threshold, a faster one lowers it
      trip("above", -1.0);
      trip("below", 1.0);
    end else begin
      flags = lol === 1'b1 ? 1 : 0;
      steps = changes;
      ramping = 1'b1;
      repeat (int'(leg / tick)) begin
        #(tick);
        temp_c = temp_c + (high - low) * tick / leg;
      end
      temp_c = high;
      $display("ramp_top %.1f %0d %.6f", $realtime, band, vctrl);
      repeat (int'(leg / tick)) begin
        #(tick);
        temp_c = temp_c - (high - low) * tick / leg;
      end
      temp_c = low;
      wait_cycles(HOLDOFFS * HOLDOFF);
      ramping = 1'b0;
      $display("ramp_end %.1f %0d %.6f %0d %0d", $realtime, band, vctrl, locked, lol);
      $display("ramp_lol_flags %0d", flags);
      $display("ramp_band_steps %0d", changes - steps);
      $display("ramp_max_phase_error_ps %.3f", worst);
    end
    $display("done %.1f", $realtime);
    $finish;
  end

endmodule
