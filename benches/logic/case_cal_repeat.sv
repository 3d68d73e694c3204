`timescale 1ps/1fs

// Calibration repeated in run on the typical tables: readings invalid while it runs and valid
// again after, with the same codes, since the model's tables do not move with temperature.
// The interval is cut to 4000 cycles so that two repeats fall within the case.
module case_cal_repeat;

    localparam int RECAL = 4000;
    localparam int REPEATS = 2;
    localparam real ACCURACY = 1.5;

    harness #(.RECAL(RECAL)) h ();

    logic [179:0] first_trim;
    logic [47:0] first_off;
    int busy_cycles, invalid_cycles, repeats;
    bit calibrating;

    // never valid while the sequence runs, and no unknown bit taken as a reading
    always @(posedge h.clk_ref) begin
        if (h.dut.cal_busy === 1'b1) begin
            busy_cycles++;
            h.check(h.dut.valid === 1'b0, "reading valid during calibration");
        end
        if (h.dut.valid === 1'b1)
            h.check(!$isunknown(h.dut.mon_captured), "unknown monitor bits taken as a reading");
    end

    task automatic after_calibration(input string which);
        int cycles;
        real step, error;
        cycles = 0;
        while (h.dut.valid !== 1'b1 && cycles < 20) begin
            @(posedge h.clk_ref);
            cycles++;
        end
        h.check(h.dut.valid === 1'b1, $sformatf("reading not valid 20 cycles after the %s calibration", which));
        h.check(h.dut.cal_done === 1'b1 && h.dut.cal_fail === 1'b0,
                $sformatf("%s calibration ended with done %b, fail %b", which, h.dut.cal_done, h.dut.cal_fail));
        // the reading against the harness's own edge difference, in steps of the calibrated
        // monitor (a quarter of c1's reversed difference, which the calibration matches to)
        h.cycles(8);
        step = h.model.monitor.ref_load[5] / 4.0;
        error = $signed(h.dut.reading) - h.phase_ps / step;
        h.note($sformatf("%s calibration: valid %0d cycles after busy fell, reading %0d, edge difference %.2f steps",
                         which, cycles, $signed(h.dut.reading), h.phase_ps / step));
        h.check(error <= ACCURACY && error >= -ACCURACY,
                $sformatf("reading %0d against %.2f steps after the %s calibration", $signed(h.dut.reading),
                          h.phase_ps / step, which));
    endtask

    initial begin
        h.max_cycles = 200000;
        h.lock_up(27.0);

        wait (h.dut.cal_busy === 1'b1);
        wait (h.dut.cal_busy === 1'b0);
        after_calibration("first");
        first_trim = h.mon_trim;
        first_off = h.mon_off;

        for (repeats = 0; repeats < REPEATS; repeats++) begin
            busy_cycles = 0;
            wait (h.dut.cal_busy === 1'b1);
            h.check(h.locked === 1'b1, "repeat calibration began out of lock");
            wait (h.dut.cal_busy === 1'b0);
            h.note($sformatf("repeat %0d took %0d cycles", repeats + 1, busy_cycles));
            after_calibration($sformatf("repeat %0d", repeats + 1));
            h.check(h.mon_trim === first_trim && h.mon_off === first_off,
                    $sformatf("repeat %0d found other codes than the first calibration", repeats + 1));
        end

        h.check(h.lol === 1'b0, "loss of lock flagged across the repeats");
        h.finish("cal_repeat");
    end

endmodule
