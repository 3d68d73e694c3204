`timescale 1ns/1ps

// moncal as the logic top runs it, for ngspice's d_cosim (ivlng). The code pins leave in the
// order of the monitor's ports, cal first, then sel1 sel0 trim3 to trim0 of every cell and
// off2 to off0 of every comparator. ivlng passes a port as one 32-bit word, so the 319 pins
// are cut into ports of at most 32 bits.
module moncal_cosim #(
    parameter int RESET_CYCLES = 4,
    parameter int LIMIT = 2000
) (
    input  logic        clk,
    input  logic [15:0] q,
    output logic [31:0] pins_0,
    output logic [31:0] pins_1,
    output logic [31:0] pins_2,
    output logic [31:0] pins_3,
    output logic [31:0] pins_4,
    output logic [31:0] pins_5,
    output logic [31:0] pins_6,
    output logic [31:0] pins_7,
    output logic [31:0] pins_8,
    output logic [30:0] pins_9,
    output logic        finished
);

    localparam int CELLS = 45;
    localparam int COMPARATORS = 16;
    localparam int PINS = 1 + 6 * CELLS + 3 * COMPARATORS;

    logic rst_n = 1'b0, start = 1'b0;
    logic [15:0] captured;
    logic cal, busy, done, fail;
    logic [5:0] fail_elem;
    logic [89:0] sel;
    logic [179:0] trim;
    logic [47:0] off;
    logic [PINS-1:0] pins;

    int edges = 0;
    int cycle = 0;
    int limit = LIMIT;
    int log_file;

    moncal calibration (.clk(clk), .rst_n(rst_n), .start(start), .q(captured), .cal(cal), .busy(busy),
                        .done(done), .fail(fail), .fail_elem(fail_elem), .sel(sel), .trim(trim), .off(off));

    // pins in the monitor's port order
    always_comb begin
        pins[PINS-1] = cal;
        for (int i = 0; i < CELLS; i++)
            pins[PINS-2-6*i -: 6] = {sel[2*i +: 2], trim[4*i +: 4]};
        for (int k = 0; k < COMPARATORS; k++)
            pins[3*COMPARATORS-1-3*k -: 3] = off[3*k +: 3];
    end

    assign {pins_0, pins_1, pins_2, pins_3, pins_4, pins_5, pins_6, pins_7, pins_8, pins_9} = pins;

    // reset, then one start request
    always_ff @(posedge clk) begin
        edges <= edges + 1;
        rst_n <= edges >= RESET_CYCLES - 1;
        start <= edges == RESET_CYCLES;
    end

    // the logic top's falling-edge capture
    always_ff @(negedge clk)
        if (!rst_n) captured <= '0;
        else        captured <= q;

    function automatic string cell_name(input int i);
        if (i < 5)
            return $sformatf("o%0d", i + 1);
        if (i < 13)
            return $sformatf("c%0d", i - 4);
        return $sformatf("f%0d_%0d", (i - 13) / 4 + 1, (i - 13) % 4 + 1);
    endfunction

    initial begin
        finished = 1'b0;
        if ($value$plusargs("limit%d", limit))
            ;
        log_file = $fopen("moncal_cosim.log", "w");
        if (log_file == 0)
            $fatal(1, "moncal_cosim: cannot open moncal_cosim.log");
        $fdisplay(log_file, "# cycle counts from the start request");
        $fdisplay(log_file, "# q (q16 first) is the word captured on that cycle's falling edge");
        $fdisplay(log_file, "limit %0d", limit);
    end

    // cycles since the start request, and the end of the run
    always @(posedge clk)
        if (start)
            cycle <= 1;
        else if (cycle > 0 && !finished) begin
            cycle <= cycle + 1;
            if (done || fail || cycle >= limit) begin
                if (fail)
                    $fdisplay(log_file, "end cycle %0d result fail fail_elem %0d", cycle, fail_elem);
                else if (done)
                    $fdisplay(log_file, "end cycle %0d result done", cycle);
                else
                    $fdisplay(log_file, "end cycle %0d result limit", cycle);
                $fdisplay(log_file, "sel %b", sel);
                $fdisplay(log_file, "trim %b", trim);
                $fdisplay(log_file, "off %b", off);
                $fflush(log_file);
                finished <= 1'b1;
            end
        end

    // Changes are logged on the falling edge, where the codes that the rising edge set have
    // settled and q is being captured, and flushed at once so that a run stopped early still
    // shows how far it came.
    logic [89:0] last_sel = '0;
    logic [179:0] last_trim = '0;
    logic [47:0] last_off = '0;
    logic [3:0] last_flags = '0;

    always @(negedge clk)
        if (rst_n && !finished) begin
            if ({cal, busy, done, fail} != last_flags)
                $fdisplay(log_file, "cycle %0d cal %b busy %b done %b fail %b", cycle, cal, busy, done, fail);
            for (int i = 0; i < CELLS; i++)
                if (sel[2*i +: 2] != last_sel[2*i +: 2] || trim[4*i +: 4] != last_trim[4*i +: 4])
                    $fdisplay(log_file, "cycle %0d %s sel %b trim %0d", cycle, cell_name(i), sel[2*i +: 2],
                              trim[4*i +: 4]);
            for (int k = 0; k < COMPARATORS; k++)
                if (off[3*k +: 3] != last_off[3*k +: 3])
                    $fdisplay(log_file, "cycle %0d k%0d off %0d", cycle, k + 1, off[3*k +: 3]);
            $fdisplay(log_file, "cycle %0d q %b", cycle, q);
            $fflush(log_file);
            last_flags <= {cal, busy, done, fail};
            last_sel <= sel;
            last_trim <= trim;
            last_off <= off;
        end

endmodule
