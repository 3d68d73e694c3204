`timescale 1ns/1ps

module reset_test;

    logic        clk_ref   = 1'bx;
    logic        clk_fb    = 1'bx;
    logic        rst_n     = 1'bx;
    logic        above     = 1'bx;
    logic        below     = 1'bx;
    logic [15:0] mon_q     = 'x;
    logic        bus_sel   = 1'bx;
    logic        bus_write = 1'bx;
    logic [7:0]  bus_addr  = 'x;
    logic [15:0] bus_wdata = 'x;

    wire [15:0]  bus_rdata;
    wire         bias_en;
    wire         pfd_rst;
    wire         pre_en;
    wire         pre_enb;
    wire [4:0]   band;
    wire         mon_en;
    wire         mon_cal;
    wire [89:0]  mon_sel;
    wire [179:0] mon_trim;
    wire [47:0]  mon_off;
    wire         locked;
    wire         lol;

    diavern_logic dut (
        .clk_ref   (clk_ref),
        .clk_fb    (clk_fb),
        .rst_n     (rst_n),
        .above     (above),
        .below     (below),
        .mon_q     (mon_q),
        .bus_sel   (bus_sel),
        .bus_write (bus_write),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .bias_en   (bias_en),
        .pfd_rst   (pfd_rst),
        .pre_en    (pre_en),
        .pre_enb   (pre_enb),
        .band      (band),
        .mon_en    (mon_en),
        .mon_cal   (mon_cal),
        .mon_sel   (mon_sel),
        .mon_trim  (mon_trim),
        .mon_off   (mon_off),
        .locked    (locked),
        .lol       (lol)
    );

    wire [346:0] outputs = {bus_rdata, bias_en, pfd_rst, pre_en, pre_enb, band, mon_en, mon_cal,
                            mon_sel, mon_trim, mon_off, locked, lol};

    logic [346:0] unknown = '0;
    int           count;

    task automatic collect();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    // The oscillator is not running and the comparators and the monitor are not biased yet,
    // so clk_fb, above, below and mon_q stay unknown throughout.
    initial begin
        #23;
        rst_n     = 1'b0;
        bus_sel   = 1'b0;
        bus_write = 1'b0;
        bus_addr  = '0;
        bus_wdata = '0;
        clk_ref   = 1'b0;
        fork
            forever #5 clk_ref = !clk_ref;
        join_none
        repeat (8) @(posedge clk_ref);
        #2;
        collect();
        rst_n = 1'b1;
        repeat (20) @(posedge clk_ref);
        #2;
        collect();
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            count += unknown[i];
        $display("reset outputs %0d unknown %0d", $bits(outputs), count);
        $finish;
    end

endmodule
