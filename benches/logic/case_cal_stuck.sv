`timescale 1ps/1fs

// A comparator that never turns high: calibration must end in the failure flag naming it.
module case_cal_stuck;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam int STUCK = 4;

    logic source = 1'b0, ref_edge = 1'b0;
    logic rst_n = 1'b0, start = 1'b0;
    logic [15:0] q, captured;
    wire cal, busy, done, fail;
    wire [5:0] fail_elem;
    wire [89:0] sel;
    wire [179:0] trim;
    wire [47:0] off;
    int failures = 0;

    always #(PERIOD / 2.0) source = !source;
    always @(source) ref_edge <= #(LEAD) source;
    always @(negedge ref_edge) captured <= q;

    monitor_model monitor (.ref_edge(ref_edge), .fb_edge(ref_edge), .en(1'b1), .cal(cal), .sel(sel), .trim(trim),
                           .off(off), .q(q));

    moncal calibration (.clk(ref_edge), .rst_n(rst_n), .start(start), .q(captured), .cal(cal), .busy(busy),
                        .done(done), .fail(fail), .fail_elem(fail_elem), .sel(sel), .trim(trim), .off(off));

    function automatic real changed(input string name, input real value);
        for (int code = 0; code < 8; code++)
            if (name == $sformatf("k%0d_code%0d", STUCK + 1, code))
                return 1.0e-9;
        return value;
    endfunction

    `include "calibration.svh"
    `include "derive.svh"

    initial begin
        int cycles;

        #1 derive("case_cal_stuck.params", $sformatf("comparator k%0d never turning high", STUCK + 1));
        monitor.load("case_cal_stuck.params");
        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        calibrate(cycles);
        $display("calibration took %0d reference cycles, done %b, fail %b, element %0d", cycles, done, fail,
                 fail_elem);
        check(!busy, $sformatf("calibration still busy after %0d cycles", CAL_CYCLES));
        check(fail && !done, "no failure flagged");
        check(fail_elem == 45 + STUCK, $sformatf("failure names element %0d, not comparator k%0d (%0d)", fail_elem,
                                                  STUCK + 1, 45 + STUCK));

        // the run codes go back to mid-scale
        for (int i = 0; i < 45; i++) begin
            check(sel[2*i +: 2] == ((i < 5) ? 2'b10 : 2'b01), $sformatf("cell %0d select %b after the failure", i,
                                                                        sel[2*i +: 2]));
            check(trim[4*i +: 4] == 4'd8, $sformatf("cell %0d trim %0d after the failure", i, trim[4*i +: 4]));
        end
        for (int k = 0; k < 16; k++)
            check(off[3*k +: 3] == 3'd4, $sformatf("comparator k%0d code %0d after the failure", k + 1, off[3*k +: 3]));
        check(!cal, "monitor left in calibration");

        $display("case cal_stuck failures %0d", failures);
        $finish;
    end

endmodule
