`timescale 1ns/1ps

// Band controller alone, with a counted feedback of a set rate for each code: searches whose
// target lies beyond either end of the bank or between two codes, and the limits of tracking.
module case_bandctl;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        search = 1'b0;
    logic        track = 1'b0;
    logic        above = 1'b0;
    logic        below = 1'b0;
    logic [11:0] fb_count = '0;
    wire  [4:0]  code;
    wire         found;
    wire  [4:0]  result;
    wire  [11:0] result_count;
    wire         stepped;
    wire         refused;

    int  failures = 0;
    real top = 1100.0;
    real phase = 0.0;

    bandctl dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .search       (search),
        .track        (track),
        .fb_count     (fb_count),
        .above        (above),
        .below        (below),
        .code         (code),
        .found        (found),
        .result       (result),
        .result_count (result_count),
        .stepped      (stepped),
        .refused      (refused)
    );

    always #5 clk = !clk;

    // feedback cycles in a 1024-cycle trial: top at code 0, 6.4 fewer a code
    always @(posedge clk) begin
        phase += (top - 6.4 * code) / 1024.0;
        fb_count <= 12'(int'($floor(phase)));
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1e3, what);
        end
    endtask

    task automatic run_search(input real counts_at_zero, input int expected);
        top = counts_at_zero;
        @(posedge clk);
        #1 search = 1'b1;
        @(posedge clk);
        #1 search = 1'b0;
        for (int i = 0; i < 8000 && !found; i++)
            @(posedge clk);
        check(found === 1'b1, "search did not end");
        check(result == expected && code == expected,
              $sformatf("search with %0.1f counts at code 0 chose %0d, %0d expected", counts_at_zero, result, expected));
    endtask

    // count the steps and refusals of the next n samples
    task automatic samples(input int n, output int steps, output int refusals);
        steps = 0;
        refusals = 0;
        repeat (n * 300) begin
            @(posedge clk);
            #1;
            steps += stepped;
            refusals += refused;
        end
    endtask

    initial begin
        int steps, refusals;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

        // target beyond each end, and between codes 12 and 13 nearer each
        run_search(1000.0, 0);
        run_search(1250.0, 31);
        run_search(1024.0 + 6.4 * 12 + 1.8, 12);
        run_search(1024.0 + 6.4 * 12 + 4.6, 13);
        check(result_count > 1016 && result_count < 1024, $sformatf("count of code 13 reads %0d", result_count));

        // limits: above at code 0 and below at code 31 leave the code alone
        run_search(1000.0, 0);
        track = 1'b1;
        above = 1'b1;
        samples(3, steps, refusals);
        check(steps == 0 && code == 0, "code moved from its limit at 0");
        above = 1'b0;
        track = 1'b0;
        run_search(1250.0, 31);
        track = 1'b1;
        below = 1'b1;
        samples(3, steps, refusals);
        check(steps == 0 && code == 31, "code moved from its limit at 31");

        // one step a sample, and a reversal refused for four samples
        below = 1'b0;
        above = 1'b1;
        samples(2, steps, refusals);
        check(steps == 2 && code == 29, $sformatf("%0d steps down in two samples, code %0d", steps, code));
        above = 1'b0;
        below = 1'b1;
        samples(4, steps, refusals);
        check(steps == 0 && refusals == 4, $sformatf("%0d steps and %0d refusals in the four samples after a step", steps, refusals));
        samples(1, steps, refusals);
        check(steps == 1 && code == 30, "reversal not taken at the fifth sample");
        below = 1'b0;
        track = 1'b0;

        $display("case bandctl failures %0d", failures);
        $finish;
    end

    initial begin
        repeat (400000) @(posedge clk);
        $display("time-out after 400000 reference cycles");
        $finish;
    end

endmodule
