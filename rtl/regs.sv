`timescale 1ns/1ps

module regs (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         bus_sel,
    input  logic         bus_write,
    input  logic [7:0]   bus_addr,
    input  logic [15:0]  bus_wdata,
    output logic [15:0]  bus_rdata,

    output logic         band_hold,
    output logic [4:0]   band_set,
    output logic         track_off,
    output logic         recal_off,
    output logic         restart,
    output logic         cal_request,
    output logic         readings_clear,
    output logic         lol_clear,

    input  logic         locked,
    input  logic         lol,
    input  logic         found,
    input  logic         refused,
    input  logic         stepped,
    input  logic         timed_out,
    input  logic         cal_busy,
    input  logic         cal_done,
    input  logic         cal_fail,
    input  logic [5:0]   fail_elem,
    input  logic [2:0]   state,
    input  logic [4:0]   band,
    input  logic [4:0]   result,
    input  logic [11:0]  result_count,
    input  logic         valid,
    input  logic [5:0]   reading_last,
    input  logic [5:0]   reading_min,
    input  logic [5:0]   reading_max,
    input  logic [15:0]  saturations,
    input  logic [89:0]  sel,
    input  logic [179:0] trim,
    input  logic [47:0]  off
);

    localparam logic [7:0] A_CONTROL  = 8'h00;
    localparam logic [7:0] A_BAND_SET = 8'h01;
    localparam logic [7:0] A_COMMAND  = 8'h02;
    localparam logic [7:0] A_STATUS   = 8'h03;
    localparam logic [7:0] A_BAND     = 8'h04;
    localparam logic [7:0] A_STATE    = 8'h05;
    localparam logic [7:0] A_COUNT    = 8'h06;
    localparam logic [7:0] A_STEPS    = 8'h07;
    localparam logic [7:0] A_LAST     = 8'h08;
    localparam logic [7:0] A_MIN      = 8'h09;
    localparam logic [7:0] A_MAX      = 8'h0a;
    localparam logic [7:0] A_SAT      = 8'h0b;
    localparam logic [7:0] A_CELL     = 8'h40;
    localparam logic [7:0] A_CMP      = 8'h70;

    logic        write;
    logic        read;
    logic        refused_flag;
    logic        timeout_flag;
    logic [15:0] steps;
    logic [15:0] status;
    logic [15:0] read_value;
    logic [5:0]  element;
    logic [3:0]  comparator;
    logic [15:0] last_word;
    logic [15:0] min_word;
    logic [15:0] max_word;
    logic [5:0]  element_code;
    logic [2:0]  comparator_code;
    logic        is_element;
    logic        is_comparator;

    assign write = bus_sel && bus_write;
    assign read  = bus_sel && !bus_write;

    // control
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band_hold <= 1'b0;
            track_off <= 1'b0;
            recal_off <= 1'b0;
            band_set  <= 5'd16;
        end else if (write) begin
            if (bus_addr == A_CONTROL) begin
                band_hold <= bus_wdata[0];
                track_off <= bus_wdata[1];
                recal_off <= bus_wdata[2];
            end
            if (bus_addr == A_BAND_SET)
                band_set <= bus_wdata[4:0];
        end

    // commands and flag clears last one cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            restart        <= 1'b0;
            cal_request    <= 1'b0;
            readings_clear <= 1'b0;
            lol_clear      <= 1'b0;
        end else begin
            restart        <= write && bus_addr == A_COMMAND && bus_wdata[0];
            cal_request    <= write && bus_addr == A_COMMAND && bus_wdata[1];
            readings_clear <= write && bus_addr == A_COMMAND && bus_wdata[2];
            lol_clear      <= write && bus_addr == A_STATUS && bus_wdata[1];
        end

    // sticky flags
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            refused_flag <= 1'b0;
            timeout_flag <= 1'b0;
            steps        <= '0;
        end else begin
            if (refused)
                refused_flag <= 1'b1;
            else if (write && bus_addr == A_STATUS && bus_wdata[3])
                refused_flag <= 1'b0;

            if (timed_out)
                timeout_flag <= 1'b1;
            else if (write && bus_addr == A_STATUS && bus_wdata[8])
                timeout_flag <= 1'b0;

            if (write && bus_addr == A_COMMAND && bus_wdata[3])
                steps <= '0;
            else if (stepped && steps != 16'hffff)
                steps <= steps + 1'b1;
        end

    assign status = {fail_elem, 1'b0, timeout_flag, valid, cal_fail, cal_done, cal_busy,
                     refused_flag, found, lol, locked};

    // read mux
    assign element         = 6'(bus_addr - A_CELL);
    assign comparator      = bus_addr[3:0];
    assign is_element      = bus_addr >= A_CELL && bus_addr < A_CELL + 8'd45;
    assign is_comparator   = bus_addr[7:4] == A_CMP[7:4];
    assign element_code    = {sel[2*element +: 2], trim[4*element +: 4]};
    assign comparator_code = off[3*comparator +: 3];
    assign last_word       = {valid, {9{reading_last[5]}}, reading_last};
    assign min_word        = {{10{reading_min[5]}}, reading_min};
    assign max_word        = {{10{reading_max[5]}}, reading_max};

    always_comb begin
        read_value = '0;
        case (bus_addr)
            A_CONTROL:  read_value = {13'd0, recal_off, track_off, band_hold};
            A_BAND_SET: read_value = {11'd0, band_set};
            A_STATUS:   read_value = status;
            A_BAND:     read_value = {3'd0, result, 3'd0, band};
            A_STATE:    read_value = {13'd0, state};
            A_COUNT:    read_value = {4'd0, result_count};
            A_STEPS:    read_value = steps;
            A_LAST:     read_value = last_word;
            A_MIN:      read_value = min_word;
            A_MAX:      read_value = max_word;
            A_SAT:      read_value = saturations;
            default:
                if (is_element)
                    read_value = {10'd0, element_code};
                else if (is_comparator)
                    read_value = {13'd0, comparator_code};
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    bus_rdata <= '0;
        else if (read) bus_rdata <= read_value;
        else           bus_rdata <= '0;

endmodule
