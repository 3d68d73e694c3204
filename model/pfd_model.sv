`timescale 1ps/1fs

// Tri-state phase detector: a reference edge sets up and a feedback edge sets dn, each
// after its own delay; once both are set, each clears after its own reset delay.
// rst holds both clear and drops edges.
module pfd_model (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic rst,
  output logic up,
  output logic dn
);
  import diavern_pkg::*;

  real up_delay, dn_delay, up_reset, dn_reset;
  logic ref_late, fb_late, ref_seen, fb_seen;

  initial begin
    up_delay = loop_param("pfd_up_ps");
    dn_delay = loop_param("pfd_dn_ps");
    up_reset = loop_param("pfd_up_reset_ps");
    dn_reset = loop_param("pfd_dn_reset_ps");
    up = 1'b0;
    dn = 1'b0;
    ref_late = 1'b0;
    fb_late = 1'b0;
    ref_seen = 1'b0;
    fb_seen = 1'b0;
  end

  // each clock edge, delayed, toggles its own flag
  always @(posedge ref_clk) begin
    #(up_delay);
    ref_late = ~ref_late;
  end

  always @(posedge fb_clk) begin
    #(dn_delay);
    fb_late = ~fb_late;
  end

  // an edge that comes during the reset delay is lost, as in the flip-flops' reset
  always @(ref_late or fb_late or rst) begin
    if (rst !== 1'b0) begin
      up = 1'b0;
      dn = 1'b0;
    end else begin
      if (ref_late != ref_seen)
        up = 1'b1;
      if (fb_late != fb_seen)
        dn = 1'b1;
    end
    ref_seen = ref_late;
    fb_seen = fb_late;
    if (up && dn) begin
      if (up_reset < dn_reset) begin
        #(up_reset);
        up = 1'b0;
        #(dn_reset - up_reset);
        dn = 1'b0;
      end else begin
        #(dn_reset);
        dn = 1'b0;
        #(up_reset - dn_reset);
        up = 1'b0;
      end
      ref_seen = ref_late;
      fb_seen = fb_late;
    end
  end

endmodule
