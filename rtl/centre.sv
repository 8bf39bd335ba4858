module centre #(
    parameter int STEP_CYCLES   = 4,
    parameter int SEARCH_START  = 24,
    parameter int QUARTER       = 15,
    parameter int SEARCH_WORDS  = 64,
    parameter int SEARCH_LIMIT  = 0,
    parameter int RETRIES       = 2,
    parameter int PERIOD_WORDS  = 32,
    parameter int CENTRE_WORDS  = 64,
    parameter int EDGE_LIMIT    = 1,
    parameter int NEAR_END      = 24,
    parameter int TRIM_PASSES   = 8
) (
    input  logic        clk,
    input  logic        rst,

    input  logic        search_start,
    input  logic        period_start,
    input  logic        centre_start,
    input  logic        trim_start,
    input  logic        abort,

    input  logic        word_valid,
    input  logic [15:0] sync_errors,
    input  logic [15:0] sync_errors_swapped,
    input  logic [15:0] split_errors,
    input  logic [15:0] reference_errors,
    input  logic [15:0] even_mask,

    output logic        done,
    output logic        fail,
    output logic        timed_out,
    output logic        moved,
    output logic        range_moved,
    output logic        rx_restart,
    output logic        exchange_found,
    output logic [6:0]  dly,
    output logic        swap,
    output logic [2:0]  trim,
    output logic [6:0]  codes_per_ui,
    output logic [6:0]  width
);

    typedef enum logic [4:0] {
        IDLE, SLEW, MEASURE, MEASURE_WAIT,
        SEARCH_SET, SEARCH_JUDGE, SEARCH_END,
        PERIOD_JUDGE, PERIOD_END,
        CENTRE_MOVE, CENTRE_BEGIN, LEFT_JUDGE, RIGHT_BEGIN, RIGHT_JUDGE, CENTRE_END, TRIM_JUDGE,
        FINISH
    } state_t;

    typedef enum logic [1:0] {SEARCH, PERIOD, CENTRE, TRIM} mode_t;

    state_t state, resume;
    mode_t  mode;

    logic [6:0]  target, home;
    logic [15:0] step_count;
    logic        meter_start, meter_done, meter_timed_out;
    logic [15:0] words_needed, count_all, count_swapped, count_even, count_odd;

    logic [2:0]  position, best_position;
    logic [15:0] best_count;
    logic        best_exchange;
    logic [1:0]  tries;

    logic        previous_bad, seen_bad;
    logic [1:0]  lefts, rights;
    logic [6:0]  left_first, left_second, right_first, right_second, eye_end;
    logic        eye_closed;

    logic [6:0]  left_even, left_odd, right_even, right_odd;
    logic        edge_even, edge_odd, right_side;
    logic [3:0]  passes;
    logic signed [8:0] skew;

    logic [6:0]  left_edge, right_edge, centre_code;
    logic        bad_all, bad_even, bad_odd;

    meter #(.SETTLE(16), .TIMEOUT(4096)) errors (
        .clk, .rst, .start(meter_start), .words_needed,
        .word_valid, .errors_a(mode == SEARCH ? sync_errors : reference_errors),
        .errors_b(mode == SEARCH ? sync_errors_swapped : split_errors), .even_mask,
        .done(meter_done), .timed_out(meter_timed_out),
        .count_a(count_all), .count_b(count_swapped), .count_even, .count_odd
    );

    always_comb begin
        case (mode)
            SEARCH:  words_needed = 16'(SEARCH_WORDS);
            PERIOD:  words_needed = 16'(PERIOD_WORDS);
            default: words_needed = 16'(CENTRE_WORDS);
        endcase
    end

    assign bad_all  = meter_timed_out || count_all > 16'(EDGE_LIMIT);
    assign bad_even = meter_timed_out || count_even > 16'(EDGE_LIMIT);
    assign bad_odd  = meter_timed_out || count_odd > 16'(EDGE_LIMIT);

    assign left_edge   = left_even > left_odd ? left_even : left_odd;
    assign right_edge  = right_even < right_odd ? right_even : right_odd;
    assign centre_code = 7'((8'(left_edge) + 8'(right_edge)) >> 1);

    function automatic logic far(input logic [6:0] a, input logic [6:0] b);
        return ({1'b0, a} > {1'b0, b} + 8'd1) || ({1'b0, b} > {1'b0, a} + 8'd1);
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state          <= IDLE;
            resume         <= IDLE;
            mode           <= SEARCH;
            done           <= 1'b0;
            fail           <= 1'b0;
            timed_out      <= 1'b0;
            moved          <= 1'b0;
            range_moved    <= 1'b0;
            rx_restart     <= 1'b0;
            exchange_found <= 1'b0;
            dly            <= 7'(SEARCH_START);
            swap           <= 1'b0;
            trim           <= 3'd4;
            codes_per_ui   <= '0;
            width          <= '0;
            target         <= 7'(SEARCH_START);
            home           <= 7'(SEARCH_START);
            step_count     <= '0;
            meter_start    <= 1'b0;
            position       <= '0;
            best_position  <= '0;
            best_count     <= '1;
            best_exchange  <= 1'b0;
            tries          <= '0;
            previous_bad   <= 1'b0;
            seen_bad       <= 1'b0;
            lefts          <= '0;
            rights         <= '0;
            left_first     <= '0;
            left_second    <= '0;
            right_first    <= '0;
            right_second   <= '0;
            eye_end        <= '0;
            eye_closed     <= 1'b0;
            left_even      <= '0;
            left_odd       <= '0;
            right_even     <= '0;
            right_odd      <= '0;
            edge_even      <= 1'b0;
            edge_odd       <= 1'b0;
            right_side     <= 1'b0;
            passes         <= '0;
            skew           <= '0;
        end else begin
            done        <= 1'b0;
            meter_start <= 1'b0;
            rx_restart  <= 1'b0;

            // a lost grant restores the last valid code, but a range move already begun completes first
            if (abort && (mode == CENTRE || mode == TRIM) && state != IDLE && state != FINISH &&
                !(state == SLEW && (resume == CENTRE_BEGIN || resume == FINISH))) begin
                target    <= home;
                state     <= SLEW;
                resume    <= FINISH;
                fail      <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        fail      <= 1'b0;
                        timed_out <= 1'b0;
                        if (search_start) begin
                            mode          <= SEARCH;
                            position      <= '0;
                            best_count    <= '1;
                            best_position <= '0;
                            best_exchange <= 1'b0;
                            state         <= SEARCH_SET;
                        end else if (period_start) begin
                            mode         <= PERIOD;
                            home         <= dly;
                            target       <= '0;
                            lefts        <= '0;
                            rights       <= '0;
                            seen_bad     <= 1'b0;
                            previous_bad <= 1'b0;
                            eye_closed   <= 1'b0;
                            state        <= SLEW;
                            resume       <= MEASURE;
                        end else if (centre_start || trim_start) begin
                            if (trim_start) mode <= TRIM;
                            else            mode <= CENTRE;
                            passes      <= '0;
                            range_moved <= 1'b0;
                            home        <= dly;
                            state       <= CENTRE_MOVE;
                        end
                    end

                    SLEW: begin
                        step_count <= step_count + 16'd1;
                        if (dly == target) begin
                            state      <= resume;
                            step_count <= '0;
                        end else if (step_count >= 16'(STEP_CYCLES - 1)) begin
                            step_count <= '0;
                            dly        <= dly < target ? dly + 7'd1 : dly - 7'd1;
                        end
                    end

                    MEASURE: begin
                        meter_start <= 1'b1;
                        state       <= MEASURE_WAIT;
                    end

                    MEASURE_WAIT: if (meter_done) begin
                        case (mode)
                            SEARCH:  state <= SEARCH_JUDGE;
                            PERIOD:  state <= PERIOD_JUDGE;
                            default: if (right_side) state <= RIGHT_JUDGE;
                                     else            state <= LEFT_JUDGE;
                        endcase
                    end

                    // coarse phase search
                    SEARCH_SET: begin
                        tries  <= '0;
                        swap   <= position[2];
                        target <= 7'(SEARCH_START) + 7'(QUARTER) * {5'd0, position[1:0]};
                        state  <= SLEW;
                        resume <= MEASURE;
                    end

                    SEARCH_JUDGE: begin
                        if (meter_timed_out && tries != 2'(RETRIES)) begin
                            tries      <= tries + 2'd1;
                            rx_restart <= 1'b1;
                            state      <= MEASURE;
                        end else begin
                            if (meter_timed_out) timed_out <= 1'b1;
                            else if (count_all < best_count || count_swapped < best_count) begin
                                best_position <= position;
                                best_exchange <= count_swapped < count_all;
                                best_count    <= count_swapped < count_all ? count_swapped : count_all;
                            end
                            if (position == 3'd7) begin
                                state <= SEARCH_END;
                            end else begin
                                position <= position + 3'd1;
                                state    <= SEARCH_SET;
                            end
                        end
                    end

                    SEARCH_END: begin
                        fail           <= best_count > 16'(SEARCH_LIMIT);
                        timed_out      <= timed_out && best_count > 16'(SEARCH_LIMIT);
                        exchange_found <= best_exchange;
                        swap           <= best_position[2];
                        target         <= 7'(SEARCH_START) + 7'(QUARTER) * {5'd0, best_position[1:0]};
                        state          <= SLEW;
                        resume         <= FINISH;
                    end

                    // codes per UI from two edges of one kind, one UI apart
                    PERIOD_JUDGE: begin
                        if (meter_timed_out) timed_out <= 1'b1;
                        if (seen_bad && previous_bad && !bad_all) begin
                            lefts <= lefts == 2'd2 ? lefts : lefts + 2'd1;
                            if (lefts == 2'd0) left_first <= dly;
                            if (lefts == 2'd1) left_second <= dly;
                        end
                        if (!previous_bad && bad_all && dly != 7'd0) begin
                            rights <= rights == 2'd2 ? rights : rights + 2'd1;
                            if (rights == 2'd0) right_first <= dly - 7'd1;
                            if (rights == 2'd1) right_second <= dly - 7'd1;
                            if (lefts != 2'd0 && !eye_closed) begin
                                eye_end    <= dly - 7'd1;
                                eye_closed <= 1'b1;
                            end
                        end
                        previous_bad <= bad_all;
                        seen_bad     <= seen_bad || bad_all;
                        if (dly == 7'd127 || meter_timed_out) begin
                            state <= PERIOD_END;
                        end else begin
                            target <= dly + 7'd1;
                            state  <= SLEW;
                            resume <= MEASURE;
                        end
                    end

                    PERIOD_END: begin
                        if (lefts == 2'd2)       codes_per_ui <= left_second - left_first;
                        else if (rights == 2'd2) codes_per_ui <= right_second - right_first;
                        fail <= timed_out || (lefts != 2'd2 && rights != 2'd2);
                        if (eye_closed) begin
                            target <= 7'((8'(left_first) + 8'(eye_end)) >> 1);
                            width  <= eye_end - left_first;
                        end else begin
                            target <= home;
                        end
                        state  <= SLEW;
                        resume <= FINISH;
                    end

                    // centring, after a range move when the code is near either end
                    CENTRE_MOVE: begin
                        if (codes_per_ui != 7'd0 && dly < 7'(NEAR_END)) begin
                            swap        <= ~swap;
                            target      <= dly + codes_per_ui;
                            range_moved <= 1'b1;
                            state       <= SLEW;
                            resume      <= CENTRE_BEGIN;
                        end else if (codes_per_ui != 7'd0 && dly > 7'(127 - NEAR_END)) begin
                            swap        <= ~swap;
                            target      <= dly - codes_per_ui;
                            range_moved <= 1'b1;
                            state       <= SLEW;
                            resume      <= CENTRE_BEGIN;
                        end else begin
                            state <= CENTRE_BEGIN;
                        end
                    end

                    CENTRE_BEGIN: begin
                        home       <= dly;
                        left_even  <= dly;
                        left_odd   <= dly;
                        right_even <= dly;
                        right_odd  <= dly;
                        edge_even  <= 1'b0;
                        edge_odd   <= 1'b0;
                        right_side <= 1'b0;
                        state      <= MEASURE;
                    end

                    LEFT_JUDGE: begin
                        if (meter_timed_out) timed_out <= 1'b1;
                        if (!edge_even && !bad_even) left_even <= dly;
                        if (!edge_odd && !bad_odd)   left_odd <= dly;
                        edge_even <= edge_even || bad_even;
                        edge_odd  <= edge_odd || bad_odd;
                        if (meter_timed_out || ((edge_even || bad_even) && (edge_odd || bad_odd)) || dly == 7'd0) begin
                            target <= home;
                            state  <= SLEW;
                            resume <= RIGHT_BEGIN;
                        end else begin
                            target <= dly - 7'd1;
                            state  <= SLEW;
                            resume <= MEASURE;
                        end
                    end

                    RIGHT_BEGIN: begin
                        edge_even <= 1'b0;
                        edge_odd   <= 1'b0;
                        right_side <= 1'b1;
                        if (timed_out) state <= CENTRE_END;
                        else           state <= MEASURE;
                    end

                    RIGHT_JUDGE: begin
                        if (meter_timed_out) timed_out <= 1'b1;
                        if (!edge_even && !bad_even) right_even <= dly;
                        if (!edge_odd && !bad_odd)   right_odd <= dly;
                        edge_even <= edge_even || bad_even;
                        edge_odd  <= edge_odd || bad_odd;
                        if (meter_timed_out || ((edge_even || bad_even) && (edge_odd || bad_odd)) || dly == 7'd127) begin
                            state <= CENTRE_END;
                        end else begin
                            target <= dly + 7'd1;
                            state  <= SLEW;
                            resume <= MEASURE;
                        end
                    end

                    CENTRE_END: begin
                        if (timed_out || right_edge < left_edge) begin
                            fail   <= 1'b1;
                            moved  <= 1'b0;
                            width  <= '0;
                            target <= home;
                            resume <= FINISH;
                        end else begin
                            moved  <= far(centre_code, home);
                            width  <= right_edge - left_edge;
                            target <= centre_code;
                            if (mode == TRIM) resume <= TRIM_JUDGE;
                            else              resume <= FINISH;
                        end
                        skew  <= 9'(8'(left_odd) + 8'(right_odd)) - 9'(8'(left_even) + 8'(right_even));
                        state <= SLEW;
                    end

                    // clk_o later by one trim code while the odd eye centre sits later
                    TRIM_JUDGE: begin
                        passes <= passes + 4'd1;
                        if (passes != 4'(TRIM_PASSES - 1) && skew >= 9'sd2 && trim != 3'd7) begin
                            trim  <= trim + 3'd1;
                            state <= CENTRE_BEGIN;
                        end else if (passes != 4'(TRIM_PASSES - 1) && skew <= -9'sd2 && trim != 3'd0) begin
                            trim  <= trim - 3'd1;
                            state <= CENTRE_BEGIN;
                        end else begin
                            state <= FINISH;
                        end
                    end

                    FINISH: begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
