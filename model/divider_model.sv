`timescale 1ps/1fs

// Feedback divider: fb rises each time the oscillator's phase passes another ratio cycles,
// delayed by the divider's own delay, and falls half the last period later. Only the
// rising edge is solved for, because every user of fb takes its rising edge.
module divider_model (
  input  real  reach,
  output real  target,
  output logic fb
);
  import diavern_pkg::*;

  real ratio, delay, last, high;
  logic toggle;

  initial begin
    ratio = loop_param("divider_ratio");
    delay = loop_param("divider_delay_ps");
    toggle = 1'b0;
    fb = 1'b0;
    last = -1.0;
    high = 0.0;
    target = ratio;
  end

  always begin
    #0;
    if (reach < 0.0) begin
      @(reach);
    end else if (reach > $realtime + 1.0e-3) begin
      fork
        #(reach - $realtime);
        @(reach);
      join_any
      disable fork;
    end else begin
      high = last < 0.0 ? 0.0 : 0.5 * ($realtime - last);
      last = $realtime;
      toggle = ~toggle;
      target = target + ratio;
      @(reach);
    end
  end

  always @(toggle) begin
    #(delay);
    fb = 1'b1;
    #(high > 0.0 ? high : 1.0);
    fb = 1'b0;
  end

endmodule
