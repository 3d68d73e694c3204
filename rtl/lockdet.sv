`timescale 1ns/1ps

module lockdet #(
    parameter int WIDTH = 12,
    parameter int WINDOW = 32,
    parameter int WINDOWS = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] ref_count,
    input  logic [WIDTH-1:0] fb_count,
    input  logic             lol_clear,
    output logic             locked,
    output logic             lol
);

    localparam int WINDOW_BITS = $clog2(WINDOW);
    localparam int GOOD_BITS = $clog2(WINDOWS + 1);

    logic [WIDTH-1:0]       raw;
    logic [WIDTH-1:0]       difference;
    logic [WIDTH-1:0]       base;
    logic [WIDTH-1:0]       start;
    logic [WIDTH-1:0]       held;
    logic [WIDTH-1:0]       drift;
    logic [WINDOW_BITS-1:0] phase;
    logic [GOOD_BITS-1:0]   good;
    logic                   window_end;
    logic                   steady;
    logic                   moved;

    assign raw        = ref_count - fb_count;
    assign difference = raw - base;
    assign drift      = difference - start;
    assign steady     = drift == '0 || drift == {{(WIDTH-1){1'b0}}, 1'b1} || drift == '1;
    assign moved      = difference != held;
    assign window_end = phase == WINDOW_BITS'(WINDOW - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            base   <= '0;
            start  <= '0;
            held   <= '0;
            phase  <= '0;
            good   <= '0;
            locked <= 1'b0;
        end else if (!enable) begin
            base   <= raw;
            start  <= '0;
            phase  <= '0;
            good   <= '0;
            locked <= 1'b0;
        end else if (locked) begin
            // one count away from the value at lock is one cycle slip
            if (moved) begin
                base   <= raw;
                start  <= '0;
                phase  <= '0;
                good   <= '0;
                locked <= 1'b0;
            end
        end else begin
            phase <= phase + 1'b1;
            if (window_end) begin
                if (!steady) begin
                    start <= difference;
                    good  <= '0;
                end else if (good == GOOD_BITS'(WINDOWS - 1)) begin
                    held   <= difference;
                    locked <= 1'b1;
                end else begin
                    good <= good + 1'b1;
                end
            end
        end

    // sticky until cleared through the registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                         lol <= 1'b0;
        else if (enable && locked && moved) lol <= 1'b1;
        else if (lol_clear)                 lol <= 1'b0;

endmodule
