`timescale 1ps/1fs

// A fine line that no span can match to c1 (line 3's differences 3 times their size): calibration
// must run line 3's trims to the end of their range and end in the failure flag naming one of its
// cells.
module case_cal_span_range;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam int LINE = 3;
    localparam real SCALE = 3.0;

    logic source = 1'b0, ref_edge = 1'b0;
    logic rst_n = 1'b0, start = 1'b0;
    logic [15:0] q, captured;
    logic [179:0] last_trim;
    wire cal, busy, done, fail;
    wire [5:0] fail_elem;
    wire [89:0] sel;
    wire [179:0] trim;
    wire [47:0] off;
    int failures = 0;

    always #(PERIOD / 2.0) source = !source;
    always @(source) ref_edge <= #(LEAD) source;
    always @(negedge ref_edge) captured <= q;

    // codes in the cycle that decides the failure
    always @(posedge ref_edge)
        if (!fail) last_trim <= trim;

    monitor_model monitor (.ref_edge(ref_edge), .fb_edge(ref_edge), .en(1'b1), .cal(cal), .sel(sel), .trim(trim),
                           .off(off), .q(q));

    moncal calibration (.clk(ref_edge), .rst_n(rst_n), .start(start), .q(captured), .cal(cal), .busy(busy),
                        .done(done), .fail(fail), .fail_elem(fail_elem), .sel(sel), .trim(trim), .off(off));

    function automatic real changed(input string name, input real value);
        for (int n = 1; n <= 4; n++)
            if (name == $sformatf("f%0d_%0d_sig_load", LINE, n))
                return SCALE * value;
        return value;
    endfunction

    `include "calibration.svh"
    `include "derive.svh"

    initial begin
        int cycles, first, ended;

        #1 derive("case_cal_span_range.params",
                  $sformatf("line %0d's differences %.1f times their size", LINE, SCALE));
        monitor.load("case_cal_span_range.params");
        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        calibrate(cycles);
        $display("calibration took %0d reference cycles, done %b, fail %b, element %0d", cycles, done, fail,
                 fail_elem);
        check(!busy, $sformatf("calibration still busy after %0d cycles", CAL_CYCLES));
        check(fail && !done, "no failure flagged");
        first = 13 + 4 * (LINE - 1);
        check(fail_elem >= first && fail_elem < first + 4,
              $sformatf("failure names element %0d, not a cell of line %0d (%0d to %0d)", fail_elem, LINE, first,
                        first + 3));

        // a failure only with a code at the end of its range
        ended = 0;
        for (int i = first; i < first + 4; i++)
            if (last_trim[4*i +: 4] == 4'd0 || last_trim[4*i +: 4] == 4'd15)
                ended++;
        check(ended > 0, "failure flagged with no code of the line at the end of its range");

        // the run codes go back to mid-scale
        for (int i = 0; i < 45; i++) begin
            check(sel[2*i +: 2] == ((i < 5) ? 2'b10 : 2'b01), $sformatf("cell %0d select %b after the failure", i,
                                                                        sel[2*i +: 2]));
            check(trim[4*i +: 4] == 4'd8, $sformatf("cell %0d trim %0d after the failure", i, trim[4*i +: 4]));
        end
        for (int k = 0; k < 16; k++)
            check(off[3*k +: 3] == 3'd4, $sformatf("comparator k%0d code %0d after the failure", k + 1, off[3*k +: 3]));
        check(!cal, "monitor left in calibration");

        $display("case cal_span_range failures %0d", failures);
        $finish;
    end

endmodule
