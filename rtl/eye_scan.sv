module eye_scan #(
    parameter int STEP_CYCLES = 4,
    parameter int WORDS       = 64
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic        abort,
    input  logic [6:0]  point_dly,
    input  logic [5:0]  point_vref,
    input  logic [6:0]  home_dly,
    input  logic [5:0]  home_vref,
    input  logic        word_valid,
    input  logic [15:0] reference_errors,
    output logic        active,
    output logic        done,
    output logic [6:0]  dly,
    output logic [5:0]  vref,
    output logic [14:0] errors,
    output logic [6:0]  measured_dly,
    output logic [5:0]  measured_vref
);

    typedef enum logic [2:0] {IDLE, OUT, MEASURE, WAIT, BACK, FINISH} state_t;

    state_t      state;
    logic [6:0]  target;
    logic [15:0] step_count;
    logic        meter_start, meter_done, meter_timed_out;
    logic [15:0] count, unused_b, unused_even, unused_odd;
    logic        slewed;

    meter #(.SETTLE(16), .TIMEOUT(4096)) point_errors (
        .clk, .rst, .start(meter_start), .words_needed(16'(WORDS)),
        .word_valid, .errors_a(reference_errors), .errors_b(16'd0), .even_mask(16'h5555),
        .done(meter_done), .timed_out(meter_timed_out),
        .count_a(count), .count_b(unused_b), .count_even(unused_even), .count_odd(unused_odd)
    );

    assign active = state != IDLE;
    assign slewed = dly == target;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state       <= IDLE;
            target      <= '0;
            step_count  <= '0;
            meter_start <= 1'b0;
            done        <= 1'b0;
            dly         <= '0;
            vref        <= 6'd32;
            errors        <= '0;
            measured_dly  <= '0;
            measured_vref <= '0;
        end else begin
            done        <= 1'b0;
            meter_start <= 1'b0;

            // one code a step both ways
            if (!slewed) begin
                step_count <= step_count + 16'd1;
                if (step_count >= 16'(STEP_CYCLES - 1)) begin
                    step_count <= '0;
                    dly        <= dly < target ? dly + 7'd1 : dly - 7'd1;
                end
            end else begin
                step_count <= '0;
            end

            case (state)
                IDLE: begin
                    dly    <= home_dly;
                    target <= home_dly;
                    vref   <= home_vref;
                    if (start) begin
                        target        <= point_dly;
                        measured_dly  <= point_dly;
                        measured_vref <= point_vref;
                        state     <= OUT;
                    end
                end

                // the point is taken at the start, so a later SCAN_ADDR write cannot move it
                OUT: if (abort) begin
                    target <= home_dly;
                    state  <= BACK;
                end else if (slewed) begin
                    vref        <= measured_vref;
                    meter_start <= 1'b1;
                    state       <= MEASURE;
                end

                MEASURE: state <= WAIT;

                WAIT: if (abort || meter_done) begin
                    // no count reads as a closed point
                    if (meter_done && !meter_timed_out)
                        errors <= count > 16'h7fff ? 15'h7fff : count[14:0];
                    else
                        errors <= 15'h7fff;
                    vref   <= home_vref;
                    target <= home_dly;
                    state  <= BACK;
                end

                BACK: if (slewed) state <= FINISH;

                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
