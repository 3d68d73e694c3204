`timescale 1ps/1fs

// The monitor's model on its own through a list of evaluations, 20 ns each, with the edges
// and code changes at fixed times after each start. Prints every change of q.
module monitor_edges;

    localparam real CYCLE = 20000.0;
    localparam real HIGH = 5000.0;

    logic ref_edge = 1'b0, fb_edge = 1'b0, en = 1'b1, cal = 1'b0;
    logic [89:0] sel = '0;
    logic [179:0] trim = '0;
    logic [47:0] off = {16{3'd4}};
    logic [15:0] q;
    int scenario = 0;

    monitor_model monitor (.ref_edge(ref_edge), .fb_edge(fb_edge), .en(en), .cal(cal), .sel(sel), .trim(trim),
                           .off(off), .q(q));

    always @(q) $display("q %0.3f %b", $realtime, q);

    // edges at ref_at and fb_at after the start (none where negative), and a move of k1's code
    // at change_at
    task automatic evaluation(input real ref_at, input real fb_at, input real change_at = -1.0);
        scenario++;
        $display("scenario %0d %0.3f", scenario, $realtime);
        fork
            if (ref_at >= 0.0) begin
                #(ref_at) ref_edge = 1'b1;
                #(HIGH) ref_edge = 1'b0;
            end
            if (fb_at >= 0.0) begin
                #(fb_at) fb_edge = 1'b1;
                #(HIGH) fb_edge = 1'b0;
            end
            if (change_at >= 0.0) begin
                #(change_at) off[2:0] = off[2:0] ^ 3'd1;
            end
            #(CYCLE);
        join
    endtask

    initial begin
        // equal cells, ref first and then fb first
        evaluation(1000.0, 1004.237);
        evaluation(1005.5, 1000.0);

        // a load on o1's reference path and on f2_1's signal path, a trim bit in f1_1, k10's code at 0
        sel[1:0] = 2'b10;
        sel[35:34] = 2'b01;
        trim[55:52] = 4'b0100;
        off[29:27] = 3'd0;
        evaluation(1000.0, 1000.0);

        // a code moves before the evaluation, and between the decisions
        evaluation(1000.0, 1010.0, 1200.0);
        evaluation(1000.0, 1010.0, 1650.0);

        // one edge missing
        evaluation(1000.0, -1.0);
        evaluation(-1.0, 1000.0);

        // calibration, then disabled
        cal = 1'b1;
        evaluation(1000.0, 1003.0);
        cal = 1'b0;
        en = 1'b0;
        evaluation(1000.0, 1000.0);
        en = 1'b1;
        evaluation(1000.0, 1012.0);

        // short pulses, so that a second evaluation comes while the first one's decisions are pending
        scenario++;
        $display("scenario %0d %0.3f", scenario, $realtime);
        fork
            begin
                #1000.0 ref_edge = 1'b1;
                #300.0 ref_edge = 1'b0;
                #320.0 ref_edge = 1'b1;
                #(HIGH) ref_edge = 1'b0;
            end
            begin
                #1003.0 fb_edge = 1'b1;
                #297.0 fb_edge = 1'b0;
                #300.0 fb_edge = 1'b1;
                #(HIGH) fb_edge = 1'b0;
            end
            #(CYCLE);
        join

        $display("end %0.3f", $realtime);
        $finish;
    end

endmodule
