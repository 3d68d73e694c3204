`timescale 1ps/1fs

// The oscillator and divider models with vctrl held by the preset gate: the feedback period
// at a code and temperature from the plusargs.
module oscillator_period;
  real temp_c, vctrl;
  int code;
  logic [4:0] band;
  wire ref_pfd, fb_pfd, above, below;
  wire [15:0] mon_q;

  diavern_model dut (
    .ref_in(1'b0), .ref_pfd(ref_pfd), .fb_pfd(fb_pfd), .band(band), .bias_en(1'b1), .pfd_rst(1'b1),
    .pre_en(1'b1), .pre_enb(1'b0), .above(above), .below(below), .mon_en(1'b0), .mon_cal(1'b0),
    .mon_sel(90'b0), .mon_trim({45{4'd8}}), .mon_off({16{3'd4}}), .mon_q(mon_q), .temp_c(temp_c),
    .vctrl(vctrl)
  );

  initial begin
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("temp_c=%f", temp_c))
      $fatal(1, "oscillator_period needs +code and +temp_c");
    band = code[4:0];
    #5.0e6;
    repeat (3) begin
      @(posedge fb_pfd);
      $display("fb %.4f %.6f", $realtime, vctrl);
    end
    $finish;
  end
endmodule
