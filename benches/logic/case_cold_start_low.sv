`timescale 1ps/1fs

module case_cold_start_low;

    harness h ();

    initial begin
        h.max_cycles = 40000;
        h.monitor_idle = 1'b1;
        h.search_case(0);
        h.finish("cold_start_low");
    end

endmodule
