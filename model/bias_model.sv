`timescale 1ps/1fs

// Bias: share is the settled fraction of every bias current and of vpre, 0 while en is
// low and 1 - exp(-t/tau) after it rises, with tau such that share is within 1% of its
// end at bias_settle_ns.
module bias_model (
  input  logic en,
  input  real  temp_c,
  output real  share,
  output real  vpre
);
  import diavern_pkg::*;

  real temps [0:2];
  real preset [0:2];
  real tau, start;

  initial begin
    for (int j = 0; j < 3; j++) begin
      temps[j] = loop_param($sformatf("temp_%0d", j));
      preset[j] = loop_param($sformatf("bias_vpre_t%0d", j));
    end
    tau = 1.0e3 * loop_param("bias_settle_ns") / 4.6;
    share = 0.0;
    vpre = 0.0;
  end

  always begin
    #0;
    if (en !== 1'b1) begin
      share = 0.0;
      @(en);
    end else begin
      start = $realtime;
      while (en === 1'b1 && share < 0.999) begin
        fork
          #(0.25 * tau);
          @(en);
        join_any
        disable fork;
        share = (en === 1'b1) ? 1.0 - $exp(-($realtime - start) / tau) : 0.0;
      end
      if (en === 1'b1) begin
        share = 1.0;
        @(en);
      end
    end
  end

  always @(share or temp_c)
    vpre = share * blend(temp_c, temps[0], temps[1], temps[2], preset[0], preset[1], preset[2]);

endmodule
