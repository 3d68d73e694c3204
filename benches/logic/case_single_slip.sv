`timescale 1ps/1fs

// One reference pulse is left out, so the count difference moves by exactly one cycle.
module case_single_slip;

    harness h ();

    bit          ok;
    real         t_drop;
    logic [15:0] value;

    initial begin
        h.monitor_idle = 1'b1;
        h.max_cycles = 40000;
        h.lock_up(27.0);
        h.mark();
        h.cycles(100);

        h.drop_edges = 1;
        t_drop = $realtime;
        for (int i = 0; i < 100 && h.lol !== 1'b1; i++)
            h.cycles(1);
        h.check(h.lol === 1'b1, "slip not flagged within 1 us");
        h.check(h.first_slip > 0.0, "the ideal sampler saw no slip");
        h.note($sformatf("loss flagged %0.3f us after the missing pulse", ($realtime - t_drop) / 1e6));
        h.cycles(2);
        h.check(h.locked === 1'b0, "still locked after the slip");

        h.wait_lock(8000, ok);
        h.check(ok, "no lock again within 8000 cycles of the slip");
        h.check(h.lol === 1'b1, "loss of lock did not stay set");
        h.read(8'h03, value);
        h.check(value[1:0] == 2'b11, "status does not read locked with loss of lock set");

        h.write(8'h03, 16'h0002);
        h.cycles(2);
        h.check(h.lol === 1'b0, "loss of lock not cleared by the status write");
        h.read(8'h03, value);
        h.check(value[1:0] == 2'b01, "status does not read locked with loss of lock clear");

        h.finish("single_slip");
    end

endmodule
