`timescale 1ns/1ps

module moncal #(
    // cycles from a code change to the first bit decided on it, and the bits voted on a trial
    parameter int SETTLE = 2,
    parameter int SAMPLES = 3,
    // cycles that busy stays high on the run codes at either end, so that no reading straddles
    // a change of codes
    parameter int HOLD = 3,
    // trim steps from mid-scale that a null may take before the comparator's code takes a
    // step, and the same for a pair of fine cells in fine bit-0 units
    parameter int ZONE = 4,
    parameter int PAIR_ZONE = 8
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic [15:0]  q,
    output logic         cal,
    output logic         busy,
    output logic         done,
    output logic         fail,
    output logic [5:0]   fail_elem,
    output logic [89:0]  sel,
    output logic [179:0] trim,
    output logic [47:0]  off
);

    localparam int CELLS = 45;
    localparam int COMPARATORS = 16;
    // A trial ends one cycle after its last sample, so that the decision uses registered bits
    // only. The bits come from the falling-edge capture, half a cycle before the rising edge.
    localparam int TRIAL = SETTLE + SAMPLES;
    localparam logic [3:0] TRIM_MID = 4'd8;
    localparam logic [2:0] CODE_MID = 3'd4;
    localparam logic [1:0] SEL_OFF = 2'b00, SEL_SIG = 2'b01, SEL_REF = 2'b10;
    localparam int O1 = 0, O5 = 4, C1 = 5, F5_1 = 29;

    // Each line's first pair sits six positions up (both cells at code 10) from the start of
    // step 1, and residuals are read downward from there. A pair's step is larger where bits 3
    // and 2 change (0.39 ps from position 0 to -1 on the tt tables, where bit 2 weighs 7.7
    // times bit 0), and six positions keep a residual of up to 1.6 ps within bits 1 and 0.
    localparam logic signed [7:0] LEAD_BASE = 8'sd6;
    localparam logic [3:0] BASE_CODE = 4'd10;

    typedef enum logic [4:0] {
        IDLE,
        ENTRY,         // busy on the run codes, so that readings stop before any code moves
        NULL,          // step 1: the trim of the cell or cells ahead, then the comparator's code
        NULL_LEAD,     // step 1: what the coarse null left, read on the line's first fine pair
        MATCH,         // step 2: coarse difference against c1 reversed
        MATCH_LEAD,    // step 2: what the coarse match left, read on the same pair
        MATCH_TAP4,    // step 2: the matched difference alone, read at tap 4 on the second pair
        SPAN_COARSE,   // step 3: a bit-2 step in each half of the line at a time
        SPAN_FINE,     // step 3: halving the bracket down to one bit-0 step
        SPAN_LEAD,     // step 3: both halves of the line offset by their leads
        CENTRE_LOW,    // step 4: the -1 threshold one step nearer, f5_1 off
        CENTRE_HIGH,   // step 4: the +1 threshold one step nearer, o1 off
        CENTRE_MOVE,   // step 4: to the mean of the two
        CENTRE_READ_LOW,   // step 4: what the centre left at k9, read on the f5 pair
        CENTRE_READ_HIGH,  // step 4: the same at k8, read on the f4 pair
        CENTRE_SHIFT,  // step 4: every line's first half moved by the mean of the two
        FINISH
    } phase_t;

    typedef enum logic [1:0] {GO_UP, GO_DOWN, FOUND, FOUND_BELOW} move_t;

    phase_t phase;
    logic [3:0] index;
    logic [3:0] trim_code [CELLS];
    logic [2:0] off_code [COMPARATORS];
    logic [3:0] match_code [6];
    logic signed [7:0] position, low_mark, target, origin, match_reading, centre_reading, centre_shift;
    logic signed [9:0] drift;
    logic started, rising, relieved, relieved_up, in_cal;
    logic [3:0] timer;
    logic [2:0] ones;

    // Fine trim bits 1 and 0 weigh 3 and 1 of bit 0 and bit 2 weighs 8, so the codes of two
    // fine cells together step evenly in bit-0 units. A pair of fine cells is searched by its
    // position in those units from both cells at mid-scale: bits 3 and 2 take whole multiples
    // of 8 in turn and bits 1 and 0 the rest by the table below.
    function automatic logic [4:0] pair_code(input bit second, input logic signed [7:0] position);
        logic signed [7:0] eights, share, upper;
        logic [1:0] low;
        eights = position >>> 3;
        share = second ? eights >>> 1 : eights - (eights >>> 1);
        case (3'(position))
            3'd0: low = 2'd0;
            3'd1: low = second ? 2'd0 : 2'd1;
            3'd2: low = 2'd1;
            3'd3: low = second ? 2'd0 : 2'd2;
            3'd4: low = second ? 2'd1 : 2'd2;
            3'd5: low = second ? 2'd1 : 2'd3;
            3'd6: low = 2'd2;
            default: low = second ? 2'd2 : 2'd3;
        endcase
        upper = 8'sd2 + share;
        // bit 4 marks a position beyond the cell's range
        return {upper < 8'sd0 || upper > 8'sd3, 2'(upper), low};
    endfunction

    // Step 3 searches the line's position in the same units, shared out evenly between its
    // halves (f1 and f2, f3 and f4) from where step 1 left them, so that the half span takes
    // half the correction.
    function automatic logic [4:0] line_code(input int n, input logic signed [7:0] position,
                                             input logic signed [7:0] second_half);
        if (n < 2)
            return pair_code(n == 1, LEAD_BASE + position - (position >>> 1));
        return pair_code(n == 3, second_half + (position >>> 1));
    endfunction

    // position of each line's second half after step 1
    logic signed [7:0] pair_start [8];
    logic pair, lead_search, second_pair;
    assign lead_search = phase == NULL_LEAD || phase == MATCH_LEAD || phase == MATCH_TAP4
                         || phase == CENTRE_READ_LOW || phase == CENTRE_READ_HIGH;
    assign second_pair = (phase == NULL && index % 2 == 1) || phase == MATCH_TAP4;
    assign pair = (phase == NULL && index % 2 == 1) || lead_search;

    // A coarse null or match stops on the first code that reads high, up to one coarse step
    // (0.17 to 0.27 step) past its flip, and a matched difference runs long by its error in
    // every later line. The residuals are read in fine bit-0 units, and each line ends with
    // its first half offset by the tap-2 lead and its second half by the difference between
    // the tap-4 and tap-2 leads. The tap-2 comparator carries its own null residual and the
    // errors of the matches ahead, the tap-4 comparator, nulled and spanned on its own pair,
    // only those errors. drift is the sum of the errors so far, in half positions, because
    // each error is the mean of its reading at tap 2 less the null reading and its reading
    // at tap 4. After step 3 lead holds each line's first-half position.
    logic signed [7:0] lead [8];
    logic signed [7:0] second_lead [8];

    // knob of the present search: up to four cells stepped in turn (slot) or a fine pair moved
    // together, and the comparator watched
    logic [CELLS-1:0] in_group, up_hit, down_hit;
    logic [1:0] slot [CELLS];
    logic [1:0] up_slot, down_slot;
    logic [3:0] watch, line, pair_line;
    logic [2:0] group;

    always_comb begin
        line = index >> 1;
        watch = index;
        group = 3'd1;
        pair_line = index;
        case (phase)
            NULL, NULL_LEAD: pair_line = line;
            MATCH, MATCH_LEAD: watch = 4'(index << 1);
            MATCH_TAP4, SPAN_COARSE, SPAN_FINE: watch = 4'((index << 1) + 1);
            CENTRE_LOW, CENTRE_HIGH, CENTRE_MOVE: begin
                group = 3'd4;
                watch = (phase == CENTRE_LOW) ? 4'd8 : 4'd7;
            end
            CENTRE_READ_LOW: begin
                watch = 4'd8;
                pair_line = 4'd4;
            end
            CENTRE_READ_HIGH: begin
                watch = 4'd7;
                pair_line = 4'd3;
            end
            default: ;
        endcase
        up_slot = 2'(position) & 2'(group - 3'd1);
        down_slot = 2'(position - 8'sd1) & 2'(group - 3'd1);

        for (int i = 0; i < CELLS; i++) begin
            in_group[i] = 1'b0;
            slot[i] = 2'd0;
            case (phase)
                NULL:
                    if (index % 2 == 0)
                        in_group[i] = i >= 4 && i < 12 && 4'(i - 4) == line;
                    else
                        in_group[i] = i >= 13 && 4'((i - 13) / 4) == line && (i - 13) % 4 >= 2;
                NULL_LEAD, MATCH_LEAD, CENTRE_READ_LOW, CENTRE_READ_HIGH, CENTRE_SHIFT:
                    in_group[i] = i >= 13 && 4'((i - 13) / 4) == pair_line && (i - 13) % 4 < 2;
                MATCH_TAP4:
                    in_group[i] = i >= 13 && 4'((i - 13) / 4) == index && (i - 13) % 4 >= 2;
                SPAN_COARSE, SPAN_FINE, SPAN_LEAD:
                    in_group[i] = i >= 13 && 4'((i - 13) / 4) == index;
                CENTRE_LOW, CENTRE_HIGH, CENTRE_MOVE:
                    if (i < 4) begin
                        in_group[i] = 1'b1;
                        slot[i] = 2'(i);
                    end
                default: ;
            endcase
            up_hit[i] = in_group[i] && (pair || slot[i] == up_slot);
            down_hit[i] = in_group[i] && (pair || slot[i] == down_slot);
        end
    end

    // the codes of the cells stepped next, and the cells that a failed step names
    logic [3:0] up_code, down_code;
    logic [5:0] up_member, down_member;

    // at most one cell is hit in each direction, so an OR of the hit cells selects it
    always_comb begin
        up_code = '0;
        down_code = '0;
        up_member = '0;
        down_member = '0;
        for (int i = 0; i < CELLS; i++) begin
            up_code |= up_hit[i] ? trim_code[i] : 4'd0;
            down_code |= down_hit[i] ? trim_code[i] : 4'd0;
            up_member |= up_hit[i] ? 6'(i) : 6'd0;
            down_member |= down_hit[i] ? 6'(i) : 6'd0;
        end
        if (phase == MATCH) begin
            up_code = match_code[index - 4'd2];
            down_code = up_code;
            up_member = 6'd4 + 6'(index);
            down_member = up_member;
        end
    end

    // a trial's vote and what it asks for
    logic sample, vote, decide;
    move_t move;

    always_comb begin
        sample = q[watch];
        vote = ones > 3'(SAMPLES / 2);
        decide = busy && timer == 4'd1;
        if (!started) begin
            if (vote) move = GO_DOWN;
            else move = GO_UP;
        end else if (rising) begin
            if (vote) move = FOUND;
            else move = GO_UP;
        end else begin
            if (vote) move = GO_DOWN;
            else move = FOUND_BELOW;
        end
    end

    logic signed [7:0] final_position;
    assign final_position = (move == FOUND_BELOW) ? position + 8'sd1 : position;

    logic blocked;
    logic [5:0] blocked_member;

    // codes of a pair one position up and one down
    logic [4:0] pair_up [2];
    logic [4:0] pair_down [2];

    always_comb
        for (int n = 0; n < 2; n++) begin
            pair_up[n] = pair_code(n == 1, position + 8'sd1);
            pair_down[n] = pair_code(n == 1, position - 8'sd1);
        end

    always_comb begin
        logic [4:0] first, second;
        blocked = 1'b0;
        blocked_member = up_member;
        first = (move == GO_UP) ? pair_up[0] : pair_down[0];
        second = (move == GO_UP) ? pair_up[1] : pair_down[1];
        if (pair) begin
            blocked = (move == GO_UP || move == GO_DOWN) && (first > 5'd15 || second > 5'd15);
            blocked_member = 6'(13 + 4 * pair_line + (second_pair ? 2 : 0) + (first > 5'd15 ? 0 : 1));
        end else if (move == GO_UP && up_code == 4'd15) begin
            blocked = 1'b1;
        end else if (move == GO_DOWN && down_code == 4'd0) begin
            blocked = 1'b1;
            blocked_member = down_member;
        end
    end

    // The trims ahead take a null first and the comparator's code only what lies beyond ZONE.
    // A code that took a path's latency would pass it on to every comparator after it, and
    // trims left near mid-scale keep their range for the matches of steps 2 and 3. The code
    // moves one way only for each comparator, so that a null cannot swing between the two.
    logic code_end, relieve, relieve_up;
    assign code_end = (move == GO_UP) ? off_code[index] == 3'd7 : off_code[index] == 3'd0;
    logic signed [7:0] zone;
    assign zone = pair ? 8'(PAIR_ZONE) : 8'(ZONE);
    assign relieve_up = final_position > zone;
    assign relieve = phase == NULL && (move == FOUND || move == FOUND_BELOW)
                     && (relieve_up ? off_code[index] != 3'd7
                                    : final_position < -zone && off_code[index] != 3'd0)
                     && (!relieved || relieved_up == relieve_up);

    // Span search: from where step 1 left the line, by a bit-2 step in each half until the
    // comparator flips, then halving the bracket to the lowest position that reads high. A
    // step that would leave the range is cut to the largest power of two that stays in it,
    // so that a failure is only flagged with a code at its end.
    localparam int SPAN_SHIFT = 4;

    logic signed [7:0] span_low, span_high, span_next, span_step;
    logic span_found, span_fine, span_out;
    logic [5:0] span_member;
    logic [4:0] span_codes [4];

    function automatic logic span_valid(input logic signed [7:0] position, input logic signed [7:0] second_half);
        logic [4:0] code;
        for (int n = 0; n < 4; n++) begin
            code = line_code(n, position, second_half);
            if (code > 5'd15)
                return 1'b0;
        end
        return 1'b1;
    endfunction

    always_comb begin
        logic signed [7:0] second_half;
        logic [4:0] code;
        second_half = pair_start[3'(index)];
        span_found = 1'b0;
        span_fine = 1'b0;
        span_out = 1'b0;
        span_step = '0;
        if (phase == SPAN_COARSE && started && rising && vote) begin
            span_fine = 1'b1;
            span_next = (span_low + position) >>> 1;
        end else if (phase == SPAN_COARSE && started && !rising && !vote) begin
            span_fine = 1'b1;
            span_next = (position + span_high) >>> 1;
        end else if (phase == SPAN_COARSE) begin
            for (int shift = 0; shift <= SPAN_SHIFT; shift++)
                if (span_valid(vote ? position - 8'(1 << shift) : position + 8'(1 << shift), second_half))
                    span_step = 8'(1 << shift);
            span_out = span_step == 8'sd0;
            span_next = vote ? position - span_step : position + span_step;
        end else if (vote ? position - span_low <= 8'sd1 : span_high - position <= 8'sd1) begin
            span_found = 1'b1;
            span_next = vote ? position : span_high;
        end else begin
            span_next = vote ? (span_low + position) >>> 1 : (position + span_high) >>> 1;
        end

        // the cell at its end when the range runs out
        span_member = 6'(13 + 4 * index);
        for (int n = 3; n >= 0; n--) begin
            code = line_code(n, vote ? position - 8'sd1 : position + 8'sd1, second_half);
            if (code > 5'd15)
                span_member = 6'(13 + 4 * index + n);
        end
        for (int n = 0; n < 4; n++)
            span_codes[n] = line_code(n, span_next, second_half);
    end

    // Codes placed in one cycle from registered positions: a found line with its leads, a
    // first half moved by the centre's residual, or a pair back at its origin after a reading.
    logic signed [7:0] first_place, second_place;
    logic [4:0] place_codes [4];
    logic place_out;
    logic [5:0] place_member;

    always_comb begin
        case (phase)
            SPAN_LEAD: first_place = LEAD_BASE + position - (position >>> 1) + lead[3'(index)];
            CENTRE_SHIFT: first_place = lead[3'(index)] + centre_shift;
            default: first_place = origin;
        endcase
        second_place = pair_start[3'(index)] + (position >>> 1) + second_lead[3'(index)];
        place_out = 1'b0;
        place_member = 6'(13 + 4 * index);
        for (int n = 3; n >= 0; n--) begin
            place_codes[n] = pair_code(n % 2 == 1, (n < 2) ? first_place : second_place);
            if (place_codes[n] > 5'd15 && (n < 2 || phase == SPAN_LEAD)) begin
                place_out = 1'b1;
                place_member = 6'(13 + 4 * index + n);
            end
        end
    end

    // errors in half positions: the reading at tap 2 less the null reading, plus the reading
    // at tap 4, each taken as how far the pair moved
    logic signed [9:0] error, drift_rounded, drift_next_rounded;
    assign error = 10'(lead[3'(index)]) - 10'(match_reading) - 10'(final_position - origin);
    assign drift_rounded = (drift + 10'sd1) >>> 1;
    assign drift_next_rounded = (drift + error + 10'sd1) >>> 1;

    // Trims move through step_up, step_down, to_mid and commit, so that each cell has one
    // incrementer whatever the branch that moves it. Fine cells searched as a pair or a line
    // take the codes of their position instead.
    always_ff @(posedge clk or negedge rst_n) begin : update
        logic [CELLS-1:0] step_up, step_down;
        logic to_mid, to_base, commit, span_load, lead_back, lead_load;
        logic signed [7:0] reading;

        if (!rst_n) begin
            phase <= IDLE;
            index <= '0;
            for (int i = 0; i < CELLS; i++)
                trim_code[i] <= TRIM_MID;
            for (int k = 0; k < COMPARATORS; k++)
                off_code[k] <= CODE_MID;
            for (int m = 0; m < 6; m++)
                match_code[m] <= TRIM_MID;
            position <= '0;
            low_mark <= '0;
            target <= '0;
            span_low <= '0;
            span_high <= '0;
            for (int j = 0; j < 8; j++) begin
                pair_start[j] <= '0;
                lead[j] <= '0;
                second_lead[j] <= '0;
            end
            origin <= '0;
            match_reading <= '0;
            centre_reading <= '0;
            centre_shift <= '0;
            drift <= '0;
            started <= 1'b0;
            rising <= 1'b0;
            relieved <= 1'b0;
            relieved_up <= 1'b0;
            timer <= '0;
            ones <= '0;
            busy <= 1'b0;
            in_cal <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_elem <= '0;
        end else begin
            step_up = '0;
            step_down = '0;
            to_mid = 1'b0;
            commit = 1'b0;
            span_load = 1'b0;
            lead_back = 1'b0;
            lead_load = 1'b0;
            to_base = 1'b0;
            reading = final_position - origin;

            if (!busy) begin
                if (start) begin
                    phase <= ENTRY;
                    index <= '0;
                    position <= '0;
                    drift <= '0;
                    started <= 1'b0;
                    relieved <= 1'b0;
                    timer <= 4'(HOLD);
                    ones <= '0;
                    busy <= 1'b1;
                    done <= 1'b0;
                    fail <= 1'b0;
                    fail_elem <= '0;
                end
            end else if (phase == ENTRY) begin
                timer <= timer - 4'd1;
                if (timer == 4'd1) begin
                    to_mid = 1'b1;
                    to_base = 1'b1;
                    for (int k = 0; k < COMPARATORS; k++)
                        off_code[k] <= CODE_MID;
                    phase <= NULL;
                    in_cal <= 1'b1;
                    timer <= 4'(TRIAL);
                end
            end else if (phase == FINISH) begin
                timer <= timer - 4'd1;
                if (timer == 4'd1) begin
                    phase <= IDLE;
                    busy <= 1'b0;
                    done <= !fail;
                end
            end else if (phase == CENTRE_MOVE) begin
                if (position > target) begin
                    step_down = down_hit;
                    position <= position - 8'sd1;
                end else if (position < target) begin
                    step_up = up_hit;
                    position <= position + 8'sd1;
                end else begin
                    phase <= CENTRE_READ_LOW;
                    position <= lead[4];
                    origin <= lead[4];
                    started <= 1'b0;
                    timer <= 4'(TRIAL);
                end
            end else if (phase == CENTRE_SHIFT) begin
                if (place_out) begin
                    fail <= 1'b1;
                    fail_elem <= place_member;
                    to_mid = 1'b1;
                    for (int k = 0; k < COMPARATORS; k++)
                        off_code[k] <= CODE_MID;
                    phase <= FINISH;
                    in_cal <= 1'b0;
                    timer <= 4'(HOLD);
                end else begin
                    lead_load = 1'b1;
                    index <= index + 4'd1;
                    if (index == 4'd7) begin
                        phase <= FINISH;
                        in_cal <= 1'b0;
                        timer <= 4'(HOLD);
                    end
                end
            end else if (phase == SPAN_LEAD) begin
                timer <= 4'(TRIAL);
                started <= 1'b0;
                position <= '0;
                if (place_out) begin
                    fail <= 1'b1;
                    fail_elem <= place_member;
                    to_mid = 1'b1;
                    for (int k = 0; k < COMPARATORS; k++)
                        off_code[k] <= CODE_MID;
                    phase <= FINISH;
                    in_cal <= 1'b0;
                    timer <= 4'(HOLD);
                end else begin
                    lead_load = 1'b1;
                    lead[3'(index)] <= first_place;
                    if (index == 4'd7) begin
                        // matched coarse codes go in together, once nothing else is matched
                        commit = 1'b1;
                        phase <= CENTRE_LOW;
                    end else begin
                        phase <= SPAN_COARSE;
                        index <= index + 4'd1;
                    end
                end
            end else if (!decide) begin
                timer <= timer - 4'd1;
                if (timer <= 4'(SAMPLES + 1))
                    ones <= ones + 3'(sample);
            end else begin
                timer <= 4'(TRIAL);
                ones <= '0;

                if ((phase == SPAN_COARSE || phase == SPAN_FINE) && span_out) begin
                    fail <= 1'b1;
                    fail_elem <= span_member;
                    to_mid = 1'b1;
                    for (int k = 0; k < COMPARATORS; k++)
                        off_code[k] <= CODE_MID;
                    phase <= FINISH;
                    in_cal <= 1'b0;
                    timer <= 4'(HOLD);
                end else if (phase == SPAN_COARSE || phase == SPAN_FINE) begin
                    span_load = 1'b1;
                    position <= span_next;
                    if (vote)
                        span_high <= position;
                    else
                        span_low <= position;
                    if (phase == SPAN_COARSE) begin
                        started <= 1'b1;
                        if (!started)
                            rising <= !vote;
                        if (span_fine)
                            phase <= SPAN_FINE;
                    end else if (span_found) begin
                        phase <= SPAN_LEAD;
                    end
                end else if (blocked && phase == NULL && !code_end) begin
                    off_code[index] <= (move == GO_UP) ? off_code[index] + 3'd1 : off_code[index] - 3'd1;
                    started <= 1'b0;
                end else if (blocked) begin
                    // a code at the end of its range without a flip: the run codes go back to mid-scale
                    fail <= 1'b1;
                    fail_elem <= (phase == NULL) ? 6'd45 + 6'(index) : blocked_member;
                    to_mid = 1'b1;
                    for (int k = 0; k < COMPARATORS; k++)
                        off_code[k] <= CODE_MID;
                    phase <= FINISH;
                    in_cal <= 1'b0;
                    timer <= 4'(HOLD);
                end else if (move == GO_UP || move == GO_DOWN) begin
                    started <= 1'b1;
                    rising <= (move == GO_UP);
                    if (move == GO_UP) begin
                        if (phase == MATCH)
                            match_code[index - 4'd2] <= match_code[index - 4'd2] + 4'd1;
                        else
                            step_up = up_hit;
                        position <= position + 8'sd1;
                    end else begin
                        if (phase == MATCH)
                            match_code[index - 4'd2] <= match_code[index - 4'd2] - 4'd1;
                        else
                            step_down = down_hit;
                        position <= position - 8'sd1;
                    end
                end else if (relieve) begin
                    if (move == FOUND_BELOW)
                        step_up = up_hit;
                    off_code[index] <= relieve_up ? off_code[index] + 3'd1 : off_code[index] - 3'd1;
                    position <= final_position;
                    started <= 1'b0;
                    relieved <= 1'b1;
                    relieved_up <= relieve_up;
                end else begin
                    // found: the lowest code that reads high is kept, so that every null leans one way
                    if (move == FOUND_BELOW) begin
                        if (phase == MATCH)
                            match_code[index - 4'd2] <= match_code[index - 4'd2] + 4'd1;
                        else if (!lead_search)
                            step_up = up_hit;
                    end
                    started <= 1'b0;
                    relieved <= 1'b0;
                    position <= (phase == CENTRE_LOW || phase == CENTRE_HIGH) ? final_position : 8'sd0;
                    // a residual is only read, and the pair goes back to where the reading started
                    lead_back = lead_search;

                    if (phase == NULL && pair)
                        pair_start[3'(line)] <= final_position;

                    case (phase)
                        NULL:
                            if (index % 2 == 0) begin
                                phase <= NULL_LEAD;
                                position <= LEAD_BASE;
                                origin <= LEAD_BASE;
                            end else if (index == 4'd15) begin
                                // c1 is not matched, and its readings against o5 give line 1's offset
                                phase <= MATCH_LEAD;
                                index <= 4'd1;
                                position <= LEAD_BASE;
                                origin <= LEAD_BASE;
                                for (int m = 0; m < 6; m++)
                                    match_code[m] <= trim_code[6 + m];
                            end else begin
                                index <= index + 4'd1;
                            end
                        NULL_LEAD: begin
                            lead[3'(line)] <= reading;
                            phase <= NULL;
                            index <= index + 4'd1;
                        end
                        MATCH: begin
                            phase <= MATCH_LEAD;
                            position <= LEAD_BASE;
                            origin <= LEAD_BASE;
                        end
                        MATCH_LEAD: begin
                            match_reading <= reading;
                            phase <= MATCH_TAP4;
                            position <= pair_start[3'(index)];
                            origin <= pair_start[3'(index)];
                        end
                        // Line 1 (after o5) is spanned against o5, and o5's difference against
                        // c1's is shared between its halves, so that the line spans as c1 does
                        // and ends one c1 difference ahead of line 2. Every later line takes the
                        // errors of the matches ahead of it at both taps, and its match reading,
                        // which holds its own null residual, at tap 2 alone.
                        MATCH_TAP4: begin
                            if (index == 4'd1) begin
                                lead[0] <= lead[0] + 8'((error + 10'sd2) >>> 2);
                                second_lead[0] <= 8'((error + 10'sd1) >>> 1) - 8'((error + 10'sd2) >>> 2) - lead[0];
                                second_lead[1] <= -lead[1];
                            end else begin
                                lead[3'(index)] <= 8'(10'(match_reading) - drift_rounded);
                                second_lead[3'(index)] <= 8'(drift_rounded - drift_next_rounded - 10'(match_reading));
                                drift <= drift + error;
                            end
                            if (index == 4'd7) begin
                                phase <= SPAN_COARSE;
                                index <= 4'd0;
                            end else begin
                                phase <= MATCH;
                                index <= index + 4'd1;
                            end
                        end
                        CENTRE_LOW: begin
                            low_mark <= final_position;
                            phase <= CENTRE_HIGH;
                        end
                        CENTRE_HIGH: begin
                            target <= (final_position + low_mark) >>> 1;
                            phase <= CENTRE_MOVE;
                        end
                        CENTRE_READ_LOW: begin
                            centre_reading <= reading;
                            phase <= CENTRE_READ_HIGH;
                            position <= lead[3];
                            origin <= lead[3];
                        end
                        // Every first half moves by the mean of the two readings, so that both
                        // thresholds end symmetric about zero to within half a position.
                        CENTRE_READ_HIGH: begin
                            centre_shift <= 8'((9'(centre_reading) + 9'(reading)) >>> 1);
                            phase <= CENTRE_SHIFT;
                            index <= 4'd0;
                        end
                        default: ;
                    endcase
                end
            end

            for (int i = 0; i < CELLS; i++)
                if (to_base && i >= 13 && (i - 13) % 4 < 2)
                    trim_code[i] <= BASE_CODE;
                else if (to_mid)
                    trim_code[i] <= TRIM_MID;
                else if (commit && i >= 6 && i < 12)
                    trim_code[i] <= match_code[i - 6];
                else if (lead_back && in_group[i])
                    trim_code[i] <= 4'(place_codes[(i - 13) % 2]);
                else if (lead_load && in_group[i])
                    trim_code[i] <= 4'(place_codes[(i - 13) % 4]);
                else if (span_load && in_group[i])
                    trim_code[i] <= 4'(span_codes[(i - 13) % 4]);
                else if (step_up[i])
                    trim_code[i] <= pair ? 4'(pair_up[(i - 13) % 2]) : trim_code[i] + 4'd1;
                else if (step_down[i])
                    trim_code[i] <= pair ? 4'(pair_down[(i - 13) % 2]) : trim_code[i] - 4'd1;
        end
    end

    // Codes applied to the monitor. The branch cell is c_index in step 2 (c1 against o5 at
    // index 1). Every line from the second on is spanned against c1 reversed, the reference of
    // step 2, because a reversed cell keeps its trim on the signal path and so its raw
    // difference. The first line branches ahead of c1 and is spanned against o5.
    logic [CELLS-1:0] branch;
    int reference;

    always_comb begin
        reference = (phase == MATCH || phase == MATCH_LEAD || phase == MATCH_TAP4) ? ((index == 4'd1) ? O5 : C1)
                                                                                  : ((index == 4'd0) ? O5 : C1);
        for (int i = 0; i < CELLS; i++) begin
            branch[i] = i >= 4 && i < 12 && 4'(i - 4) == index;
            case (phase)
                NULL, NULL_LEAD:
                    sel[2*i +: 2] = SEL_OFF;
                MATCH, MATCH_LEAD, MATCH_TAP4:
                    sel[2*i +: 2] = (i == reference) ? SEL_REF : branch[i] ? SEL_SIG : SEL_OFF;
                SPAN_COARSE, SPAN_FINE, SPAN_LEAD:
                    sel[2*i +: 2] = (i == reference) ? SEL_REF : in_group[i] ? SEL_SIG : SEL_OFF;
                // Each centring search moves one threshold by one fine difference toward zero, so
                // that both flip at the centre itself. A mean of the two flip codes would not do,
                // because the trim codes' steps differ by up to 1.7 times (7 to 8 against 8 to 9).
                CENTRE_LOW, CENTRE_READ_LOW:
                    sel[2*i +: 2] = (i == F5_1) ? SEL_OFF : (i < 5) ? SEL_REF : SEL_SIG;
                CENTRE_HIGH, CENTRE_READ_HIGH:
                    sel[2*i +: 2] = (i == O1) ? SEL_OFF : (i < 5) ? SEL_REF : SEL_SIG;
                default:
                    sel[2*i +: 2] = (i < 5) ? SEL_REF : SEL_SIG;
            endcase
            trim[4*i +: 4] = ((phase == MATCH || phase == MATCH_LEAD || phase == MATCH_TAP4) && branch[i] && i >= 6)
                             ? match_code[i - 6] : trim_code[i];
        end
        for (int k = 0; k < COMPARATORS; k++)
            off[3*k +: 3] = off_code[k];
    end

    // cal comes from a flip-flop of its own: a decode of phase and busy, which change on one
    // edge, can glitch into the monitor's input select
    assign cal = in_cal;

endmodule
