// included inside a calibration case, which declares failures, ref_edge, start, busy and CAL_CYCLES

task automatic check(input bit ok, input string what);
    if (!ok) begin
        failures++;
        $display("FAIL: %s", what);
    end
endtask

task automatic calibrate(output int cycles);
    @(posedge ref_edge);
    #1 start = 1'b1;
    @(posedge ref_edge);
    #1 start = 1'b0;
    cycles = 1;
    while (busy && cycles < CAL_CYCLES) begin
        @(posedge ref_edge);
        cycles++;
    end
endtask
