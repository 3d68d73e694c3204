`timescale 1ps/1fs

// One fine line's loads drawn 25% large (line 6: both switched loads and the trims).
// The monitor is calibrated first on the typical tables and then on this case's own, and the
// thresholds of the two are compared tap by tap.
module case_cal_line_loads;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam real READING_LIMIT = 1.45;
    localparam real LINE_LIMIT = 0.2;

    `include "monitor_top.svh"
    real levels [16];
    real typical [16];
    real moved [16];

    `include "calibration.svh"
    `include "derive.svh"
    `include "thresholds.svh"

    function automatic real changed(input string name, input real value);
        string part;
        if (name.len() > 5 && name.substr(0, 2) == "f6_") begin
            part = name.substr(5, name.len() - 1);
            if (part == "ref_load" || part == "sig_load" || part == "trim0" || part == "trim1" || part == "trim2"
                || part == "trim3")
                return 1.25 * value;
        end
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

        derive("case_cal_line_loads.params", "fine line 6 loads 25% large");
        monitor.load("case_cal_line_loads.params");
        calibrate_checked("perturbed");
        thresholds();
        accuracy(step, worst);
        for (int k = 0; k < 16; k++) begin
            moved[k] = (levels[k] - typical[k]) / reference_step;
            $display("threshold k%0d %8.3f ps, %+7.3f steps from the typical calibration", k + 1, levels[k], moved[k]);
        end
        $display("worst reading error %.3f steps", worst);
        check(worst <= READING_LIMIT, $sformatf("the reading errs by %.3f steps", worst));

        // k12 ends line 6 and k11 sits half-way along it
        $display("line 6: span %+.3f steps, half span %+.3f steps", moved[11], moved[10]);
        check(moved[11] <= LINE_LIMIT && moved[11] >= -LINE_LIMIT,
              $sformatf("line 6 span ends %.3f steps off", moved[11]));
        check(moved[10] <= LINE_LIMIT && moved[10] >= -LINE_LIMIT,
              $sformatf("line 6 half span ends %.3f steps off", moved[10]));

        $display("case cal_line_loads failures %0d", failures);
        $finish;
    end

endmodule
