`timescale 1ns/1ps

module moncal #(
    // cycles from a code change to the first bit decided on it, and the bits voted on a trial
    parameter int SETTLE = 2,
    parameter int SAMPLES = 3,
    // cycles that busy stays high on the run codes at either end, so that no reading straddles
    // a change of codes
    parameter int HOLD = 3,
    // trim steps from mid-scale that a null may take before the comparator's code takes a step
    parameter int ZONE = 4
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
    localparam int TRIAL = SETTLE + SAMPLES - 1;
    localparam logic [3:0] TRIM_MID = 4'd8;
    localparam logic [2:0] CODE_MID = 3'd4;
    localparam logic [1:0] SEL_OFF = 2'b00, SEL_SIG = 2'b01, SEL_REF = 2'b10;
    localparam int O1 = 0, F5_1 = 29;

    typedef enum logic [3:0] {
        IDLE,
        ENTRY,         // busy on the run codes, so that readings stop before any code moves
        NULL,          // step 1: the trim of the cell or cells ahead, then the comparator's code
        MATCH,         // step 2: coarse difference against c1 reversed
        SPAN_COARSE,   // step 3: the line's four trims together
        SPAN_FINE,     // step 3: one trim at a time
        CENTRE_LOW,    // step 4: the -1 threshold one step nearer, f5_1 off
        CENTRE_HIGH,   // step 4: the +1 threshold one step nearer, o1 off
        CENTRE_MOVE,   // step 4: to the mean of the two
        FINISH
    } phase_t;

    typedef enum logic [1:0] {GO_UP, GO_DOWN, FOUND, FOUND_BELOW} move_t;

    phase_t phase;
    logic [3:0] index;
    logic [3:0] trim_code [CELLS];
    logic [2:0] off_code [COMPARATORS];
    logic [3:0] match_code [6];
    logic signed [7:0] position, low_mark, target;
    logic started, rising, relieved, relieved_up;
    logic [3:0] timer;
    logic [2:0] ones;

    // knob of the present search: up to four cells stepped in turn (slot), and the comparator watched
    logic [CELLS-1:0] in_group, up_hit, down_hit, at_top, at_bottom;
    logic [1:0] slot [CELLS];
    logic [1:0] up_slot, down_slot;
    logic [3:0] watch, line;
    logic [2:0] group;

    always_comb begin
        line = index >> 1;
        watch = index;
        group = 3'd1;
        case (phase)
            NULL: group = (index % 2 == 1) ? 3'd2 : 3'd1;
            MATCH: watch = 4'(index << 1);
            SPAN_COARSE, SPAN_FINE: begin
                group = 3'd4;
                watch = 4'((index << 1) + 1);
            end
            CENTRE_LOW, CENTRE_HIGH, CENTRE_MOVE: begin
                group = 3'd4;
                watch = (phase == CENTRE_LOW) ? 4'd8 : 4'd7;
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
                    else if (i >= 13 && 4'((i - 13) / 4) == line && (i - 13) % 4 >= 2) begin
                        in_group[i] = 1'b1;
                        slot[i] = 2'((i - 13) % 4 - 2);
                    end
                // alternate between the line's halves: f1, f3, f2, f4
                SPAN_COARSE, SPAN_FINE:
                    if (i >= 13 && 4'((i - 13) / 4) == index) begin
                        in_group[i] = 1'b1;
                        slot[i] = (i - 13) % 4 == 1 ? 2'd2 : (i - 13) % 4 == 2 ? 2'd1 : 2'((i - 13) % 4);
                    end
                CENTRE_LOW, CENTRE_HIGH, CENTRE_MOVE:
                    if (i < 4) begin
                        in_group[i] = 1'b1;
                        slot[i] = 2'(i);
                    end
                default: ;
            endcase
            up_hit[i] = in_group[i] && slot[i] == up_slot;
            down_hit[i] = in_group[i] && slot[i] == down_slot;
            at_top[i] = trim_code[i] == 4'd15;
            at_bottom[i] = trim_code[i] == 4'd0;
        end
    end

    // the codes of the cells stepped next, and the cells that a failed step names
    logic [3:0] up_code, down_code;
    logic [5:0] up_member, down_member, blocked_up, blocked_down;

    // at most one cell is hit in each direction, so an OR of the hit cells selects it
    always_comb begin
        up_code = '0;
        down_code = '0;
        up_member = '0;
        down_member = '0;
        blocked_up = '0;
        blocked_down = '0;
        for (int i = 0; i < CELLS; i++) begin
            up_code |= up_hit[i] ? trim_code[i] : 4'd0;
            down_code |= down_hit[i] ? trim_code[i] : 4'd0;
            up_member |= up_hit[i] ? 6'(i) : 6'd0;
            down_member |= down_hit[i] ? 6'(i) : 6'd0;
        end
        for (int i = CELLS - 1; i >= 0; i--) begin
            if (in_group[i] && at_top[i])
                blocked_up = 6'(i);
            if (in_group[i] && at_bottom[i])
                blocked_down = 6'(i);
        end
        if (phase == MATCH) begin
            up_code = match_code[index - 4'd2];
            down_code = up_code;
            up_member = 6'd4 + 6'(index);
            down_member = up_member;
        end
    end

    logic all_up, all_down;
    assign all_up = !(|(in_group & at_top));
    assign all_down = !(|(in_group & at_bottom));

    // a trial's vote and what it asks for
    logic sample, vote, decide;
    move_t move;

    always_comb begin
        sample = q[watch];
        vote = (ones + 3'(sample)) > 3'(SAMPLES / 2);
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

    always_comb begin
        blocked = 1'b0;
        blocked_member = up_member;
        if (phase == SPAN_COARSE) begin
            if (move == GO_UP && !all_up) begin
                blocked = 1'b1;
                blocked_member = blocked_up;
            end else if (move == GO_DOWN && !all_down) begin
                blocked = 1'b1;
                blocked_member = blocked_down;
            end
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
    assign relieve_up = final_position > 8'(ZONE);
    assign relieve = phase == NULL && (move == FOUND || move == FOUND_BELOW)
                     && (relieve_up ? off_code[index] != 3'd7
                                    : final_position < -8'(ZONE) && off_code[index] != 3'd0)
                     && (!relieved || relieved_up == relieve_up);

    // Trims move through step_up, step_down, to_mid and commit, so that each cell has one
    // incrementer whatever the branch that moves it.
    always_ff @(posedge clk or negedge rst_n) begin : update
        logic [CELLS-1:0] step_up, step_down;
        logic to_mid, commit;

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
            started <= 1'b0;
            rising <= 1'b0;
            relieved <= 1'b0;
            relieved_up <= 1'b0;
            timer <= '0;
            ones <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_elem <= '0;
        end else begin
            step_up = '0;
            step_down = '0;
            to_mid = 1'b0;
            commit = 1'b0;

            if (!busy) begin
                if (start) begin
                    phase <= ENTRY;
                    index <= '0;
                    position <= '0;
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
                    for (int k = 0; k < COMPARATORS; k++)
                        off_code[k] <= CODE_MID;
                    phase <= NULL;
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
                    phase <= FINISH;
                    timer <= 4'(HOLD);
                end
            end else if (!decide) begin
                timer <= timer - 4'd1;
                if (timer <= 4'(SAMPLES))
                    ones <= ones + 3'(sample);
            end else begin
                timer <= 4'(TRIAL);
                ones <= '0;

                if (blocked && phase == NULL && !code_end) begin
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
                    timer <= 4'(HOLD);
                end else if (phase == SPAN_COARSE && (move == FOUND || move == FOUND_BELOW)) begin
                    // past the flip by less than one common step: come back one trim at a time
                    phase <= SPAN_FINE;
                    rising <= !rising;
                    if (rising) begin
                        step_down = down_hit;
                        position <= position - 8'sd1;
                    end else begin
                        step_up = up_hit;
                        position <= position + 8'sd1;
                    end
                end else if (move == GO_UP || move == GO_DOWN) begin
                    started <= 1'b1;
                    rising <= (move == GO_UP);
                    if (phase == SPAN_COARSE) begin
                        if (move == GO_UP) step_up = in_group;
                        else step_down = in_group;
                        position <= (move == GO_UP) ? position + 8'sd4 : position - 8'sd4;
                    end else if (move == GO_UP) begin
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
                        else
                            step_up = up_hit;
                    end
                    started <= 1'b0;
                    relieved <= 1'b0;
                    position <= (phase == CENTRE_LOW || phase == CENTRE_HIGH) ? final_position : 8'sd0;

                    case (phase)
                        NULL:
                            if (index == 4'd15) begin
                                phase <= MATCH;
                                index <= 4'd2;
                                for (int m = 0; m < 6; m++)
                                    match_code[m] <= trim_code[6 + m];
                            end else begin
                                index <= index + 4'd1;
                            end
                        MATCH:
                            if (index == 4'd7) begin
                                phase <= SPAN_COARSE;
                                index <= 4'd0;
                            end else begin
                                index <= index + 4'd1;
                            end
                        SPAN_FINE:
                            if (index == 4'd7) begin
                                // matched coarse codes go in together, once nothing else is matched
                                commit = 1'b1;
                                phase <= CENTRE_LOW;
                            end else begin
                                phase <= SPAN_COARSE;
                                index <= index + 4'd1;
                            end
                        CENTRE_LOW: begin
                            low_mark <= final_position;
                            phase <= CENTRE_HIGH;
                        end
                        CENTRE_HIGH: begin
                            target <= (final_position + low_mark) >>> 1;
                            phase <= CENTRE_MOVE;
                        end
                        default: ;
                    endcase
                end
            end

            for (int i = 0; i < CELLS; i++)
                if (to_mid)
                    trim_code[i] <= TRIM_MID;
                else if (commit && i >= 6 && i < 12)
                    trim_code[i] <= match_code[i - 6];
                else if (step_up[i])
                    trim_code[i] <= trim_code[i] + 4'd1;
                else if (step_down[i])
                    trim_code[i] <= trim_code[i] - 4'd1;
        end
    end

    // codes applied to the monitor; the branch cell is c_index in step 2, the cell ahead of
    // line index in step 3
    logic [CELLS-1:0] branch;

    always_comb begin
        for (int i = 0; i < CELLS; i++) begin
            branch[i] = i >= 4 && i < 12 && 4'(i - 4) == index;
            case (phase)
                NULL:
                    sel[2*i +: 2] = SEL_OFF;
                MATCH:
                    sel[2*i +: 2] = (i == 5) ? SEL_REF : branch[i] ? SEL_SIG : SEL_OFF;
                SPAN_COARSE, SPAN_FINE:
                    sel[2*i +: 2] = branch[i] ? SEL_REF : in_group[i] ? SEL_SIG : SEL_OFF;
                // Each centring search moves one threshold by one fine difference toward zero, so
                // that both flip at the centre itself. A mean of the two flip codes would not do,
                // because the trim codes' steps differ by up to 1.7 times (7 to 8 against 8 to 9).
                CENTRE_LOW:
                    sel[2*i +: 2] = (i == F5_1) ? SEL_OFF : (i < 5) ? SEL_REF : SEL_SIG;
                CENTRE_HIGH:
                    sel[2*i +: 2] = (i == O1) ? SEL_OFF : (i < 5) ? SEL_REF : SEL_SIG;
                default:
                    sel[2*i +: 2] = (i < 5) ? SEL_REF : SEL_SIG;
            endcase
            trim[4*i +: 4] = (phase == MATCH && branch[i]) ? match_code[i - 6] : trim_code[i];
        end
        for (int k = 0; k < COMPARATORS; k++)
            off[3*k +: 3] = off_code[k];
    end

    assign cal = busy && phase != ENTRY && phase != FINISH;

endmodule
