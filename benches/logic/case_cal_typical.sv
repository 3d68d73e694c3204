`timescale 1ps/1fs

module case_cal_typical;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;

    // budget in steps without the comparator noise and the measurement path, which the model lacks
    localparam real THRESHOLD_LIMIT = 0.25;
    localparam real READING_LIMIT = 1.25;

    `include "monitor_top.svh"
    real errors [16];

    `include "calibration.svh"

    // edge difference (fb after ref, ps) at which comparator k turns high
    task automatic threshold(input int k, output real level);
        real low, high;
        low = -200.0;
        high = 200.0;
        repeat (16) begin
            skew = (low + high) / 2.0;
            repeat (2) @(posedge ref_edge);
            #1;
            if (captured[k]) high = skew;
            else low = skew;
        end
        level = (low + high) / 2.0;
    endtask

    // Step from the least-squares line through the origin, so that a centring error shows.
    // The reading error is taken at both sides of every threshold and at the span's ends.
    task automatic accuracy(output real step, output real worst_threshold, output real worst_reading);
        real levels [16];
        real sum_xy, sum_xx, ideal, error, x, level;
        int ones;
        sum_xy = 0.0;
        sum_xx = 0.0;
        for (int k = 0; k < 16; k++) begin
            threshold(k, level);
            levels[k] = level;
            ideal = 15.0 - 2.0 * k;
            sum_xy += ideal * levels[k];
            sum_xx += ideal * ideal;
        end
        step = sum_xy / sum_xx;
        worst_threshold = 0.0;
        for (int k = 0; k < 16; k++) begin
            error = levels[k] / step - (15.0 - 2.0 * k);
            errors[k] = error;
            $display("threshold k%0d %8.3f ps, %+7.3f steps from ideal", k + 1, levels[k], error);
            if (error < 0.0) error = -error;
            if (error > worst_threshold) worst_threshold = error;
        end
        worst_reading = 0.0;
        for (int n = 0; n < 34; n++) begin
            x = (n < 32) ? levels[n / 2] / step + ((n % 2) ? 1.0e-6 : -1.0e-6) : ((n == 32) ? -16.0 : 16.0);
            ones = 0;
            for (int k = 0; k < 16; k++)
                if (x > levels[k] / step) ones++;
            error = 2.0 * ones - 16.0 - x;
            if (error < 0.0) error = -error;
            if (error > worst_reading) worst_reading = error;
        end
    endtask

    task automatic show_codes();
        string line;
        line = "trims";
        for (int i = 0; i < 45; i++)
            line = {line, $sformatf(" %0d", trim[4*i +: 4])};
        $display("%s", line);
        line = "offsets";
        for (int k = 0; k < 16; k++)
            line = {line, $sformatf(" %0d", off[3*k +: 3])};
        $display("%s", line);
    endtask

    initial begin
        int cycles;
        real step, worst_threshold, worst_reading;

        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        calibrate(cycles);
        check(!busy, $sformatf("calibration still busy after %0d cycles", CAL_CYCLES));
        check(done && !fail, $sformatf("calibration ended with done %b, fail %b, element %0d", done, fail, fail_elem));
        $display("calibration took %0d reference cycles", cycles);
        show_codes();

        accuracy(step, worst_threshold, worst_reading);
        $display("step %.3f ps, worst threshold %.3f steps, worst reading %.3f steps", step, worst_threshold,
                 worst_reading);
        check(worst_threshold <= THRESHOLD_LIMIT, $sformatf("a threshold lies %.3f steps from ideal", worst_threshold));
        check(worst_reading <= READING_LIMIT, $sformatf("the reading errs by %.3f steps", worst_reading));

        $display("case cal_typical failures %0d", failures);
        $finish;
    end

endmodule
