`timescale 1ps/1fs

// Edge buffer: each edge of in reaches out after the buffer's rise or fall delay.
module edgebuf_model #(
  parameter string NAME = "ref"
) (
  input  logic in,
  output logic out
);
  import diavern_pkg::*;

  real rise_delay, fall_delay;
  logic level;

  initial begin
    rise_delay = loop_param({"edgebuf_", NAME, "_rise_ps"});
    fall_delay = loop_param({"edgebuf_", NAME, "_fall_ps"});
    out = 1'b0;
  end

  // an edge that comes within the delay of the one before it is lost
  always @(in) begin
    level = in;
    #(level ? rise_delay : fall_delay);
    out = level;
  end

endmodule
