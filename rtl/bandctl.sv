`timescale 1ns/1ps

module bandctl #(
    parameter int WIDTH = 12,
    parameter int SETTLE = 64,
    parameter int TRIAL = 1024,
    parameter int HOLDOFF = 300,
    parameter int REVERSAL = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             search,
    input  logic             track,
    input  logic [WIDTH-1:0] fb_count,
    input  logic             above,
    input  logic             below,
    output logic [4:0]       code,
    output logic             found,
    output logic [4:0]       result,
    output logic [WIDTH-1:0] result_count,
    output logic             stepped,
    output logic             refused
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        DECIDE,
        TRACKING
    } state_t;

    typedef enum logic [1:0] {
        BINARY,
        LOWER,
        UPPER
    } trial_t;

    localparam int TIMER_BITS = $clog2(TRIAL);
    localparam int SINCE_BITS = $clog2(REVERSAL + 2);

    state_t                state;
    trial_t                trial;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            bit_index;
    logic [WIDTH-1:0]      first;
    logic [WIDTH-1:0]      counted;
    logic [WIDTH-1:0]      lower_count;
    logic [4:0]            lower_code;
    logic                  last_down;
    logic                  has_stepped;
    logic [SINCE_BITS-1:0] since;
    logic [SINCE_BITS-1:0] since_next;
    logic [WIDTH-1:0]      lower_error;
    logic [WIDTH-1:0]      upper_error;
    logic                  want_down;
    logic                  want_up;
    logic                  reversal;

    localparam logic [WIDTH-1:0] TARGET = WIDTH'(TRIAL);

    assign counted = fb_count - first;

    // distance to the target count, both counts lie within a few hundred of it
    assign lower_error = lower_count >= TARGET ? lower_count - TARGET : TARGET - lower_count;
    assign upper_error = counted >= TARGET ? counted - TARGET : TARGET - counted;

    // above: vctrl past the top of the window, so less capacitance (a lower code)
    assign want_down  = above && !below;
    assign want_up    = below && !above;
    assign since_next = since == SINCE_BITS'(REVERSAL + 1) ? since : since + 1'b1;
    assign reversal   = has_stepped && (want_down != last_down) && since_next <= SINCE_BITS'(REVERSAL);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            trial        <= BINARY;
            timer        <= '0;
            bit_index    <= 3'd4;
            first        <= '0;
            lower_count  <= '0;
            lower_code   <= 5'd0;
            code         <= 5'd16;
            found        <= 1'b0;
            result       <= 5'd16;
            result_count <= '0;
            last_down    <= 1'b0;
            has_stepped  <= 1'b0;
            since        <= '0;
            stepped      <= 1'b0;
            refused      <= 1'b0;
        end else begin
            stepped <= 1'b0;
            refused <= 1'b0;

            if (search) begin
                state     <= SETTLING;
                trial     <= BINARY;
                timer     <= '0;
                bit_index <= 3'd4;
                code        <= 5'd16;
                found       <= 1'b0;
                has_stepped <= 1'b0;
            end else begin
                case (state)
                    SETTLING: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(SETTLE - 1)) begin
                            timer <= '0;
                            first <= fb_count;
                            state <= COUNTING;
                        end
                    end

                    // first holds the count of the edge before the snapshot, so the window
                    // closes one edge early and DECIDE sees exactly TRIAL cycles
                    COUNTING: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(TRIAL - 2)) begin
                            timer <= '0;
                            state <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        state <= SETTLING;
                        case (trial)
                            BINARY: begin
                                if (counted < TARGET)
                                    code[bit_index] <= 1'b0;
                                if (bit_index == 3'd0) begin
                                    trial <= LOWER;
                                end else begin
                                    code[bit_index - 1'b1] <= 1'b1;
                                    bit_index <= bit_index - 1'b1;
                                end
                            end

                            LOWER: begin
                                lower_count <= counted;
                                lower_code  <= code;
                                if (code == 5'd31) begin
                                    result       <= code;
                                    result_count <= counted;
                                    found        <= 1'b1;
                                    state        <= IDLE;
                                end else begin
                                    code  <= code + 1'b1;
                                    trial <= UPPER;
                                end
                            end

                            default: begin
                                if (upper_error < lower_error) begin
                                    result       <= code;
                                    result_count <= counted;
                                end else begin
                                    code         <= lower_code;
                                    result       <= lower_code;
                                    result_count <= lower_count;
                                end
                                found <= 1'b1;
                                state <= IDLE;
                            end
                        endcase
                    end

                    IDLE: begin
                        timer <= '0;
                        if (track && found) begin
                            since <= SINCE_BITS'(REVERSAL + 1);
                            state <= TRACKING;
                        end
                    end

                    TRACKING: begin
                        timer <= timer + 1'b1;
                        if (!track) begin
                            state <= IDLE;
                        end else if (timer == TIMER_BITS'(HOLDOFF - 1)) begin
                            timer <= '0;
                            since <= since_next;
                            if (want_down || want_up) begin
                                if (reversal) begin
                                    refused <= 1'b1;
                                end else if (want_down ? code != 5'd0 : code != 5'd31) begin
                                    code        <= want_down ? code - 1'b1 : code + 1'b1;
                                    last_down   <= want_down;
                                    has_stepped <= 1'b1;
                                    since       <= '0;
                                    stepped     <= 1'b1;
                                end
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
