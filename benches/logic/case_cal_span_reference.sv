`timescale 1ps/1fs

// c2's difference 5% long on both paths and o5's reversed difference 5% long (0.2 step each).
// The monitor is calibrated first on the typical tables and then on this case's own, and the
// thresholds of lines 1 and 3 are compared with the common move of the other lines.
module case_cal_span_reference;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam real READING_LIMIT = 1.45;
    // one line position where bits 3 and 2 change (0.39 ps), which either calibration's span
    // search may leave
    localparam real LINE_LIMIT = 0.12;

    `include "monitor_top.svh"
    real levels [16];
    real typical [16];
    real moved [16];

    `include "calibration.svh"
    `include "derive.svh"
    `include "thresholds.svh"

    function automatic real changed(input string name, input real value);
        if (name == "c2_ref_load" || name == "c2_sig_load" || name == "o5_ref_load")
            return 1.05 * value;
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

        derive("case_cal_span_reference.params", "c2 difference and o5 reversed difference 5% long");
        monitor.load("case_cal_span_reference.params");
        calibrate_checked("perturbed");
        thresholds();
        accuracy(step, worst);
        for (int k = 0; k < 16; k++) begin
            moved[k] = (levels[k] - typical[k]) / reference_step;
            $display("threshold k%0d %8.3f ps, %+7.3f steps from the typical calibration", k + 1, levels[k], moved[k]);
        end
        $display("worst reading error %.3f steps", worst);
        check(worst <= READING_LIMIT, $sformatf("the reading errs by %.3f steps", worst));

        // lines 1 and 3 must span as c1 does, whatever o5 and c2 do
        begin : lines
            real common;
            common = 0.0;
            for (int k = 0; k < 16; k++)
                if (k != 0 && k != 1 && k != 4 && k != 5)
                    common += moved[k] / 12.0;
            $display("other lines moved by %+.3f steps on average", common);
            $display("line 1: k1 %+.3f, k2 %+.3f steps; line 3: k5 %+.3f, k6 %+.3f steps", moved[0] - common,
                     moved[1] - common, moved[4] - common, moved[5] - common);
            foreach (moved[k])
                if (k == 0 || k == 1 || k == 4 || k == 5)
                    check(moved[k] - common <= LINE_LIMIT && moved[k] - common >= -LINE_LIMIT,
                          $sformatf("k%0d moved by %.3f steps against the other lines", k + 1, moved[k] - common));
        end

        $display("case cal_span_reference failures %0d", failures);
        $finish;
    end

endmodule
