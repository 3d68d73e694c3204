// the monitor's model and moncal on a 100 MHz reference, with the falling-edge capture of q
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

    always #(PERIOD / 2.0) source = !source;
    always @(source) ref_edge <= #(LEAD) source;
    always @(source) fb_edge <= #(LEAD + skew) source;
    always @(negedge ref_edge) captured <= q;

    monitor_model monitor (.ref_edge(ref_edge), .fb_edge(fb_edge), .en(1'b1), .cal(cal), .sel(sel), .trim(trim),
                           .off(off), .q(q));

    moncal calibration (.clk(ref_edge), .rst_n(rst_n), .start(start), .q(captured), .cal(cal), .busy(busy),
                        .done(done), .fail(fail), .fail_elem(fail_elem), .sel(sel), .trim(trim), .off(off));
