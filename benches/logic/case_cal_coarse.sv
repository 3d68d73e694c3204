`timescale 1ps/1fs

// One coarse difference 7.5% large (c3).
// The monitor is calibrated first on the typical tables and then on this case's own, and the
// thresholds of the two are compared tap by tap.
module case_cal_coarse;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam real READING_LIMIT = 1.45;
    localparam real COPY_LIMIT = 0.1;
    localparam real TAP_LIMIT = 0.2;

    `include "monitor_top.svh"
    real levels [16];
    real typical [16];
    real moved [16];

    `include "calibration.svh"
    `include "derive.svh"
    `include "thresholds.svh"

    function automatic real changed(input string name, input real value);
        return (name == "c3_sig_load") ? 1.075 * value : value;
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

        derive("case_cal_coarse.params", "c3 difference 7.5% large");
        monitor.load("case_cal_coarse.params");
        calibrate_checked("perturbed");
        thresholds();
        accuracy(step, worst);
        for (int k = 0; k < 16; k++) begin
            moved[k] = (levels[k] - typical[k]) / reference_step;
            $display("threshold k%0d %8.3f ps, %+7.3f steps from the typical calibration", k + 1, levels[k], moved[k]);
        end
        $display("worst reading error %.3f steps", worst);
        check(worst <= READING_LIMIT, $sformatf("the reading errs by %.3f steps", worst));

        // c3's own match must take its error, and an error copied from c3's code into c4's match
        // would move every tap after c4 by as much
        begin : copied
            real shift;
            shift = 0.0;
            for (int k = 8; k < 16; k++)
                shift += moved[k] / 8.0;
            $display("taps after c4 moved by %+.3f steps on average", shift);
            check(shift <= COPY_LIMIT && shift >= -COPY_LIMIT, $sformatf("taps after c4 moved by %.3f steps", shift));
            for (int k = 6; k < 16; k++)
                check(moved[k] <= TAP_LIMIT && moved[k] >= -TAP_LIMIT,
                      $sformatf("k%0d moved by %.3f steps", k + 1, moved[k]));
        end

        $display("case cal_coarse failures %0d", failures);
        $finish;
    end

endmodule
