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
    real trim_step [0:CELLS-1][0:3];
    real threshold [0:COMPARATORS-1][0:7];
    real decision [0:COMPARATORS-1];
    real inbuf_ref, inbuf_sig, inbuf_cal_ref, inbuf_cal_sig;
    bit loaded = 1'b0;

    string names[$];
    real values[$];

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

    // one "name value" pair a line, values in seconds
    task automatic load(input string path);
        int file, count, line_number;
        string line, name, rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "monitor_model: cannot open parameter file %s", path);
        names.delete();
        values.delete();
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            name = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.len() == 0 || name[0] == "#")
                continue;
            if (count != 2)
                $fatal(1, "monitor_model: %s line %0d is not a name and a number", path, line_number);
            foreach (names[n])
                if (names[n] == name)
                    $fatal(1, "monitor_model: %s gives %s twice", path, name);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);

        for (int i = 0; i < CELLS; i++) begin
            ref_delay[i] = lookup(path, {cell_name(i), "_ref"});
            sig_delay[i] = lookup(path, {cell_name(i), "_sig"});
            ref_load[i] = lookup(path, {cell_name(i), "_ref_load"});
            sig_load[i] = lookup(path, {cell_name(i), "_sig_load"});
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

    // path delays for the present codes
    function automatic real ref_path(input int i);
        return ref_delay[i] + (sel[2*i+1] ? ref_load[i] : 0.0);
    endfunction

    function automatic real sig_path(input int i);
        real delay;
        delay = sig_delay[i] + (sel[2*i] ? sig_load[i] : 0.0);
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
            ref_branch += ref_path(i);
            sig_branch += sig_path(i);
        end

        // fine line j branches after coarse cell j (o5 for the first line)
        for (int line = 0; line < 8; line++) begin
            if (line > 0) begin
                ref_branch += ref_path(4 + line);
                sig_branch += sig_path(4 + line);
            end
            ref_line = ref_branch;
            sig_line = sig_branch;
            for (int n = 0; n < 4; n++) begin
                i = 13 + 4 * line + n;
                ref_line += ref_path(i);
                sig_line += sig_path(i);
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

    real ref_time, sig_time, first_time;
    real due [0:COMPARATORS-1];
    realtime changed_time = -1.0;
    bit ref_seen = 1'b0, sig_seen = 1'b0, armed = 1'b1, evaluating = 1'b0;
    event evaluate;

    initial q = 'x;

    initial
        for (int k = 0; k < COMPARATORS; k++)
            due[k] = -1.0;

    always @(posedge ref_in)
        if (armed && !ref_seen) begin
            ref_seen = 1'b1;
            ref_time = $realtime + (cal ? inbuf_cal_ref : inbuf_ref);
            if (!evaluating) begin
                evaluating = 1'b1;
                first_time = $realtime;
                -> evaluate;
            end
        end

    always @(posedge sig_in)
        if (armed && !sig_seen) begin
            sig_seen = 1'b1;
            sig_time = $realtime + (cal ? inbuf_cal_sig : inbuf_sig);
            if (!evaluating) begin
                evaluating = 1'b1;
                first_time = $realtime;
                -> evaluate;
            end
        end

    // the comparators precharge once both paths are low again
    always @(negedge ref_in or negedge sig_in)
        if (!ref_in && !sig_in && !evaluating)
            armed = 1'b1;

    // A code, cal or en that moves between the first input edge and a comparator's decision
    // leaves that decision unknown, so the bit reads x. A move before the evaluation below
    // spoils every bit; a later one spoils the bits still pending.
    always @(evaluate) begin
        real skew, later, delay;
        logic bit_value;
        bit unknown;

        #(WINDOW);
        if (!loaded)
            $fatal(1, "monitor_model: an edge arrived before the parameters were loaded");
        unknown = changed_time >= first_time || $isunknown({sel, trim, off, cal, en});
        if (!unknown)
            tap_delays();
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
            if (delay < 0.0)
                delay = 0.0;
            due[k] = $realtime + delay;
            q[k] <= #(delay) bit_value;
        end

        ref_seen = 1'b0;
        sig_seen = 1'b0;
        evaluating = 1'b0;
        armed = !ref_in && !sig_in;
    end

    always @(sel or trim or off or cal or en) begin
        changed_time = $realtime;
        for (int k = 0; k < COMPARATORS; k++)
            if (due[k] > $realtime)
                q[k] <= #(due[k] - $realtime) 1'bx;
    end

endmodule
