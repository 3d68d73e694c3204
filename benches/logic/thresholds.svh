// included inside a case that compares two calibrations, after calibration.svh; the case
// declares done, fail, fail_elem, skew, captured and levels

task automatic calibrate_checked(input string which);
    int cycles;
    calibrate(cycles);
    check(!busy, $sformatf("%s calibration still busy after %0d cycles", which, CAL_CYCLES));
    check(done && !fail, $sformatf("%s calibration ended with done %b, fail %b, element %0d", which, done, fail,
                                   fail_elem));
    $display("%s calibration took %0d reference cycles", which, cycles);
endtask

// edge difference (fb after ref, ps) at which each comparator turns high
task automatic thresholds();
    real low, high;
    for (int k = 0; k < 16; k++) begin
        low = -200.0;
        high = 200.0;
        repeat (16) begin
            skew = (low + high) / 2.0;
            repeat (2) @(posedge ref_edge);
            #1;
            if (captured[k]) high = skew;
            else low = skew;
        end
        levels[k] = (low + high) / 2.0;
    end
endtask

// step from the least-squares line through the origin, and the worst reading error
task automatic accuracy(output real step, output real worst);
    real sum_xy, sum_xx, x, error;
    int ones;
    sum_xy = 0.0;
    sum_xx = 0.0;
    for (int k = 0; k < 16; k++) begin
        sum_xy += (15.0 - 2.0 * k) * levels[k];
        sum_xx += (15.0 - 2.0 * k) * (15.0 - 2.0 * k);
    end
    step = sum_xy / sum_xx;
    worst = 0.0;
    for (int n = 0; n < 34; n++) begin
        x = (n < 32) ? levels[n / 2] / step + ((n % 2) ? 1.0e-6 : -1.0e-6) : ((n == 32) ? -16.0 : 16.0);
        ones = 0;
        for (int k = 0; k < 16; k++)
            if (x > levels[k] / step) ones++;
        error = 2.0 * ones - 16.0 - x;
        if (error < 0.0) error = -error;
        if (error > worst) worst = error;
    end
endtask
