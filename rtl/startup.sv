`timescale 1ns/1ps

module startup #(
    parameter int BIAS = 1024,
    parameter int PRESET = 512,
    parameter int LOCK_TIMEOUT = 16384,
    parameter int RECAL = 65536
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       found,
    input  logic       locked,
    input  logic       cal_busy,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       recal_off,
    input  logic       cal_request,
    output logic       bias_en,
    output logic       pfd_rst,
    output logic       pre_en,
    output logic       search,
    output logic       lock_enable,
    output logic       track,
    output logic       mon_en,
    output logic       cal_start,
    output logic       timed_out,
    output logic [2:0] state
);

    localparam logic [2:0] S_BIAS     = 3'd0;
    localparam logic [2:0] S_PRESET   = 3'd1;
    localparam logic [2:0] S_SEARCH   = 3'd2;
    localparam logic [2:0] S_LOCKWAIT = 3'd3;
    localparam logic [2:0] S_CAL      = 3'd4;
    localparam logic [2:0] S_RUN      = 3'd5;

    localparam int TIMER_BITS = $clog2(RECAL > LOCK_TIMEOUT ? RECAL : LOCK_TIMEOUT);

    logic [TIMER_BITS-1:0] timer;
    logic                  timer_end;

    always_comb
        case (state)
            S_BIAS:     timer_end = timer == TIMER_BITS'(BIAS - 1);
            S_PRESET:   timer_end = timer == TIMER_BITS'(PRESET - 1);
            S_LOCKWAIT: timer_end = timer == TIMER_BITS'(LOCK_TIMEOUT - 1);
            S_RUN:      timer_end = timer == TIMER_BITS'(RECAL - 1);
            default:    timer_end = 1'b0;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= S_BIAS;
            timer       <= '0;
            bias_en     <= 1'b0;
            pfd_rst     <= 1'b1;
            pre_en      <= 1'b1;
            search      <= 1'b0;
            lock_enable <= 1'b0;
            track       <= 1'b0;
            mon_en      <= 1'b0;
            cal_start   <= 1'b0;
            timed_out   <= 1'b0;
        end else begin
            search    <= 1'b0;
            cal_start <= 1'b0;
            timed_out <= 1'b0;
            timer     <= timer_end ? '0 : timer + 1'b1;

            if (restart && state != S_BIAS) begin
                state       <= S_PRESET;
                timer       <= '0;
                pfd_rst     <= 1'b1;
                pre_en      <= 1'b1;
                lock_enable <= 1'b0;
                track       <= 1'b0;
                mon_en      <= 1'b0;
            end else
                case (state)
                    S_BIAS: begin
                        bias_en <= 1'b1;
                        if (timer_end)
                            state <= S_PRESET;
                    end

                    S_PRESET:
                        if (timer_end) begin
                            state  <= S_SEARCH;
                            search <= 1'b1;
                            timer  <= '0;
                        end

                    // found is cleared by the search pulse a cycle later, so it is read from the fourth cycle
                    S_SEARCH:
                        if (timer >= TIMER_BITS'(3) && found) begin
                            state       <= S_LOCKWAIT;
                            timer       <= '0;
                            pfd_rst     <= 1'b0;
                            pre_en      <= 1'b0;
                            lock_enable <= 1'b1;
                        end

                    S_LOCKWAIT:
                        if (locked) begin
                            state     <= S_CAL;
                            timer     <= '0;
                            track     <= 1'b1;
                            mon_en    <= 1'b1;
                            cal_start <= 1'b1;
                        end else if (timer_end) begin
                            state       <= S_PRESET;
                            pfd_rst     <= 1'b1;
                            pre_en      <= 1'b1;
                            lock_enable <= 1'b0;
                            timed_out   <= 1'b1;
                        end

                    S_CAL:
                        if (timer >= TIMER_BITS'(3) && !cal_busy && (cal_done || cal_fail)) begin
                            state <= S_RUN;
                            timer <= '0;
                        end

                    S_RUN:
                        if ((timer_end && !recal_off) || cal_request) begin
                            state     <= S_CAL;
                            timer     <= '0;
                            cal_start <= 1'b1;
                        end

                    default: state <= S_BIAS;
                endcase
        end

endmodule
