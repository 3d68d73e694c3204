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

    `include "monitor_top.svh"
    real levels [16];
    real typical [16];
    real moved [16];

    `include "calibration.svh"
    `include "derive.svh"
    `include "thresholds.svh"

    function automatic real changed(input string name, input real value);
        for (int n = 1; n <= 4; n++)
            if (name == $sformatf("f3_%0d_sig_load", n))
                return 1.1 * value;
        return value;
    endfunction

    initial begin
        real step, worst, reference_step;

        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        calibrate_checked("typical");
        thresholds();
        accuracy(reference_step, worst);
        for (int k = 0; k < 16; k++)
            typical[k] = levels[k];

        derive("case_cal_span.params", "fine line 3 span 0.4 step long");
        monitor.load("case_cal_span.params");
        calibrate_checked("perturbed");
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
