`timescale 1ps/1fs

// Band tracking in lock, with the oscillator pulled to move vctrl:
// a comparator already asserted when tracking starts, a trip at each threshold, and a
// reversal inside four hold-offs.
module case_tracking;

    harness h ();

    bit          ok;
    int          steps;
    real         pull;
    real         t_step;
    real         t_reversal;
    real         hold_offs;
    logic [4:0]  start_band;
    logic [4:0]  stepped_band;
    logic [15:0] value;

    always @(h.band)
        if (h.locked === 1'b1)
            steps++;

    // A pull that holds vctrl just above the window is found with tracking off. The start-up
    // is then repeated with that pull applied at release, so that above is asserted when
    // tracking starts at lock and has no edge afterwards.
    task automatic asserted_at_enable();
        real t_enable;
        h.write(8'h00, 16'h0002);
        h.pull_until(-25600.0, 5000, h.ABOVE, ok);
        h.check(ok, "the pull did not trip above");
        h.model.oscillator.pull_hz -= 3.0e6;
        h.cycles(300);
        pull = h.model.oscillator.pull_hz;
        h.note($sformatf("above at %0.3f V with a pull of %0.2f MHz", h.vctrl, pull / 1e6));

        h.model.oscillator.pull_hz = 0.0;
        h.write(8'h02, 16'h0001);
        h.write(8'h00, 16'h0000);
        h.write(8'h03, 16'h0002);
        wait (h.pfd_rst === 1'b1);
        wait (h.pfd_rst === 1'b0);
        h.model.oscillator.pull_hz = pull;
        h.wait_lock(8000, ok);
        h.check(ok, "no lock with vctrl above the window");
        t_enable = $realtime;
        start_band = h.band;
        h.check(h.above === 1'b1, $sformatf("above not asserted at enable, vctrl %0.3f V", h.vctrl));

        steps = 0;
        h.cycles(310);
        h.check(steps == 1 && h.band == start_band - 1,
                $sformatf("band %0d to %0d in the first hold-off after enable", start_band, h.band));
        h.cycles(2700);
        h.check(!h.above && !h.below, "vctrl still outside after the step");
        h.check(steps == 1, $sformatf("%0d band steps in ten hold-offs after enable", steps));
    endtask

    // Pull until a comparator trips, hold at the band step, then ten hold-offs with one step.
    task automatic trip(input int which, input real rate);
        real        t_trip;
        logic [4:0] previous;
        string      name;

        name = which == h.ABOVE ? "above" : "below";
        previous = h.band;
        h.pull_until(rate, 5000, which, ok);
        h.check(ok, {"the pull did not trip ", name});
        t_trip = $realtime;
        h.note($sformatf("%s tripped at vctrl %0.3f V", name, h.vctrl));

        steps = 0;
        h.pull_until(rate, 400, h.STEP, ok);
        h.check(ok, {"no band step within one hold-off of ", name});
        h.check(h.band == (which == h.ABOVE ? previous - 1 : previous + 1),
                $sformatf("%s moved the band from %0d to %0d", name, previous, h.band));
        h.note($sformatf("band %0d to %0d, %0.2f us after the trip", previous, h.band, ($realtime - t_trip) / 1e6));

        h.cycles(300);
        h.check(!h.above && !h.below, $sformatf("vctrl at %0.3f V still outside one hold-off after the step", h.vctrl));
        h.cycles(2700);
        h.check(steps == 1, $sformatf("%0d band steps in ten hold-offs after %s", steps, name));
        h.check(h.lol === 1'b0 && h.locked === 1'b1, "lock lost over the step");
    endtask

    initial begin
        h.monitor_idle = 1'b1;
        h.max_cycles = 60000;
        h.lock_up(27.0);
        asserted_at_enable();

        h.mark();
        trip(h.ABOVE, -25600.0);
        trip(h.BELOW, 25600.0);
        h.check(h.first_slip < 0.0, "the loop slipped");

        // reversal: after a step down on above, below within four hold-offs
        h.pull_until(-25600.0, 5000, h.ABOVE, ok);
        h.check(ok, "the pull did not trip above");
        h.pull_until(-25600.0, 400, h.STEP, ok);
        h.check(ok, "no band step on above");
        t_step = $realtime;
        stepped_band = h.band;
        h.pull_until(128000.0, 1200, h.BELOW, ok);
        h.check(ok, "below not reached within four hold-offs of the step");
        h.model.oscillator.pull_hz += 4.0e6;
        h.note($sformatf("below %0.2f us after the step, vctrl %0.3f V", ($realtime - t_step) / 1e6, h.vctrl));

        for (int i = 0; i < 6 * 300 && h.band === stepped_band; i++)
            h.cycles(1);
        t_reversal = $realtime;
        hold_offs = (t_reversal - t_step) / (300.0 * h.ref_period);
        h.note($sformatf("band %0d to %0d, %0.1f hold-offs after the step", stepped_band, h.band, hold_offs));
        h.check(h.band == stepped_band + 1, "no step up once the reversal is allowed");
        h.check(hold_offs > 4.9 && hold_offs < 5.1, "reversal not taken at the fifth sample after the step");
        h.read(8'h03, value);
        h.check(value[3], "refused reversal not flagged in the status");
        h.write(8'h03, 16'h0008);
        h.read(8'h03, value);
        h.check(!value[3], "reversal flag not cleared by the status write");
        h.finish("tracking");
    end

endmodule
