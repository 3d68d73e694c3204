`timescale 1ps/1fs

module monitor_model (
    input  logic         ref_edge,
    input  logic         fb_edge,
    input  logic         en,
    input  logic         cal,
    input  logic [89:0]  sel,
    input  logic [179:0] trim,
    input  logic [47:0]  off,
    output logic [15:0]  q
);

    localparam int CELLS = 45;
    localparam int COMPARATORS = 16;

    // A second edge later than this after the first is taken as missing. It is far beyond
    // the skews that the line resolves, so a missing edge reads the same as a late one.
    localparam real WINDOW = 500.0;

    // delays in ps
    real ref_delay [0:CELLS-1];
    real sig_delay [0:CELLS-1];
    real ref_load [0:CELLS-1];
    real sig_load [0:CELLS-1];
    real ref_after [0:CELLS-1];
    real sig_after [0:CELLS-1];
    real trim_step [0:CELLS-1][0:3];
    real threshold [0:COMPARATORS-1][0:7];
    real decision [0:COMPARATORS-1];
    real inbuf_ref, inbuf_sig, inbuf_cal_ref, inbuf_cal_sig;
    bit loaded = 1'b0;

    string names[$];
    real values[$];

    // fields of the line being read, kept here because Icarus 13 crashes on the size of a
    // queue declared in an automatic task
    string fields[$];

    function automatic string cell_name(input int i);
        if (i < 5)
            return $sformatf("o%0d", i + 1);
        else if (i < 13)
            return $sformatf("c%0d", i - 4);
        else
            return $sformatf("f%0d_%0d", (i - 13) / 4 + 1, (i - 13) % 4 + 1);
    endfunction

    function automatic real lookup(input string path, input string name);
        foreach (names[n])
            if (names[n] == name)
                return values[n] * 1.0e12;
        $fatal(1, "monitor_model: %s has no value for %s", path, name);
        return 0.0;
    endfunction

    // Icarus reads "\r" as a plain r, so the control characters go by their codes
    function automatic bit is_space(input byte c);
        return c == " " || c == 8'h09 || c == 8'h0a || c == 8'h0d;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // decimal number with optional sign, fraction and exponent, and nothing else
    function automatic bit is_number(input string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    // One "name value" pair a line, values in seconds. The fields are split here rather than
    // by $sscanf, whose count for a short or garbled line differs between Icarus and Verilator.
    task automatic load(input string path);
        int file, line_number, start;
        string line, name;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "monitor_model: cannot open parameter file %s", path);
        names.delete();
        values.delete();
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            fields.delete();
            start = -1;
            for (int i = 0; i < line.len(); i++) begin
                if (is_space(line[i])) begin
                    if (start >= 0)
                        fields.push_back(line.substr(start, i - 1));
                    start = -1;
                end else if (start < 0) begin
                    start = i;
                end
            end
            if (start >= 0)
                fields.push_back(line.substr(start, line.len() - 1));
            if (fields.size() == 0)
                continue;
            name = fields[0];
            if (name[0] == "#")
                continue;
            if (fields.size() != 2 || !is_number(fields[1]))
                $fatal(1, "monitor_model: %s line %0d is not a name and a number", path, line_number);
            foreach (names[n])
                if (names[n] == name)
                    $fatal(1, "monitor_model: %s gives %s twice", path, name);
            names.push_back(name);
            values.push_back(fields[1].atoreal());
        end
        $fclose(file);

        for (int i = 0; i < CELLS; i++) begin
            ref_delay[i] = lookup(path, {cell_name(i), "_ref"});
            sig_delay[i] = lookup(path, {cell_name(i), "_sig"});
            ref_load[i] = lookup(path, {cell_name(i), "_ref_load"});
            sig_load[i] = lookup(path, {cell_name(i), "_sig_load"});
            ref_after[i] = lookup(path, {cell_name(i), "_ref_after"});
            sig_after[i] = lookup(path, {cell_name(i), "_sig_after"});
            for (int b = 0; b < 4; b++)
                trim_step[i][b] = lookup(path, $sformatf("%s_trim%0d", cell_name(i), b));
        end
        for (int k = 0; k < COMPARATORS; k++) begin
            for (int c = 0; c < 8; c++)
                threshold[k][c] = lookup(path, $sformatf("k%0d_code%0d", k + 1, c));
            decision[k] = lookup(path, $sformatf("k%0d_delay", k + 1));
        end
        inbuf_ref = lookup(path, "inbuf_ref");
        inbuf_sig = lookup(path, "inbuf_sig");
        inbuf_cal_ref = lookup(path, "inbuf_cal_ref");
        inbuf_cal_sig = lookup(path, "inbuf_cal_sig");
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("monitor_params=%s", path))
            $fatal(1, "monitor_model: no +monitor_params=FILE");
        load(path);
    end

    // Path delays for the present codes, prior being the cell ahead (-1 for the input stage).
    // A load was measured with the cell ahead loaded too, so it holds the after term that the
    // cell ahead's slower edge adds. Where the two differ, as behind the reversed offset, the
    // after term follows the cell ahead's load instead.
    function automatic real ref_path(input int i, input int prior);
        real delay;
        delay = ref_delay[i] + (sel[2*i+1] ? ref_load[i] - ref_after[i] : 0.0);
        if (prior >= 0 && sel[2*prior+1])
            delay += ref_after[i];
        return delay;
    endfunction

    function automatic real sig_path(input int i, input int prior);
        real delay;
        delay = sig_delay[i] + (sel[2*i] ? sig_load[i] - sig_after[i] : 0.0);
        if (prior >= 0 && sel[2*prior])
            delay += sig_after[i];
        for (int b = 0; b < 4; b++)
            if (trim[4*i+b])
                delay += trim_step[i][b];
        return delay;
    endfunction

    real ref_tap [0:COMPARATORS-1];
    real sig_tap [0:COMPARATORS-1];

    task automatic tap_delays();
        real ref_branch, sig_branch, ref_line, sig_line;
        int i;

        // fixed offset, o1 to o5
        ref_branch = 0.0;
        sig_branch = 0.0;
        for (int i = 0; i < 5; i++) begin
            ref_branch += ref_path(i, i - 1);
            sig_branch += sig_path(i, i - 1);
        end

        // fine line j branches after coarse cell j (o5 for the first line)
        for (int line = 0; line < 8; line++) begin
            if (line > 0) begin
                ref_branch += ref_path(4 + line, 3 + line);
                sig_branch += sig_path(4 + line, 3 + line);
            end
            ref_line = ref_branch;
            sig_line = sig_branch;
            for (int n = 0; n < 4; n++) begin
                i = 13 + 4 * line + n;
                ref_line += ref_path(i, n == 0 ? 4 + line : i - 1);
                sig_line += sig_path(i, n == 0 ? 4 + line : i - 1);
                if (n % 2 == 1) begin
                    ref_tap[2 * line + n / 2] = ref_line;
                    sig_tap[2 * line + n / 2] = sig_line;
                end
            end
        end
    endtask

    // input stage: gated by en, both paths from the reference edge in calibration
    logic ref_in, sig_in;
    assign ref_in = en & ref_edge;
    assign sig_in = en & (cal ? ref_edge : fb_edge);

    real ref_rise, sig_rise, first_time;
    bit ref_seen = 1'b0, sig_seen = 1'b0, armed = 1'b1, evaluating = 1'b0;
    event evaluate;

    // times in fs from here on, so that pending decisions compare exactly
    function automatic longint femtoseconds(input real picoseconds);
        return longint'(picoseconds * 1000.0);
    endfunction

    always @(posedge ref_in)
        if (armed && !ref_seen) begin
            ref_seen = 1'b1;
            ref_rise = $realtime;
            if (!evaluating) begin
                evaluating = 1'b1;
                first_time = $realtime;
                -> evaluate;
            end
        end

    always @(posedge sig_in)
        if (armed && !sig_seen) begin
            sig_seen = 1'b1;
            sig_rise = $realtime;
            if (!evaluating) begin
                evaluating = 1'b1;
                first_time = $realtime;
                -> evaluate;
            end
        end

    // The comparators precharge once both paths are low again. A pulse of no width is no
    // edge: Icarus shows one on sig_in where a decode of flip-flops drives cal, Verilator never.
    always @(negedge ref_in or negedge sig_in) begin
        if (!ref_in && ref_seen && ref_rise == $realtime)
            ref_seen = 1'b0;
        if (!sig_in && sig_seen && sig_rise == $realtime)
            sig_seen = 1'b0;
        if (!ref_in && !sig_in && !evaluating)
            armed = 1'b1;
    end

    // Decisions not yet at the outputs, from first to last, those due at the same time in the
    // order they were taken. Each keeps the time of the first code change after it was taken
    // (-1 for none).
    localparam int PENDING = 8 * COMPARATORS;
    longint due [0:PENDING-1];
    longint spoiled [0:PENDING-1];
    int due_comparator [0:PENDING-1];
    logic due_value [0:PENDING-1];
    int head = 0, tail = 0;
    int scheduled = 0;

    task automatic take(input longint time_due, input int k, input logic value);
        int n;
        if (head > 0) begin
            for (n = head; n < tail; n++) begin
                due[n - head] = due[n];
                spoiled[n - head] = spoiled[n];
                due_comparator[n - head] = due_comparator[n];
                due_value[n - head] = due_value[n];
            end
            tail -= head;
            head = 0;
        end
        if (tail == PENDING)
            $fatal(1, "monitor_model: more than %0d decisions pending", PENDING);
        for (n = tail; n > 0 && due[n - 1] > time_due; n--) begin
            due[n] = due[n - 1];
            spoiled[n] = spoiled[n - 1];
            due_comparator[n] = due_comparator[n - 1];
            due_value[n] = due_value[n - 1];
        end
        due[n] = time_due;
        spoiled[n] = -1;
        due_comparator[n] = k;
        due_value[n] = value;
        tail++;
    endtask

    // Net changes of the codes, cal and en, one at most in each time step, so that a pulse of
    // no width from a decode in the logic counts in neither simulator.
    logic [319:0] codes_before, codes_now;
    real step_time = -1.0;
    longint last_change = -1, change_before = -1;

    always @(sel or trim or off or cal or en) begin
        longint now;
        now = femtoseconds($realtime);
        if ($realtime != step_time) begin
            step_time = $realtime;
            codes_before = codes_now;
            change_before = last_change;
        end
        codes_now = {sel, trim, off, cal, en};
        if (codes_now !== codes_before) begin
            last_change = now;
            for (int n = head; n < tail; n++)
                if (spoiled[n] < 0)
                    spoiled[n] = now;
        end else begin
            last_change = change_before;
            for (int n = head; n < tail; n++)
                if (spoiled[n] == now)
                    spoiled[n] = -1;
        end
    end

    // A code, cal or en that moves between the first input edge and a comparator's decision
    // leaves that decision unknown, so the bit reads x. A move before the evaluation below
    // spoils every bit; a later one spoils the bits still pending.
    always @(evaluate) begin
        real ref_time, sig_time, skew, later, delay;
        logic bit_value;
        bit unknown;
        longint now;

        #(WINDOW);
        if (!loaded)
            $fatal(1, "monitor_model: an edge arrived before the parameters were loaded");
        now = femtoseconds($realtime);
        unknown = last_change >= femtoseconds(first_time) || $isunknown({sel, trim, off, cal, en});
        if (!unknown)
            tap_delays();
        ref_time = ref_rise + (cal ? inbuf_cal_ref : inbuf_ref);
        sig_time = sig_rise + (cal ? inbuf_cal_sig : inbuf_sig);
        if (ref_seen || sig_seen) begin
            for (int k = 0; k < COMPARATORS; k++) begin
                if (unknown) begin
                    bit_value = 1'bx;
                    later = first_time;
                end else if (ref_seen && sig_seen) begin
                    skew = (sig_time + sig_tap[k]) - (ref_time + ref_tap[k]);
                    bit_value = skew > threshold[k][off[3*k +: 3]];
                    later = (sig_time + sig_tap[k] > ref_time + ref_tap[k]) ? sig_time + sig_tap[k]
                                                                             : ref_time + ref_tap[k];
                end else if (ref_seen) begin
                    bit_value = 1'b1;
                    later = ref_time + ref_tap[k];
                end else begin
                    bit_value = 1'b0;
                    later = sig_time + sig_tap[k];
                end
                delay = later + decision[k] - $realtime;
                take(now + (delay > 0.0 ? femtoseconds(delay) : 0), k, bit_value);
            end
            scheduled++;
        end

        ref_seen = 1'b0;
        sig_seen = 1'b0;
        evaluating = 1'b0;
        armed = !ref_in && !sig_in;
    end

    // Every decision reaches q through this one process. Verilator holds a process up for the
    // whole of an intra-assignment delay, so a delayed assignment for each bit would add the
    // delays up. The process wakes at the earliest pending decision, or when new ones come.
    logic [15:0] decided = 'x;

    always begin
        longint now, next, horizon;
        int seen;

        now = femtoseconds($realtime);
        seen = scheduled;
        while (head < tail && due[head] <= now) begin
            decided[due_comparator[head]] = (spoiled[head] >= 0 && spoiled[head] < due[head]) ? 1'bx
                                                                                           : due_value[head];
            head++;
        end
        next = head < tail ? due[head] : -1;
        q <= decided;

        // New decisions are taken one window after a first edge at the earliest, and never
        // fall due before they are taken, so a wait that ends sooner needs no wake-up.
        horizon = evaluating ? femtoseconds(first_time + WINDOW) : now + femtoseconds(WINDOW);
        if (next < 0) begin
            wait (scheduled != seen);
        end else if (next < horizon) begin
            #((next - now) / 1000.0);
        end else begin
            fork
                #((next - now) / 1000.0);
                wait (scheduled != seen);
            join_any
            disable fork;
        end
    end

endmodule
