`timescale 1ns/1ps

module diavern_logic #(
    parameter int RECAL = 65536
) (
    input  logic         clk_ref,
    input  logic         clk_fb,
    input  logic         rst_n,
    input  logic         above,
    input  logic         below,
    input  logic [15:0]  mon_q,
    input  logic         bus_sel,
    input  logic         bus_write,
    input  logic [7:0]   bus_addr,
    input  logic [15:0]  bus_wdata,
    output logic [15:0]  bus_rdata,
    output logic         bias_en,
    output logic         pfd_rst,
    output logic         pre_en,
    output logic         pre_enb,
    output logic [4:0]   band,
    output logic         mon_en,
    output logic         mon_cal,
    output logic [89:0]  mon_sel,
    output logic [179:0] mon_trim,
    output logic [47:0]  mon_off,
    output logic         locked,
    output logic         lol
);

    logic [1:0]  reset_sync;
    logic        reset_n;

    logic [11:0] ref_count;
    logic [11:0] fb_count;

    logic [1:0]  above_sync;
    logic [1:0]  below_sync;
    logic [15:0] mon_captured;

    logic        search;
    logic        found;
    logic [4:0]  code;
    logic [4:0]  result;
    logic [11:0] result_count;
    logic        stepped;
    logic        refused;
    logic        lock_enable;
    logic        track;
    logic        timed_out;
    logic [2:0]  state;

    logic        cal_start;
    logic        cal_busy;
    logic        cal_done;
    logic        cal_fail;
    logic [5:0]  fail_elem;

    logic        band_hold;
    logic [4:0]  band_set;
    logic        track_off;
    logic        recal_off;
    logic        restart;
    logic        cal_request;
    logic        readings_clear;
    logic        lol_clear;

    logic [4:0]  ones;
    logic [5:0]  reading;
    logic        measuring;
    logic [2:0]  settled;
    logic        valid;
    logic [5:0]  reading_last;
    logic [5:0]  reading_min;
    logic [5:0]  reading_max;
    logic [15:0] saturations;

    // reset: asserted at once, released on the reference clock
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // counts of both clocks
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) ref_count <= '0;
        else          ref_count <= ref_count + 1'b1;

    fbcount #(.WIDTH(12)) feedback (
        .clk_fb  (clk_fb),
        .clk_ref (clk_ref),
        .rst_n   (reset_n),
        .count   (fb_count)
    );

    // window comparators
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            above_sync <= 2'b00;
            below_sync <= 2'b00;
        end else begin
            above_sync <= {above_sync[0], above};
            below_sync <= {below_sync[0], below};
        end

    // The comparators evaluate on the rising edge and hold until the next one, so their bits
    // are taken on the falling edge, clear of the evaluation.
    always_ff @(negedge clk_ref or negedge reset_n)
        if (!reset_n) mon_captured <= '0;
        else          mon_captured <= mon_q;

    startup #(.RECAL(RECAL)) sequencer (
        .clk         (clk_ref),
        .rst_n       (reset_n),
        .restart     (restart),
        .found       (found),
        .locked      (locked),
        .cal_busy    (cal_busy),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .recal_off   (recal_off),
        .cal_request (cal_request),
        .bias_en     (bias_en),
        .pfd_rst     (pfd_rst),
        .pre_en      (pre_en),
        .search      (search),
        .lock_enable (lock_enable),
        .track       (track),
        .mon_en      (mon_en),
        .cal_start   (cal_start),
        .timed_out   (timed_out),
        .state       (state)
    );

    assign pre_enb = !pre_en;

    bandctl #(.WIDTH(12)) band_control (
        .clk          (clk_ref),
        .rst_n        (reset_n),
        .search       (search),
        .track        (track && !track_off && !band_hold),
        .fb_count     (fb_count),
        .above        (above_sync[1]),
        .below        (below_sync[1]),
        .code         (code),
        .found        (found),
        .result       (result),
        .result_count (result_count),
        .stepped      (stepped),
        .refused      (refused)
    );

    assign band = band_hold ? band_set : code;

    lockdet #(.WIDTH(12)) lock_detect (
        .clk        (clk_ref),
        .rst_n      (reset_n),
        .enable     (lock_enable),
        .ref_count  (ref_count),
        .fb_count   (fb_count),
        .lol_clear  (lol_clear),
        .locked     (locked),
        .lol        (lol)
    );

    moncal calibration (
        .clk       (clk_ref),
        .rst_n     (reset_n),
        .start     (cal_start),
        .q         (mon_captured),
        .cal       (mon_cal),
        .busy      (cal_busy),
        .done      (cal_done),
        .fail      (cal_fail),
        .fail_elem (fail_elem),
        .sel       (mon_sel),
        .trim      (mon_trim),
        .off       (mon_off)
    );

    // reading, 2 x ones - 16
    always_comb begin
        ones = '0;
        for (int k = 0; k < 16; k++)
            ones = ones + 5'(mon_captured[k]);
    end

    assign reading = {ones, 1'b0} - 6'd16;

    // Codes change as calibration ends, so a reading counts from the third edge after it,
    // once an evaluation with the run codes has been captured.
    assign measuring = mon_en && cal_done && !cal_busy && !mon_cal;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) settled <= '0;
        else          settled <= {settled[1:0], measuring};

    assign valid = measuring && &settled;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            reading_last <= '0;
            reading_min  <= 6'sd16;
            reading_max  <= -6'sd16;
            saturations  <= '0;
        end else if (readings_clear) begin
            reading_min <= 6'sd16;
            reading_max <= -6'sd16;
            saturations <= '0;
        end else if (valid) begin
            reading_last <= reading;
            if ($signed(reading) < $signed(reading_min))
                reading_min <= reading;
            if ($signed(reading) > $signed(reading_max))
                reading_max <= reading;
            if ((ones == 5'd0 || ones == 5'd16) && saturations != 16'hffff)
                saturations <= saturations + 1'b1;
        end

    regs registers (
        .clk            (clk_ref),
        .rst_n          (reset_n),
        .bus_sel        (bus_sel),
        .bus_write      (bus_write),
        .bus_addr       (bus_addr),
        .bus_wdata      (bus_wdata),
        .bus_rdata      (bus_rdata),
        .band_hold      (band_hold),
        .band_set       (band_set),
        .track_off      (track_off),
        .recal_off      (recal_off),
        .restart        (restart),
        .cal_request    (cal_request),
        .readings_clear (readings_clear),
        .lol_clear      (lol_clear),
        .locked         (locked),
        .lol            (lol),
        .found          (found),
        .refused        (refused),
        .stepped        (stepped),
        .timed_out      (timed_out),
        .cal_busy       (cal_busy),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .fail_elem      (fail_elem),
        .state          (state),
        .band           (band),
        .result         (result),
        .result_count   (result_count),
        .valid          (valid),
        .reading_last   (reading_last),
        .reading_min    (reading_min),
        .reading_max    (reading_max),
        .saturations    (saturations),
        .sel            (mon_sel),
        .trim           (mon_trim),
        .off            (mon_off)
    );

endmodule
