`timescale 1ps/1fs

// A rising-edge sample of the feedback count dithers by one count whenever the feedback edge
// crosses the reference edge, which the jitter makes it do every few cycles in lock.
module case_lock_dither;

    harness h ();

    bit  ok;
    real t_release;

    initial begin
        h.monitor_idle = 1'b1;
        h.max_cycles = 20000;
        h.ref_jitter = 30.0;
        h.cold_start(-1);

        wait (h.pfd_rst === 1'b0);
        t_release = $realtime;
        h.cycles(300);
        h.mark();
        h.wait_lock(8000, ok);
        h.check(ok, "no lock within 8000 cycles of release under the dither");
        h.note($sformatf("lock %0.2f us after release, %0d crossings of the reference edge before it",
                         ($realtime - t_release) / 1e6, h.crossings));
        h.check(h.crossings >= 20, "too few edge crossings before lock to dither a rising-edge count");

        h.mark();
        h.cycles(3000);
        h.note($sformatf("%0d crossings in 30 us of lock, largest phase error %0.1f ps",
                         h.crossings, h.phase_max));
        h.check(h.crossings >= 30, "too few edge crossings in lock to dither a rising-edge count");
        h.check(h.locked === 1'b1, "lock lost under the dither");
        h.check(h.lol === 1'b0, "loss of lock flagged under the dither");
        h.check(h.first_slip < 0.0, "the loop slipped");

        h.finish("lock_dither");
    end

endmodule
