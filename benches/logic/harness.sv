`timescale 1ps/1fs

module harness #(
    parameter int RECAL = 65536
);

    // reference source, times in ps
    real  ref_period  = 10000.0;
    real  pull_rate   = 0.0;
    real  ref_jitter  = 0.0;
    int   jitter_seed = 7;
    int   drop_edges  = 0;
    real  temp_c      = 27.0;
    real  temp_rate   = 0.0;
    real  temp_target = 27.0;
    logic ref_in      = 1'b0;

    // The monitor's model costs about as much as the loop's, so cases about the loop alone
    // keep it idle. Calibration then fails, which only those cases' readings would show.
    bit         monitor_idle = 1'b0;

    // model inputs driven by the bench while the logic is held in reset
    logic       drive      = 1'b0;
    logic [4:0] drive_band = 5'd16;
    logic       drive_loop = 1'b0;

    logic        rst_n     = 1'b0;
    logic        bus_sel   = 1'b0;
    logic        bus_write = 1'b0;
    logic [7:0]  bus_addr  = 8'h00;
    logic [15:0] bus_wdata = 16'h0000;

    wire         clk_ref;
    wire         clk_fb;
    wire         above;
    wire         below;
    wire [15:0]  mon_q;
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
    real         vctrl;

    wire         model_bias_en = drive ? 1'b1 : bias_en;
    wire         model_pfd_rst = drive ? !drive_loop : pfd_rst;
    wire         model_pre_en  = drive ? !drive_loop : pre_en;
    wire         model_pre_enb = drive ? drive_loop : pre_enb;
    wire [4:0]   model_band    = drive ? drive_band : band;

    diavern_logic #(.RECAL(RECAL)) dut (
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

    diavern_model model (
        .ref_in   (ref_in),
        .ref_pfd  (clk_ref),
        .fb_pfd   (clk_fb),
        .band     (model_band),
        .bias_en  (model_bias_en),
        .pfd_rst  (model_pfd_rst),
        .pre_en   (model_pre_en),
        .pre_enb  (model_pre_enb),
        .above    (above),
        .below    (below),
        .mon_en   (mon_en && !monitor_idle),
        .mon_cal  (mon_cal),
        .mon_sel  (mon_sel),
        .mon_trim (mon_trim),
        .mon_off  (mon_off),
        .mon_q    (mon_q),
        .temp_c   (temp_c),
        .vctrl    (vctrl)
    );

    // reference edges with optional jitter and dropped pulses; the pull and the temperature move with them
    initial begin : reference
        real next_edge;
        real edge_time;
        int  seed;
        int  tick;
        seed = jitter_seed;
        tick = 0;
        next_edge = 1000.0;
        forever begin
            edge_time = next_edge;
            if (ref_jitter > 0.0)
                edge_time += ref_jitter * $dist_uniform(seed, -1000, 1000) / 1000.0;
            if (edge_time > $realtime)
                #(edge_time - $realtime);
            if (drop_edges > 0)
                drop_edges--;
            else
                ref_in = 1'b1;
            #(ref_period / 2.0) ref_in = 1'b0;
            next_edge += ref_period;
            if (pull_rate != 0.0)
                model.oscillator.pull_hz += pull_rate;
            // The models rebuild their tables at each change of temperature, so it moves
            // once every 64 cycles.
            tick++;
            if (temp_rate != 0.0 && tick % 64 == 0) begin
                temp_c += 64.0 * temp_rate;
                if ((temp_rate > 0.0) == (temp_c >= temp_target)) begin
                    temp_c = temp_target;
                    temp_rate = 0.0;
                end
            end
        end
    end

    // checks
    int failures   = 0;
    int max_cycles = 2000000;
    int cycle      = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1e6, what);
        end
    endtask

    task automatic note(input string what);
        $display("note at %0.3f us: %s", $realtime / 1e6, what);
    endtask

    task automatic finish(input string name);
        $display("case %s failures %0d", name, failures);
        $finish;
    endtask

    always @(posedge clk_ref) begin
        cycle++;
        if (cycle > max_cycles) begin
            $display("time-out after %0d reference cycles", cycle);
            $finish;
        end
    end

    // pfd_rst and pre_en are one decision and must never part
    always @(negedge clk_ref)
        if (rst_n === 1'b1) begin
            check(pfd_rst === pre_en, "pfd_rst and pre_en differ");
            check(pre_enb === !pre_en, "pre_enb is not the complement of pre_en");
        end

    // Count difference as an ideal sampler sees it on the falling reference edge, where the
    // logic takes its count, and the edge-to-edge phase. The logic's figures are checked
    // against these.
    int  ref_edges  = 0;
    int  fb_edges   = 0;
    int  true_diff  = 0;
    int  true_base  = 0;
    real t_ref_edge = 0.0;
    real t_fb_edge  = -1.0e9;
    real phase_ps   = 0.0;
    bit  phase_held = 1'b0;
    real first_slip = -1.0;
    real phase_lost = -1.0;
    int  crossings  = 0;
    real phase_max  = 0.0;

    always @(posedge clk_ref) begin
        ref_edges++;
        t_ref_edge = $realtime;
    end

    always @(negedge clk_ref) begin
        true_diff = ref_edges - fb_edges;
        if (t_fb_edge >= t_ref_edge - ref_period / 2.0) begin
            if ((t_fb_edge - t_ref_edge > 0.0) != (phase_ps > 0.0))
                crossings++;
            phase_ps = t_fb_edge - t_ref_edge;
            phase_held = 1'b1;
        end else begin
            phase_held = 1'b0;
        end
        if (phase_held && (phase_ps > phase_max || -phase_ps > phase_max))
            phase_max = phase_ps > 0.0 ? phase_ps : -phase_ps;
        if (phase_lost < 0.0 && (!phase_held || phase_ps > 1000.0 || phase_ps < -1000.0))
            phase_lost = $realtime;
        if (first_slip < 0.0 && true_diff != true_base)
            first_slip = $realtime;
    end

    always @(posedge clk_fb) begin
        fb_edges++;
        t_fb_edge = $realtime;
    end

    // new baseline for the ideal sampler, taken in lock
    task automatic mark();
        @(posedge clk_ref);
        #(ref_period * 0.75);
        true_base  = true_diff;
        first_slip = -1.0;
        phase_lost = -1.0;
        crossings  = 0;
        phase_max  = 0.0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // register bus
    task automatic write(input logic [7:0] addr, input logic [15:0] data);
        @(posedge clk_ref);
        #1000;
        bus_sel   = 1'b1;
        bus_write = 1'b1;
        bus_addr  = addr;
        bus_wdata = data;
        @(posedge clk_ref);
        #1000;
        bus_sel   = 1'b0;
        bus_write = 1'b0;
    endtask

    task automatic read(input logic [7:0] addr, output logic [15:0] data);
        @(posedge clk_ref);
        #1000;
        bus_sel   = 1'b1;
        bus_write = 1'b0;
        bus_addr  = addr;
        @(posedge clk_ref);
        #1000;
        bus_sel = 1'b0;
        data    = bus_rdata;
    endtask

    // feedback rate against the reference, in counts of a 1024-cycle trial
    task automatic trial_count(input int edges, output real counts);
        real first;
        @(posedge clk_fb);
        first = $realtime;
        repeat (edges) @(posedge clk_fb);
        counts = 1024.0 * ref_period / (($realtime - first) / edges);
    endtask

    real code_counts [32];

    task automatic code_count(input int code, output real counts);
        drive_band = 5'(code);
        #2000000;
        trial_count(32, counts);
        code_counts[code] = counts;
    endtask

    // Code whose trial count lies nearest 1024, measured on the model at vpre with the PFD held
    // in reset, as the search sees it but from edge times rather than counts. The bank is
    // monotonic, so the highest code at or above 1024 and the next one are compared. Runs with
    // the logic held in reset.
    task automatic nearest_code(output int code, output real error);
        real counts;
        real next;
        int  low;
        int  high;
        int  middle;
        foreach (code_counts[c])
            code_counts[c] = -1.0;
        drive      = 1'b1;
        drive_loop = 1'b0;
        low  = 0;
        high = 31;
        code_count(0, counts);
        if (counts < 1024.0) begin
            high = 0;
        end else begin
            while (low < high) begin
                middle = (low + high + 1) / 2;
                code_count(middle, counts);
                if (counts >= 1024.0) low = middle;
                else high = middle - 1;
            end
        end
        code = low;
        if (code_counts[code] < 0.0)
            code_count(code, counts);
        error = code_counts[code] > 1024.0 ? code_counts[code] - 1024.0 : 1024.0 - code_counts[code];
        if (code < 31) begin
            if (code_counts[code + 1] < 0.0)
                code_count(code + 1, next);
            next = code_counts[code + 1];
            if ((next > 1024.0 ? next - 1024.0 : 1024.0 - next) < error) begin
                code  = code + 1;
                error = next > 1024.0 ? next - 1024.0 : 1024.0 - next;
            end
        end
        drive = 1'b0;
    endtask

    // Cold start. With a start code the model first runs its loop on that code until vctrl
    // has gone to a rail, so that the search begins from the model's state there.
    task automatic cold_start(input int start_code);
        rst_n = 1'b0;
        if (start_code >= 0) begin
            drive      = 1'b1;
            drive_band = 5'(start_code);
            drive_loop = 1'b1;
            #5000000;
            note($sformatf("vctrl %0.3f V on code %0d before the logic takes over", vctrl, start_code));
            drive_loop = 1'b0;
            drive      = 1'b0;
        end
        cycles(4);
        #2000;
        rst_n = 1'b1;
    endtask

    task automatic wait_lock(input int limit, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < limit && !ok; i++) begin
            @(posedge clk_ref);
            ok = locked === 1'b1;
        end
    endtask

    // cold start at a die temperature, without the search's checks, up to lock
    task automatic lock_up(input real temperature);
        bit ok;
        temp_c      = temperature;
        temp_target = temperature;
        cold_start(-1);
        wait (pfd_rst === 1'b0);
        wait_lock(8000, ok);
        check(ok, "no lock within 8000 cycles of release");
    endtask

    localparam int ABOVE = 0;
    localparam int BELOW = 1;
    localparam int STEP  = 2;
    localparam int LOSS  = 3;
    localparam int DRIFT = 4;

    // Oscillator pulled by rate Hz a reference cycle until the event (ABOVE, BELOW, STEP, LOSS,
    // or DRIFT for a phase error past 200 ps), for at most limit cycles. The pull then holds
    // where it is.
    task automatic pull_until(input real rate, input int limit, input int event_kind, output bit ok);
        logic [4:0] start_band;
        start_band = band;
        pull_rate  = rate;
        ok = 1'b0;
        for (int i = 0; i < limit && !ok; i++) begin
            @(posedge clk_ref);
            case (event_kind)
                ABOVE:   ok = above === 1'b1;
                BELOW:   ok = below === 1'b1;
                STEP:    ok = band !== start_band;
                DRIFT:   ok = phase_ps > 200.0 || phase_ps < -200.0;
                default: ok = lol === 1'b1;
            endcase
        end
        pull_rate = 0.0;
    endtask

    // Search from a cold start and hand-over to the loop: durations of the start-up steps,
    // vctrl held through the trials, the code nearest 1024 counts, and lock inside the window.
    task automatic search_case(input int start_code);
        int          expected;
        real         error;
        real         t_reset;
        real         t_bias;
        real         t_search;
        real         t_release;
        real         v_start;
        real         v_trial;
        bit          ok;
        logic [15:0] value;

        nearest_code(expected, error);
        note($sformatf("code nearest 1024 counts on the model: %0d (%0.2f counts from it)", expected, error));
        cold_start(start_code);
        t_reset = $realtime;

        wait (bias_en === 1'b1);
        t_bias = $realtime;
        check(pfd_rst === 1'b1 && pre_en === 1'b1, "PFD not in reset or preset off as bias starts");
        wait (dut.sequencer.state == 3'd2);
        t_search = $realtime;
        check(pfd_rst === 1'b1 && pre_en === 1'b1, "PFD not in reset or preset off at the search");
        check(t_search - t_bias >= (1024 + 512 - 2) * ref_period, "search started before bias and preset settled");
        v_start = vctrl;
        cycles(64 + 1024);
        v_trial = vctrl;
        check(v_trial - v_start < 0.005 && v_start - v_trial < 0.005, "vctrl moved by over 5 mV during the first trial");

        wait (pfd_rst === 1'b0);
        t_release = $realtime;
        check(pre_en === 1'b0, "preset still on at release");
        note($sformatf("search of %0.1f us chose code %0d", (t_release - t_search) / 1e6, band));
        check((t_release - t_search) / ref_period > 7 * 1088 - 4 && (t_release - t_search) / ref_period < 7 * 1088 + 8,
              "search did not take seven trials of 1088 cycles");
        check(code_counts[band] >= 0.0 && code_counts[band] - 1024.0 < error + 1.0 && 1024.0 - code_counts[band] < error + 1.0,
              $sformatf("chose code %0d, %0.2f counts from 1024, where code %0d is %0.2f from it",
                        band, code_counts[band] - 1024.0, expected, error));
        read(8'h06, value);
        check(value - code_counts[band] < 2.0 && code_counts[band] - value < 2.0,
              $sformatf("search count register %0d against %0.2f on the model", value, code_counts[band]));

        wait_lock(8000, ok);
        check(ok, "no lock within 8000 cycles of release");
        note($sformatf("lock %0.2f us after release, vctrl %0.3f V", ($realtime - t_release) / 1e6, vctrl));
        check(!above && !below, "vctrl outside the window at lock");
        check(lol === 1'b0, "loss of lock flagged during the start");
    endtask

    // Rate at the top of the control range without the pull, measured with the oscillator
    // pulled far out of reach and the band frozen.
    task automatic top_rate(output real top);
        localparam real FAR = -100.0e6;
        bit  ok;
        real first;
        real v_pinned;

        model.oscillator.pull_hz = FAR;
        cycles(300);
        v_pinned = vctrl;
        @(posedge clk_fb);
        first = $realtime;
        repeat (256) @(posedge clk_fb);
        top = 32.0 * 256.0 / (($realtime - first) * 1e-12) - FAR;
        note($sformatf("vctrl from %0.3f to %0.3f V while pulled 100 MHz out of reach, %0.2f MHz there without the pull",
                       v_pinned, vctrl, top / 1e6));

        model.oscillator.pull_hz = 0.0;
        cycles(300);
        write(8'h03, 16'h0002);
        wait_lock(4000, ok);
        check(ok, "no lock again without the pull");
        check(lol === 1'b0, "loss of lock not cleared");
    endtask

    // Loop pinned at the top of its control range, short of the reference by offset (Hz at the
    // oscillator). Loss must be flagged within 100 us of the offset.
    task automatic offset_run(input real top, input real offset);
        real         first;
        real         t_offset;
        real         shortfall;
        logic [15:0] value;

        mark();
        model.oscillator.pull_hz = 32.0e12 / ref_period - offset - top;
        t_offset = $realtime;
        for (int i = 0; i < 10000 && lol !== 1'b1; i++)
            cycles(1);
        check(lol === 1'b1, $sformatf("no loss of lock within 100 us of a %0.1f MHz offset", offset / 1e6));
        note($sformatf("offset of %0.1f MHz flagged %0.2f us after it, first slip at %0.2f us",
                       offset / 1e6, ($realtime - t_offset) / 1e6, (first_slip - t_offset) / 1e6));
        check(first_slip > 0.0, "the ideal sampler saw no slip");

        // the shortfall is the one intended
        @(posedge clk_fb);
        first = $realtime;
        repeat (256) @(posedge clk_fb);
        shortfall = 32.0e12 / ref_period - 32.0 * 256.0 / (($realtime - first) * 1e-12);
        note($sformatf("oscillator %0.2f MHz short of the reference", shortfall / 1e6));
        check(shortfall > 0.9 * offset && shortfall < 1.1 * offset, "shortfall differs from the offset by over 10%");
        read(8'h03, value);
        check(value[1], "status does not show loss of lock");
    endtask

endmodule
