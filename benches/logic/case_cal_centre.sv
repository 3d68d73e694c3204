`timescale 1ps/1fs

// The zero reading's centre, on the typical tables and with o2's reversed difference 0.55 ps
// long, where both centring searches end on the high side of their flips by about 0.16 step.
module case_cal_centre;

    localparam real PERIOD = 10000.0;
    localparam real LEAD = 1000.0;
    localparam int CAL_CYCLES = 20000;
    localparam real CENTRE_LIMIT = 0.05;

    `include "monitor_top.svh"
    real levels [16];

    `include "calibration.svh"
    `include "derive.svh"
    `include "thresholds.svh"

    function automatic real changed(input string name, input real value);
        return (name == "o2_ref_load") ? value + 0.55e-12 : value;
    endfunction

    // k8 and k9 must sit symmetric about zero, less the difference that the input stage makes
    // between calibration and run
    task automatic centred(input string which);
        real step, worst, input_stage, centre;
        calibrate_checked(which);
        thresholds();
        accuracy(step, worst);
        input_stage = (monitor.inbuf_cal_sig - monitor.inbuf_cal_ref) - (monitor.inbuf_sig - monitor.inbuf_ref);
        centre = ((levels[7] + levels[8]) / 2.0 - input_stage) / step;
        $display("%s: k8 %.3f ps, k9 %.3f ps, centre %+.3f steps", which, levels[7], levels[8], centre);
        check(centre <= CENTRE_LIMIT && centre >= -CENTRE_LIMIT,
              $sformatf("%s calibration centres the zero reading %.3f steps off", which, centre));
    endtask

    initial begin
        repeat (4) @(posedge ref_edge);
        rst_n = 1'b1;
        centred("typical");
        derive("case_cal_centre.params", "o2 reversed difference 0.55 ps long");
        monitor.load("case_cal_centre.params");
        centred("perturbed");

        $display("case cal_centre failures %0d", failures);
        $finish;
    end

endmodule
