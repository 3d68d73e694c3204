`timescale 1ps/1fs

module case_cold_start_high;

    harness h ();

    initial begin
        h.max_cycles = 40000;
        h.monitor_idle = 1'b1;
        h.search_case(31);
        h.finish("cold_start_high");
    end

endmodule
