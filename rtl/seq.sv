module seq #(
    parameter int BIAS_WAIT      = 64,
    parameter int STATE_LIMIT    = 32768,
    parameter int LONG_LIMIT     = 131072,
    parameter int ROUNDS         = 8,
    parameter int RERUN_INTERVAL = 65536
) (
    input  logic       clk,
    input  logic       rst,

    input  logic       train,
    input  logic       mission,
    input  logic       scan_request,
    input  logic       gap_gnt,
    input  logic       rd_en,
    output logic       gap_req,
    output logic [1:0] far_mode,
    output logic       hold,

    output logic [3:0] state_code,
    output logic       trained,
    output logic       cal_fail,
    output logic [3:0] timeout_state,

    output logic       cal_en,
    output logic [1:0] boost,
    output logic [1:0] ffe,
    output logic       align_force,
    output logic [3:0] slip,
    output logic       exchange,

    output logic       cal_start,
    input  logic       cal_done,
    input  logic       cal_failed,
    input  logic       cal_timed_out,

    output logic       lms_init,
    output logic       lms_start,
    output logic       lms_track,
    output logic       lms_decision,
    input  logic       lms_done,
    input  logic       lms_moved,
    input  logic       lms_timed_out,
    input  logic [1:0] lms_ffe,

    output logic       search_start,
    output logic       period_start,
    output logic       centre_start,
    output logic       trim_start,
    output logic       centre_abort,
    input  logic       centre_done,
    input  logic       centre_fail,
    input  logic       centre_timed_out,
    input  logic       centre_moved,
    input  logic       centre_range_moved,
    input  logic       exchange_found,
    input  logic [6:0] eye_width,

    output logic       lock_start,
    output logic       lock_abort,
    input  logic       lock_done,
    input  logic       lock_fail,
    input  logic [3:0] lock_slip,
    input  logic       lock_exchange,

    output logic       scan_start,
    output logic       scan_abort,
    input  logic       scan_done
);

    typedef enum logic [3:0] {
        IDLE = 4'd0, GRANT = 4'd1, BIAS = 4'd2, CAL = 4'd3, PHASE = 4'd4, PERIOD = 4'd5,
        LOCK = 4'd6, ADAPT = 4'd7, CENTRE = 4'd8, TRIM = 4'd9, RUN = 4'd10, GAP = 4'd11,
        CHECK = 4'd12, SCAN = 4'd13, REGRANT = 4'd14, FAIL = 4'd15
    } state_t;

    state_t      state;
    logic [17:0] state_cycles;
    logic        relock;
    logic [3:0]  round;
    logic        moved_lms;
    logic [6:0]  best_width;
    logic [1:0]  best_boost;
    logic        final_pass;
    logic [16:0] rerun_count;
    logic        check_pending;
    logic        train_pending;
    logic        resume_lock;
    logic        released;

    assign state_code   = state;
    assign hold         = state != RUN || check_pending;
    assign cal_en       = state == CAL;
    assign align_force  = state == CAL || state == PHASE;
    assign lms_track    = state == RUN && mission;
    assign lms_decision = state == RUN;
    assign centre_abort = state == GAP && !gap_gnt;
    assign scan_abort   = state == SCAN && !gap_gnt;
    assign lock_abort   = state == CHECK && !gap_gnt;

    always_comb begin
        case (state)
            IDLE, FAIL, REGRANT: gap_req = 1'b0;
            RUN:                 gap_req = released && ((mission && rerun_count == 17'(RERUN_INTERVAL)) ||
                                                        scan_request || check_pending);
            default:             gap_req = 1'b1;
        endcase
    end

    always_comb begin
        case (state)
            LOCK, CHECK:         far_mode = 2'd1;
            IDLE, FAIL, REGRANT: far_mode = 2'd0;
            RUN:                 far_mode = gap_gnt && gap_req ? 2'd2 : 2'd0;
            default:             far_mode = 2'd2;
        endcase
    end

    function automatic logic timed_out_in(input state_t s, input logic [17:0] cycles);
        if (s == TRIM || s == PHASE) return cycles == 18'(LONG_LIMIT);
        if (s == IDLE || s == RUN || s == GAP || s == CHECK || s == SCAN || s == FAIL) return 1'b0;
        return cycles == 18'(STATE_LIMIT);
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state         <= IDLE;
            state_cycles  <= '0;
            relock        <= 1'b0;
            train_pending <= 1'b0;
            trained       <= 1'b0;
            cal_fail      <= 1'b0;
            timeout_state <= '0;
            boost         <= 2'd0;
            ffe           <= 2'd0;
            slip          <= '0;
            exchange      <= 1'b0;
            round         <= '0;
            moved_lms     <= 1'b0;
            best_width    <= '0;
            best_boost    <= 2'd0;
            final_pass    <= 1'b0;
            rerun_count   <= '0;
            check_pending <= 1'b0;
            resume_lock   <= 1'b0;
            released      <= 1'b0;
            cal_start     <= 1'b0;
            lms_init      <= 1'b0;
            lms_start     <= 1'b0;
            search_start  <= 1'b0;
            period_start  <= 1'b0;
            centre_start  <= 1'b0;
            trim_start    <= 1'b0;
            lock_start    <= 1'b0;
            scan_start    <= 1'b0;
        end else begin
            cal_start    <= 1'b0;
            lms_init     <= 1'b0;
            lms_start    <= 1'b0;
            search_start <= 1'b0;
            period_start <= 1'b0;
            centre_start <= 1'b0;
            trim_start   <= 1'b0;
            lock_start   <= 1'b0;
            scan_start   <= 1'b0;
            state_cycles <= state_cycles + 18'd1;

            // a request to train waits for any gap in progress to end
            if (train) train_pending <= 1'b1;

            if (train_pending && (state == IDLE || state == RUN || state == FAIL)) begin
                train_pending <= 1'b0;
                state         <= GRANT;
                relock        <= 1'b0;
                state_cycles  <= '0;
                trained       <= 1'b0;
                cal_fail      <= 1'b0;
                timeout_state <= '0;
                check_pending <= 1'b0;
                resume_lock   <= 1'b0;
                boost         <= 2'd2;
                slip          <= '0;
                exchange      <= 1'b0;
            end else if (timed_out_in(state, state_cycles)) begin
                timeout_state <= state;
                state         <= FAIL;
            end else begin
                case (state)
                    IDLE, FAIL: ;

                    GRANT: if (gap_gnt && rd_en) begin
                        state        <= BIAS;
                        state_cycles <= '0;
                    end

                    BIAS: if (state_cycles == 18'(BIAS_WAIT)) begin
                        state_cycles <= '0;
                        if (resume_lock) begin
                            resume_lock <= 1'b0;
                            lock_start  <= 1'b1;
                            state       <= LOCK;
                        end else begin
                            cal_start <= 1'b1;
                            state     <= CAL;
                        end
                    end

                    CAL: if (cal_done) begin
                        state_cycles <= '0;
                        if (cal_failed) begin
                            cal_fail <= 1'b1;
                            if (cal_timed_out) timeout_state <= CAL;
                            state <= FAIL;
                        end else begin
                            lms_init     <= 1'b1;
                            boost        <= 2'd2;
                            search_start <= 1'b1;
                            state        <= PHASE;
                        end
                    end

                    PHASE: if (centre_done) begin
                        state_cycles <= '0;
                        if (centre_fail) begin
                            if (centre_timed_out) timeout_state <= PHASE;
                            state <= FAIL;
                        end else begin
                            exchange     <= exchange_found;
                            period_start <= 1'b1;
                            state        <= PERIOD;
                        end
                    end

                    PERIOD: if (centre_done) begin
                        state_cycles <= '0;
                        if (centre_fail) begin
                            if (centre_timed_out) timeout_state <= PERIOD;
                            state <= FAIL;
                        end else begin
                            resume_lock <= 1'b1;
                            state       <= REGRANT;
                        end
                    end

                    // word lock runs on a new read, whose read path starts at the preamble as a user
                    // burst's does. Swaps within one burst move its word boundary, a new burst's not.
                    REGRANT: if (!gap_gnt && !rd_en) begin
                        state_cycles <= '0;
                        state        <= GRANT;
                    end

                    LOCK: if (lock_done) begin
                        state_cycles <= '0;
                        if (lock_fail) begin
                            state <= FAIL;
                        end else begin
                            slip      <= lock_slip;
                            exchange  <= lock_exchange;
                            relock    <= 1'b0;
                            lms_start <= 1'b1;
                            state     <= ADAPT;
                            if (!relock) begin
                                round      <= '0;
                                best_width <= '0;
                                final_pass <= 1'b0;
                            end
                        end
                    end

                    ADAPT: if (lms_done) begin
                        state_cycles <= '0;
                        moved_lms    <= lms_moved;
                        if (lms_timed_out) begin
                            timeout_state <= ADAPT;
                            state         <= FAIL;
                        end else begin
                            centre_start <= 1'b1;
                            state        <= CENTRE;
                        end
                    end

                    // each CTLE code from the top down, keeping the widest eye
                    CENTRE: if (centre_done) begin
                        state_cycles <= '0;
                        if (centre_fail) begin
                            if (centre_timed_out) timeout_state <= CENTRE;
                            state <= FAIL;
                        end else if (centre_range_moved) begin
                            relock      <= 1'b1;
                            resume_lock <= 1'b1;
                            state       <= REGRANT;
                        end else if ((moved_lms || centre_moved) && round != 4'(ROUNDS - 1)) begin
                            round     <= round + 4'd1;
                            lms_start <= 1'b1;
                            state     <= ADAPT;
                        end else if (final_pass) begin
                            trim_start <= 1'b1;
                            state      <= TRIM;
                        end else begin
                            round <= '0;
                            if (eye_width > best_width || boost == 2'd2) begin
                                best_width <= eye_width;
                                best_boost <= boost;
                            end
                            if (boost == 2'd0) begin
                                ffe        <= lms_ffe;
                                boost      <= eye_width > best_width ? 2'd0 : best_boost;
                                final_pass <= 1'b1;
                            end else begin
                                boost <= boost - 2'd1;
                            end
                            lms_start <= 1'b1;
                            state     <= ADAPT;
                        end
                    end

                    TRIM: if (centre_done) begin
                        state_cycles <= '0;
                        if (centre_fail) begin
                            if (centre_timed_out) timeout_state <= TRIM;
                            state <= FAIL;
                        end else begin
                            trained       <= 1'b1;
                            rerun_count   <= '0;
                            check_pending <= centre_range_moved;
                            released      <= 1'b0;
                            state         <= RUN;
                        end
                    end

                    // mission, with tracking and a centring run or scan point in each granted gap
                    RUN: begin
                        if (!gap_gnt) released <= 1'b1;
                        if (rerun_count != 17'(RERUN_INTERVAL)) rerun_count <= rerun_count + 17'd1;
                        if (gap_req && gap_gnt && rd_en) begin
                            state_cycles <= '0;
                            if (check_pending) begin
                                lock_start <= 1'b1;
                                state      <= CHECK;
                            end else if (scan_request) begin
                                scan_start <= 1'b1;
                                state      <= SCAN;
                            end else begin
                                trim_start <= 1'b1;
                                state      <= GAP;
                            end
                        end
                    end

                    // a range move is checked on the framing word in the next gap, a new burst
                    GAP: if (centre_done) begin
                        rerun_count <= '0;
                        released    <= 1'b0;
                        if (centre_timed_out) timeout_state <= GAP;
                        if (centre_range_moved) check_pending <= 1'b1;
                        state <= RUN;
                    end

                    // the word boundary after a range move, on the framing word
                    CHECK: if (!gap_gnt) begin
                        state <= RUN;
                    end else if (lock_done) begin
                        check_pending <= 1'b0;
                        released      <= 1'b0;
                        if (lock_fail) begin
                            trained       <= 1'b0;
                            timeout_state <= CHECK;
                            state         <= FAIL;
                        end else begin
                            slip     <= lock_slip;
                            exchange <= lock_exchange;
                            state    <= RUN;
                        end
                    end

                    SCAN: if (scan_done) begin
                        released <= 1'b0;
                        state    <= RUN;
                    end

                    default: state <= FAIL;
                endcase
            end
        end
    end

endmodule
