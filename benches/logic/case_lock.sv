`timescale 1ps/1fs

// Whole start-up with the monitor running: lock, calibration, run and a repeated calibration,
// with the readings checked on known bit patterns forced on mon_q. The calibration interval
// is cut to 1500 cycles so that a repeat falls within the case.
module case_lock;

    localparam int RECAL = 1500;

    harness #(.RECAL(RECAL)) h ();

    bit          ok;
    logic [15:0] value;
    logic [15:0] pattern;
    logic [5:0]  frozen;
    real         t_release;
    real         t_lock;
    real         t_end;
    real         t_start;
    int          steps;

    always @(h.band)
        if (h.locked === 1'b1)
            steps++;

    // never valid while calibrating, and the last reading holds meanwhile
    always @(posedge h.clk_ref)
        if (h.dut.cal_busy === 1'b1 || h.mon_cal === 1'b1) begin
            h.check(h.dut.valid === 1'b0, "reading valid during calibration");
            h.check(h.dut.reading_last === frozen, "last reading changed during calibration");
        end else
            frozen = h.dut.reading_last;

    task automatic expect_read(input logic [7:0] addr, input logic [15:0] expected, input string what);
        h.read(addr, value);
        h.check(value === expected, $sformatf("%s reads %h, %h expected", what, value, expected));
    endtask

    // from 1 ns after a rising edge, as the bus tasks leave it
    task automatic hold_bits(input logic [15:0] bits, input int count);
        pattern = bits;
        force h.mon_q = pattern;
        repeat (count) @(posedge h.clk_ref);
        #1000;
    endtask

    initial begin
        h.max_cycles = 20000;
        h.cold_start(-1);

        wait (h.pfd_rst === 1'b0);
        t_release = $realtime;
        h.wait_lock(8000, ok);
        h.check(ok, "no lock within 8000 cycles of release");
        h.note($sformatf("lock %0.2f us after release, band %0d, vctrl %0.3f V",
                         ($realtime - t_release) / 1e6, h.band, h.vctrl));
        h.check(($realtime - t_release) >= 64 * 32 * h.ref_period, "lock declared before 64 windows");
        h.check(!h.above && !h.below, "vctrl outside the window at lock");
        t_lock = $realtime;
        h.mark();
        h.cycles(1);
        h.check(h.mon_en === 1'b1, "monitor not enabled at lock");

        // first calibration
        wait (h.dut.cal_busy === 1'b1);
        wait (h.dut.cal_busy === 1'b0);
        t_end = $realtime;
        h.note($sformatf("first calibration ends %0.2f us after lock", ($realtime - t_lock) / 1e6));
        h.cycles(4);
        h.check(h.dut.valid === 1'b1, "reading not valid four cycles after calibration");
        h.check(h.dut.sequencer.state == 3'd5, "start-up not in run after calibration");
        expect_read(8'h03, 16'h00a5, "status after calibration");

        // readings, 2 x ones - 16, from forced bits
        h.cycles(1);
        #1000;
        hold_bits(16'h001f, 4);
        expect_read(8'h08, 16'hfffa, "five ones");
        hold_bits(16'h00f0, 4);
        expect_read(8'h08, 16'hfff8, "four ones apart");
        h.write(8'h02, 16'h0004);
        h.cycles(1);
        #1000;
        hold_bits(16'hffff, 10);
        hold_bits(16'h0000, 5);
        hold_bits(16'h0100, 3);
        expect_read(8'h08, 16'hfff2, "one one");
        expect_read(8'h09, 16'hfff0, "minimum");
        expect_read(8'h0a, 16'h0010, "maximum");
        expect_read(8'h0b, 16'd15, "saturations");
        release h.mon_q;

        // repeated calibration at the fixed interval
        wait (h.dut.cal_busy === 1'b1);
        t_start = $realtime;
        h.check((t_start - t_end) / h.ref_period > RECAL - 2 && (t_start - t_end) / h.ref_period < RECAL + 6,
                $sformatf("calibration repeated after %0.0f cycles", (t_start - t_end) / h.ref_period));
        wait (h.dut.cal_busy === 1'b0);
        h.cycles(4);
        h.check(h.dut.valid === 1'b1, "reading not valid again after the repeat");
        h.read(8'h08, value);
        h.note($sformatf("reading %0d in lock, feedback edge %0.1f ps after the reference edge", $signed(value[5:0]), h.phase_ps));

        h.check(h.locked === 1'b1, "lock not held");
        h.check(h.lol === 1'b0, "loss of lock flagged in a steady loop");
        h.check(h.first_slip < 0.0, "the loop slipped");
        h.check(steps == 0, "band stepped in a steady loop");
        h.note($sformatf("largest phase error %0.1f ps after lock", h.phase_max));
        h.read(8'h04, value);
        h.check(value[4:0] == h.band && value[12:8] == h.band, "band register differs from the band port");
        h.read(8'h06, value);
        h.check(value >= 1004 && value <= 1044, "search count of the chosen code not within 20 of 1024");
        h.finish("lock");
    end

endmodule
