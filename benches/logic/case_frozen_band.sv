`timescale 1ps/1fs

// Band controller frozen. The loop is first pinned at the top of its range 16 MHz and then
// 30 MHz short. Then the die temperature ramps from -40 C at 165 C in 2 ms. The model's
// oscillator drifts too little over the ramp to leave its band, so it is also pulled, fast
// until the loop starts to lag and then by 256 MHz a millisecond. Loss of lock must be flagged
// within 100 us of each offset and of the ramp's first slip.
module case_frozen_band;

    harness h ();

    bit          ok;
    real         top;
    real         t_start;
    logic [4:0]  frozen;
    logic [15:0] value;

    task automatic recover();
        h.model.oscillator.pull_hz = 0.0;
        h.cycles(300);
        h.write(8'h03, 16'h0002);
        h.wait_lock(4000, ok);
        h.check(ok, "no lock again without the pull");
        h.check(h.lol === 1'b0, "loss of lock not cleared");
    endtask

    initial begin
        h.monitor_idle = 1'b1;
        h.max_cycles = 60000;
        h.lock_up(-40.0);
        h.write(8'h00, 16'h0002);
        frozen = h.band;

        h.top_rate(top);
        h.offset_run(top, 16.0e6);
        recover();
        h.offset_run(top, 30.0e6);
        recover();

        h.mark();
        t_start = $realtime;
        h.temp_target = 125.0;
        h.temp_rate = 165.0 / 200000.0;
        h.pull_until(-25600.0, 10000, h.DRIFT, ok);
        h.check(ok, "the pull did not bring the loop to lag");
        h.pull_until(-2560.0, 20000, h.LOSS, ok);
        h.temp_rate = 0.0;
        h.check(ok, "no loss of lock over the ramp");
        h.check(h.first_slip > 0.0, "the ideal sampler saw no slip");
        h.note($sformatf("phase lost at %0.1f us, first slip at %0.1f us, flagged at %0.1f us into the ramp, %0.1f C",
                         (h.phase_lost - t_start) / 1e6, (h.first_slip - t_start) / 1e6,
                         ($realtime - t_start) / 1e6, h.temp_c));
        h.check($realtime - h.first_slip < 100.0e6, "loss flagged over 100 us after the first slip");
        h.check($realtime >= h.first_slip, "loss flagged before any slip");
        h.check(h.band === frozen, "band moved while frozen");
        h.read(8'h03, value);
        h.check(value[1], "status does not show loss of lock");
        h.finish("frozen_band");
    end

endmodule
