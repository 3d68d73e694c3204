`timescale 1ps/1fs

// Coarse differences c2 to c7 spread by a few percent and every comparator offset, so that the
// matches leave errors that the later lines must carry, and the nulls leave residuals of their own.
// One random draw (3% rms on the loads, 0.8 ps rms on the offsets), kept as numbers.
module case_cal_spread;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam real THRESHOLD_LIMIT = 0.15;
    localparam real READING_LIMIT = 1.25;

    `include "monitor_top.svh"
    real levels [16];

    `include "calibration.svh"
    `include "derive.svh"
    `include "thresholds.svh"

    function automatic real load_scale(input int j);
        case (j)
            2: return 1.0386;
            3: return 1.0435;
            4: return 1.0020;
            5: return 0.9771;
            6: return 0.9672;
            7: return 1.0009;
            default: return 1.0;
        endcase
    endfunction

    // ps
    function automatic real offset_shift(input int k);
        case (k)
            1: return -0.818;
            2: return -1.149;
            3: return 0.159;
            4: return 0.107;
            5: return 0.437;
            6: return -0.731;
            7: return 0.004;
            8: return -0.052;
            9: return -1.205;
            10: return 0.430;
            11: return 0.257;
            12: return 1.911;
            13: return 0.162;
            14: return -0.116;
            15: return 0.986;
            16: return 0.159;
            default: return 0.0;
        endcase
    endfunction

    function automatic real changed(input string name, input real value);
        string number;
        for (int j = 2; j <= 7; j++)
            if (name == $sformatf("c%0d_sig_load", j))
                return load_scale(j) * value;
        if (name.len() > 6 && name.substr(0, 0) == "k" && name.substr(name.len() - 6, name.len() - 2) == "_code") begin
            number = name.substr(1, name.len() - 7);
            return value + offset_shift(number.atoi()) * 1.0e-12;
        end
        return value;
    endfunction

    initial begin
        real step, worst_reading, worst_threshold, error;

        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        derive("case_cal_spread.params", "c2 to c7 and every comparator offset spread");
        monitor.load("case_cal_spread.params");
        calibrate_checked("spread");
        thresholds();
        accuracy(step, worst_reading);
        worst_threshold = 0.0;
        for (int k = 0; k < 16; k++) begin
            error = levels[k] / step - (15.0 - 2.0 * k);
            $display("threshold k%0d %8.3f ps, %+7.3f steps from ideal", k + 1, levels[k], error);
            if (error < 0.0) error = -error;
            if (error > worst_threshold) worst_threshold = error;
        end
        $display("step %.3f ps, worst threshold %.3f steps, worst reading %.3f steps", step, worst_threshold,
                 worst_reading);
        check(worst_threshold <= THRESHOLD_LIMIT, $sformatf("a threshold lies %.3f steps from ideal", worst_threshold));
        check(worst_reading <= READING_LIMIT, $sformatf("the reading errs by %.3f steps", worst_reading));

        $display("case cal_spread failures %0d", failures);
        $finish;
    end

endmodule
