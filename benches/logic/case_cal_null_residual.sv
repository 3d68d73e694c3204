`timescale 1ps/1fs

// Comparator k3's offset 0.5 ps low, so that the coarse null of c1 leaves about two positions.
// The monitor is calibrated first on the typical tables and then on this case's own, and the
// thresholds of the two are compared tap by tap.
module case_cal_null_residual;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam real READING_LIMIT = 1.45;
    localparam real TAP_LIMIT = 0.1;

    `include "monitor_top.svh"
    real levels [16];
    real typical [16];
    real moved [16];

    `include "calibration.svh"
    `include "derive.svh"
    `include "thresholds.svh"

    function automatic real changed(input string name, input real value);
        for (int code = 0; code < 8; code++)
            if (name == $sformatf("k3_code%0d", code))
                return value - 0.5e-12;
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

        derive("case_cal_null_residual.params", "k3 offset 0.5 ps low");
        monitor.load("case_cal_null_residual.params");
        calibrate_checked("perturbed");
        thresholds();
        accuracy(step, worst);
        for (int k = 0; k < 16; k++) begin
            moved[k] = (levels[k] - typical[k]) / reference_step;
            $display("threshold k%0d %8.3f ps, %+7.3f steps from the typical calibration", k + 1, levels[k], moved[k]);
        end
        $display("worst reading error %.3f steps", worst);
        check(worst <= READING_LIMIT, $sformatf("the reading errs by %.3f steps", worst));

        // the residual belongs to k3 alone, and k4 was nulled on its own pair
        $display("line 2: k3 %+.3f steps, k4 %+.3f steps", moved[2], moved[3]);
        for (int k = 2; k < 4; k++)
            check(moved[k] <= TAP_LIMIT && moved[k] >= -TAP_LIMIT, $sformatf("k%0d moved by %.3f steps", k + 1, moved[k]));

        $display("case cal_null_residual failures %0d", failures);
        $finish;
    end

endmodule
