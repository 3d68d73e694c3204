`timescale 1ps/1fs

// One calibration of the monitor's model by moncal, then a few readings in run: every change
// of the comparator outputs, the end of busy and the codes found.
module monitor_calibration;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;

    logic source = 1'b0, ref_edge = 1'b0, fb_edge = 1'b0;
    // fb lags in calibration too, where only the evaluations at busy's edges can see it
    real skew = 23.5;
    real skews [4] = '{-37.25, 0.0, 12.875, 80.0};
    logic rst_n = 1'b0, start = 1'b0;
    logic [15:0] q, captured;
    wire cal, busy, done, fail;
    wire [5:0] fail_elem;
    wire [89:0] sel;
    wire [179:0] trim;
    wire [47:0] off;

    // each edge in its own process, well inside the half period
    always #(PERIOD / 2.0) source = !source;

    always @(source) begin
        #(LEAD);
        ref_edge = source;
    end

    always @(source) begin
        #(LEAD + skew);
        fb_edge = source;
    end

    always @(negedge ref_edge) captured <= q;

    monitor_model monitor (.ref_edge(ref_edge), .fb_edge(fb_edge), .en(1'b1), .cal(cal), .sel(sel), .trim(trim),
                           .off(off), .q(q));

    moncal calibration (.clk(ref_edge), .rst_n(rst_n), .start(start), .q(captured), .cal(cal), .busy(busy),
                        .done(done), .fail(fail), .fail_elem(fail_elem), .sel(sel), .trim(trim), .off(off));

    always @(q) $display("q %0.3f %b", $realtime, q);

    always @(negedge busy)
        if (rst_n)
            $display("busy_low %0.3f", $realtime);

    initial begin
        int cycles;

        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        @(posedge ref_edge);
        #1 start = 1'b1;
        @(posedge ref_edge);
        #1 start = 1'b0;
        cycles = 1;
        while (busy && cycles < CAL_CYCLES) begin
            @(posedge ref_edge);
            cycles++;
        end
        $display("cycles %0d", cycles);
        $display("result %b %b %0d", done, fail, fail_elem);
        $display("codes %h %h %h", sel, trim, off);

        // readings in run, away from the reference edge so that no skew moves during an edge
        foreach (skews[n]) begin
            @(negedge ref_edge);
            skew = skews[n];
            repeat (2) @(posedge ref_edge);
        end
        @(negedge ref_edge);
        $display("end %0.3f", $realtime);
        $finish;
    end

endmodule
