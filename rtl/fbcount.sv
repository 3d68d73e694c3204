`timescale 1ns/1ps

module fbcount #(
    parameter int WIDTH = 12
) (
    input  logic             clk_fb,
    input  logic             clk_ref,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [1:0]       fb_reset;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] captured;
    logic [WIDTH-1:0] decoded;

    // reset released on the feedback clock
    always_ff @(posedge clk_fb or negedge rst_n)
        if (!rst_n) fb_reset <= 2'b00;
        else        fb_reset <= {fb_reset[0], 1'b1};

    // feedback domain
    always_ff @(posedge clk_fb or negedge fb_reset[1])
        if (!fb_reset[1]) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end

    // In lock the feedback edges sit on the rising reference edges, so the count is taken
    // half a period away from them, on the falling edge. Gray coding keeps a capture that
    // does land on an edge within one count.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) captured <= '0;
        else        captured <= gray;

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign decoded[i] = ^captured[WIDTH-1:i];
    end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) count <= '0;
        else        count <= decoded;

endmodule
