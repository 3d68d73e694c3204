`timescale 1ps/1fs

// A fine span 0.4 step long (line 3, each cell's difference 10% large).
// The monitor is calibrated first on the typical tables and then on this case's own, and the
// thresholds of the two are compared tap by tap.
module case_cal_span;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam real READING_LIMIT = 1.45;
    localparam real SPAN_LIMIT = 0.1;
    localparam real HALF_LIMIT = 0.2;

    logic source = 1'b0, ref_edge = 1'b0, fb_edge = 1'b0;
    real skew = 0.0;
    logic rst_n = 1'b0, start = 1'b0;
    logic [15:0] q, captured;
    wire cal, busy, done, fail;
    wire [5:0] fail_elem;
    wire [89:0] sel;
    wire [179:0] trim;
    wire [47:0] off;
    int failures = 0;
    real levels [16];
    real typical [16];
    real moved [16];

    always #(PERIOD / 2.0) source = !source;
    always @(source) ref_edge <= #(LEAD) source;
    always @(source) fb_edge <= #(LEAD + skew) source;
    always @(negedge ref_edge) captured <= q;

    monitor_model monitor (.ref_edge(ref_edge), .fb_edge(fb_edge), .en(1'b1), .cal(cal), .sel(sel), .trim(trim),
                           .off(off), .q(q));

    moncal calibration (.clk(ref_edge), .rst_n(rst_n), .start(start), .q(captured), .cal(cal), .busy(busy),
                        .done(done), .fail(fail), .fail_elem(fail_elem), .sel(sel), .trim(trim), .off(off));

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    function automatic real changed(input string name, input real value);
        for (int n = 1; n <= 4; n++)
            if (name == $sformatf("f3_%0d_sig_load", n))
                return 1.1 * value;
        return value;
    endfunction

    // this case's parameter file: the typical one with the change above
    task automatic derive(input string path);
        string source, line, name, rest;
        int input_file, output_file, count;
        real value;
        if (!$value$plusargs("monitor_params=%s", source))
            $fatal(1, "no +monitor_params=FILE");
        input_file = $fopen(source, "r");
        if (input_file == 0)
            $fatal(1, "cannot open %s", source);
        output_file = $fopen(path, "w");
        if (output_file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(output_file, "# %s with %s", source, "fine line 3 span 0.4 step long");
        while ($fgets(line, input_file)) begin
            name = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count == 2 && name[0] != "#")
                $fdisplay(output_file, "%s %.9e", name, changed(name, value));
        end
        $fclose(input_file);
        $fclose(output_file);
    endtask

    task automatic calibrate(input string which);
        int cycles;
        @(posedge ref_edge);
        #1 start = 1'b1;
        @(posedge ref_edge);
        #1 start = 1'b0;
        cycles = 1;
        while (busy && cycles < CAL_CYCLES) begin
            @(posedge ref_edge);
            cycles++;
        end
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

    initial begin
        real step, worst, reference_step;

        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        calibrate("typical");
        thresholds();
        accuracy(reference_step, worst);
        for (int k = 0; k < 16; k++)
            typical[k] = levels[k];

        derive("case_cal_span.params");
        monitor.load("case_cal_span.params");
        calibrate("perturbed");
        thresholds();
        accuracy(step, worst);
        for (int k = 0; k < 16; k++) begin
            moved[k] = (levels[k] - typical[k]) / reference_step;
            $display("threshold k%0d %8.3f ps, %+7.3f steps from the typical calibration", k + 1, levels[k], moved[k]);
        end
        $display("worst reading error %.3f steps", worst);
        check(worst <= READING_LIMIT, $sformatf("the reading errs by %.3f steps", worst));

        // k6 ends line 3 and k5 sits half-way along it
        $display("line 3: span %+.3f steps, half span %+.3f steps", moved[5], moved[4]);
        check(moved[5] <= SPAN_LIMIT && moved[5] >= -SPAN_LIMIT,
              $sformatf("line 3 span ends %.3f steps off", moved[5]));
        check(moved[4] <= HALF_LIMIT && moved[4] >= -HALF_LIMIT,
              $sformatf("line 3 half span ends %.3f steps off", moved[4]));

        $display("case cal_span failures %0d", failures);
        $finish;
    end

endmodule
