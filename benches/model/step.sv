`timescale 1ps/1fs

// Phase step from a release state: band, vctrl and the phase error of the first
// reference edge after the PFD leaves reset. The oscillator runs free until about
// +release_ps, and the reference is placed against its feedback edges, as the transistor
// deck places it. Every rising edge at the PFD inputs after the release is printed.
module step;
  import diavern_pkg::*;

  real ref_period, release_time, error, stop, vctrl, temp_c, lead, aligned, first_ref, released;
  event placed;
  real fb_edges [0:1];
  int band_code, seen;
  logic ref_in, pfd_rst;
  logic [4:0] band;
  wire ref_pfd, fb_pfd, above, below;
  wire [15:0] mon_q;

  diavern_model dut (
    .ref_in(ref_in), .ref_pfd(ref_pfd), .fb_pfd(fb_pfd), .band(band), .bias_en(1'b1),
    .pfd_rst(pfd_rst), .pre_en(1'b0), .pre_enb(1'b1), .above(above), .below(below),
    .mon_en(1'b0), .mon_cal(1'b0), .mon_sel(90'b0), .mon_trim({45{4'd8}}), .mon_off({16{3'd4}}),
    .mon_q(mon_q), .temp_c(temp_c), .vctrl(vctrl)
  );

  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("release_ps=%f", release_time)
        || !$value$plusargs("error_ps=%f", error) || !$value$plusargs("stop_ps=%f", stop)
        || !$value$plusargs("temp_c=%f", temp_c))
      $fatal(1, "step needs +band, +release_ps, +error_ps, +stop_ps and +temp_c");
    ref_period = 1.0e12 / loop_param("reference_hz");
    lead = loop_param("edgebuf_ref_rise_ps");
    band = band_code[4:0];
    ref_in = 1'b0;
    pfd_rst = 1'b1;

    // two free-running feedback edges well before the release
    seen = 0;
    #(release_time - 3.0 * ref_period);
    while (seen < 2) begin
      @(posedge fb_pfd);
      fb_edges[seen] = $realtime;
      seen = seen + 1;
    end

    // the reference edge set against a feedback edge after release_time, and the edges
    // ahead of it while the PFD is still in reset
    aligned = fb_edges[1] - error - lead;
    while (aligned < release_time)
      aligned = aligned + (fb_edges[1] - fb_edges[0]);
    first_ref = aligned;
    while (first_ref - ref_period > $realtime + 1.0)
      first_ref = first_ref - ref_period;
    -> placed;
    #(first_ref - $realtime);
    forever begin
      ref_in = 1'b1;
      #(0.5 * ref_period);
      ref_in = 1'b0;
      #(0.5 * ref_period);
    end
  end

  // the PFD leaves reset 1 ns ahead of the placed edge, so that it is the first one seen
  initial begin
    released = 1.0e30;
    @(placed);
    #(aligned - 1000.0 - $realtime);
    pfd_rst = 1'b0;
    released = $realtime;
    #(stop - released);
    $display("done");
    $finish;
  end

  // vctrl at the reference edge, from the filter's trajectory
  always @(posedge ref_pfd)
    if ($realtime > released)
      $display("ref %.4f %.6f", $realtime,
               path_voltage(($realtime - $bitstoreal(dut.trajectory[447:384])) * 1.0e-12,
                            $bitstoreal(dut.trajectory[383:320]), $bitstoreal(dut.trajectory[319:256]),
                            $bitstoreal(dut.trajectory[255:192]), $bitstoreal(dut.trajectory[191:128]),
                            $bitstoreal(dut.trajectory[127:64]), $bitstoreal(dut.trajectory[63:0])));

  always @(posedge fb_pfd)
    if ($realtime > released)
      $display("fb %.4f", $realtime);

endmodule
